magic
tech sky130A
magscale 1 2
timestamp 1797881943
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 740 1024 1610
<< nmos >>
rect 72 250 292 650
rect 352 250 382 650
rect 606 250 826 650
rect 886 250 916 650
<< pmos >>
rect 352 810 382 1410
rect 886 810 916 1410
<< ndiff >>
rect 0 610 72 650
rect 0 290 19 610
rect 53 290 72 610
rect 0 250 72 290
rect 292 250 352 650
rect 382 610 454 650
rect 382 290 401 610
rect 435 290 454 610
rect 382 250 454 290
rect 534 610 606 650
rect 534 290 553 610
rect 587 290 606 610
rect 534 250 606 290
rect 826 250 886 650
rect 916 610 988 650
rect 916 290 935 610
rect 969 290 988 610
rect 916 250 988 290
<< pdiff >>
rect 280 1370 352 1410
rect 280 850 299 1370
rect 333 850 352 1370
rect 280 810 352 850
rect 382 1370 454 1410
rect 382 850 401 1370
rect 435 850 454 1370
rect 382 810 454 850
rect 814 1370 886 1410
rect 814 850 833 1370
rect 867 850 886 1370
rect 814 810 886 850
rect 916 1370 988 1410
rect 916 850 935 1370
rect 969 850 988 1370
rect 916 810 988 850
<< ndiffc >>
rect 19 290 53 610
rect 401 290 435 610
rect 553 290 587 610
rect 935 290 969 610
<< pdiffc >>
rect 299 850 333 1370
rect 401 850 435 1370
rect 833 850 867 1370
rect 935 850 969 1370
<< nsubdiff >>
rect 60 1521 964 1538
rect 60 1487 90 1521
rect 934 1487 964 1521
rect 60 1470 964 1487
<< nsubdiffcont >>
rect 90 1487 934 1521
<< poly >>
rect 352 1410 382 1436
rect 886 1410 916 1436
rect 352 772 382 810
rect 886 772 916 810
rect 298 762 382 772
rect 298 728 314 762
rect 348 728 382 762
rect 298 718 382 728
rect 832 762 916 772
rect 832 728 848 762
rect 882 728 916 762
rect 832 718 916 728
rect 72 650 292 676
rect 352 650 382 718
rect 606 650 826 676
rect 886 650 916 718
rect 72 178 292 250
rect 352 224 382 250
rect 606 178 826 250
rect 886 224 916 250
rect 72 161 826 178
rect 72 127 426 161
rect 460 127 826 161
rect 72 110 826 127
<< polycont >>
rect 314 728 348 762
rect 848 728 882 762
rect 426 127 460 161
<< locali >>
rect 90 1521 934 1537
rect 90 1471 934 1487
rect 299 1370 333 1386
rect 299 834 333 850
rect 401 1370 435 1386
rect 401 834 435 850
rect 833 1370 867 1386
rect 833 834 867 850
rect 935 1370 969 1386
rect 935 834 969 850
rect 314 762 348 778
rect 314 712 348 728
rect 848 762 882 778
rect 848 712 882 728
rect 19 610 53 626
rect 19 274 53 290
rect 401 610 435 626
rect 401 274 435 290
rect 553 610 587 626
rect 553 274 587 290
rect 935 610 969 626
rect 935 274 969 290
rect 426 161 460 177
rect 426 111 460 127
<< viali >>
rect 90 1487 934 1521
rect 299 850 333 1370
rect 401 850 435 1370
rect 833 850 867 1370
rect 935 850 969 1370
rect 314 728 348 762
rect 848 728 882 762
rect 19 290 53 610
rect 401 290 435 610
rect 553 290 587 610
rect 935 290 969 610
rect 426 127 460 161
<< metal1 >>
rect 0 1530 1024 1552
rect 0 1478 60 1530
rect 964 1478 1024 1530
rect 0 1456 1024 1478
rect 290 1370 342 1456
rect 290 850 299 1370
rect 333 850 342 1370
rect 290 838 342 850
rect 392 1370 444 1382
rect 392 850 401 1370
rect 435 850 444 1370
rect 298 771 364 782
rect 298 719 305 771
rect 357 719 364 771
rect 298 708 364 719
rect 392 774 444 850
rect 824 1370 876 1456
rect 824 850 833 1370
rect 867 850 876 1370
rect 824 838 876 850
rect 926 1370 978 1382
rect 926 1022 935 1370
rect 969 1022 978 1370
rect 926 850 935 970
rect 969 850 978 970
rect 832 774 898 782
rect 392 762 898 774
rect 392 728 848 762
rect 882 728 898 762
rect 392 716 898 728
rect 10 610 62 622
rect 10 290 19 610
rect 53 290 62 610
rect 10 80 62 290
rect 392 610 444 716
rect 832 708 898 716
rect 926 771 978 850
rect 392 442 401 610
rect 435 442 444 610
rect 392 290 401 390
rect 435 290 444 390
rect 392 278 444 290
rect 544 610 596 622
rect 544 290 553 610
rect 587 290 596 610
rect 408 170 478 173
rect 408 118 417 170
rect 469 118 478 170
rect 408 115 478 118
rect 544 80 596 290
rect 926 610 978 719
rect 926 290 935 610
rect 969 290 978 610
rect 926 278 978 290
rect 0 66 1024 80
rect 0 14 120 66
rect 172 14 1024 66
rect 0 0 1024 14
<< via1 >>
rect 60 1521 964 1530
rect 60 1487 90 1521
rect 90 1487 934 1521
rect 934 1487 964 1521
rect 60 1478 964 1487
rect 305 762 357 771
rect 305 728 314 762
rect 314 728 348 762
rect 348 728 357 762
rect 305 719 357 728
rect 926 970 935 1022
rect 935 970 969 1022
rect 969 970 978 1022
rect 926 719 978 771
rect 392 390 401 442
rect 401 390 435 442
rect 435 390 444 442
rect 417 161 469 170
rect 417 127 426 161
rect 426 127 460 161
rect 460 127 469 161
rect 417 118 469 127
rect 120 14 172 66
<< metal2 >>
rect 0 1530 1024 1552
rect 0 1478 60 1530
rect 964 1478 1024 1530
rect 0 1456 1024 1478
rect 820 1030 1024 1042
rect 820 970 840 1030
rect 900 1022 1024 1030
rect 900 970 926 1022
rect 978 970 1024 1022
rect 820 950 1024 970
rect 0 771 370 790
rect 0 719 305 771
rect 357 719 370 771
rect 0 700 370 719
rect 914 771 1024 790
rect 914 719 926 771
rect 978 719 1024 771
rect 914 700 1024 719
rect 380 442 940 462
rect 380 390 392 442
rect 444 440 940 442
rect 444 390 840 440
rect 380 380 840 390
rect 900 380 940 440
rect 380 370 940 380
rect 0 170 1024 182
rect 0 118 417 170
rect 469 118 1024 170
rect 0 110 1024 118
rect 12 70 200 80
rect 12 10 30 70
rect 90 66 200 70
rect 90 14 120 66
rect 172 14 200 66
rect 90 10 200 14
rect 12 0 200 10
<< via2 >>
rect 840 970 900 1030
rect 840 380 900 440
rect 30 10 90 70
<< metal3 >>
rect 12 70 508 1166
rect 820 1098 940 1110
rect 820 1034 840 1098
rect 904 1034 940 1098
rect 820 1030 940 1034
rect 820 970 840 1030
rect 900 970 940 1030
rect 820 930 940 970
rect 820 508 940 520
rect 820 444 840 508
rect 904 444 940 508
rect 820 440 940 444
rect 820 380 840 440
rect 900 380 940 440
rect 820 340 940 380
rect 12 10 30 70
rect 90 10 508 70
rect 12 0 508 10
<< via3 >>
rect 840 1034 904 1098
rect 840 444 904 508
<< mimcap >>
rect 40 1098 480 1138
rect 40 738 80 1098
rect 440 738 480 1098
rect 40 698 480 738
rect 40 490 480 530
rect 40 130 80 490
rect 440 130 480 490
rect 40 90 480 130
<< mimcapcontact >>
rect 80 738 440 1098
rect 80 130 440 490
<< metal4 >>
rect 40 1110 480 1138
rect 40 1098 940 1110
rect 40 738 80 1098
rect 440 1034 840 1098
rect 904 1034 940 1098
rect 440 1022 940 1034
rect 440 738 480 1022
rect 40 698 480 738
rect 40 520 480 530
rect 40 508 940 520
rect 40 490 840 508
rect 40 130 80 490
rect 440 444 840 490
rect 904 444 940 508
rect 440 432 940 444
rect 440 130 480 432
rect 40 90 480 130
<< labels >>
rlabel metal2 0 700 100 790 0 in
port 1 nsew signal input
rlabel metal2 924 700 1024 790 0 out
port 2 nsew signal output
rlabel metal2 0 110 1024 182 0 vctrl
port 3 nsew analog input
rlabel metal2 0 1456 1024 1552 0 vdd
port 4 nsew power bidirectional
rlabel metal1 0 0 1024 80 0 vss
port 5 nsew ground bidirectional
<< end >>
