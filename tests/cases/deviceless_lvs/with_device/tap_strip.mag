magic
tech sky130A
magscale 1 2
timestamp 1797875952
<< checkpaint >>
rect -1180 1560 1370 1600
rect -1260 -1060 1460 1560
rect -1180 -1100 1370 -1060
<< nmos >>
rect 80 200 110 300
<< ndiff >>
rect 0 200 80 300
rect 110 200 200 300
<< psubdiff >>
rect 0 65 288 96
rect 0 31 19 65
rect 53 31 91 65
rect 125 31 163 65
rect 197 31 235 65
rect 269 31 288 65
rect 0 0 288 31
<< psubdiffcont >>
rect 19 31 53 65
rect 91 31 125 65
rect 163 31 197 65
rect 235 31 269 65
<< poly >>
rect 80 300 110 340
rect 80 160 110 200
<< locali >>
rect 0 65 288 96
rect 0 31 19 65
rect 53 31 91 65
rect 125 31 163 65
rect 197 31 235 65
rect 269 31 288 65
rect 0 0 288 31
<< viali >>
rect 19 31 53 65
rect 91 31 125 65
rect 163 31 197 65
rect 235 31 269 65
<< metal1 >>
rect 0 65 288 96
rect 0 31 19 65
rect 53 31 91 65
rect 125 31 163 65
rect 197 31 235 65
rect 269 31 288 65
rect 0 0 288 31
<< labels >>
rlabel metal1 0 0 288 96 0 vss
port 1 nsew ground bidirectional
<< end >>
