magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 100 60 126 320
rect 600 60 626 380
<< ndiff >>
rect 60 60 100 320
rect 126 60 166 320
rect 560 60 600 380
rect 626 60 666 380
<< poly >>
rect 100 320 126 360
rect 600 380 626 420
<< psubdiff >>
rect 0 -30 700 30
<< labels >>
rlabel poly 113 340 113 340 0 near
rlabel poly 613 400 613 400 0 far
<< end >>
