magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 1602 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 132 107 232 257
rect 288 107 388 257
rect 444 107 544 257
rect 718 107 818 257
rect 874 107 974 257
rect 1148 107 1248 257
rect 1304 107 1404 257
<< mvpmos >>
rect 132 443 232 743
rect 288 443 388 743
rect 444 443 544 743
rect 718 443 818 743
rect 874 443 974 743
rect 1148 443 1248 743
rect 1304 443 1404 743
<< mvndiff >>
rect 75 107 132 131
rect 232 107 288 131
rect 388 107 444 131
rect 544 107 718 131
rect 818 107 874 257
rect 974 107 1031 131
rect 1091 107 1148 131
rect 1248 107 1304 131
rect 1404 107 1461 131
rect 75 131 87 165
rect 121 131 132 165
rect 232 131 243 165
rect 277 131 288 165
rect 388 131 399 165
rect 433 131 444 165
rect 544 131 555 165
rect 589 131 718 165
rect 974 131 985 165
rect 1019 131 1031 165
rect 1091 131 1103 165
rect 1137 131 1148 165
rect 1248 131 1259 165
rect 1293 131 1304 165
rect 1404 131 1415 165
rect 1449 131 1461 165
rect 75 165 132 199
rect 232 165 288 199
rect 388 165 444 199
rect 544 165 718 199
rect 974 165 1031 199
rect 1091 165 1148 199
rect 1248 165 1304 199
rect 1404 165 1461 199
rect 75 199 87 233
rect 121 199 132 233
rect 232 199 243 233
rect 277 199 288 233
rect 388 199 399 233
rect 433 199 444 233
rect 544 199 555 233
rect 589 199 718 233
rect 974 199 985 233
rect 1019 199 1031 233
rect 1091 199 1103 233
rect 1137 199 1148 233
rect 1248 199 1259 233
rect 1293 199 1304 233
rect 1404 199 1415 233
rect 1449 199 1461 233
rect 75 233 132 257
rect 232 233 288 257
rect 388 233 444 257
rect 544 233 718 257
rect 974 233 1031 257
rect 1091 233 1148 257
rect 1248 233 1304 257
rect 1404 233 1461 257
<< mvpdiff >>
rect 75 443 132 474
rect 232 443 288 474
rect 388 443 444 743
rect 544 443 601 474
rect 661 443 718 474
rect 818 443 874 474
rect 974 443 1031 474
rect 1091 443 1148 474
rect 1248 443 1304 474
rect 1404 443 1461 474
rect 75 474 87 508
rect 121 474 132 508
rect 232 474 243 508
rect 277 474 288 508
rect 544 474 555 508
rect 589 474 601 508
rect 661 474 673 508
rect 707 474 718 508
rect 818 474 829 508
rect 863 474 874 508
rect 974 474 985 508
rect 1019 474 1031 508
rect 1091 474 1103 508
rect 1137 474 1148 508
rect 1248 474 1259 508
rect 1293 474 1304 508
rect 1404 474 1415 508
rect 1449 474 1461 508
rect 75 508 132 542
rect 232 508 288 542
rect 544 508 601 542
rect 661 508 718 542
rect 818 508 874 542
rect 974 508 1031 542
rect 1091 508 1148 542
rect 1248 508 1304 542
rect 1404 508 1461 542
rect 75 542 87 576
rect 121 542 132 576
rect 232 542 243 576
rect 277 542 288 576
rect 544 542 555 576
rect 589 542 601 576
rect 661 542 673 576
rect 707 542 718 576
rect 818 542 829 576
rect 863 542 874 576
rect 974 542 985 576
rect 1019 542 1031 576
rect 1091 542 1103 576
rect 1137 542 1148 576
rect 1248 542 1259 576
rect 1293 542 1304 576
rect 1404 542 1415 576
rect 1449 542 1461 576
rect 75 576 132 610
rect 232 576 288 610
rect 544 576 601 610
rect 661 576 718 610
rect 818 576 874 610
rect 974 576 1031 610
rect 1091 576 1148 610
rect 1248 576 1304 610
rect 1404 576 1461 610
rect 75 610 87 644
rect 121 610 132 644
rect 232 610 243 644
rect 277 610 288 644
rect 544 610 555 644
rect 589 610 601 644
rect 661 610 673 644
rect 707 610 718 644
rect 818 610 829 644
rect 863 610 874 644
rect 974 610 985 644
rect 1019 610 1031 644
rect 1091 610 1103 644
rect 1137 610 1148 644
rect 1248 610 1259 644
rect 1293 610 1304 644
rect 1404 610 1415 644
rect 1449 610 1461 644
rect 75 644 132 678
rect 232 644 288 678
rect 544 644 601 678
rect 661 644 718 678
rect 818 644 874 678
rect 974 644 1031 678
rect 1091 644 1148 678
rect 1248 644 1304 678
rect 1404 644 1461 678
rect 75 678 87 712
rect 121 678 132 712
rect 232 678 243 712
rect 277 678 288 712
rect 544 678 555 712
rect 589 678 601 712
rect 661 678 673 712
rect 707 678 718 712
rect 818 678 829 712
rect 863 678 874 712
rect 974 678 985 712
rect 1019 678 1031 712
rect 1091 678 1103 712
rect 1137 678 1148 712
rect 1248 678 1259 712
rect 1293 678 1304 712
rect 1404 678 1415 712
rect 1449 678 1461 712
rect 75 712 132 743
rect 232 712 288 743
rect 544 712 601 743
rect 661 712 718 743
rect 818 712 874 743
rect 974 712 1031 743
rect 1091 712 1148 743
rect 1248 712 1304 743
rect 1404 712 1461 743
<< poly >>
rect 132 81 232 107
rect 288 81 388 107
rect 444 81 544 107
rect 718 81 818 107
rect 874 81 974 107
rect 1148 81 1248 107
rect 1304 81 1404 107
rect 132 257 232 295
rect 288 257 388 362
rect 444 257 544 362
rect 718 257 818 295
rect 874 257 974 295
rect 1148 257 1248 295
rect 1304 257 1404 362
rect 132 295 165 329
rect 199 295 232 329
rect 718 295 751 329
rect 785 295 818 329
rect 874 295 907 329
rect 941 295 974 329
rect 1148 295 1181 329
rect 1215 295 1248 329
rect 132 329 232 443
rect 718 329 818 443
rect 874 329 974 443
rect 1148 329 1248 443
rect 288 362 321 396
rect 355 362 388 396
rect 444 362 477 396
rect 511 362 544 396
rect 1304 362 1337 396
rect 1371 362 1404 396
rect 288 396 388 443
rect 444 396 544 443
rect 1304 396 1404 443
rect 132 743 232 769
rect 288 743 388 769
rect 444 743 544 769
rect 718 743 818 769
rect 874 743 974 769
rect 1148 743 1248 769
rect 1304 743 1404 769
<< mvndiffc >>
rect 87 131 121 165
rect 243 131 277 165
rect 399 131 433 165
rect 555 131 589 165
rect 985 131 1019 165
rect 1103 131 1137 165
rect 1259 131 1293 165
rect 1415 131 1449 165
rect 87 199 121 233
rect 243 199 277 233
rect 399 199 433 233
rect 555 199 589 233
rect 985 199 1019 233
rect 1103 199 1137 233
rect 1259 199 1293 233
rect 1415 199 1449 233
<< mvpdiffc >>
rect 87 474 121 508
rect 243 474 277 508
rect 555 474 589 508
rect 673 474 707 508
rect 829 474 863 508
rect 985 474 1019 508
rect 1103 474 1137 508
rect 1259 474 1293 508
rect 1415 474 1449 508
rect 87 542 121 576
rect 243 542 277 576
rect 555 542 589 576
rect 673 542 707 576
rect 829 542 863 576
rect 985 542 1019 576
rect 1103 542 1137 576
rect 1259 542 1293 576
rect 1415 542 1449 576
rect 87 610 121 644
rect 243 610 277 644
rect 555 610 589 644
rect 673 610 707 644
rect 829 610 863 644
rect 985 610 1019 644
rect 1103 610 1137 644
rect 1259 610 1293 644
rect 1415 610 1449 644
rect 87 678 121 712
rect 243 678 277 712
rect 555 678 589 712
rect 673 678 707 712
rect 829 678 863 712
rect 985 678 1019 712
rect 1103 678 1137 712
rect 1259 678 1293 712
rect 1415 678 1449 712
<< polycont >>
rect 165 295 199 329
rect 751 295 785 329
rect 907 295 941 329
rect 1181 295 1215 329
rect 321 362 355 396
rect 477 362 511 396
rect 1337 362 1371 396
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
rect 1505 -17 1536 17
rect 227 17 293 131
rect 539 17 605 131
rect 1243 17 1309 131
rect 985 94 1025 131
rect 87 115 121 131
rect 399 115 433 131
rect 1103 115 1137 131
rect 1415 115 1449 131
rect 227 131 243 165
rect 277 131 293 165
rect 539 131 555 165
rect 589 131 605 165
rect 1019 131 1025 165
rect 1243 131 1259 165
rect 1293 131 1309 165
rect 87 165 121 168
rect 227 165 293 199
rect 399 165 433 199
rect 539 165 605 199
rect 985 165 1025 199
rect 1103 165 1137 199
rect 1243 165 1309 199
rect 1415 165 1449 168
rect 31 168 161 199
rect 895 168 941 295
rect 1375 168 1505 199
rect 31 199 87 202
rect 121 199 161 202
rect 227 199 243 233
rect 277 199 293 233
rect 539 199 555 233
rect 589 199 605 233
rect 1019 199 1025 202
rect 1243 199 1259 233
rect 1293 199 1309 233
rect 1375 199 1415 202
rect 1449 199 1505 202
rect 87 233 121 474
rect 399 233 433 278
rect 985 233 1019 379
rect 1103 233 1137 279
rect 1415 233 1449 249
rect 703 242 785 295
rect 399 278 589 312
rect 165 279 199 295
rect 1103 279 1215 295
rect 703 295 751 329
rect 895 295 907 313
rect 1103 295 1181 329
rect 199 311 257 329
rect 555 312 589 474
rect 319 316 355 362
rect 165 329 257 424
rect 703 329 785 350
rect 907 329 941 345
rect 1103 329 1215 345
rect 477 346 511 362
rect 1337 346 1449 362
rect 319 362 321 396
rect 1371 362 1449 396
rect 415 378 477 396
rect 829 379 1019 413
rect 1087 390 1137 474
rect 319 396 355 424
rect 415 396 511 498
rect 1337 396 1449 412
rect 1415 412 1449 474
rect 829 413 863 474
rect 227 474 243 508
rect 277 474 293 508
rect 657 474 673 508
rect 707 474 723 508
rect 969 474 985 508
rect 1019 474 1035 508
rect 1087 474 1103 498
rect 1243 474 1259 508
rect 1293 474 1309 508
rect 87 508 121 542
rect 227 508 293 542
rect 555 508 589 538
rect 657 508 723 542
rect 829 508 863 542
rect 969 508 1035 542
rect 1103 508 1137 542
rect 1243 508 1309 542
rect 1415 508 1449 542
rect 415 538 589 542
rect 227 542 243 576
rect 277 542 293 576
rect 415 542 555 572
rect 657 542 673 576
rect 707 542 723 576
rect 969 542 985 576
rect 1019 542 1035 576
rect 1243 542 1259 576
rect 1293 542 1309 576
rect 87 576 121 610
rect 227 576 293 610
rect 555 576 589 610
rect 657 576 723 610
rect 829 576 863 610
rect 969 576 1035 610
rect 1103 576 1137 610
rect 1243 576 1309 610
rect 1415 576 1449 610
rect 227 610 243 644
rect 277 610 293 644
rect 657 610 673 644
rect 707 610 723 644
rect 969 610 985 644
rect 1019 610 1035 644
rect 1243 610 1259 644
rect 1293 610 1309 644
rect 87 644 121 678
rect 227 644 293 678
rect 555 644 589 678
rect 657 644 723 678
rect 829 644 863 678
rect 969 644 1035 678
rect 1103 644 1137 678
rect 1243 644 1309 678
rect 1415 644 1449 678
rect 227 678 243 712
rect 277 678 293 712
rect 657 678 673 712
rect 707 678 723 712
rect 969 678 985 712
rect 1019 678 1035 712
rect 1243 678 1259 712
rect 1293 678 1309 712
rect 87 712 121 728
rect 227 712 293 797
rect 555 712 589 728
rect 657 712 723 797
rect 829 712 863 728
rect 969 712 1035 797
rect 1103 712 1137 728
rect 1243 712 1309 797
rect 1415 712 1449 728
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
rect 1505 797 1536 831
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
<< metal1 >>
rect 0 -48 1536 -17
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
rect 1505 -17 1536 17
rect 0 17 1536 48
rect 0 766 1536 797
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
rect 1505 797 1536 831
rect 0 831 1536 862
<< labels >>
flabel locali s 165 311 257 424 0 FreeSans 100 0 0 0 INV_A
port 1 nsew signal input
flabel locali s 319 316 355 424 0 FreeSans 100 0 0 0 NOR_A
port 2 nsew signal input
flabel locali s 415 378 511 498 0 FreeSans 100 0 0 0 NOR_B
port 3 nsew signal input
flabel locali s 703 242 785 350 0 FreeSans 100 0 0 0 NAND_A
port 4 nsew signal input
flabel locali s 895 168 941 313 0 FreeSans 100 0 0 0 NAND_B
port 5 nsew signal input
flabel locali s 31 168 161 202 0 FreeSans 100 0 0 0 INV_Y
port 6 nsew signal output
flabel locali s 415 538 589 572 0 FreeSans 100 0 0 0 NOR_Y
port 7 nsew signal output
flabel locali s 985 94 1025 202 0 FreeSans 100 0 0 0 NAND_Y
port 8 nsew signal output
flabel locali s 1087 390 1137 498 0 FreeSans 100 0 0 0 HI
port 9 nsew signal output
flabel locali s 1375 168 1505 202 0 FreeSans 100 0 0 0 LO
port 10 nsew signal output
flabel metal1 s 0 -48 1536 48 0 FreeSans 100 0 0 0 VGND
port 11 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 12 nsew ground bidirectional
flabel nwell s 0 377 1536 814 0 FreeSans 100 0 0 0 VPB
port 13 nsew power bidirectional
flabel metal1 s 0 766 1536 862 0 FreeSans 100 0 0 0 VPWR
port 14 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1536 814
string MASKHINTS_HVI -66 -84 1602 898
string MASKHINTS_HVNTM -22 70 1558 346
string MASKHINTS_NPC 145 275 219 349 301 342 375 416 457 342 531 416 731 275 805 349 887 275 961 349 1161 275 1235 349 1317 342 1391 416
string MASKHINTS_NSDM 0 42 1536 377 0 772 1536 856
string MASKHINTS_PSDM 0 377 1536 772 0 -42 1536 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
