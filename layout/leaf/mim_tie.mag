magic
tech sky130A
timestamp 1797881002
<< metal1 >>
rect 0 230 250 250
rect 0 20 20 230
rect 230 20 250 230
rect 0 0 250 20
<< via1 >>
rect 20 20 230 230
<< metal2 >>
rect 0 230 250 250
rect 0 20 20 230
rect 230 20 250 230
rect 0 0 250 20
<< via2 >>
rect 20 20 230 230
<< metal3 >>
rect 0 230 250 250
rect 0 20 20 230
rect 230 20 250 230
rect 0 0 250 20
<< via3 >>
rect 20 20 230 230
<< metal4 >>
rect 0 230 250 250
rect 0 20 20 230
rect 230 20 250 230
rect 0 0 250 20
<< via4 >>
rect 20 20 230 230
<< metal5 >>
rect 0 230 250 250
rect 0 20 20 230
rect 230 20 250 230
rect 0 0 250 20
<< labels >>
rlabel metal1 0 0 250 250 0 vss
port 1 nsew
<< end >>
