magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 40 0 70 100
<< ndiff >>
rect 0 0 40 100
rect 70 0 110 100
<< poly >>
rect 40 100 70 140
rect 40 -40 70 0
<< metal1 >>
rect 0 150 110 180
<< end >>
