magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 314 200 340 351
<< ndiff >>
rect 274 200 314 351
rect 340 200 380 351
<< psubdiff >>
rect 0 -30 100 30
<< end >>
