magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 2178 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 122 107 222 257
rect 278 107 378 257
rect 544 107 644 191
rect 700 107 800 191
rect 850 107 950 191
rect 1006 107 1106 191
rect 1162 107 1262 191
rect 1318 107 1418 191
rect 1468 107 1568 191
rect 1624 107 1724 191
rect 1890 107 1990 257
<< mvpmos >>
rect 1890 443 1990 743
rect 122 543 222 743
rect 278 543 378 743
rect 544 623 644 743
rect 700 623 800 743
rect 850 623 950 743
rect 1006 623 1106 743
rect 1162 623 1262 743
rect 1318 623 1418 743
rect 1468 623 1568 743
rect 1624 623 1724 743
<< mvndiff >>
rect 69 107 122 131
rect 222 107 278 131
rect 378 107 431 131
rect 491 107 544 132
rect 644 107 700 132
rect 800 107 850 191
rect 950 107 1006 132
rect 1106 107 1162 132
rect 1262 107 1318 132
rect 1418 107 1468 191
rect 1568 107 1624 132
rect 1724 107 1777 132
rect 1837 107 1890 131
rect 1990 107 2043 131
rect 69 131 77 165
rect 111 131 122 165
rect 222 131 233 165
rect 267 131 278 165
rect 378 131 389 165
rect 423 131 431 165
rect 1837 131 1845 165
rect 1879 131 1890 165
rect 1990 131 2001 165
rect 2035 131 2043 165
rect 491 132 499 166
rect 533 132 544 166
rect 644 132 655 166
rect 689 132 700 166
rect 950 132 961 166
rect 995 132 1006 166
rect 1106 132 1117 166
rect 1151 132 1162 166
rect 1262 132 1273 166
rect 1307 132 1318 166
rect 1568 132 1579 166
rect 1613 132 1624 166
rect 1724 132 1735 166
rect 1769 132 1777 166
rect 69 165 122 199
rect 222 165 278 199
rect 378 165 431 199
rect 1837 165 1890 199
rect 1990 165 2043 199
rect 491 166 544 191
rect 644 166 700 191
rect 950 166 1006 191
rect 1106 166 1162 191
rect 1262 166 1318 191
rect 1568 166 1624 191
rect 1724 166 1777 191
rect 69 199 77 233
rect 111 199 122 233
rect 222 199 233 233
rect 267 199 278 233
rect 378 199 389 233
rect 423 199 431 233
rect 1837 199 1845 233
rect 1879 199 1890 233
rect 1990 199 2001 233
rect 2035 199 2043 233
rect 69 233 122 257
rect 222 233 278 257
rect 378 233 431 257
rect 1837 233 1890 257
rect 1990 233 2043 257
<< mvpdiff >>
rect 1837 443 1890 474
rect 1990 443 2043 474
rect 1837 474 1845 508
rect 1879 474 1890 508
rect 1990 474 2001 508
rect 2035 474 2043 508
rect 1837 508 1890 542
rect 1990 508 2043 542
rect 1837 542 1845 576
rect 1879 542 1890 576
rect 1990 542 2001 576
rect 2035 542 2043 576
rect 69 543 122 558
rect 222 543 278 558
rect 378 543 431 558
rect 69 558 77 592
rect 111 558 122 592
rect 222 558 233 592
rect 267 558 278 592
rect 378 558 389 592
rect 423 558 431 592
rect 1837 576 1890 610
rect 1990 576 2043 610
rect 69 592 122 626
rect 222 592 278 626
rect 378 592 431 626
rect 1837 610 1845 644
rect 1879 610 1890 644
rect 1990 610 2001 644
rect 2035 610 2043 644
rect 491 623 544 666
rect 644 623 700 666
rect 800 623 850 743
rect 950 623 1006 666
rect 1106 623 1162 666
rect 1262 623 1318 666
rect 1418 623 1468 743
rect 1568 623 1624 666
rect 1724 623 1777 666
rect 69 626 77 660
rect 111 626 122 660
rect 222 626 233 660
rect 267 626 278 660
rect 378 626 389 660
rect 423 626 431 660
rect 1837 644 1890 678
rect 1990 644 2043 678
rect 69 660 122 694
rect 222 660 278 694
rect 378 660 431 694
rect 491 666 499 700
rect 533 666 544 700
rect 644 666 655 700
rect 689 666 700 700
rect 950 666 961 700
rect 995 666 1006 700
rect 1106 666 1117 700
rect 1151 666 1162 700
rect 1262 666 1273 700
rect 1307 666 1318 700
rect 1568 666 1579 700
rect 1613 666 1624 700
rect 1724 666 1735 700
rect 1769 666 1777 700
rect 1837 678 1845 712
rect 1879 678 1890 712
rect 1990 678 2001 712
rect 2035 678 2043 712
rect 69 694 77 728
rect 111 694 122 728
rect 222 694 233 728
rect 267 694 278 728
rect 378 694 389 728
rect 423 694 431 728
rect 491 700 544 743
rect 644 700 700 743
rect 950 700 1006 743
rect 1106 700 1162 743
rect 1262 700 1318 743
rect 1568 700 1624 743
rect 1724 700 1777 743
rect 1837 712 1890 743
rect 1990 712 2043 743
rect 69 728 122 743
rect 222 728 278 743
rect 378 728 431 743
<< poly >>
rect 122 81 222 107
rect 278 81 378 107
rect 544 81 644 107
rect 700 81 800 107
rect 850 81 950 107
rect 1006 81 1106 107
rect 1162 81 1262 107
rect 1318 81 1418 107
rect 1468 81 1568 107
rect 1624 81 1724 107
rect 1890 81 1990 107
rect 544 191 644 229
rect 700 191 800 229
rect 850 191 950 229
rect 1006 191 1106 229
rect 1162 191 1262 229
rect 1318 191 1418 229
rect 1468 191 1568 229
rect 1624 191 1724 229
rect 544 229 577 263
rect 611 229 644 263
rect 700 229 733 263
rect 767 229 800 263
rect 850 229 883 263
rect 917 229 950 263
rect 1006 229 1039 263
rect 1073 229 1106 263
rect 1162 229 1195 263
rect 1229 229 1262 263
rect 1318 229 1351 263
rect 1385 229 1418 263
rect 1468 229 1501 263
rect 1535 229 1568 263
rect 1624 229 1657 263
rect 1691 229 1724 263
rect 122 257 222 295
rect 278 257 378 295
rect 1890 257 1990 295
rect 544 263 644 279
rect 700 263 800 279
rect 850 263 950 623
rect 1006 263 1106 623
rect 1162 263 1262 279
rect 1318 263 1418 279
rect 1468 263 1568 623
rect 1624 263 1724 623
rect 122 295 155 329
rect 189 295 222 329
rect 278 295 311 329
rect 345 295 378 329
rect 1890 295 1923 329
rect 1957 295 1990 329
rect 122 329 222 543
rect 278 329 378 543
rect 1890 329 1990 443
rect 544 526 644 542
rect 700 526 800 542
rect 1162 526 1262 542
rect 1318 526 1418 542
rect 544 542 577 576
rect 611 542 644 576
rect 700 542 733 576
rect 767 542 800 576
rect 1162 542 1195 576
rect 1229 542 1262 576
rect 1318 542 1351 576
rect 1385 542 1418 576
rect 544 576 644 623
rect 700 576 800 623
rect 1162 576 1262 623
rect 1318 576 1418 623
rect 122 743 222 769
rect 278 743 378 769
rect 544 743 644 769
rect 700 743 800 769
rect 850 743 950 769
rect 1006 743 1106 769
rect 1162 743 1262 769
rect 1318 743 1418 769
rect 1468 743 1568 769
rect 1624 743 1724 769
rect 1890 743 1990 769
<< mvndiffc >>
rect 77 131 111 165
rect 233 131 267 165
rect 389 131 423 165
rect 1845 131 1879 165
rect 2001 131 2035 165
rect 499 132 533 166
rect 655 132 689 166
rect 961 132 995 166
rect 1117 132 1151 166
rect 1273 132 1307 166
rect 1579 132 1613 166
rect 1735 132 1769 166
rect 77 199 111 233
rect 233 199 267 233
rect 389 199 423 233
rect 1845 199 1879 233
rect 2001 199 2035 233
<< mvpdiffc >>
rect 1845 474 1879 508
rect 2001 474 2035 508
rect 1845 542 1879 576
rect 2001 542 2035 576
rect 77 558 111 592
rect 233 558 267 592
rect 389 558 423 592
rect 1845 610 1879 644
rect 2001 610 2035 644
rect 77 626 111 660
rect 233 626 267 660
rect 389 626 423 660
rect 499 666 533 700
rect 655 666 689 700
rect 961 666 995 700
rect 1117 666 1151 700
rect 1273 666 1307 700
rect 1579 666 1613 700
rect 1735 666 1769 700
rect 1845 678 1879 712
rect 2001 678 2035 712
rect 77 694 111 728
rect 233 694 267 728
rect 389 694 423 728
<< polycont >>
rect 577 229 611 263
rect 733 229 767 263
rect 883 229 917 263
rect 1039 229 1073 263
rect 1195 229 1229 263
rect 1351 229 1385 263
rect 1501 229 1535 263
rect 1657 229 1691 263
rect 155 295 189 329
rect 311 295 345 329
rect 1923 295 1957 329
rect 577 542 611 576
rect 733 542 767 576
rect 1195 542 1229 576
rect 1351 542 1385 576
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
rect 233 17 267 131
rect 961 17 995 132
rect 1579 17 1613 132
rect 1845 17 1879 131
rect 77 115 111 131
rect 389 115 423 131
rect 2001 115 2035 131
rect 499 116 533 132
rect 655 116 689 132
rect 1117 116 1151 132
rect 1273 116 1307 132
rect 1735 116 1769 132
rect 77 165 111 199
rect 233 165 267 199
rect 389 165 423 168
rect 1845 165 1879 199
rect 2001 165 2035 168
rect 499 166 533 316
rect 655 166 689 390
rect 961 166 995 182
rect 1117 166 1151 316
rect 1273 166 1307 464
rect 1579 166 1613 182
rect 1735 166 1769 390
rect 1951 168 2081 199
rect 1951 199 2001 202
rect 2035 199 2081 202
rect 733 202 767 229
rect 1195 202 1229 229
rect 577 213 611 229
rect 883 213 917 229
rect 1039 213 1073 229
rect 1351 213 1385 229
rect 1501 213 1535 229
rect 1657 213 1691 229
rect 77 233 111 242
rect 233 233 267 249
rect 389 233 423 558
rect 1845 233 1879 249
rect 2001 233 2035 474
rect 733 263 767 279
rect 883 263 917 316
rect 1039 263 1073 390
rect 1195 263 1229 279
rect 1501 263 1535 390
rect 1657 263 1691 464
rect 77 276 111 538
rect 311 276 345 295
rect 577 276 611 279
rect 1351 276 1385 279
rect 155 279 189 295
rect 1923 279 1957 295
rect 189 311 257 329
rect 499 316 545 424
rect 155 329 257 424
rect 311 329 345 345
rect 1923 329 1957 464
rect 1117 350 1151 666
rect 499 424 533 666
rect 655 424 689 666
rect 1735 424 1769 666
rect 1845 458 1879 474
rect 1273 498 1307 666
rect 1845 508 1879 542
rect 2001 508 2035 542
rect 577 526 611 542
rect 733 526 767 538
rect 1195 526 1229 538
rect 1351 526 1385 542
rect 233 542 267 558
rect 577 576 611 612
rect 733 576 767 592
rect 1195 576 1229 592
rect 1351 576 1385 612
rect 1845 576 1879 610
rect 2001 576 2035 610
rect 77 592 111 626
rect 233 592 267 626
rect 389 592 423 612
rect 1845 644 1879 678
rect 2001 644 2035 678
rect 961 650 995 666
rect 1579 650 1613 666
rect 77 660 111 694
rect 233 660 267 694
rect 389 660 423 694
rect 499 700 533 716
rect 655 700 689 716
rect 961 700 995 797
rect 1117 700 1151 716
rect 1273 700 1307 716
rect 1579 700 1613 797
rect 1735 700 1769 716
rect 1845 712 1879 797
rect 2001 712 2035 728
rect 77 728 111 744
rect 233 728 267 797
rect 389 728 423 744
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
rect 389 168 423 202
rect 733 168 767 202
rect 1195 168 1229 202
rect 77 242 111 276
rect 311 242 345 276
rect 577 242 611 276
rect 1351 242 1385 276
rect 883 316 917 350
rect 1117 316 1151 350
rect 655 390 689 424
rect 1039 390 1073 424
rect 1501 390 1535 424
rect 1735 390 1769 424
rect 1273 464 1307 498
rect 1657 464 1691 498
rect 1923 464 1957 498
rect 77 538 111 572
rect 733 538 767 572
rect 1195 538 1229 572
rect 389 612 423 646
rect 577 612 611 646
rect 1351 612 1385 646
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
rect 377 162 435 168
rect 721 162 779 168
rect 1183 162 1241 168
rect 377 168 389 202
rect 423 168 435 171
rect 721 168 733 171
rect 767 168 779 171
rect 1183 168 1195 171
rect 1229 168 1241 202
rect 423 171 733 199
rect 767 171 1195 199
rect 423 199 435 202
rect 721 199 733 202
rect 767 199 779 202
rect 1183 199 1195 202
rect 377 202 435 208
rect 721 202 779 208
rect 1183 202 1241 208
rect 65 236 123 242
rect 299 236 357 242
rect 565 236 623 242
rect 1339 236 1397 242
rect 65 242 77 276
rect 111 242 123 245
rect 299 242 311 245
rect 345 242 357 245
rect 565 242 577 245
rect 611 242 623 245
rect 1339 242 1351 245
rect 1385 242 1397 276
rect 111 245 311 273
rect 345 245 577 273
rect 611 245 1351 273
rect 111 273 123 276
rect 299 273 311 276
rect 345 273 357 276
rect 565 273 577 276
rect 611 273 623 276
rect 1339 273 1351 276
rect 65 276 123 282
rect 299 276 357 282
rect 565 276 623 282
rect 1339 276 1397 282
rect 871 310 929 316
rect 1105 310 1163 316
rect 871 316 883 350
rect 917 316 929 319
rect 1105 316 1117 319
rect 1151 316 1163 350
rect 917 319 1117 347
rect 917 347 929 350
rect 1105 347 1117 350
rect 871 350 929 356
rect 1105 350 1163 356
rect 643 384 701 390
rect 1027 384 1085 390
rect 1489 384 1547 390
rect 1723 384 1781 390
rect 643 390 655 424
rect 689 390 701 393
rect 1027 390 1039 393
rect 1073 390 1085 424
rect 1489 390 1501 424
rect 1535 390 1547 393
rect 1723 390 1735 393
rect 1769 390 1781 424
rect 689 393 1039 421
rect 1535 393 1735 421
rect 689 421 701 424
rect 1027 421 1039 424
rect 1535 421 1547 424
rect 1723 421 1735 424
rect 643 424 701 430
rect 1027 424 1085 430
rect 1489 424 1547 430
rect 1723 424 1781 430
rect 1261 458 1319 464
rect 1645 458 1703 464
rect 1911 458 1969 464
rect 1261 464 1273 498
rect 1307 464 1319 467
rect 1645 464 1657 467
rect 1691 464 1703 467
rect 1911 464 1923 467
rect 1957 464 1969 498
rect 1307 467 1657 495
rect 1691 467 1923 495
rect 1307 495 1319 498
rect 1645 495 1657 498
rect 1691 495 1703 498
rect 1911 495 1923 498
rect 1261 498 1319 504
rect 1645 498 1703 504
rect 1911 498 1969 504
rect 65 532 123 538
rect 721 532 779 538
rect 1183 532 1241 538
rect 65 538 77 572
rect 111 538 123 541
rect 721 538 733 541
rect 767 538 779 541
rect 1183 538 1195 541
rect 1229 538 1241 572
rect 111 541 733 569
rect 767 541 1195 569
rect 111 569 123 572
rect 721 569 733 572
rect 767 569 779 572
rect 1183 569 1195 572
rect 65 572 123 578
rect 721 572 779 578
rect 1183 572 1241 578
rect 377 606 435 612
rect 565 606 623 612
rect 1339 606 1397 612
rect 377 612 389 646
rect 423 612 435 615
rect 565 612 577 615
rect 611 612 623 615
rect 1339 612 1351 615
rect 1385 612 1397 646
rect 423 615 577 643
rect 611 615 1351 643
rect 423 643 435 646
rect 565 643 577 646
rect 611 643 623 646
rect 1339 643 1351 646
rect 377 646 435 652
rect 565 646 623 652
rect 1339 646 1397 652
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
flabel locali s 155 311 257 424 0 FreeSans 100 0 0 0 CLK
port 1 nsew signal input
flabel locali s 499 316 545 424 0 FreeSans 100 0 0 0 D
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
string MASKHINTS_NPC 557 209 631 283 557 522 631 596 713 209 787 283 713 522 787 596 1175 209 1249 283 1175 522 1249 596 1331 209 1405 283 1331 522 1405 596 135 275 209 349 291 275 365 349 863 209 937 283 1019 209 1093 283 1481 209 1555 283 1637 209 1711 283 1903 275 1977 349
string MASKHINTS_NSDM 0 42 2112 377 0 772 2112 856
string MASKHINTS_PSDM 0 377 2112 772 0 -42 2112 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
