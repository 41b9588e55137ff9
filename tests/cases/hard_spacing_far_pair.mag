magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 40 60 66 208
rect 460 60 486 208
rect 1000 60 1026 208
rect 1540 60 1566 208
<< ndiff >>
rect 0 60 40 208
rect 66 60 106 208
rect 420 60 460 208
rect 486 60 526 208
rect 960 60 1000 208
rect 1026 60 1066 208
rect 1500 60 1540 208
rect 1566 60 1606 208
<< psubdiff >>
rect 0 -30 1606 30
<< labels >>
rlabel ndiff 86 134 86 134 0 m1
rlabel ndiff 506 134 506 134 0 m4
rlabel ndiff 1046 134 1046 134 0 m2
rlabel ndiff 1586 134 1586 134 0 m3
<< end >>
