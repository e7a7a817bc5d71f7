magic
tech sky130A
magscale 1 2
<< psubdiff >>
rect -300 -300 564
<< end >>
