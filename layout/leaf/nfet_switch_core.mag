magic
tech sky130A
magscale 1 2
timestamp 1797881246
<< nmos >>
rect 72 0 102 1000
rect 174 0 204 1000
rect 276 0 306 1000
rect 378 0 408 1000
rect 480 0 510 1000
rect 582 0 612 1000
<< ndiff >>
rect 0 960 72 1000
rect 0 40 19 960
rect 53 40 72 960
rect 0 0 72 40
rect 102 960 174 1000
rect 102 40 121 960
rect 155 40 174 960
rect 102 0 174 40
rect 204 960 276 1000
rect 204 40 223 960
rect 257 40 276 960
rect 204 0 276 40
rect 306 960 378 1000
rect 306 40 325 960
rect 359 40 378 960
rect 306 0 378 40
rect 408 960 480 1000
rect 408 40 427 960
rect 461 40 480 960
rect 408 0 480 40
rect 510 960 582 1000
rect 510 40 529 960
rect 563 40 582 960
rect 510 0 582 40
rect 612 960 684 1000
rect 612 40 631 960
rect 665 40 684 960
rect 612 0 684 40
<< ndiffc >>
rect 19 40 53 960
rect 121 40 155 960
rect 223 40 257 960
rect 325 40 359 960
rect 427 40 461 960
rect 529 40 563 960
rect 631 40 665 960
<< poly >>
rect 60 1080 114 1096
rect 60 1046 70 1080
rect 104 1046 114 1080
rect 60 1030 114 1046
rect 570 1080 624 1096
rect 570 1046 580 1080
rect 614 1046 624 1080
rect 570 1030 624 1046
rect 72 1000 102 1030
rect 174 1000 204 1026
rect 276 1000 306 1026
rect 378 1000 408 1026
rect 480 1000 510 1026
rect 582 1000 612 1030
rect 72 -26 102 0
rect 174 -58 204 0
rect 276 -58 306 0
rect 378 -58 408 0
rect 480 -58 510 0
rect 582 -26 612 0
rect 160 -74 524 -58
rect 160 -108 170 -74
rect 514 -108 524 -74
rect 160 -124 524 -108
<< polycont >>
rect 70 1046 104 1080
rect 580 1046 614 1080
rect 170 -108 514 -74
<< locali >>
rect 19 1080 155 1096
rect 19 1046 70 1080
rect 104 1046 155 1080
rect 19 1030 155 1046
rect 19 976 53 1030
rect 0 960 53 976
rect 0 40 19 960
rect 0 24 53 40
rect 121 960 155 1030
rect 529 1080 665 1096
rect 529 1046 580 1080
rect 614 1046 665 1080
rect 529 1030 665 1046
rect 121 24 155 40
rect 223 960 257 976
rect 223 24 257 40
rect 325 960 359 976
rect 325 24 359 40
rect 427 960 461 976
rect 427 24 461 40
rect 529 960 563 1030
rect 529 24 563 40
rect 631 976 665 1030
rect 631 960 684 976
rect 665 40 684 960
rect 631 24 684 40
rect 154 -74 530 -58
rect 154 -108 170 -74
rect 514 -108 530 -74
rect 154 -124 530 -108
<< viali >>
rect 19 40 53 960
rect 121 40 155 960
rect 223 40 257 960
rect 325 40 359 960
rect 427 40 461 960
rect 529 40 563 960
rect 631 40 665 960
rect 170 -108 514 -74
<< metal1 >>
rect 0 1110 684 1190
rect 0 960 62 976
rect 0 174 19 960
rect 53 174 62 960
rect 0 30 10 174
rect 0 24 62 30
rect 112 960 164 976
rect 112 174 121 960
rect 155 174 164 960
rect 112 24 164 30
rect 214 960 266 1110
rect 214 40 223 960
rect 257 40 266 960
rect 214 24 266 40
rect 316 960 368 976
rect 316 174 325 960
rect 359 174 368 960
rect 316 24 368 30
rect 418 960 470 1110
rect 418 40 427 960
rect 461 40 470 960
rect 418 24 470 40
rect 520 960 572 976
rect 520 174 529 960
rect 563 174 572 960
rect 520 24 572 30
rect 622 960 684 976
rect 622 174 631 960
rect 665 174 684 960
rect 674 30 684 174
rect 622 24 684 30
rect 0 -74 684 -58
rect 0 -108 170 -74
rect 514 -108 684 -74
rect 0 -124 684 -108
<< via1 >>
rect 10 40 19 174
rect 19 40 53 174
rect 53 40 62 174
rect 10 30 62 40
rect 112 40 121 174
rect 121 40 155 174
rect 155 40 164 174
rect 112 30 164 40
rect 316 40 325 174
rect 325 40 359 174
rect 359 40 368 174
rect 316 30 368 40
rect 520 40 529 174
rect 529 40 563 174
rect 563 40 572 174
rect 520 30 572 40
rect 622 40 631 174
rect 631 40 665 174
rect 665 40 674 174
rect 622 30 674 40
<< metal2 >>
rect 0 174 684 180
rect 0 30 10 174
rect 62 30 112 174
rect 164 30 316 174
rect 368 30 520 174
rect 572 30 622 174
rect 674 30 684 174
rect 0 24 684 30
<< labels >>
rlabel metal1 0 1110 684 1190 0 d
port 1 nsew
rlabel metal1 0 -124 684 -58 0 g
port 2 nsew
rlabel metal2 0 24 684 180 0 s
port 3 nsew
<< end >>
