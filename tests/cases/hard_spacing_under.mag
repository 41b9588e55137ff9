magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 40 60 66 208
rect 479 60 505 208
rect 1019 60 1045 208
rect 1659 60 1685 208
<< ndiff >>
rect 0 60 40 208
rect 66 60 106 208
rect 439 60 479 208
rect 505 60 545 208
rect 979 60 1019 208
rect 1045 60 1085 208
rect 1619 60 1659 208
rect 1685 60 1725 208
<< psubdiff >>
rect 0 -30 1725 30
<< labels >>
rlabel ndiff 86 134 86 134 0 m1
rlabel ndiff 525 134 525 134 0 m2
rlabel ndiff 1065 134 1065 134 0 m3
rlabel ndiff 1705 134 1705 134 0 m4
<< end >>
