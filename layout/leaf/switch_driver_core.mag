magic
tech sky130A
magscale 1 2
timestamp 1797918561
<< nwell >>
rect 0 521 1776 1320
<< nmos >>
rect 108 227 138 427
rect 210 227 240 427
rect 312 227 342 427
rect 414 227 444 427
rect 516 227 546 427
rect 618 227 648 427
rect 720 227 750 427
rect 822 227 852 427
rect 924 227 954 427
rect 1026 227 1056 427
rect 1128 227 1158 427
rect 1230 227 1260 427
rect 1332 227 1362 427
rect 1434 227 1464 427
rect 1536 227 1566 427
rect 1638 227 1668 427
<< pmos >>
rect 108 557 138 1007
rect 210 557 240 1007
rect 312 557 342 907
rect 414 557 444 907
rect 516 557 546 907
rect 618 557 648 907
rect 720 557 750 907
rect 822 557 852 907
rect 924 557 954 907
rect 1026 557 1056 907
rect 1128 557 1158 907
rect 1230 557 1260 907
rect 1332 557 1362 907
rect 1434 557 1464 907
rect 1536 557 1566 907
rect 1638 557 1668 907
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
rect 954 415 1026 427
rect 954 239 973 415
rect 1007 239 1026 415
rect 954 227 1026 239
rect 1056 415 1128 427
rect 1056 239 1075 415
rect 1109 239 1128 415
rect 1056 227 1128 239
rect 1158 415 1230 427
rect 1158 239 1177 415
rect 1211 239 1230 415
rect 1158 227 1230 239
rect 1260 415 1332 427
rect 1260 239 1279 415
rect 1313 239 1332 415
rect 1260 227 1332 239
rect 1362 415 1434 427
rect 1362 239 1381 415
rect 1415 239 1434 415
rect 1362 227 1434 239
rect 1464 415 1536 427
rect 1464 239 1483 415
rect 1517 239 1536 415
rect 1464 227 1536 239
rect 1566 415 1638 427
rect 1566 239 1585 415
rect 1619 239 1638 415
rect 1566 227 1638 239
rect 1668 415 1740 427
rect 1668 239 1687 415
rect 1721 239 1740 415
rect 1668 227 1740 239
<< pdiff >>
rect 36 995 108 1007
rect 36 569 55 995
rect 89 569 108 995
rect 36 557 108 569
rect 138 995 210 1007
rect 138 569 157 995
rect 191 569 210 995
rect 138 557 210 569
rect 240 907 290 1007
rect 240 895 312 907
rect 240 569 259 895
rect 293 569 312 895
rect 240 557 312 569
rect 342 895 414 907
rect 342 569 361 895
rect 395 569 414 895
rect 342 557 414 569
rect 444 895 516 907
rect 444 569 463 895
rect 497 569 516 895
rect 444 557 516 569
rect 546 895 618 907
rect 546 569 565 895
rect 599 569 618 895
rect 546 557 618 569
rect 648 895 720 907
rect 648 569 667 895
rect 701 569 720 895
rect 648 557 720 569
rect 750 895 822 907
rect 750 569 769 895
rect 803 569 822 895
rect 750 557 822 569
rect 852 895 924 907
rect 852 569 871 895
rect 905 569 924 895
rect 852 557 924 569
rect 954 895 1026 907
rect 954 569 973 895
rect 1007 569 1026 895
rect 954 557 1026 569
rect 1056 895 1128 907
rect 1056 569 1075 895
rect 1109 569 1128 895
rect 1056 557 1128 569
rect 1158 895 1230 907
rect 1158 569 1177 895
rect 1211 569 1230 895
rect 1158 557 1230 569
rect 1260 895 1332 907
rect 1260 569 1279 895
rect 1313 569 1332 895
rect 1260 557 1332 569
rect 1362 895 1434 907
rect 1362 569 1381 895
rect 1415 569 1434 895
rect 1362 557 1434 569
rect 1464 895 1536 907
rect 1464 569 1483 895
rect 1517 569 1536 895
rect 1464 557 1536 569
rect 1566 895 1638 907
rect 1566 569 1585 895
rect 1619 569 1638 895
rect 1566 557 1638 569
rect 1668 895 1740 907
rect 1668 569 1687 895
rect 1721 569 1740 895
rect 1668 557 1740 569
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
rect 973 239 1007 415
rect 1075 239 1109 415
rect 1177 239 1211 415
rect 1279 239 1313 415
rect 1381 239 1415 415
rect 1483 239 1517 415
rect 1585 239 1619 415
rect 1687 239 1721 415
<< pdiffc >>
rect 55 569 89 995
rect 157 569 191 995
rect 259 569 293 895
rect 361 569 395 895
rect 463 569 497 895
rect 565 569 599 895
rect 667 569 701 895
rect 769 569 803 895
rect 871 569 905 895
rect 973 569 1007 895
rect 1075 569 1109 895
rect 1177 569 1211 895
rect 1279 569 1313 895
rect 1381 569 1415 895
rect 1483 569 1517 895
rect 1585 569 1619 895
rect 1687 569 1721 895
<< nsubdiff >>
rect 36 1118 1740 1135
rect 36 1084 66 1118
rect 1710 1084 1740 1118
rect 36 1067 1740 1084
<< nsubdiffcont >>
rect 66 1084 1710 1118
<< poly >>
rect 108 1007 138 1033
rect 210 1007 240 1033
rect 312 907 342 933
rect 414 907 444 933
rect 516 907 546 933
rect 618 907 648 933
rect 720 907 750 933
rect 822 907 852 933
rect 924 907 954 933
rect 1026 907 1056 933
rect 1128 907 1158 933
rect 1230 907 1260 933
rect 1332 907 1362 933
rect 1434 907 1464 933
rect 1536 907 1566 933
rect 1638 907 1668 933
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
rect 924 514 954 557
rect 1026 514 1056 557
rect 1128 514 1158 557
rect 1230 514 1260 557
rect 1332 514 1362 557
rect 1434 514 1464 557
rect 1536 514 1566 557
rect 1638 514 1668 557
rect 312 504 1737 514
rect 312 470 463 504
rect 497 470 667 504
rect 701 470 871 504
rect 905 470 1075 504
rect 1109 470 1279 504
rect 1313 470 1483 504
rect 1517 470 1687 504
rect 1721 470 1737 504
rect 312 460 1737 470
rect 312 427 342 460
rect 414 427 444 460
rect 516 427 546 460
rect 618 427 648 460
rect 720 427 750 460
rect 822 427 852 460
rect 924 427 954 460
rect 1026 427 1056 460
rect 1128 427 1158 460
rect 1230 427 1260 460
rect 1332 427 1362 460
rect 1434 427 1464 460
rect 1536 427 1566 460
rect 1638 427 1668 460
rect 108 201 138 227
rect 210 201 240 227
rect 312 201 342 227
rect 414 201 444 227
rect 516 201 546 227
rect 618 201 648 227
rect 720 201 750 227
rect 822 201 852 227
rect 924 201 954 227
rect 1026 201 1056 227
rect 1128 201 1158 227
rect 1230 201 1260 227
rect 1332 201 1362 227
rect 1434 201 1464 227
rect 1536 201 1566 227
rect 1638 201 1668 227
<< polycont >>
rect 55 470 89 504
rect 463 470 497 504
rect 667 470 701 504
rect 871 470 905 504
rect 1075 470 1109 504
rect 1279 470 1313 504
rect 1483 470 1517 504
rect 1687 470 1721 504
<< locali >>
rect 66 1118 1710 1134
rect 55 1084 66 1100
rect 1710 1084 1721 1100
rect 55 1068 1721 1084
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
rect 259 895 293 1068
rect 259 553 293 569
rect 361 895 395 911
rect 157 223 191 239
rect 259 415 293 431
rect 259 195 293 239
rect 361 415 395 569
rect 463 895 497 1068
rect 463 553 497 569
rect 565 895 599 911
rect 447 504 513 507
rect 447 470 463 504
rect 497 470 513 504
rect 447 467 513 470
rect 361 223 395 239
rect 463 415 497 431
rect 463 195 497 239
rect 565 415 599 569
rect 667 895 701 1068
rect 667 553 701 569
rect 769 895 803 911
rect 651 504 717 507
rect 651 470 667 504
rect 701 470 717 504
rect 651 467 717 470
rect 565 223 599 239
rect 667 415 701 431
rect 667 195 701 239
rect 769 415 803 569
rect 871 895 905 1068
rect 871 553 905 569
rect 973 895 1007 911
rect 855 504 921 507
rect 855 470 871 504
rect 905 470 921 504
rect 855 467 921 470
rect 769 223 803 239
rect 871 415 905 431
rect 871 195 905 239
rect 973 415 1007 569
rect 1075 895 1109 1068
rect 1075 553 1109 569
rect 1177 895 1211 911
rect 1059 504 1125 507
rect 1059 470 1075 504
rect 1109 470 1125 504
rect 1059 467 1125 470
rect 973 223 1007 239
rect 1075 415 1109 431
rect 1075 195 1109 239
rect 1177 415 1211 569
rect 1279 895 1313 1068
rect 1279 553 1313 569
rect 1381 895 1415 911
rect 1263 504 1329 507
rect 1263 470 1279 504
rect 1313 470 1329 504
rect 1263 467 1329 470
rect 1177 223 1211 239
rect 1279 415 1313 431
rect 1279 195 1313 239
rect 1381 415 1415 569
rect 1483 895 1517 1068
rect 1483 553 1517 569
rect 1585 895 1619 911
rect 1467 504 1533 507
rect 1467 470 1483 504
rect 1517 470 1533 504
rect 1467 467 1533 470
rect 1381 223 1415 239
rect 1483 415 1517 431
rect 1483 195 1517 239
rect 1585 415 1619 569
rect 1687 895 1721 1068
rect 1687 553 1721 569
rect 1671 504 1737 507
rect 1671 470 1687 504
rect 1721 470 1737 504
rect 1671 467 1737 470
rect 1585 223 1619 239
rect 1687 415 1721 431
rect 1687 195 1721 239
<< viali >>
rect 66 1084 1710 1118
rect 55 470 89 504
rect 361 715 395 749
rect 157 310 191 344
rect 55 12 89 195
rect 565 715 599 749
rect 463 470 497 504
rect 259 12 293 195
rect 769 715 803 749
rect 667 470 701 504
rect 463 12 497 195
rect 973 715 1007 749
rect 871 470 905 504
rect 667 12 701 195
rect 1177 715 1211 749
rect 1075 470 1109 504
rect 871 12 905 195
rect 1381 715 1415 749
rect 1279 470 1313 504
rect 1075 12 1109 195
rect 1585 715 1619 749
rect 1483 470 1517 504
rect 1279 12 1313 195
rect 1687 470 1721 504
rect 1483 12 1517 195
rect 1687 12 1721 195
<< metal1 >>
rect 0 1118 1776 1320
rect 0 1084 66 1118
rect 1710 1084 1776 1118
rect 0 1072 1776 1084
rect 349 749 1776 772
rect 349 715 361 749
rect 395 715 565 749
rect 599 715 769 749
rect 803 715 973 749
rect 1007 715 1177 749
rect 1211 715 1381 749
rect 1415 715 1585 749
rect 1619 715 1776 749
rect 349 692 1776 715
rect 0 504 101 510
rect 0 470 55 504
rect 89 470 101 504
rect 0 464 101 470
rect 451 504 1733 510
rect 451 470 463 504
rect 497 470 667 504
rect 701 470 871 504
rect 905 470 1075 504
rect 1109 470 1279 504
rect 1313 470 1483 504
rect 1517 470 1687 504
rect 1721 470 1733 504
rect 451 464 1733 470
rect 457 350 503 464
rect 145 344 503 350
rect 145 310 157 344
rect 191 310 503 344
rect 145 304 503 310
rect 0 195 1776 207
rect 0 12 55 195
rect 89 12 259 195
rect 293 12 463 195
rect 497 12 667 195
rect 701 12 871 195
rect 905 12 1075 195
rect 1109 12 1279 195
rect 1313 12 1483 195
rect 1517 12 1687 195
rect 1721 12 1776 195
rect 0 0 1776 12
<< labels >>
rlabel metal1 0 464 60 510 0 in
port 1 nsew signal input
rlabel metal1 1716 692 1776 772 0 out
port 2 nsew signal output
rlabel metal1 0 1072 1776 1320 0 vdd_drv
port 3 nsew power bidirectional
rlabel metal1 0 0 1776 207 0 vss
port 4 nsew ground bidirectional
<< end >>
