magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 400 180 900
rect 200 400 700 900
<< pmos >>
rect 100 600 126 748
<< pdiff >>
rect 60 600 100 748
rect 126 600 166 748
<< nsubdiff >>
rect 20 420 60 440
rect 210 600 260 748
<< end >>
