magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 40 60 66 208
rect 520 60 546 208
rect 1160 60 1186 208
rect 1620 60 1646 208
<< ndiff >>
rect 0 60 40 208
rect 66 60 106 208
rect 480 60 520 208
rect 546 60 586 208
rect 1120 60 1160 208
rect 1186 60 1226 208
rect 1580 60 1620 208
rect 1646 60 1686 208
<< psubdiff >>
rect 0 -30 1686 30
<< labels >>
rlabel ndiff 86 134 86 134 0 m1
rlabel ndiff 566 134 566 134 0 m2
rlabel ndiff 1206 134 1206 134 0 m3
rlabel ndiff 1666 134 1666 134 0 m4
<< end >>
