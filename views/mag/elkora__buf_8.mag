magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 1986 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 125 107 225 287
rect 281 107 381 287
rect 437 107 537 287
rect 602 107 702 237
rect 758 107 858 237
rect 914 107 1014 237
rect 1070 107 1170 237
rect 1226 107 1326 237
rect 1382 107 1482 237
rect 1538 107 1638 237
rect 1694 107 1794 237
<< mvpmos >>
rect 125 443 225 743
rect 281 443 381 743
rect 437 443 537 743
rect 602 583 702 743
rect 758 583 858 743
rect 914 583 1014 743
rect 1070 583 1170 743
rect 1226 583 1326 743
rect 1382 583 1482 743
rect 1538 583 1638 743
rect 1694 583 1794 743
<< mvndiff >>
rect 72 107 125 146
rect 225 107 281 146
rect 381 107 437 146
rect 537 107 602 121
rect 702 107 758 121
rect 858 107 914 121
rect 1014 107 1070 121
rect 1170 107 1226 121
rect 1326 107 1382 121
rect 1482 107 1538 121
rect 1638 107 1694 121
rect 1794 107 1847 121
rect 537 121 548 155
rect 582 121 602 155
rect 702 121 713 155
rect 747 121 758 155
rect 858 121 869 155
rect 903 121 914 155
rect 1014 121 1025 155
rect 1059 121 1070 155
rect 1170 121 1181 155
rect 1215 121 1226 155
rect 1326 121 1337 155
rect 1371 121 1382 155
rect 1482 121 1493 155
rect 1527 121 1538 155
rect 1638 121 1649 155
rect 1683 121 1694 155
rect 1794 121 1805 155
rect 1839 121 1847 155
rect 72 146 80 180
rect 114 146 125 180
rect 225 146 236 180
rect 270 146 281 180
rect 381 146 392 180
rect 426 146 437 180
rect 537 155 602 189
rect 702 155 758 189
rect 858 155 914 189
rect 1014 155 1070 189
rect 1170 155 1226 189
rect 1326 155 1382 189
rect 1482 155 1538 189
rect 1638 155 1694 189
rect 1794 155 1847 189
rect 72 180 125 214
rect 225 180 281 214
rect 381 180 437 214
rect 537 189 548 223
rect 582 189 602 223
rect 702 189 713 223
rect 747 189 758 223
rect 858 189 869 223
rect 903 189 914 223
rect 1014 189 1025 223
rect 1059 189 1070 223
rect 1170 189 1181 223
rect 1215 189 1226 223
rect 1326 189 1337 223
rect 1371 189 1382 223
rect 1482 189 1493 223
rect 1527 189 1538 223
rect 1638 189 1649 223
rect 1683 189 1694 223
rect 1794 189 1805 223
rect 1839 189 1847 223
rect 72 214 80 248
rect 114 214 125 248
rect 225 214 236 248
rect 270 214 281 248
rect 381 214 392 248
rect 426 214 437 248
rect 537 223 602 237
rect 702 223 758 237
rect 858 223 914 237
rect 1014 223 1070 237
rect 1170 223 1226 237
rect 1326 223 1382 237
rect 1482 223 1538 237
rect 1638 223 1694 237
rect 1794 223 1847 237
rect 537 237 587 287
rect 72 248 125 287
rect 225 248 281 287
rect 381 248 437 287
<< mvpdiff >>
rect 72 443 125 474
rect 225 443 281 474
rect 381 443 437 474
rect 537 443 587 583
rect 72 474 80 508
rect 114 474 125 508
rect 225 474 236 508
rect 270 474 281 508
rect 381 474 392 508
rect 426 474 437 508
rect 72 508 125 542
rect 225 508 281 542
rect 381 508 437 542
rect 72 542 80 576
rect 114 542 125 576
rect 225 542 236 576
rect 270 542 281 576
rect 381 542 392 576
rect 426 542 437 576
rect 72 576 125 610
rect 225 576 281 610
rect 381 576 437 610
rect 537 583 602 612
rect 702 583 758 612
rect 858 583 914 612
rect 1014 583 1070 612
rect 1170 583 1226 612
rect 1326 583 1382 612
rect 1482 583 1538 612
rect 1638 583 1694 612
rect 1794 583 1847 612
rect 72 610 80 644
rect 114 610 125 644
rect 225 610 236 644
rect 270 610 281 644
rect 381 610 392 644
rect 426 610 437 644
rect 537 612 548 646
rect 582 612 602 646
rect 702 612 713 646
rect 747 612 758 646
rect 858 612 869 646
rect 903 612 914 646
rect 1014 612 1025 646
rect 1059 612 1070 646
rect 1170 612 1181 646
rect 1215 612 1226 646
rect 1326 612 1337 646
rect 1371 612 1382 646
rect 1482 612 1493 646
rect 1527 612 1538 646
rect 1638 612 1649 646
rect 1683 612 1694 646
rect 1794 612 1805 646
rect 1839 612 1847 646
rect 72 644 125 678
rect 225 644 281 678
rect 381 644 437 678
rect 537 646 602 680
rect 702 646 758 680
rect 858 646 914 680
rect 1014 646 1070 680
rect 1170 646 1226 680
rect 1326 646 1382 680
rect 1482 646 1538 680
rect 1638 646 1694 680
rect 1794 646 1847 680
rect 72 678 80 712
rect 114 678 125 712
rect 225 678 236 712
rect 270 678 281 712
rect 381 678 392 712
rect 426 678 437 712
rect 537 680 548 714
rect 582 680 602 714
rect 702 680 713 714
rect 747 680 758 714
rect 858 680 869 714
rect 903 680 914 714
rect 1014 680 1025 714
rect 1059 680 1070 714
rect 1170 680 1181 714
rect 1215 680 1226 714
rect 1326 680 1337 714
rect 1371 680 1382 714
rect 1482 680 1493 714
rect 1527 680 1538 714
rect 1638 680 1649 714
rect 1683 680 1694 714
rect 1794 680 1805 714
rect 1839 680 1847 714
rect 72 712 125 743
rect 225 712 281 743
rect 381 712 437 743
rect 537 714 602 743
rect 702 714 758 743
rect 858 714 914 743
rect 1014 714 1070 743
rect 1170 714 1226 743
rect 1326 714 1382 743
rect 1482 714 1538 743
rect 1638 714 1694 743
rect 1794 714 1847 743
<< poly >>
rect 125 81 225 107
rect 281 81 381 107
rect 437 81 537 107
rect 602 81 702 107
rect 758 81 858 107
rect 914 81 1014 107
rect 1070 81 1170 107
rect 1226 81 1326 107
rect 1382 81 1482 107
rect 1538 81 1638 107
rect 1694 81 1794 107
rect 602 237 702 282
rect 758 237 858 282
rect 914 237 1014 282
rect 1070 237 1170 282
rect 1226 237 1326 282
rect 1382 237 1482 282
rect 1538 237 1638 282
rect 1694 237 1794 282
rect 602 282 629 316
rect 663 282 1794 316
rect 125 287 225 362
rect 281 287 381 362
rect 437 287 537 362
rect 602 316 702 583
rect 758 316 858 583
rect 914 316 1014 583
rect 1070 316 1170 583
rect 1226 316 1326 583
rect 1382 316 1482 583
rect 1538 316 1638 583
rect 1694 316 1794 583
rect 125 362 164 396
rect 198 362 537 396
rect 125 396 225 443
rect 281 396 381 443
rect 437 396 537 443
rect 125 743 225 769
rect 281 743 381 769
rect 437 743 537 769
rect 602 743 702 769
rect 758 743 858 769
rect 914 743 1014 769
rect 1070 743 1170 769
rect 1226 743 1326 769
rect 1382 743 1482 769
rect 1538 743 1638 769
rect 1694 743 1794 769
<< mvndiffc >>
rect 548 121 582 155
rect 713 121 747 155
rect 869 121 903 155
rect 1025 121 1059 155
rect 1181 121 1215 155
rect 1337 121 1371 155
rect 1493 121 1527 155
rect 1649 121 1683 155
rect 1805 121 1839 155
rect 80 146 114 180
rect 236 146 270 180
rect 392 146 426 180
rect 548 189 582 223
rect 713 189 747 223
rect 869 189 903 223
rect 1025 189 1059 223
rect 1181 189 1215 223
rect 1337 189 1371 223
rect 1493 189 1527 223
rect 1649 189 1683 223
rect 1805 189 1839 223
rect 80 214 114 248
rect 236 214 270 248
rect 392 214 426 248
<< mvpdiffc >>
rect 80 474 114 508
rect 236 474 270 508
rect 392 474 426 508
rect 80 542 114 576
rect 236 542 270 576
rect 392 542 426 576
rect 80 610 114 644
rect 236 610 270 644
rect 392 610 426 644
rect 548 612 582 646
rect 713 612 747 646
rect 869 612 903 646
rect 1025 612 1059 646
rect 1181 612 1215 646
rect 1337 612 1371 646
rect 1493 612 1527 646
rect 1649 612 1683 646
rect 1805 612 1839 646
rect 80 678 114 712
rect 236 678 270 712
rect 392 678 426 712
rect 548 680 582 714
rect 713 680 747 714
rect 869 680 903 714
rect 1025 680 1059 714
rect 1181 680 1215 714
rect 1337 680 1371 714
rect 1493 680 1527 714
rect 1649 680 1683 714
rect 1805 680 1839 714
<< polycont >>
rect 629 282 663 316
rect 164 362 198 396
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1920 17
rect 220 17 286 146
rect 532 17 598 121
rect 853 17 919 121
rect 1165 17 1231 121
rect 1477 17 1543 121
rect 1789 17 1855 121
rect 713 105 747 121
rect 1025 105 1059 121
rect 1337 105 1371 121
rect 1649 105 1683 121
rect 532 121 548 155
rect 582 121 598 155
rect 853 121 869 155
rect 903 121 919 155
rect 1165 121 1181 155
rect 1215 121 1231 155
rect 1477 121 1493 155
rect 1527 121 1543 155
rect 1789 121 1805 155
rect 1839 121 1855 155
rect 80 130 114 146
rect 392 130 426 146
rect 220 146 236 180
rect 270 146 286 180
rect 532 155 598 189
rect 713 155 747 189
rect 853 155 919 189
rect 1025 155 1059 189
rect 1165 155 1231 189
rect 1337 155 1371 189
rect 1477 155 1543 189
rect 1649 155 1683 189
rect 1789 155 1855 189
rect 80 180 114 214
rect 220 180 286 214
rect 392 180 426 214
rect 532 189 548 223
rect 582 189 598 223
rect 853 189 869 223
rect 903 189 919 223
rect 1165 189 1181 223
rect 1215 189 1231 223
rect 1477 189 1493 223
rect 1527 189 1543 223
rect 1789 189 1805 223
rect 1839 189 1855 223
rect 220 214 236 248
rect 270 214 286 248
rect 713 223 747 362
rect 1025 223 1059 362
rect 1337 223 1371 362
rect 1649 223 1683 362
rect 80 248 114 282
rect 392 248 426 282
rect 80 282 629 316
rect 663 282 679 316
rect 80 316 114 474
rect 392 316 426 474
rect 148 362 164 396
rect 198 362 353 396
rect 713 362 1683 424
rect 148 396 353 424
rect 713 424 747 612
rect 1025 424 1059 612
rect 1337 424 1371 612
rect 1649 424 1683 612
rect 220 474 236 508
rect 270 474 286 508
rect 80 508 114 542
rect 220 508 286 542
rect 392 508 426 542
rect 220 542 236 576
rect 270 542 286 576
rect 80 576 114 610
rect 220 576 286 610
rect 392 576 426 610
rect 220 610 236 644
rect 270 610 286 644
rect 532 612 548 646
rect 582 612 598 646
rect 853 612 869 646
rect 903 612 919 646
rect 1165 612 1181 646
rect 1215 612 1231 646
rect 1477 612 1493 646
rect 1527 612 1543 646
rect 1789 612 1805 646
rect 1839 612 1855 646
rect 80 644 114 678
rect 220 644 286 678
rect 392 644 426 678
rect 532 646 598 680
rect 713 646 747 680
rect 853 646 919 680
rect 1025 646 1059 680
rect 1165 646 1231 680
rect 1337 646 1371 680
rect 1477 646 1543 680
rect 1649 646 1683 680
rect 1789 646 1855 680
rect 220 678 236 712
rect 270 678 286 712
rect 532 680 548 714
rect 582 680 598 714
rect 853 680 869 714
rect 903 680 919 714
rect 1165 680 1181 714
rect 1215 680 1231 714
rect 1477 680 1493 714
rect 1527 680 1543 714
rect 1789 680 1805 714
rect 1839 680 1855 714
rect 80 712 114 728
rect 220 712 286 797
rect 392 712 426 728
rect 532 714 598 797
rect 713 714 747 730
rect 853 714 919 797
rect 1025 714 1059 730
rect 1165 714 1231 797
rect 1337 714 1371 730
rect 1477 714 1543 797
rect 1649 714 1683 730
rect 1789 714 1855 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1567 831
rect 1601 797 1663 831
rect 1697 797 1759 831
rect 1793 797 1855 831
rect 1889 797 1920 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
rect 1087 797 1121 831
rect 1183 797 1217 831
rect 1279 797 1313 831
rect 1375 797 1409 831
rect 1471 797 1505 831
rect 1567 797 1601 831
rect 1663 797 1697 831
rect 1759 797 1793 831
rect 1855 797 1889 831
<< metal1 >>
rect 0 -48 1920 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1920 17
rect 0 17 1920 48
rect 0 766 1920 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1567 831
rect 1601 797 1663 831
rect 1697 797 1759 831
rect 1793 797 1855 831
rect 1889 797 1920 831
rect 0 831 1920 862
<< labels >>
flabel locali s 148 362 353 424 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 713 362 1683 424 0 FreeSans 100 0 0 0 X
port 2 nsew signal output
flabel metal1 s 0 -48 1920 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 377 1920 814 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 766 1920 862 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1920 814
string MASKHINTS_HVI -66 -84 1986 898
string MASKHINTS_HVNTM -22 70 1942 346
string MASKHINTS_NPC 609 262 683 336 144 342 218 416
string MASKHINTS_NSDM 0 42 1920 377 0 772 1920 856
string MASKHINTS_PSDM 0 377 1920 772 0 -42 1920 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
