magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 100 60 126 380
rect 600 60 626 320
<< ndiff >>
rect 60 60 100 380
rect 126 60 166 380
rect 560 60 600 320
rect 626 60 666 320
<< poly >>
rect 100 380 126 420
rect 600 320 626 360
<< psubdiff >>
rect 0 -30 700 30
<< labels >>
rlabel poly 113 400 113 400 0 far
rlabel poly 613 340 613 340 0 near
<< end >>
