magic
tech sky130A
magscale 1 2
timestamp 1797881013
<< checkpaint >>
rect -1260 -1260 2406 2492
<< xpolycontact >>
rect 0 806 1146 1238
rect 0 0 1146 432
<< ppolyres >>
rect 0 432 1146 806
<< viali >>
rect 16 823 1130 1220
rect 16 18 1130 415
<< metal1 >>
rect 4 1220 1142 1226
rect 4 823 16 1220
rect 1130 823 1142 1220
rect 4 817 1142 823
rect 4 415 1142 421
rect 4 18 16 415
rect 1130 18 1142 415
rect 4 12 1142 18
<< labels >>
rlabel metal1 4 12 1142 421 0 a
port 1 nsew
rlabel metal1 4 817 1142 1226 0 b
port 2 nsew
<< end >>
