magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 2178 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 104 107 204 287
rect 269 107 369 191
rect 535 107 635 191
rect 691 107 791 191
rect 841 107 941 191
rect 1006 107 1106 287
rect 1171 107 1271 257
rect 1336 107 1436 191
rect 1486 107 1586 191
rect 1642 107 1742 191
rect 1908 107 2008 257
<< mvpmos >>
rect 1908 443 2008 743
rect 1006 543 1106 743
rect 269 593 369 743
rect 104 623 204 743
rect 535 659 635 743
rect 691 659 791 743
rect 841 659 941 743
rect 1171 659 1271 743
rect 1336 659 1436 743
rect 1486 659 1586 743
rect 1642 659 1742 743
<< mvndiff >>
rect 51 107 104 146
rect 204 107 269 132
rect 369 107 422 132
rect 482 107 535 132
rect 635 107 691 132
rect 791 107 841 191
rect 941 107 1006 132
rect 1106 107 1171 131
rect 1271 107 1336 132
rect 1436 107 1486 191
rect 1586 107 1642 132
rect 1742 107 1795 132
rect 1855 107 1908 131
rect 2008 107 2061 131
rect 1106 131 1117 165
rect 1151 131 1171 165
rect 1855 131 1863 165
rect 1897 131 1908 165
rect 2008 131 2019 165
rect 2053 131 2061 165
rect 204 132 215 166
rect 249 132 269 166
rect 369 132 380 166
rect 414 132 422 166
rect 482 132 490 166
rect 524 132 535 166
rect 635 132 646 166
rect 680 132 691 166
rect 941 132 952 166
rect 986 132 1006 166
rect 1271 132 1282 166
rect 1316 132 1336 166
rect 1586 132 1597 166
rect 1631 132 1642 166
rect 1742 132 1753 166
rect 1787 132 1795 166
rect 51 146 59 180
rect 93 146 104 180
rect 1106 165 1171 199
rect 1855 165 1908 199
rect 2008 165 2061 199
rect 204 166 269 191
rect 369 166 422 191
rect 482 166 535 191
rect 635 166 691 191
rect 941 166 1006 191
rect 1271 166 1336 191
rect 1586 166 1642 191
rect 1742 166 1795 191
rect 51 180 104 214
rect 204 191 254 287
rect 956 191 1006 287
rect 1271 191 1321 257
rect 1106 199 1117 233
rect 1151 199 1171 233
rect 1855 199 1863 233
rect 1897 199 1908 233
rect 2008 199 2019 233
rect 2053 199 2061 233
rect 51 214 59 248
rect 93 214 104 248
rect 1106 233 1171 257
rect 1855 233 1908 257
rect 2008 233 2061 257
rect 51 248 104 287
rect 1106 257 1156 287
<< mvpdiff >>
rect 1855 443 1908 474
rect 2008 443 2061 474
rect 1855 474 1863 508
rect 1897 474 1908 508
rect 2008 474 2019 508
rect 2053 474 2061 508
rect 1855 508 1908 542
rect 2008 508 2061 542
rect 1855 542 1863 576
rect 1897 542 1908 576
rect 2008 542 2019 576
rect 2053 542 2061 576
rect 956 543 1006 659
rect 1106 543 1156 659
rect 1855 576 1908 610
rect 2008 576 2061 610
rect 219 593 269 623
rect 369 593 422 617
rect 1855 610 1863 644
rect 1897 610 1908 644
rect 2008 610 2019 644
rect 2053 610 2061 644
rect 369 617 380 651
rect 414 617 422 651
rect 51 623 104 666
rect 204 623 269 666
rect 1855 644 1908 678
rect 2008 644 2061 678
rect 369 651 422 685
rect 482 659 535 684
rect 635 659 691 684
rect 791 659 841 743
rect 941 659 1006 684
rect 1106 659 1171 684
rect 1271 659 1336 684
rect 1436 659 1486 743
rect 1586 659 1642 684
rect 1742 659 1795 684
rect 51 666 59 700
rect 93 666 104 700
rect 204 666 215 700
rect 249 666 269 700
rect 1855 678 1863 712
rect 1897 678 1908 712
rect 2008 678 2019 712
rect 2053 678 2061 712
rect 482 684 490 718
rect 524 684 535 718
rect 635 684 646 718
rect 680 684 691 718
rect 941 684 952 718
rect 986 684 1006 718
rect 1106 684 1117 718
rect 1151 684 1171 718
rect 1271 684 1282 718
rect 1316 684 1336 718
rect 1586 684 1597 718
rect 1631 684 1642 718
rect 1742 684 1753 718
rect 1787 684 1795 718
rect 369 685 380 719
rect 414 685 422 719
rect 51 700 104 743
rect 204 700 269 743
rect 1855 712 1908 743
rect 2008 712 2061 743
rect 482 718 535 743
rect 635 718 691 743
rect 941 718 1006 743
rect 1106 718 1171 743
rect 1271 718 1336 743
rect 1586 718 1642 743
rect 1742 718 1795 743
rect 369 719 422 743
<< poly >>
rect 104 81 204 107
rect 269 81 369 107
rect 535 81 635 107
rect 691 81 791 107
rect 841 81 941 107
rect 1006 81 1106 107
rect 1171 81 1271 107
rect 1336 81 1436 107
rect 1486 81 1586 107
rect 1642 81 1742 107
rect 1908 81 2008 107
rect 269 191 369 229
rect 535 191 635 229
rect 691 191 791 229
rect 841 191 941 229
rect 1336 191 1436 229
rect 1486 191 1586 229
rect 1642 191 1742 229
rect 269 229 302 263
rect 336 229 369 263
rect 535 229 568 263
rect 602 229 635 263
rect 691 229 724 263
rect 758 229 791 263
rect 841 229 874 263
rect 908 229 941 263
rect 1336 229 1369 263
rect 1403 229 1436 263
rect 1486 229 1519 263
rect 1553 229 1586 263
rect 1642 229 1675 263
rect 1709 229 1742 263
rect 1171 257 1271 295
rect 1908 257 2008 295
rect 269 263 369 593
rect 535 263 635 279
rect 691 263 791 279
rect 841 263 941 659
rect 1336 263 1436 279
rect 1486 263 1586 659
rect 1642 263 1742 659
rect 104 287 204 325
rect 1006 287 1106 325
rect 1171 295 1204 329
rect 1238 295 1271 329
rect 1908 295 1941 329
rect 1975 295 2008 329
rect 104 325 137 359
rect 171 325 204 359
rect 1006 325 1039 359
rect 1073 325 1106 359
rect 1171 329 1271 345
rect 1908 329 2008 443
rect 104 359 204 623
rect 1006 359 1106 543
rect 535 562 635 578
rect 691 562 791 578
rect 1171 562 1271 578
rect 1336 562 1436 578
rect 535 578 568 612
rect 602 578 635 612
rect 691 578 724 612
rect 758 578 791 612
rect 1171 578 1204 612
rect 1238 578 1271 612
rect 1336 578 1369 612
rect 1403 578 1436 612
rect 535 612 635 659
rect 691 612 791 659
rect 1171 612 1271 659
rect 1336 612 1436 659
rect 104 743 204 769
rect 269 743 369 769
rect 535 743 635 769
rect 691 743 791 769
rect 841 743 941 769
rect 1006 743 1106 769
rect 1171 743 1271 769
rect 1336 743 1436 769
rect 1486 743 1586 769
rect 1642 743 1742 769
rect 1908 743 2008 769
<< mvndiffc >>
rect 1117 131 1151 165
rect 1863 131 1897 165
rect 2019 131 2053 165
rect 215 132 249 166
rect 380 132 414 166
rect 490 132 524 166
rect 646 132 680 166
rect 952 132 986 166
rect 1282 132 1316 166
rect 1597 132 1631 166
rect 1753 132 1787 166
rect 59 146 93 180
rect 1117 199 1151 233
rect 1863 199 1897 233
rect 2019 199 2053 233
rect 59 214 93 248
<< mvpdiffc >>
rect 1863 474 1897 508
rect 2019 474 2053 508
rect 1863 542 1897 576
rect 2019 542 2053 576
rect 1863 610 1897 644
rect 2019 610 2053 644
rect 380 617 414 651
rect 59 666 93 700
rect 215 666 249 700
rect 1863 678 1897 712
rect 2019 678 2053 712
rect 490 684 524 718
rect 646 684 680 718
rect 952 684 986 718
rect 1117 684 1151 718
rect 1282 684 1316 718
rect 1597 684 1631 718
rect 1753 684 1787 718
rect 380 685 414 719
<< polycont >>
rect 302 229 336 263
rect 568 229 602 263
rect 724 229 758 263
rect 874 229 908 263
rect 1369 229 1403 263
rect 1519 229 1553 263
rect 1675 229 1709 263
rect 1204 295 1238 329
rect 1941 295 1975 329
rect 137 325 171 359
rect 1039 325 1073 359
rect 568 578 602 612
rect 724 578 758 612
rect 1204 578 1238 612
rect 1369 578 1403 612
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
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2112 17
rect 215 17 249 132
rect 952 17 986 132
rect 1597 17 1631 132
rect 1863 17 1897 131
rect 1117 115 1151 131
rect 2019 115 2053 131
rect 490 116 524 132
rect 646 116 680 132
rect 1282 116 1316 132
rect 1753 116 1787 132
rect 380 128 414 132
rect 724 128 758 229
rect 1204 128 1238 295
rect 59 130 93 146
rect 1117 165 1151 199
rect 1863 165 1897 199
rect 2019 165 2053 168
rect 215 166 249 182
rect 380 166 414 617
rect 490 166 524 316
rect 646 166 680 390
rect 952 166 986 182
rect 1282 166 1316 464
rect 1597 166 1631 182
rect 1753 166 1787 390
rect 1951 168 2081 199
rect 59 180 93 214
rect 1951 199 2019 202
rect 2053 199 2081 202
rect 302 213 336 229
rect 568 213 602 229
rect 874 213 908 229
rect 1369 213 1403 229
rect 1519 213 1553 229
rect 1675 213 1709 229
rect 1117 233 1151 316
rect 1863 233 1897 249
rect 2019 233 2053 474
rect 724 263 758 279
rect 874 263 908 316
rect 1519 263 1553 390
rect 1675 263 1709 464
rect 59 276 93 538
rect 302 276 336 279
rect 568 276 602 279
rect 1369 276 1403 279
rect 1941 279 1975 295
rect 137 309 171 316
rect 1039 309 1073 325
rect 127 316 257 325
rect 490 316 545 424
rect 127 325 137 350
rect 171 325 257 350
rect 1204 329 1238 345
rect 1941 329 1975 464
rect 1117 350 1151 684
rect 137 359 171 375
rect 1039 359 1073 390
rect 490 424 524 684
rect 646 424 680 684
rect 1753 424 1787 684
rect 1863 458 1897 474
rect 1282 498 1316 684
rect 1863 508 1897 542
rect 2019 508 2053 542
rect 568 562 602 578
rect 1369 562 1403 578
rect 59 572 93 666
rect 724 572 758 578
rect 1204 572 1238 578
rect 1863 576 1897 610
rect 2019 576 2053 610
rect 568 612 602 686
rect 724 612 758 628
rect 1204 612 1238 628
rect 1369 612 1403 686
rect 1863 644 1897 678
rect 2019 644 2053 678
rect 215 650 249 666
rect 380 651 414 685
rect 952 668 986 684
rect 1597 668 1631 684
rect 59 700 93 716
rect 215 700 249 797
rect 1863 712 1897 797
rect 2019 712 2053 728
rect 490 718 524 734
rect 646 718 680 734
rect 952 718 986 797
rect 1117 718 1151 734
rect 1282 718 1316 734
rect 1597 718 1631 797
rect 1753 718 1787 734
rect 380 720 414 735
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
rect 1889 797 1951 831
rect 1985 797 2047 831
rect 2081 797 2112 831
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
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 380 94 414 128
rect 724 94 758 128
rect 1204 94 1238 128
rect 59 242 93 276
rect 302 242 336 276
rect 568 242 602 276
rect 1369 242 1403 276
rect 874 316 908 350
rect 1117 316 1151 350
rect 646 390 680 424
rect 1039 390 1073 424
rect 1519 390 1553 424
rect 1753 390 1787 424
rect 1282 464 1316 498
rect 1675 464 1709 498
rect 1941 464 1975 498
rect 59 538 93 572
rect 724 538 758 572
rect 1204 538 1238 572
rect 380 686 414 720
rect 568 686 602 720
rect 1369 686 1403 720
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
rect 1951 797 1985 831
rect 2047 797 2081 831
<< metal1 >>
rect 0 -48 2112 -17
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
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2112 17
rect 0 17 2112 48
rect 368 88 426 94
rect 712 88 770 94
rect 1192 88 1250 94
rect 368 94 380 128
rect 414 94 426 97
rect 712 94 724 97
rect 758 94 770 97
rect 1192 94 1204 97
rect 1238 94 1250 128
rect 414 97 724 125
rect 758 97 1204 125
rect 414 125 426 128
rect 712 125 724 128
rect 758 125 770 128
rect 1192 125 1204 128
rect 368 128 426 134
rect 712 128 770 134
rect 1192 128 1250 134
rect 47 236 105 242
rect 290 236 348 242
rect 556 236 614 242
rect 1357 236 1415 242
rect 47 242 59 276
rect 93 242 105 245
rect 290 242 302 245
rect 336 242 348 245
rect 556 242 568 245
rect 602 242 614 245
rect 1357 242 1369 245
rect 1403 242 1415 276
rect 93 245 302 273
rect 336 245 568 273
rect 602 245 1369 273
rect 93 273 105 276
rect 290 273 302 276
rect 336 273 348 276
rect 556 273 568 276
rect 602 273 614 276
rect 1357 273 1369 276
rect 47 276 105 282
rect 290 276 348 282
rect 556 276 614 282
rect 1357 276 1415 282
rect 862 310 920 316
rect 1105 310 1163 316
rect 862 316 874 350
rect 908 316 920 319
rect 1105 316 1117 319
rect 1151 316 1163 350
rect 908 319 1117 347
rect 908 347 920 350
rect 1105 347 1117 350
rect 862 350 920 356
rect 1105 350 1163 356
rect 634 384 692 390
rect 1027 384 1085 390
rect 1507 384 1565 390
rect 1741 384 1799 390
rect 634 390 646 424
rect 680 390 692 393
rect 1027 390 1039 393
rect 1073 390 1085 424
rect 1507 390 1519 424
rect 1553 390 1565 393
rect 1741 390 1753 393
rect 1787 390 1799 424
rect 680 393 1039 421
rect 1553 393 1753 421
rect 680 421 692 424
rect 1027 421 1039 424
rect 1553 421 1565 424
rect 1741 421 1753 424
rect 634 424 692 430
rect 1027 424 1085 430
rect 1507 424 1565 430
rect 1741 424 1799 430
rect 1270 458 1328 464
rect 1663 458 1721 464
rect 1929 458 1987 464
rect 1270 464 1282 498
rect 1316 464 1328 467
rect 1663 464 1675 467
rect 1709 464 1721 467
rect 1929 464 1941 467
rect 1975 464 1987 498
rect 1316 467 1675 495
rect 1709 467 1941 495
rect 1316 495 1328 498
rect 1663 495 1675 498
rect 1709 495 1721 498
rect 1929 495 1941 498
rect 1270 498 1328 504
rect 1663 498 1721 504
rect 1929 498 1987 504
rect 47 532 105 538
rect 712 532 770 538
rect 1192 532 1250 538
rect 47 538 59 572
rect 93 538 105 541
rect 712 538 724 541
rect 758 538 770 541
rect 1192 538 1204 541
rect 1238 538 1250 572
rect 93 541 724 569
rect 758 541 1204 569
rect 93 569 105 572
rect 712 569 724 572
rect 758 569 770 572
rect 1192 569 1204 572
rect 47 572 105 578
rect 712 572 770 578
rect 1192 572 1250 578
rect 368 680 426 686
rect 556 680 614 686
rect 1357 680 1415 686
rect 368 686 380 720
rect 414 686 426 689
rect 556 686 568 689
rect 602 686 614 689
rect 1357 686 1369 689
rect 1403 686 1415 720
rect 414 689 568 717
rect 602 689 1369 717
rect 414 717 426 720
rect 556 717 568 720
rect 602 717 614 720
rect 1357 717 1369 720
rect 368 720 426 726
rect 556 720 614 726
rect 1357 720 1415 726
rect 0 766 2112 797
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
rect 1889 797 1951 831
rect 1985 797 2047 831
rect 2081 797 2112 831
rect 0 831 2112 862
<< labels >>
flabel locali s 127 316 257 350 0 FreeSans 100 0 0 0 CLK
port 1 nsew signal input
flabel locali s 490 316 545 424 0 FreeSans 100 0 0 0 D
port 2 nsew signal input
flabel locali s 1951 168 2081 202 0 FreeSans 100 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 0 -48 2112 48 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 377 2112 814 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 766 2112 862 0 FreeSans 100 0 0 0 VPWR
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2112 814
string MASKHINTS_HVI -66 -84 2178 898
string MASKHINTS_HVNTM -22 70 2134 346
string MASKHINTS_NPC 548 209 622 283 548 558 622 632 704 209 778 283 704 558 778 632 1184 275 1258 349 1184 558 1258 632 1349 209 1423 283 1349 558 1423 632 117 305 191 379 282 209 356 283 854 209 928 283 1019 305 1093 379 1499 209 1573 283 1655 209 1729 283 1921 275 1995 349
string MASKHINTS_NSDM 0 42 2112 377 0 772 2112 856
string MASKHINTS_PSDM 0 377 2112 772 0 -42 2112 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
