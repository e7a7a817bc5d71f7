magic
tech sky130A
timestamp 1797881002
<< checkpaint >>
rect -630 -630 3778 3778
<< metal3 >>
rect 0 0 3148 3148
<< mimcap >>
rect 74 3024 3074 3074
rect 74 124 124 3024
rect 3024 124 3074 3024
rect 74 74 3074 124
<< mimcapcontact >>
rect 124 124 3024 3024
<< metal4 >>
rect 60 3024 3088 3088
rect 60 124 124 3024
rect 3024 124 3088 3024
rect 60 60 3088 124
<< mimcap2 >>
rect 74 3034 3074 3074
rect 74 114 114 3034
rect 3034 114 3074 3034
rect 74 74 3074 114
<< mimcap2contact >>
rect 114 114 3034 3034
<< metal5 >>
rect 0 3034 3148 3148
rect 0 114 114 3034
rect 3034 114 3148 3034
rect 0 0 3148 114
<< labels >>
rlabel metal4 1000 1000 2000 2000 0 top
port 1 nsew
rlabel metal3 0 0 3148 50 0 vss
port 2 nsew
<< end >>
