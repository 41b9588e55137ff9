magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 100 200 126 431
<< ndiff >>
rect 60 200 100 431
rect 126 200 166 431
<< psubdiff >>
rect 0 -30 400 30
<< end >>
