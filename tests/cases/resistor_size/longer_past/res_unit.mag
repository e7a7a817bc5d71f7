magic
tech sky130A
magscale 1 2
timestamp 1797881013
<< checkpaint >>
rect -1260 -1260 2406 2492
<< xpolycontact >>
rect 0 808 1146 1240
rect 0 0 1146 432
<< ppolyres >>
rect 0 432 1146 808
<< viali >>
rect 16 825 1130 1222
rect 16 18 1130 415
<< metal1 >>
rect 4 1222 1142 1228
rect 4 825 16 1222
rect 1130 825 1142 1222
rect 4 819 1142 825
rect 4 415 1142 421
rect 4 18 16 415
rect 1130 18 1142 415
rect 4 12 1142 18
<< labels >>
rlabel metal1 4 12 1142 421 0 a
port 1 nsew
rlabel metal1 4 819 1142 1228 0 b
port 2 nsew
<< end >>
