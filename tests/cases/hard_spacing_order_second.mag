magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 40 60 66 208
rect 500 60 526 208
rect 1140 60 1166 208
rect 1620 60 1646 208
<< ndiff >>
rect 0 60 40 208
rect 66 60 106 208
rect 460 60 500 208
rect 526 60 566 208
rect 1100 60 1140 208
rect 1166 60 1206 208
rect 1580 60 1620 208
rect 1646 60 1686 208
<< psubdiff >>
rect 0 -30 1686 30
<< labels >>
rlabel ndiff 86 134 86 134 0 m1
rlabel ndiff 546 134 546 134 0 m2
rlabel ndiff 1186 134 1186 134 0 m3
rlabel ndiff 1666 134 1666 134 0 m4
<< end >>
