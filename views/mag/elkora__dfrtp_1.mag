magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 2754 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 130 107 230 257
rect 295 107 395 207
rect 561 107 661 191
rect 717 107 817 191
rect 867 107 967 191
rect 1032 107 1132 307
rect 1188 107 1288 307
rect 1454 107 1554 257
rect 1619 107 1719 191
rect 1769 107 1869 191
rect 1925 107 2025 191
rect 2191 107 2291 191
rect 2457 107 2557 257
<< mvpmos >>
rect 2457 443 2557 743
rect 130 543 230 743
rect 1032 543 1132 743
rect 1188 543 1288 743
rect 1454 543 1554 743
rect 295 593 395 743
rect 561 659 661 743
rect 717 659 817 743
rect 867 659 967 743
rect 1619 659 1719 743
rect 1769 659 1869 743
rect 1925 659 2025 743
rect 2191 659 2291 743
<< mvndiff >>
rect 77 107 130 131
rect 230 107 295 140
rect 395 107 448 140
rect 508 107 561 132
rect 661 107 717 132
rect 817 107 867 191
rect 967 107 1032 132
rect 1132 107 1188 307
rect 1288 107 1454 131
rect 1554 107 1619 132
rect 1719 107 1769 191
rect 1869 107 1925 191
rect 2025 107 2191 132
rect 2291 107 2344 132
rect 2404 107 2457 131
rect 2557 107 2610 131
rect 77 131 85 165
rect 119 131 130 165
rect 1288 131 1299 165
rect 1333 131 1454 165
rect 2404 131 2412 165
rect 2446 131 2457 165
rect 2557 131 2568 165
rect 2602 131 2610 165
rect 508 132 516 166
rect 550 132 561 166
rect 661 132 672 166
rect 706 132 717 166
rect 967 132 978 166
rect 1012 132 1032 166
rect 1554 132 1565 166
rect 1599 132 1619 166
rect 2025 132 2036 166
rect 2070 132 2191 166
rect 2291 132 2302 166
rect 2336 132 2344 166
rect 230 140 241 174
rect 275 140 295 174
rect 395 140 406 174
rect 440 140 448 174
rect 77 165 130 199
rect 1288 165 1454 199
rect 2404 165 2457 199
rect 2557 165 2610 199
rect 508 166 561 191
rect 661 166 717 191
rect 967 166 1032 191
rect 1554 166 1619 191
rect 2025 166 2191 191
rect 2291 166 2344 191
rect 230 174 295 207
rect 395 174 448 207
rect 982 191 1032 307
rect 1554 191 1604 257
rect 77 199 85 233
rect 119 199 130 233
rect 1288 199 1299 233
rect 1333 199 1454 233
rect 2404 199 2412 233
rect 2446 199 2457 233
rect 2557 199 2568 233
rect 2602 199 2610 233
rect 230 207 280 257
rect 77 233 130 257
rect 1288 233 1454 257
rect 2404 233 2457 257
rect 2557 233 2610 257
rect 1288 257 1439 307
<< mvpdiff >>
rect 2404 443 2457 474
rect 2557 443 2610 474
rect 2404 474 2412 508
rect 2446 474 2457 508
rect 2557 474 2568 508
rect 2602 474 2610 508
rect 2404 508 2457 542
rect 2557 508 2610 542
rect 2404 542 2412 576
rect 2446 542 2457 576
rect 2557 542 2568 576
rect 2602 542 2610 576
rect 77 543 130 558
rect 230 543 280 593
rect 982 543 1032 659
rect 1132 543 1188 558
rect 1288 543 1341 558
rect 1401 543 1454 558
rect 1554 543 1604 659
rect 77 558 85 592
rect 119 558 130 592
rect 1132 558 1143 592
rect 1177 558 1188 592
rect 1288 558 1299 592
rect 1333 558 1341 592
rect 1401 558 1409 592
rect 1443 558 1454 592
rect 2404 576 2457 610
rect 2557 576 2610 610
rect 77 592 130 626
rect 1132 592 1188 626
rect 1288 592 1341 626
rect 1401 592 1454 626
rect 230 593 295 617
rect 395 593 448 617
rect 2404 610 2412 644
rect 2446 610 2457 644
rect 2557 610 2568 644
rect 2602 610 2610 644
rect 230 617 241 651
rect 275 617 295 651
rect 395 617 406 651
rect 440 617 448 651
rect 77 626 85 660
rect 119 626 130 660
rect 1132 626 1143 660
rect 1177 626 1188 660
rect 1288 626 1299 660
rect 1333 626 1341 660
rect 1401 626 1409 660
rect 1443 626 1454 660
rect 2404 644 2457 678
rect 2557 644 2610 678
rect 230 651 295 685
rect 395 651 448 685
rect 508 659 561 684
rect 661 659 717 684
rect 817 659 867 743
rect 967 659 1032 684
rect 1554 659 1619 684
rect 1719 659 1769 743
rect 1869 659 1925 684
rect 2025 659 2078 684
rect 2138 659 2191 684
rect 2291 659 2344 684
rect 77 660 130 694
rect 1132 660 1188 694
rect 1288 660 1341 694
rect 1401 660 1454 694
rect 2404 678 2412 712
rect 2446 678 2457 712
rect 2557 678 2568 712
rect 2602 678 2610 712
rect 508 684 516 718
rect 550 684 561 718
rect 661 684 672 718
rect 706 684 717 718
rect 967 684 978 718
rect 1012 684 1032 718
rect 1554 684 1565 718
rect 1599 684 1619 718
rect 1869 684 1880 718
rect 1914 684 1925 718
rect 2025 684 2036 718
rect 2070 684 2078 718
rect 2138 684 2146 718
rect 2180 684 2191 718
rect 2291 684 2302 718
rect 2336 684 2344 718
rect 230 685 241 719
rect 275 685 295 719
rect 395 685 406 719
rect 440 685 448 719
rect 77 694 85 728
rect 119 694 130 728
rect 1132 694 1143 728
rect 1177 694 1188 728
rect 1288 694 1299 728
rect 1333 694 1341 728
rect 1401 694 1409 728
rect 1443 694 1454 728
rect 2404 712 2457 743
rect 2557 712 2610 743
rect 508 718 561 743
rect 661 718 717 743
rect 967 718 1032 743
rect 1554 718 1619 743
rect 1869 718 1925 743
rect 2025 718 2078 743
rect 2138 718 2191 743
rect 2291 718 2344 743
rect 230 719 295 743
rect 395 719 448 743
rect 77 728 130 743
rect 1132 728 1188 743
rect 1288 728 1341 743
rect 1401 728 1454 743
<< poly >>
rect 130 81 230 107
rect 295 81 395 107
rect 561 81 661 107
rect 717 81 817 107
rect 867 81 967 107
rect 1032 81 1132 107
rect 1188 81 1288 107
rect 1454 81 1554 107
rect 1619 81 1719 107
rect 1769 81 1869 107
rect 1925 81 2025 107
rect 2191 81 2291 107
rect 2457 81 2557 107
rect 561 191 661 229
rect 717 191 817 229
rect 867 191 967 229
rect 1619 191 1719 229
rect 1769 191 1869 229
rect 1925 191 2025 229
rect 2191 191 2291 229
rect 295 207 395 245
rect 561 229 594 263
rect 628 229 661 263
rect 717 229 750 263
rect 784 229 817 263
rect 867 229 900 263
rect 934 229 967 263
rect 1619 229 1652 263
rect 1686 229 1719 263
rect 1769 229 1802 263
rect 1836 229 1869 263
rect 1925 229 1958 263
rect 1992 229 2025 263
rect 2191 229 2224 263
rect 2258 229 2291 263
rect 295 245 328 279
rect 362 245 395 279
rect 130 257 230 295
rect 1454 257 1554 295
rect 2457 257 2557 295
rect 561 263 661 279
rect 717 263 817 279
rect 867 263 967 659
rect 1619 263 1719 279
rect 1769 263 1869 659
rect 1925 263 2025 659
rect 2191 263 2291 659
rect 295 279 395 593
rect 130 295 163 329
rect 197 295 230 329
rect 1454 295 1487 329
rect 1521 295 1554 329
rect 2457 295 2490 329
rect 2524 295 2557 329
rect 1032 307 1132 345
rect 1188 307 1288 345
rect 130 329 230 543
rect 1454 329 1554 345
rect 2457 329 2557 443
rect 1032 345 1065 379
rect 1099 345 1132 379
rect 1188 345 1221 379
rect 1255 345 1288 379
rect 1032 379 1132 543
rect 1188 379 1288 543
rect 1454 446 1554 462
rect 1454 462 1487 496
rect 1521 462 1554 496
rect 1454 496 1554 543
rect 561 562 661 578
rect 717 562 817 578
rect 1619 562 1719 578
rect 561 578 594 612
rect 628 578 661 612
rect 717 578 750 612
rect 784 578 817 612
rect 1619 578 1652 612
rect 1686 578 1719 612
rect 561 612 661 659
rect 717 612 817 659
rect 1619 612 1719 659
rect 130 743 230 769
rect 295 743 395 769
rect 561 743 661 769
rect 717 743 817 769
rect 867 743 967 769
rect 1032 743 1132 769
rect 1188 743 1288 769
rect 1454 743 1554 769
rect 1619 743 1719 769
rect 1769 743 1869 769
rect 1925 743 2025 769
rect 2191 743 2291 769
rect 2457 743 2557 769
<< mvndiffc >>
rect 85 131 119 165
rect 1299 131 1333 165
rect 2412 131 2446 165
rect 2568 131 2602 165
rect 516 132 550 166
rect 672 132 706 166
rect 978 132 1012 166
rect 1565 132 1599 166
rect 2036 132 2070 166
rect 2302 132 2336 166
rect 241 140 275 174
rect 406 140 440 174
rect 85 199 119 233
rect 1299 199 1333 233
rect 2412 199 2446 233
rect 2568 199 2602 233
<< mvpdiffc >>
rect 2412 474 2446 508
rect 2568 474 2602 508
rect 2412 542 2446 576
rect 2568 542 2602 576
rect 85 558 119 592
rect 1143 558 1177 592
rect 1299 558 1333 592
rect 1409 558 1443 592
rect 2412 610 2446 644
rect 2568 610 2602 644
rect 241 617 275 651
rect 406 617 440 651
rect 85 626 119 660
rect 1143 626 1177 660
rect 1299 626 1333 660
rect 1409 626 1443 660
rect 2412 678 2446 712
rect 2568 678 2602 712
rect 516 684 550 718
rect 672 684 706 718
rect 978 684 1012 718
rect 1565 684 1599 718
rect 1880 684 1914 718
rect 2036 684 2070 718
rect 2146 684 2180 718
rect 2302 684 2336 718
rect 241 685 275 719
rect 406 685 440 719
rect 85 694 119 728
rect 1143 694 1177 728
rect 1299 694 1333 728
rect 1409 694 1443 728
<< polycont >>
rect 594 229 628 263
rect 750 229 784 263
rect 900 229 934 263
rect 1652 229 1686 263
rect 1802 229 1836 263
rect 1958 229 1992 263
rect 2224 229 2258 263
rect 328 245 362 279
rect 163 295 197 329
rect 1487 295 1521 329
rect 2490 295 2524 329
rect 1065 345 1099 379
rect 1221 345 1255 379
rect 1487 462 1521 496
rect 594 578 628 612
rect 750 578 784 612
rect 1652 578 1686 612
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
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2623 17
rect 2657 -17 2688 17
rect 241 17 275 140
rect 978 17 1012 132
rect 2036 17 2070 132
rect 2412 17 2446 131
rect 85 115 119 131
rect 1299 115 1333 131
rect 2568 115 2602 131
rect 516 116 550 132
rect 672 116 706 132
rect 1565 116 1599 132
rect 2302 116 2336 132
rect 406 128 440 140
rect 750 128 784 229
rect 1487 128 1521 295
rect 85 165 119 199
rect 1299 165 1333 199
rect 2412 165 2446 199
rect 2568 165 2602 168
rect 516 166 550 316
rect 672 166 706 390
rect 978 166 1012 182
rect 1565 166 1599 464
rect 2036 166 2070 182
rect 2302 166 2336 390
rect 2527 168 2657 199
rect 241 174 275 190
rect 406 174 440 617
rect 2527 199 2568 202
rect 2602 199 2657 202
rect 1065 202 1099 345
rect 1958 202 1992 229
rect 594 213 628 229
rect 900 213 934 229
rect 1652 213 1686 229
rect 1802 213 1836 229
rect 2224 213 2258 229
rect 328 229 362 242
rect 85 233 119 242
rect 1299 233 1333 316
rect 2412 233 2446 249
rect 2568 233 2602 474
rect 163 242 257 295
rect 1951 242 1958 263
rect 1992 242 2081 263
rect 750 263 784 279
rect 900 263 934 316
rect 1802 263 1836 390
rect 1951 263 2081 276
rect 2224 263 2258 464
rect 85 276 119 538
rect 594 276 628 279
rect 1652 276 1686 279
rect 1958 276 1992 279
rect 328 279 362 295
rect 2490 279 2524 295
rect 197 295 257 329
rect 511 316 550 424
rect 163 329 257 350
rect 1221 329 1255 345
rect 1487 329 1521 345
rect 2490 329 2524 464
rect 1143 350 1177 558
rect 1409 350 1443 558
rect 1065 379 1099 395
rect 1221 379 1255 390
rect 516 424 550 684
rect 672 424 706 684
rect 2302 424 2336 684
rect 1487 446 1521 462
rect 2412 458 2446 474
rect 1487 496 1521 538
rect 1565 498 1599 684
rect 2036 498 2070 684
rect 2412 508 2446 542
rect 2568 508 2602 542
rect 1299 542 1333 558
rect 594 562 628 578
rect 1652 562 1686 578
rect 750 572 784 578
rect 2412 576 2446 610
rect 2568 576 2602 610
rect 85 592 119 626
rect 1143 592 1177 626
rect 1299 592 1333 626
rect 1409 592 1443 626
rect 241 601 275 617
rect 594 612 628 686
rect 750 612 784 628
rect 1652 612 1686 686
rect 2412 644 2446 678
rect 2568 644 2602 678
rect 241 651 275 685
rect 406 651 440 685
rect 85 660 119 694
rect 1143 660 1177 694
rect 1299 660 1333 694
rect 1409 660 1443 694
rect 978 668 1012 684
rect 1880 668 1914 684
rect 2146 668 2180 684
rect 2412 712 2446 797
rect 2568 712 2602 728
rect 516 718 550 734
rect 672 718 706 734
rect 978 718 1012 797
rect 1565 718 1599 734
rect 1880 718 1914 797
rect 2036 718 2070 734
rect 2146 718 2180 797
rect 2302 718 2336 734
rect 241 719 275 797
rect 406 720 440 735
rect 85 728 119 744
rect 1143 728 1177 744
rect 1299 728 1333 797
rect 1409 728 1443 744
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
rect 2081 797 2143 831
rect 2177 797 2239 831
rect 2273 797 2335 831
rect 2369 797 2431 831
rect 2465 797 2527 831
rect 2561 797 2623 831
rect 2657 797 2688 831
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
rect 2143 -17 2177 17
rect 2239 -17 2273 17
rect 2335 -17 2369 17
rect 2431 -17 2465 17
rect 2527 -17 2561 17
rect 2623 -17 2657 17
rect 406 94 440 128
rect 750 94 784 128
rect 1487 94 1521 128
rect 1065 168 1099 202
rect 1958 168 1992 202
rect 85 242 119 276
rect 328 242 362 276
rect 594 242 628 276
rect 1652 242 1686 276
rect 900 316 934 350
rect 1143 316 1177 350
rect 1299 316 1333 350
rect 1409 316 1443 350
rect 672 390 706 424
rect 1221 390 1255 424
rect 1802 390 1836 424
rect 2302 390 2336 424
rect 1565 464 1599 498
rect 2036 464 2070 498
rect 2224 464 2258 498
rect 2490 464 2524 498
rect 85 538 119 572
rect 750 538 784 572
rect 1487 538 1521 572
rect 406 686 440 720
rect 594 686 628 720
rect 1652 686 1686 720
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
rect 2143 797 2177 831
rect 2239 797 2273 831
rect 2335 797 2369 831
rect 2431 797 2465 831
rect 2527 797 2561 831
rect 2623 797 2657 831
<< metal1 >>
rect 0 -48 2688 -17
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
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2623 17
rect 2657 -17 2688 17
rect 0 17 2688 48
rect 394 88 452 94
rect 738 88 796 94
rect 1475 88 1533 94
rect 394 94 406 128
rect 440 94 452 97
rect 738 94 750 97
rect 784 94 796 97
rect 1475 94 1487 97
rect 1521 94 1533 128
rect 440 97 750 125
rect 784 97 1487 125
rect 440 125 452 128
rect 738 125 750 128
rect 784 125 796 128
rect 1475 125 1487 128
rect 394 128 452 134
rect 738 128 796 134
rect 1475 128 1533 134
rect 1053 162 1111 168
rect 1946 162 2004 168
rect 1053 168 1065 202
rect 1099 168 1111 171
rect 1946 168 1958 171
rect 1992 168 2004 202
rect 1099 171 1958 199
rect 1099 199 1111 202
rect 1946 199 1958 202
rect 1053 202 1111 208
rect 1946 202 2004 208
rect 73 236 131 242
rect 316 236 374 242
rect 582 236 640 242
rect 1640 236 1698 242
rect 73 242 85 276
rect 119 242 131 245
rect 316 242 328 245
rect 362 242 374 245
rect 582 242 594 245
rect 628 242 640 245
rect 1640 242 1652 245
rect 1686 242 1698 276
rect 119 245 328 273
rect 362 245 594 273
rect 628 245 1652 273
rect 119 273 131 276
rect 316 273 328 276
rect 362 273 374 276
rect 582 273 594 276
rect 628 273 640 276
rect 1640 273 1652 276
rect 73 276 131 282
rect 316 276 374 282
rect 582 276 640 282
rect 1640 276 1698 282
rect 888 310 946 316
rect 1131 310 1189 316
rect 1287 310 1345 316
rect 1397 310 1455 316
rect 888 316 900 350
rect 934 316 946 319
rect 1131 316 1143 319
rect 1177 316 1189 319
rect 1287 316 1299 319
rect 1333 316 1345 319
rect 1397 316 1409 319
rect 1443 316 1455 350
rect 934 319 1143 347
rect 1177 319 1299 347
rect 1333 319 1409 347
rect 934 347 946 350
rect 1131 347 1143 350
rect 1177 347 1189 350
rect 1287 347 1299 350
rect 1333 347 1345 350
rect 1397 347 1409 350
rect 888 350 946 356
rect 1131 350 1189 356
rect 1287 350 1345 356
rect 1397 350 1455 356
rect 660 384 718 390
rect 1209 384 1267 390
rect 1790 384 1848 390
rect 2290 384 2348 390
rect 660 390 672 424
rect 706 390 718 393
rect 1209 390 1221 393
rect 1255 390 1267 424
rect 1790 390 1802 424
rect 1836 390 1848 393
rect 2290 390 2302 393
rect 2336 390 2348 424
rect 706 393 1221 421
rect 1836 393 2302 421
rect 706 421 718 424
rect 1209 421 1221 424
rect 1836 421 1848 424
rect 2290 421 2302 424
rect 660 424 718 430
rect 1209 424 1267 430
rect 1790 424 1848 430
rect 2290 424 2348 430
rect 1553 458 1611 464
rect 2024 458 2082 464
rect 2212 458 2270 464
rect 2478 458 2536 464
rect 1553 464 1565 498
rect 1599 464 1611 467
rect 2024 464 2036 467
rect 2070 464 2082 467
rect 2212 464 2224 467
rect 2258 464 2270 467
rect 2478 464 2490 467
rect 2524 464 2536 498
rect 1599 467 2036 495
rect 2070 467 2224 495
rect 2258 467 2490 495
rect 1599 495 1611 498
rect 2024 495 2036 498
rect 2070 495 2082 498
rect 2212 495 2224 498
rect 2258 495 2270 498
rect 2478 495 2490 498
rect 1553 498 1611 504
rect 2024 498 2082 504
rect 2212 498 2270 504
rect 2478 498 2536 504
rect 73 532 131 538
rect 738 532 796 538
rect 1475 532 1533 538
rect 73 538 85 572
rect 119 538 131 541
rect 738 538 750 541
rect 784 538 796 541
rect 1475 538 1487 541
rect 1521 538 1533 572
rect 119 541 750 569
rect 784 541 1487 569
rect 119 569 131 572
rect 738 569 750 572
rect 784 569 796 572
rect 1475 569 1487 572
rect 73 572 131 578
rect 738 572 796 578
rect 1475 572 1533 578
rect 394 680 452 686
rect 582 680 640 686
rect 1640 680 1698 686
rect 394 686 406 720
rect 440 686 452 689
rect 582 686 594 689
rect 628 686 640 689
rect 1640 686 1652 689
rect 1686 686 1698 720
rect 440 689 594 717
rect 628 689 1652 717
rect 440 717 452 720
rect 582 717 594 720
rect 628 717 640 720
rect 1640 717 1652 720
rect 394 720 452 726
rect 582 720 640 726
rect 1640 720 1698 726
rect 0 766 2688 797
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
rect 2081 797 2143 831
rect 2177 797 2239 831
rect 2273 797 2335 831
rect 2369 797 2431 831
rect 2465 797 2527 831
rect 2561 797 2623 831
rect 2657 797 2688 831
rect 0 831 2688 862
<< labels >>
flabel locali s 163 242 257 350 0 FreeSans 100 0 0 0 CLK
port 1 nsew signal input
flabel locali s 511 316 550 424 0 FreeSans 100 0 0 0 D
port 2 nsew signal input
flabel locali s 1951 242 2081 276 0 FreeSans 100 0 0 0 RESET_B
port 3 nsew signal input
flabel locali s 2527 168 2657 202 0 FreeSans 100 0 0 0 Q
port 4 nsew signal output
flabel metal1 s 0 -48 2688 48 0 FreeSans 100 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 0 377 2688 814 0 FreeSans 100 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 766 2688 862 0 FreeSans 100 0 0 0 VPWR
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2688 814
string MASKHINTS_HVI -66 -84 2754 898
string MASKHINTS_HVNTM -22 70 2710 346
string MASKHINTS_NPC 574 209 648 283 574 558 648 632 730 209 804 283 730 558 804 632 1467 275 1541 349 1467 442 1541 516 1632 209 1706 283 1632 558 1706 632 143 275 217 349 308 225 382 299 880 209 954 283 1045 325 1119 399 1201 325 1275 399 1782 209 1856 283 1938 209 2012 283 2204 209 2278 283 2470 275 2544 349
string MASKHINTS_NSDM 0 42 2688 377 0 772 2688 856
string MASKHINTS_PSDM 0 377 2688 772 0 -42 2688 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
