magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 0 100 500 126
<< ndiff >>
rect 0 60 500 100
rect 0 126 500 166
<< psubdiff >>
rect -100 0 -40 126
<< end >>
