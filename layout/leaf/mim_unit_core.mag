magic
tech sky130A
timestamp 1797875611
<< metal1 >>
rect -400 230 -150 250
rect -400 10 -380 230
rect -170 10 -150 230
rect -400 -14 -150 10
<< via1 >>
rect -380 10 -170 230
<< metal2 >>
rect -400 230 -150 250
rect -400 10 -380 230
rect -170 10 -150 230
rect -400 -14 -150 10
<< via2 >>
rect -380 10 -170 230
<< metal3 >>
rect -400 2950 3014 3014
rect -400 10 -380 2950
rect -170 10 3014 2950
rect -400 -14 3014 10
<< via3 >>
rect -380 230 -170 2950
rect -380 50 -170 230
<< mimcap >>
rect 0 2950 3000 3000
rect 0 50 50 2950
rect 2950 50 3000 2950
rect 0 0 3000 50
<< mimcapcontact >>
rect 50 50 2950 2950
<< metal4 >>
rect -400 2950 -150 3014
rect -400 50 -380 2950
rect -170 50 -150 2950
rect -400 -14 -150 50
rect -14 2950 3014 3014
rect -14 50 50 2950
rect 2950 50 3014 2950
rect -14 -14 3014 50
<< via4 >>
rect -380 50 -170 2950
<< mimcap2 >>
rect 0 2950 3000 3000
rect 0 50 50 2950
rect 2950 50 3000 2950
rect 0 0 3000 50
<< mimcap2contact >>
rect 50 50 2950 2950
<< metal5 >>
rect -400 2950 3014 3014
rect -400 50 -380 2950
rect -170 50 50 2950
rect 2950 50 3014 2950
rect -400 -14 3014 50
<< labels >>
rlabel metal4 1000 1000 2000 2000 0 top
port 1 nsew
rlabel metal1 -400 -14 -150 250 0 vss
port 2 nsew
<< end >>
