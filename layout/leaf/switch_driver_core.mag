magic
tech sky130A
magscale 1 2
timestamp 1797999232
<< nwell >>
rect 0 521 348 1320
rect 602 521 2174 1320
<< nmos >>
rect 108 227 138 427
rect 210 227 240 427
rect 710 227 740 427
rect 812 227 842 427
rect 914 227 944 427
rect 1016 227 1046 427
rect 1118 227 1148 427
rect 1220 227 1250 427
rect 1322 227 1352 427
rect 1424 227 1454 427
rect 1526 227 1556 427
rect 1628 227 1658 427
rect 1730 227 1760 427
rect 1832 227 1862 427
rect 1934 227 1964 427
rect 2036 227 2066 427
<< pmos >>
rect 108 557 138 1007
rect 210 557 240 1007
rect 710 557 740 907
rect 812 557 842 907
rect 914 557 944 907
rect 1016 557 1046 907
rect 1118 557 1148 907
rect 1220 557 1250 907
rect 1322 557 1352 907
rect 1424 557 1454 907
rect 1526 557 1556 907
rect 1628 557 1658 907
rect 1730 557 1760 907
rect 1832 557 1862 907
rect 1934 557 1964 907
rect 2036 557 2066 907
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
rect 638 415 710 427
rect 638 239 657 415
rect 691 239 710 415
rect 638 227 710 239
rect 740 415 812 427
rect 740 239 759 415
rect 793 239 812 415
rect 740 227 812 239
rect 842 415 914 427
rect 842 239 861 415
rect 895 239 914 415
rect 842 227 914 239
rect 944 415 1016 427
rect 944 239 963 415
rect 997 239 1016 415
rect 944 227 1016 239
rect 1046 415 1118 427
rect 1046 239 1065 415
rect 1099 239 1118 415
rect 1046 227 1118 239
rect 1148 415 1220 427
rect 1148 239 1167 415
rect 1201 239 1220 415
rect 1148 227 1220 239
rect 1250 415 1322 427
rect 1250 239 1269 415
rect 1303 239 1322 415
rect 1250 227 1322 239
rect 1352 415 1424 427
rect 1352 239 1371 415
rect 1405 239 1424 415
rect 1352 227 1424 239
rect 1454 415 1526 427
rect 1454 239 1473 415
rect 1507 239 1526 415
rect 1454 227 1526 239
rect 1556 415 1628 427
rect 1556 239 1575 415
rect 1609 239 1628 415
rect 1556 227 1628 239
rect 1658 415 1730 427
rect 1658 239 1677 415
rect 1711 239 1730 415
rect 1658 227 1730 239
rect 1760 415 1832 427
rect 1760 239 1779 415
rect 1813 239 1832 415
rect 1760 227 1832 239
rect 1862 415 1934 427
rect 1862 239 1881 415
rect 1915 239 1934 415
rect 1862 227 1934 239
rect 1964 415 2036 427
rect 1964 239 1983 415
rect 2017 239 2036 415
rect 1964 227 2036 239
rect 2066 415 2138 427
rect 2066 239 2085 415
rect 2119 239 2138 415
rect 2066 227 2138 239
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
rect 638 895 710 907
rect 638 569 657 895
rect 691 569 710 895
rect 638 557 710 569
rect 740 895 812 907
rect 740 569 759 895
rect 793 569 812 895
rect 740 557 812 569
rect 842 895 914 907
rect 842 569 861 895
rect 895 569 914 895
rect 842 557 914 569
rect 944 895 1016 907
rect 944 569 963 895
rect 997 569 1016 895
rect 944 557 1016 569
rect 1046 895 1118 907
rect 1046 569 1065 895
rect 1099 569 1118 895
rect 1046 557 1118 569
rect 1148 895 1220 907
rect 1148 569 1167 895
rect 1201 569 1220 895
rect 1148 557 1220 569
rect 1250 895 1322 907
rect 1250 569 1269 895
rect 1303 569 1322 895
rect 1250 557 1322 569
rect 1352 895 1424 907
rect 1352 569 1371 895
rect 1405 569 1424 895
rect 1352 557 1424 569
rect 1454 895 1526 907
rect 1454 569 1473 895
rect 1507 569 1526 895
rect 1454 557 1526 569
rect 1556 895 1628 907
rect 1556 569 1575 895
rect 1609 569 1628 895
rect 1556 557 1628 569
rect 1658 895 1730 907
rect 1658 569 1677 895
rect 1711 569 1730 895
rect 1658 557 1730 569
rect 1760 895 1832 907
rect 1760 569 1779 895
rect 1813 569 1832 895
rect 1760 557 1832 569
rect 1862 895 1934 907
rect 1862 569 1881 895
rect 1915 569 1934 895
rect 1862 557 1934 569
rect 1964 895 2036 907
rect 1964 569 1983 895
rect 2017 569 2036 895
rect 1964 557 2036 569
rect 2066 895 2138 907
rect 2066 569 2085 895
rect 2119 569 2138 895
rect 2066 557 2138 569
<< ndiffc >>
rect 55 239 89 415
rect 157 239 191 415
rect 259 239 293 415
rect 657 239 691 415
rect 759 239 793 415
rect 861 239 895 415
rect 963 239 997 415
rect 1065 239 1099 415
rect 1167 239 1201 415
rect 1269 239 1303 415
rect 1371 239 1405 415
rect 1473 239 1507 415
rect 1575 239 1609 415
rect 1677 239 1711 415
rect 1779 239 1813 415
rect 1881 239 1915 415
rect 1983 239 2017 415
rect 2085 239 2119 415
<< pdiffc >>
rect 55 569 89 995
rect 157 569 191 995
rect 259 569 293 995
rect 657 569 691 895
rect 759 569 793 895
rect 861 569 895 895
rect 963 569 997 895
rect 1065 569 1099 895
rect 1167 569 1201 895
rect 1269 569 1303 895
rect 1371 569 1405 895
rect 1473 569 1507 895
rect 1575 569 1609 895
rect 1677 569 1711 895
rect 1779 569 1813 895
rect 1881 569 1915 895
rect 1983 569 2017 895
rect 2085 569 2119 895
<< nsubdiff >>
rect 36 1118 312 1135
rect 36 1084 66 1118
rect 282 1084 312 1118
rect 36 1067 312 1084
rect 638 1118 2138 1135
rect 638 1084 668 1118
rect 2108 1084 2138 1118
rect 638 1067 2138 1084
<< nsubdiffcont >>
rect 66 1084 282 1118
rect 668 1084 2108 1118
<< poly >>
rect 108 1007 138 1033
rect 210 1007 240 1033
rect 710 907 740 933
rect 812 907 842 933
rect 914 907 944 933
rect 1016 907 1046 933
rect 1118 907 1148 933
rect 1220 907 1250 933
rect 1322 907 1352 933
rect 1424 907 1454 933
rect 1526 907 1556 933
rect 1628 907 1658 933
rect 1730 907 1760 933
rect 1832 907 1862 933
rect 1934 907 1964 933
rect 2036 907 2066 933
rect 108 514 138 557
rect 210 514 240 557
rect 710 514 740 557
rect 812 514 842 557
rect 914 514 944 557
rect 1016 514 1046 557
rect 1118 514 1148 557
rect 1220 514 1250 557
rect 1322 514 1352 557
rect 1424 514 1454 557
rect 1526 514 1556 557
rect 1628 514 1658 557
rect 1730 514 1760 557
rect 1832 514 1862 557
rect 1934 514 1964 557
rect 2036 514 2066 557
rect 39 504 309 514
rect 39 470 55 504
rect 89 470 259 504
rect 293 470 309 504
rect 39 460 309 470
rect 641 504 2135 514
rect 641 470 657 504
rect 691 470 861 504
rect 895 470 1065 504
rect 1099 470 1269 504
rect 1303 470 1473 504
rect 1507 470 1677 504
rect 1711 470 1881 504
rect 1915 470 2085 504
rect 2119 470 2135 504
rect 641 460 2135 470
rect 108 427 138 460
rect 210 427 240 460
rect 710 427 740 460
rect 812 427 842 460
rect 914 427 944 460
rect 1016 427 1046 460
rect 1118 427 1148 460
rect 1220 427 1250 460
rect 1322 427 1352 460
rect 1424 427 1454 460
rect 1526 427 1556 460
rect 1628 427 1658 460
rect 1730 427 1760 460
rect 1832 427 1862 460
rect 1934 427 1964 460
rect 2036 427 2066 460
rect 108 201 138 227
rect 210 201 240 227
rect 710 201 740 227
rect 812 201 842 227
rect 914 201 944 227
rect 1016 201 1046 227
rect 1118 201 1148 227
rect 1220 201 1250 227
rect 1322 201 1352 227
rect 1424 201 1454 227
rect 1526 201 1556 227
rect 1628 201 1658 227
rect 1730 201 1760 227
rect 1832 201 1862 227
rect 1934 201 1964 227
rect 2036 201 2066 227
<< polycont >>
rect 55 470 89 504
rect 259 470 293 504
rect 657 470 691 504
rect 861 470 895 504
rect 1065 470 1099 504
rect 1269 470 1303 504
rect 1473 470 1507 504
rect 1677 470 1711 504
rect 1881 470 1915 504
rect 2085 470 2119 504
<< locali >>
rect 66 1118 282 1134
rect 55 1084 66 1100
rect 668 1118 2108 1134
rect 282 1084 293 1100
rect 55 1068 293 1084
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
rect 657 1084 668 1100
rect 2108 1084 2119 1100
rect 657 1068 2119 1084
rect 657 895 691 1068
rect 657 553 691 569
rect 759 895 793 911
rect 243 504 309 507
rect 243 470 259 504
rect 293 470 309 504
rect 243 467 309 470
rect 641 504 707 507
rect 641 470 657 504
rect 691 470 707 504
rect 641 467 707 470
rect 157 223 191 239
rect 259 415 293 431
rect 259 195 293 239
rect 657 415 691 431
rect 657 195 691 239
rect 759 415 793 569
rect 861 895 895 1068
rect 861 553 895 569
rect 963 895 997 911
rect 845 504 911 507
rect 845 470 861 504
rect 895 470 911 504
rect 845 467 911 470
rect 759 223 793 239
rect 861 415 895 431
rect 861 195 895 239
rect 963 415 997 569
rect 1065 895 1099 1068
rect 1065 553 1099 569
rect 1167 895 1201 911
rect 1049 504 1115 507
rect 1049 470 1065 504
rect 1099 470 1115 504
rect 1049 467 1115 470
rect 963 223 997 239
rect 1065 415 1099 431
rect 1065 195 1099 239
rect 1167 415 1201 569
rect 1269 895 1303 1068
rect 1269 553 1303 569
rect 1371 895 1405 911
rect 1253 504 1319 507
rect 1253 470 1269 504
rect 1303 470 1319 504
rect 1253 467 1319 470
rect 1167 223 1201 239
rect 1269 415 1303 431
rect 1269 195 1303 239
rect 1371 415 1405 569
rect 1473 895 1507 1068
rect 1473 553 1507 569
rect 1575 895 1609 911
rect 1457 504 1523 507
rect 1457 470 1473 504
rect 1507 470 1523 504
rect 1457 467 1523 470
rect 1371 223 1405 239
rect 1473 415 1507 431
rect 1473 195 1507 239
rect 1575 415 1609 569
rect 1677 895 1711 1068
rect 1677 553 1711 569
rect 1779 895 1813 911
rect 1661 504 1727 507
rect 1661 470 1677 504
rect 1711 470 1727 504
rect 1661 467 1727 470
rect 1575 223 1609 239
rect 1677 415 1711 431
rect 1677 195 1711 239
rect 1779 415 1813 569
rect 1881 895 1915 1068
rect 1881 553 1915 569
rect 1983 895 2017 911
rect 1865 504 1931 507
rect 1865 470 1881 504
rect 1915 470 1931 504
rect 1865 467 1931 470
rect 1779 223 1813 239
rect 1881 415 1915 431
rect 1881 195 1915 239
rect 1983 415 2017 569
rect 2085 895 2119 1068
rect 2085 553 2119 569
rect 2069 504 2135 507
rect 2069 470 2085 504
rect 2119 470 2135 504
rect 2069 467 2135 470
rect 1983 223 2017 239
rect 2085 415 2119 431
rect 2085 195 2119 239
<< viali >>
rect 66 1084 282 1118
rect 55 470 89 504
rect 668 1084 2108 1118
rect 759 715 793 749
rect 259 470 293 504
rect 657 470 691 504
rect 157 310 191 344
rect 55 12 89 195
rect 259 12 293 195
rect 963 715 997 749
rect 861 470 895 504
rect 657 12 691 195
rect 1167 715 1201 749
rect 1065 470 1099 504
rect 861 12 895 195
rect 1371 715 1405 749
rect 1269 470 1303 504
rect 1065 12 1099 195
rect 1575 715 1609 749
rect 1473 470 1507 504
rect 1269 12 1303 195
rect 1779 715 1813 749
rect 1677 470 1711 504
rect 1473 12 1507 195
rect 1983 715 2017 749
rect 1881 470 1915 504
rect 1677 12 1711 195
rect 2085 470 2119 504
rect 1881 12 1915 195
rect 2085 12 2119 195
<< metal1 >>
rect 0 1118 348 1320
rect 0 1084 66 1118
rect 282 1084 348 1118
rect 0 1072 348 1084
rect 602 1118 2174 1320
rect 602 1084 668 1118
rect 2108 1084 2174 1118
rect 602 1072 2174 1084
rect 747 749 2174 772
rect 747 715 759 749
rect 793 715 963 749
rect 997 715 1167 749
rect 1201 715 1371 749
rect 1405 715 1575 749
rect 1609 715 1779 749
rect 1813 715 1983 749
rect 2017 715 2174 749
rect 747 692 2174 715
rect 0 504 305 510
rect 0 470 55 504
rect 89 470 259 504
rect 293 470 305 504
rect 0 464 305 470
rect 452 504 2131 510
rect 452 470 657 504
rect 691 470 861 504
rect 895 470 1065 504
rect 1099 470 1269 504
rect 1303 470 1473 504
rect 1507 470 1677 504
rect 1711 470 1881 504
rect 1915 470 2085 504
rect 2119 470 2131 504
rect 452 464 2131 470
rect 452 350 498 464
rect 145 344 498 350
rect 145 310 157 344
rect 191 310 498 344
rect 145 304 498 310
rect 0 195 2174 207
rect 0 12 55 195
rect 89 12 259 195
rect 293 12 657 195
rect 691 12 861 195
rect 895 12 1065 195
rect 1099 12 1269 195
rect 1303 12 1473 195
rect 1507 12 1677 195
rect 1711 12 1881 195
rect 1915 12 2085 195
rect 2119 12 2174 195
rect 0 0 2174 12
<< labels >>
rlabel metal1 0 464 60 510 0 in
port 1 nsew signal input
rlabel metal1 2114 692 2174 772 0 out
port 2 nsew signal output
rlabel metal1 0 1072 348 1320 0 vdd_drv
port 3 nsew power bidirectional
rlabel metal1 602 1072 2174 1320 0 rail
port 4 nsew power bidirectional
rlabel metal1 0 0 2174 207 0 vss
port 5 nsew ground bidirectional
<< end >>
