magic
tech sky130A
magscale 1 2
timestamp 1797900253
<< nwell >>
rect 0 521 960 1320
<< nmos >>
rect 108 227 138 427
rect 210 227 240 427
rect 312 227 342 427
rect 414 227 444 427
rect 516 227 546 427
rect 618 227 648 427
rect 720 227 750 427
rect 822 227 852 427
<< pmos >>
rect 108 557 138 1007
rect 210 557 240 1007
rect 312 557 342 1007
rect 414 557 444 1007
rect 516 557 546 1007
rect 618 557 648 1007
rect 720 557 750 1007
rect 822 557 852 1007
<< ndiff >>
rect 36 415 108 427
rect 36 239 55 415
rect 89 239 108 415
rect 36 227 108 239
rect 138 415 210 427
rect 138 239 157 415
rect 191 239 210 415
rect 138 227 210 239
rect 240 415 312 427
rect 240 239 259 415
rect 293 239 312 415
rect 240 227 312 239
rect 342 415 414 427
rect 342 239 361 415
rect 395 239 414 415
rect 342 227 414 239
rect 444 415 516 427
rect 444 239 463 415
rect 497 239 516 415
rect 444 227 516 239
rect 546 415 618 427
rect 546 239 565 415
rect 599 239 618 415
rect 546 227 618 239
rect 648 415 720 427
rect 648 239 667 415
rect 701 239 720 415
rect 648 227 720 239
rect 750 415 822 427
rect 750 239 769 415
rect 803 239 822 415
rect 750 227 822 239
rect 852 415 924 427
rect 852 239 871 415
rect 905 239 924 415
rect 852 227 924 239
<< pdiff >>
rect 36 995 108 1007
rect 36 569 55 995
rect 89 569 108 995
rect 36 557 108 569
rect 138 995 210 1007
rect 138 569 157 995
rect 191 569 210 995
rect 138 557 210 569
rect 240 995 312 1007
rect 240 569 259 995
rect 293 569 312 995
rect 240 557 312 569
rect 342 995 414 1007
rect 342 569 361 995
rect 395 569 414 995
rect 342 557 414 569
rect 444 995 516 1007
rect 444 569 463 995
rect 497 569 516 995
rect 444 557 516 569
rect 546 995 618 1007
rect 546 569 565 995
rect 599 569 618 995
rect 546 557 618 569
rect 648 995 720 1007
rect 648 569 667 995
rect 701 569 720 995
rect 648 557 720 569
rect 750 995 822 1007
rect 750 569 769 995
rect 803 569 822 995
rect 750 557 822 569
rect 852 995 924 1007
rect 852 569 871 995
rect 905 569 924 995
rect 852 557 924 569
<< ndiffc >>
rect 55 239 89 415
rect 157 239 191 415
rect 259 239 293 415
rect 361 239 395 415
rect 463 239 497 415
rect 565 239 599 415
rect 667 239 701 415
rect 769 239 803 415
rect 871 239 905 415
<< pdiffc >>
rect 55 569 89 995
rect 157 569 191 995
rect 259 569 293 995
rect 361 569 395 995
rect 463 569 497 995
rect 565 569 599 995
rect 667 569 701 995
rect 769 569 803 995
rect 871 569 905 995
<< nsubdiff >>
rect 36 1118 924 1135
rect 36 1084 66 1118
rect 894 1084 924 1118
rect 36 1067 924 1084
<< nsubdiffcont >>
rect 66 1084 894 1118
<< poly >>
rect 108 1007 138 1033
rect 210 1007 240 1033
rect 312 1007 342 1033
rect 414 1007 444 1033
rect 516 1007 546 1033
rect 618 1007 648 1033
rect 720 1007 750 1033
rect 822 1007 852 1033
rect 108 514 138 557
rect 210 514 240 557
rect 39 504 240 514
rect 39 470 55 504
rect 89 470 240 504
rect 39 460 240 470
rect 108 427 138 460
rect 210 427 240 460
rect 312 514 342 557
rect 414 514 444 557
rect 516 514 546 557
rect 618 514 648 557
rect 720 514 750 557
rect 822 514 852 557
rect 312 504 921 514
rect 312 470 463 504
rect 497 470 667 504
rect 701 470 871 504
rect 905 470 921 504
rect 312 460 921 470
rect 312 427 342 460
rect 414 427 444 460
rect 516 427 546 460
rect 618 427 648 460
rect 720 427 750 460
rect 822 427 852 460
rect 108 201 138 227
rect 210 201 240 227
rect 312 201 342 227
rect 414 201 444 227
rect 516 201 546 227
rect 618 201 648 227
rect 720 201 750 227
rect 822 201 852 227
<< polycont >>
rect 55 470 89 504
rect 463 470 497 504
rect 667 470 701 504
rect 871 470 905 504
<< locali >>
rect 66 1118 894 1134
rect 55 1084 66 1100
rect 894 1084 905 1100
rect 55 1068 905 1084
rect 55 995 89 1068
rect 55 553 89 569
rect 157 995 191 1011
rect 39 504 105 507
rect 39 470 55 504
rect 89 470 105 504
rect 39 467 105 470
rect 55 415 89 431
rect 55 195 89 239
rect 157 415 191 569
rect 259 995 293 1068
rect 259 553 293 569
rect 361 995 395 1011
rect 157 223 191 239
rect 259 415 293 431
rect 259 195 293 239
rect 361 415 395 569
rect 463 995 497 1068
rect 463 553 497 569
rect 565 995 599 1011
rect 447 504 513 507
rect 447 470 463 504
rect 497 470 513 504
rect 447 467 513 470
rect 361 223 395 239
rect 463 415 497 431
rect 463 195 497 239
rect 565 415 599 569
rect 667 995 701 1068
rect 667 553 701 569
rect 769 995 803 1011
rect 651 504 717 507
rect 651 470 667 504
rect 701 470 717 504
rect 651 467 717 470
rect 565 223 599 239
rect 667 415 701 431
rect 667 195 701 239
rect 769 415 803 569
rect 871 995 905 1068
rect 871 553 905 569
rect 855 504 921 507
rect 855 470 871 504
rect 905 470 921 504
rect 855 467 921 470
rect 769 223 803 239
rect 871 415 905 431
rect 871 195 905 239
<< viali >>
rect 66 1084 894 1118
rect 55 470 89 504
rect 361 765 395 799
rect 157 310 191 344
rect 55 12 89 195
rect 565 765 599 799
rect 463 470 497 504
rect 259 12 293 195
rect 769 765 803 799
rect 667 470 701 504
rect 463 12 497 195
rect 871 470 905 504
rect 667 12 701 195
rect 871 12 905 195
<< metal1 >>
rect 0 1118 960 1320
rect 0 1084 66 1118
rect 894 1084 960 1118
rect 0 1072 960 1084
rect 349 799 960 822
rect 349 765 361 799
rect 395 765 565 799
rect 599 765 769 799
rect 803 765 960 799
rect 349 742 960 765
rect 0 504 101 510
rect 0 470 55 504
rect 89 470 101 504
rect 0 464 101 470
rect 451 504 917 510
rect 451 470 463 504
rect 497 470 667 504
rect 701 470 871 504
rect 905 470 917 504
rect 451 464 917 470
rect 457 350 503 464
rect 145 344 503 350
rect 145 310 157 344
rect 191 310 503 344
rect 145 304 503 310
rect 0 195 960 207
rect 0 12 55 195
rect 89 12 259 195
rect 293 12 463 195
rect 497 12 667 195
rect 701 12 871 195
rect 905 12 960 195
rect 0 0 960 12
<< labels >>
rlabel metal1 0 464 60 510 0 in
port 1 nsew signal input
rlabel metal1 900 742 960 822 0 out
port 2 nsew signal output
rlabel metal1 0 1072 960 1320 0 vdd_drv
port 3 nsew power bidirectional
rlabel metal1 0 0 960 207 0 vss
port 4 nsew ground bidirectional
<< end >>
