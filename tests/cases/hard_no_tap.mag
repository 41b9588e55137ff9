magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 100 60 126 208
<< ndiff >>
rect 60 60 100 208
rect 126 60 166 208
<< end >>
