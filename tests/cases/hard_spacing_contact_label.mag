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
rect 66 60 106 118
rect 66 150 106 208
rect 66 118 70 150
rect 102 118 106 150
rect 439 60 479 208
rect 505 60 545 118
rect 505 150 545 208
rect 505 118 509 150
rect 541 118 545 150
rect 979 60 1019 208
rect 1045 60 1085 118
rect 1045 150 1085 208
rect 1045 118 1049 150
rect 1081 118 1085 150
rect 1619 60 1659 208
rect 1685 60 1725 118
rect 1685 150 1725 208
rect 1685 118 1689 150
rect 1721 118 1725 150
<< ndiffc >>
rect 70 118 102 150
rect 509 118 541 150
rect 1049 118 1081 150
rect 1689 118 1721 150
<< metal1 >>
rect 66 110 106 118
rect 66 150 106 158
rect 66 118 70 150
rect 102 118 106 150
rect 505 110 545 118
rect 505 150 545 158
rect 505 118 509 150
rect 541 118 545 150
rect 1045 110 1085 118
rect 1045 150 1085 158
rect 1045 118 1049 150
rect 1081 118 1085 150
rect 1685 110 1725 118
rect 1685 150 1725 158
rect 1685 118 1689 150
rect 1721 118 1725 150
<< psubdiff >>
rect 0 -30 1725 30
<< labels >>
rlabel metal1 86 134 86 134 0 m1
rlabel metal1 525 134 525 134 0 m2
rlabel metal1 1065 134 1065 134 0 m3
rlabel metal1 1705 134 1705 134 0 m4
<< end >>
