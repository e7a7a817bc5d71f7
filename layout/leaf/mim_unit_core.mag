magic
tech sky130A
timestamp 1797971972
<< checkpaint >>
rect -630 -630 3778 3778
<< metal2 >>
rect 620 104 1194 122
rect 620 76 640 104
rect 1174 76 1194 104
rect 620 62 1194 76
<< via2 >>
rect 640 76 1174 104
<< metal3 >>
rect 0 150 3148 3148
rect 0 30 30 150
rect 70 106 1190 110
rect 70 74 76 106
rect 560 104 1190 106
rect 560 76 640 104
rect 1174 76 1190 104
rect 560 74 1190 76
rect 70 70 1190 74
rect 1230 30 3148 150
rect 0 0 3148 30
<< via3 >>
rect 76 74 560 106
<< mimcap >>
rect 74 3024 3074 3074
rect 74 294 124 3024
rect 3024 294 3074 3024
rect 74 244 3074 294
<< mimcapcontact >>
rect 124 294 3024 3024
<< metal4 >>
rect 60 3024 3088 3088
rect 60 294 124 3024
rect 3024 294 3088 3024
rect 60 106 3088 294
rect 60 74 76 106
rect 560 74 3088 106
rect 60 60 3088 74
<< mimcap2 >>
rect 74 3034 3074 3074
rect 74 154 114 3034
rect 3034 154 3074 3034
rect 74 114 3074 154
<< mimcap2contact >>
rect 114 154 3034 3034
<< metal5 >>
rect 0 3034 3148 3148
rect 0 154 114 3034
rect 3034 154 3148 3034
rect 0 0 3148 154
<< labels >>
rlabel metal4 1000 1000 2000 2000 0 top
port 1 nsew
rlabel metal2 620 62 1194 122 0 top
port 1 nsew
rlabel metal3 0 0 3148 30 0 vss
port 2 nsew
<< end >>
