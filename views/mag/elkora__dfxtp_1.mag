magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 2178 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 108 107 208 257
rect 273 107 373 207
rect 539 107 639 191
rect 695 107 795 191
rect 845 107 945 191
rect 1010 107 1110 257
rect 1166 107 1266 257
rect 1331 107 1431 191
rect 1481 107 1581 191
rect 1637 107 1737 191
rect 1903 107 2003 257
<< mvpmos >>
rect 1903 443 2003 743
rect 108 543 208 743
rect 1010 543 1110 743
rect 1166 543 1266 743
rect 273 593 373 743
rect 539 659 639 743
rect 695 659 795 743
rect 845 659 945 743
rect 1331 659 1431 743
rect 1481 659 1581 743
rect 1637 659 1737 743
<< mvndiff >>
rect 55 107 108 131
rect 208 107 273 140
rect 373 107 426 140
rect 486 107 539 132
rect 639 107 695 132
rect 795 107 845 191
rect 945 107 1010 132
rect 1110 107 1166 131
rect 1266 107 1331 132
rect 1431 107 1481 191
rect 1581 107 1637 132
rect 1737 107 1790 132
rect 1850 107 1903 131
rect 2003 107 2056 131
rect 55 131 63 165
rect 97 131 108 165
rect 1110 131 1121 165
rect 1155 131 1166 165
rect 1850 131 1858 165
rect 1892 131 1903 165
rect 2003 131 2014 165
rect 2048 131 2056 165
rect 486 132 494 166
rect 528 132 539 166
rect 639 132 650 166
rect 684 132 695 166
rect 945 132 956 166
rect 990 132 1010 166
rect 1266 132 1277 166
rect 1311 132 1331 166
rect 1581 132 1592 166
rect 1626 132 1637 166
rect 1737 132 1748 166
rect 1782 132 1790 166
rect 208 140 219 174
rect 253 140 273 174
rect 373 140 384 174
rect 418 140 426 174
rect 55 165 108 199
rect 1110 165 1166 199
rect 1850 165 1903 199
rect 2003 165 2056 199
rect 486 166 539 191
rect 639 166 695 191
rect 945 166 1010 191
rect 1266 166 1331 191
rect 1581 166 1637 191
rect 1737 166 1790 191
rect 208 174 273 207
rect 373 174 426 207
rect 960 191 1010 257
rect 1266 191 1316 257
rect 55 199 63 233
rect 97 199 108 233
rect 1110 199 1121 233
rect 1155 199 1166 233
rect 1850 199 1858 233
rect 1892 199 1903 233
rect 2003 199 2014 233
rect 2048 199 2056 233
rect 208 207 258 257
rect 55 233 108 257
rect 1110 233 1166 257
rect 1850 233 1903 257
rect 2003 233 2056 257
<< mvpdiff >>
rect 1850 443 1903 474
rect 2003 443 2056 474
rect 1850 474 1858 508
rect 1892 474 1903 508
rect 2003 474 2014 508
rect 2048 474 2056 508
rect 1850 508 1903 542
rect 2003 508 2056 542
rect 1850 542 1858 576
rect 1892 542 1903 576
rect 2003 542 2014 576
rect 2048 542 2056 576
rect 55 543 108 558
rect 208 543 258 593
rect 960 543 1010 659
rect 1110 543 1166 558
rect 1266 543 1316 659
rect 55 558 63 592
rect 97 558 108 592
rect 1110 558 1121 592
rect 1155 558 1166 592
rect 1850 576 1903 610
rect 2003 576 2056 610
rect 55 592 108 626
rect 1110 592 1166 626
rect 208 593 273 617
rect 373 593 426 617
rect 1850 610 1858 644
rect 1892 610 1903 644
rect 2003 610 2014 644
rect 2048 610 2056 644
rect 208 617 219 651
rect 253 617 273 651
rect 373 617 384 651
rect 418 617 426 651
rect 55 626 63 660
rect 97 626 108 660
rect 1110 626 1121 660
rect 1155 626 1166 660
rect 1850 644 1903 678
rect 2003 644 2056 678
rect 208 651 273 685
rect 373 651 426 685
rect 486 659 539 684
rect 639 659 695 684
rect 795 659 845 743
rect 945 659 1010 684
rect 1266 659 1331 684
rect 1431 659 1481 743
rect 1581 659 1637 684
rect 1737 659 1790 684
rect 55 660 108 694
rect 1110 660 1166 694
rect 1850 678 1858 712
rect 1892 678 1903 712
rect 2003 678 2014 712
rect 2048 678 2056 712
rect 486 684 494 718
rect 528 684 539 718
rect 639 684 650 718
rect 684 684 695 718
rect 945 684 956 718
rect 990 684 1010 718
rect 1266 684 1277 718
rect 1311 684 1331 718
rect 1581 684 1592 718
rect 1626 684 1637 718
rect 1737 684 1748 718
rect 1782 684 1790 718
rect 208 685 219 719
rect 253 685 273 719
rect 373 685 384 719
rect 418 685 426 719
rect 55 694 63 728
rect 97 694 108 728
rect 1110 694 1121 728
rect 1155 694 1166 728
rect 1850 712 1903 743
rect 2003 712 2056 743
rect 486 718 539 743
rect 639 718 695 743
rect 945 718 1010 743
rect 1266 718 1331 743
rect 1581 718 1637 743
rect 1737 718 1790 743
rect 208 719 273 743
rect 373 719 426 743
rect 55 728 108 743
rect 1110 728 1166 743
<< poly >>
rect 108 81 208 107
rect 273 81 373 107
rect 539 81 639 107
rect 695 81 795 107
rect 845 81 945 107
rect 1010 81 1110 107
rect 1166 81 1266 107
rect 1331 81 1431 107
rect 1481 81 1581 107
rect 1637 81 1737 107
rect 1903 81 2003 107
rect 539 191 639 229
rect 695 191 795 229
rect 845 191 945 229
rect 1331 191 1431 229
rect 1481 191 1581 229
rect 1637 191 1737 229
rect 273 207 373 245
rect 539 229 572 263
rect 606 229 639 263
rect 695 229 728 263
rect 762 229 795 263
rect 845 229 878 263
rect 912 229 945 263
rect 1331 229 1364 263
rect 1398 229 1431 263
rect 1481 229 1514 263
rect 1548 229 1581 263
rect 1637 229 1670 263
rect 1704 229 1737 263
rect 273 245 306 279
rect 340 245 373 279
rect 108 257 208 295
rect 1010 257 1110 295
rect 1166 257 1266 295
rect 1903 257 2003 295
rect 539 263 639 279
rect 695 263 795 279
rect 845 263 945 659
rect 1331 263 1431 279
rect 1481 263 1581 659
rect 1637 263 1737 659
rect 273 279 373 593
rect 108 295 141 329
rect 175 295 208 329
rect 1010 295 1043 329
rect 1077 295 1110 329
rect 1166 295 1199 329
rect 1233 295 1266 329
rect 1903 295 1936 329
rect 1970 295 2003 329
rect 108 329 208 543
rect 1010 329 1110 543
rect 1166 329 1266 345
rect 1903 329 2003 443
rect 1166 446 1266 462
rect 1166 462 1199 496
rect 1233 462 1266 496
rect 1166 496 1266 543
rect 539 562 639 578
rect 695 562 795 578
rect 1331 562 1431 578
rect 539 578 572 612
rect 606 578 639 612
rect 695 578 728 612
rect 762 578 795 612
rect 1331 578 1364 612
rect 1398 578 1431 612
rect 539 612 639 659
rect 695 612 795 659
rect 1331 612 1431 659
rect 108 743 208 769
rect 273 743 373 769
rect 539 743 639 769
rect 695 743 795 769
rect 845 743 945 769
rect 1010 743 1110 769
rect 1166 743 1266 769
rect 1331 743 1431 769
rect 1481 743 1581 769
rect 1637 743 1737 769
rect 1903 743 2003 769
<< mvndiffc >>
rect 63 131 97 165
rect 1121 131 1155 165
rect 1858 131 1892 165
rect 2014 131 2048 165
rect 494 132 528 166
rect 650 132 684 166
rect 956 132 990 166
rect 1277 132 1311 166
rect 1592 132 1626 166
rect 1748 132 1782 166
rect 219 140 253 174
rect 384 140 418 174
rect 63 199 97 233
rect 1121 199 1155 233
rect 1858 199 1892 233
rect 2014 199 2048 233
<< mvpdiffc >>
rect 1858 474 1892 508
rect 2014 474 2048 508
rect 1858 542 1892 576
rect 2014 542 2048 576
rect 63 558 97 592
rect 1121 558 1155 592
rect 1858 610 1892 644
rect 2014 610 2048 644
rect 219 617 253 651
rect 384 617 418 651
rect 63 626 97 660
rect 1121 626 1155 660
rect 1858 678 1892 712
rect 2014 678 2048 712
rect 494 684 528 718
rect 650 684 684 718
rect 956 684 990 718
rect 1277 684 1311 718
rect 1592 684 1626 718
rect 1748 684 1782 718
rect 219 685 253 719
rect 384 685 418 719
rect 63 694 97 728
rect 1121 694 1155 728
<< polycont >>
rect 572 229 606 263
rect 728 229 762 263
rect 878 229 912 263
rect 1364 229 1398 263
rect 1514 229 1548 263
rect 1670 229 1704 263
rect 306 245 340 279
rect 141 295 175 329
rect 1043 295 1077 329
rect 1199 295 1233 329
rect 1936 295 1970 329
rect 1199 462 1233 496
rect 572 578 606 612
rect 728 578 762 612
rect 1364 578 1398 612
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
rect 219 17 253 140
rect 956 17 990 132
rect 1592 17 1626 132
rect 1858 17 1892 131
rect 63 115 97 131
rect 1121 115 1155 131
rect 2014 115 2048 131
rect 494 116 528 132
rect 650 116 684 132
rect 1277 116 1311 132
rect 1748 116 1782 132
rect 384 128 418 140
rect 728 128 762 229
rect 1199 128 1233 295
rect 63 165 97 199
rect 1121 165 1155 199
rect 1858 165 1892 199
rect 2014 165 2048 168
rect 494 166 528 316
rect 650 166 684 390
rect 956 166 990 182
rect 1277 166 1311 464
rect 1592 166 1626 182
rect 1748 166 1782 390
rect 1951 168 2081 199
rect 219 174 253 190
rect 384 174 418 617
rect 1951 199 2014 202
rect 2048 199 2081 202
rect 572 213 606 229
rect 878 213 912 229
rect 1364 213 1398 229
rect 1514 213 1548 229
rect 1670 213 1704 229
rect 306 229 340 242
rect 63 233 97 242
rect 1121 233 1155 316
rect 1858 233 1892 249
rect 2014 233 2048 474
rect 141 242 257 295
rect 728 263 762 279
rect 878 263 912 316
rect 1514 263 1548 390
rect 1670 263 1704 464
rect 63 276 97 538
rect 572 276 606 279
rect 1364 276 1398 279
rect 306 279 340 295
rect 1043 279 1077 295
rect 1936 279 1970 295
rect 175 295 257 329
rect 494 316 545 424
rect 141 329 257 350
rect 1043 329 1077 390
rect 1199 329 1233 345
rect 1936 329 1970 464
rect 1121 350 1155 558
rect 494 424 528 684
rect 650 424 684 684
rect 1748 424 1782 684
rect 1199 446 1233 462
rect 1858 458 1892 474
rect 1199 496 1233 538
rect 1277 498 1311 684
rect 1858 508 1892 542
rect 2014 508 2048 542
rect 572 562 606 578
rect 1364 562 1398 578
rect 728 572 762 578
rect 1858 576 1892 610
rect 2014 576 2048 610
rect 63 592 97 626
rect 1121 592 1155 626
rect 219 601 253 617
rect 572 612 606 686
rect 728 612 762 628
rect 1364 612 1398 686
rect 1858 644 1892 678
rect 2014 644 2048 678
rect 219 651 253 685
rect 384 651 418 685
rect 63 660 97 694
rect 1121 660 1155 694
rect 956 668 990 684
rect 1592 668 1626 684
rect 1858 712 1892 797
rect 2014 712 2048 728
rect 494 718 528 734
rect 650 718 684 734
rect 956 718 990 797
rect 1277 718 1311 734
rect 1592 718 1626 797
rect 1748 718 1782 734
rect 219 719 253 797
rect 384 720 418 735
rect 63 728 97 744
rect 1121 728 1155 744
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
rect 384 94 418 128
rect 728 94 762 128
rect 1199 94 1233 128
rect 63 242 97 276
rect 306 242 340 276
rect 572 242 606 276
rect 1364 242 1398 276
rect 878 316 912 350
rect 1121 316 1155 350
rect 650 390 684 424
rect 1043 390 1077 424
rect 1514 390 1548 424
rect 1748 390 1782 424
rect 1277 464 1311 498
rect 1670 464 1704 498
rect 1936 464 1970 498
rect 63 538 97 572
rect 728 538 762 572
rect 1199 538 1233 572
rect 384 686 418 720
rect 572 686 606 720
rect 1364 686 1398 720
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
rect 372 88 430 94
rect 716 88 774 94
rect 1187 88 1245 94
rect 372 94 384 128
rect 418 94 430 97
rect 716 94 728 97
rect 762 94 774 97
rect 1187 94 1199 97
rect 1233 94 1245 128
rect 418 97 728 125
rect 762 97 1199 125
rect 418 125 430 128
rect 716 125 728 128
rect 762 125 774 128
rect 1187 125 1199 128
rect 372 128 430 134
rect 716 128 774 134
rect 1187 128 1245 134
rect 51 236 109 242
rect 294 236 352 242
rect 560 236 618 242
rect 1352 236 1410 242
rect 51 242 63 276
rect 97 242 109 245
rect 294 242 306 245
rect 340 242 352 245
rect 560 242 572 245
rect 606 242 618 245
rect 1352 242 1364 245
rect 1398 242 1410 276
rect 97 245 306 273
rect 340 245 572 273
rect 606 245 1364 273
rect 97 273 109 276
rect 294 273 306 276
rect 340 273 352 276
rect 560 273 572 276
rect 606 273 618 276
rect 1352 273 1364 276
rect 51 276 109 282
rect 294 276 352 282
rect 560 276 618 282
rect 1352 276 1410 282
rect 866 310 924 316
rect 1109 310 1167 316
rect 866 316 878 350
rect 912 316 924 319
rect 1109 316 1121 319
rect 1155 316 1167 350
rect 912 319 1121 347
rect 912 347 924 350
rect 1109 347 1121 350
rect 866 350 924 356
rect 1109 350 1167 356
rect 638 384 696 390
rect 1031 384 1089 390
rect 1502 384 1560 390
rect 1736 384 1794 390
rect 638 390 650 424
rect 684 390 696 393
rect 1031 390 1043 393
rect 1077 390 1089 424
rect 1502 390 1514 424
rect 1548 390 1560 393
rect 1736 390 1748 393
rect 1782 390 1794 424
rect 684 393 1043 421
rect 1548 393 1748 421
rect 684 421 696 424
rect 1031 421 1043 424
rect 1548 421 1560 424
rect 1736 421 1748 424
rect 638 424 696 430
rect 1031 424 1089 430
rect 1502 424 1560 430
rect 1736 424 1794 430
rect 1265 458 1323 464
rect 1658 458 1716 464
rect 1924 458 1982 464
rect 1265 464 1277 498
rect 1311 464 1323 467
rect 1658 464 1670 467
rect 1704 464 1716 467
rect 1924 464 1936 467
rect 1970 464 1982 498
rect 1311 467 1670 495
rect 1704 467 1936 495
rect 1311 495 1323 498
rect 1658 495 1670 498
rect 1704 495 1716 498
rect 1924 495 1936 498
rect 1265 498 1323 504
rect 1658 498 1716 504
rect 1924 498 1982 504
rect 51 532 109 538
rect 716 532 774 538
rect 1187 532 1245 538
rect 51 538 63 572
rect 97 538 109 541
rect 716 538 728 541
rect 762 538 774 541
rect 1187 538 1199 541
rect 1233 538 1245 572
rect 97 541 728 569
rect 762 541 1199 569
rect 97 569 109 572
rect 716 569 728 572
rect 762 569 774 572
rect 1187 569 1199 572
rect 51 572 109 578
rect 716 572 774 578
rect 1187 572 1245 578
rect 372 680 430 686
rect 560 680 618 686
rect 1352 680 1410 686
rect 372 686 384 720
rect 418 686 430 689
rect 560 686 572 689
rect 606 686 618 689
rect 1352 686 1364 689
rect 1398 686 1410 720
rect 418 689 572 717
rect 606 689 1364 717
rect 418 717 430 720
rect 560 717 572 720
rect 606 717 618 720
rect 1352 717 1364 720
rect 372 720 430 726
rect 560 720 618 726
rect 1352 720 1410 726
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
flabel locali s 141 242 257 350 0 FreeSans 100 0 0 0 CLK
port 1 nsew signal input
flabel locali s 494 316 545 424 0 FreeSans 100 0 0 0 D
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
string MASKHINTS_NPC 552 209 626 283 552 558 626 632 708 209 782 283 708 558 782 632 1179 275 1253 349 1179 442 1253 516 1344 209 1418 283 1344 558 1418 632 121 275 195 349 286 225 360 299 858 209 932 283 1023 275 1097 349 1494 209 1568 283 1650 209 1724 283 1916 275 1990 349
string MASKHINTS_NSDM 0 42 2112 377 0 772 2112 856
string MASKHINTS_PSDM 0 377 2112 772 0 -42 2112 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
