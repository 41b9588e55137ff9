magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 40 60 66 208
rect 481 60 507 208
rect 1021 60 1047 208
rect 1661 60 1687 208
<< ndiff >>
rect 0 60 40 208
rect 66 60 106 208
rect 441 60 481 208
rect 507 60 547 208
rect 981 60 1021 208
rect 1047 60 1087 208
rect 1621 60 1661 208
rect 1687 60 1727 208
<< psubdiff >>
rect 0 -30 1727 30
<< labels >>
rlabel ndiff 86 134 86 134 0 m1
rlabel ndiff 527 134 527 134 0 m2
rlabel ndiff 1067 134 1067 134 0 m3
rlabel ndiff 1707 134 1707 134 0 m4
<< end >>
