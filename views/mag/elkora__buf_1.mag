magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 546 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 107 107 207 217
rect 272 107 372 257
<< mvpmos >>
rect 272 503 372 743
rect 107 543 207 743
<< mvndiff >>
rect 54 107 107 145
rect 207 107 272 145
rect 372 107 425 131
rect 372 131 383 165
rect 417 131 425 165
rect 54 145 62 179
rect 96 145 107 179
rect 207 145 218 179
rect 252 145 272 179
rect 372 165 425 199
rect 54 179 107 217
rect 207 179 272 217
rect 372 199 383 233
rect 417 199 425 233
rect 222 217 272 257
rect 372 233 425 257
<< mvpdiff >>
rect 222 503 272 543
rect 372 503 425 538
rect 372 538 383 572
rect 417 538 425 572
rect 54 543 107 558
rect 207 543 272 558
rect 54 558 62 592
rect 96 558 107 592
rect 207 558 218 592
rect 252 558 272 592
rect 372 572 425 606
rect 54 592 107 626
rect 207 592 272 626
rect 372 606 383 640
rect 417 606 425 640
rect 54 626 62 660
rect 96 626 107 660
rect 207 626 218 660
rect 252 626 272 660
rect 372 640 425 674
rect 54 660 107 694
rect 207 660 272 694
rect 372 674 383 708
rect 417 674 425 708
rect 54 694 62 728
rect 96 694 107 728
rect 207 694 218 728
rect 252 694 272 728
rect 372 708 425 743
rect 54 728 107 743
rect 207 728 272 743
<< poly >>
rect 107 81 207 107
rect 272 81 372 107
rect 107 217 207 390
rect 272 257 372 316
rect 272 316 299 350
rect 333 316 372 350
rect 272 350 372 503
rect 107 390 146 424
rect 180 390 207 424
rect 107 424 207 543
rect 107 743 207 769
rect 272 743 372 769
<< mvndiffc >>
rect 383 131 417 165
rect 62 145 96 179
rect 218 145 252 179
rect 383 199 417 233
<< mvpdiffc >>
rect 383 538 417 572
rect 62 558 96 592
rect 218 558 252 592
rect 383 606 417 640
rect 62 626 96 660
rect 218 626 252 660
rect 383 674 417 708
rect 62 694 96 728
rect 218 694 252 728
<< polycont >>
rect 299 316 333 350
rect 146 390 180 424
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 202 17 268 145
rect 383 115 417 131
rect 62 129 96 145
rect 202 145 218 179
rect 252 145 268 179
rect 383 165 417 168
rect 319 168 449 199
rect 62 179 96 316
rect 319 199 383 202
rect 417 199 449 202
rect 383 233 417 538
rect 62 316 299 350
rect 333 316 349 350
rect 62 350 96 558
rect 130 390 146 424
rect 180 390 257 424
rect 130 424 257 498
rect 202 558 218 592
rect 252 558 268 592
rect 383 572 417 606
rect 62 592 96 626
rect 202 592 268 626
rect 202 626 218 660
rect 252 626 268 660
rect 383 640 417 674
rect 62 660 96 694
rect 202 660 268 694
rect 202 694 218 728
rect 252 694 268 728
rect 383 708 417 724
rect 62 728 96 744
rect 202 728 268 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
<< metal1 >>
rect 0 -48 480 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 17 480 48
rect 0 766 480 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 831 480 862
<< labels >>
flabel locali s 130 390 257 498 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 319 168 449 202 0 FreeSans 100 0 0 0 X
port 2 nsew signal output
flabel metal1 s 0 -48 480 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 377 480 814 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 766 480 862 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 814
string MASKHINTS_HVI -66 -84 546 898
string MASKHINTS_HVNTM -22 70 502 346
string MASKHINTS_NPC 279 296 353 370 126 370 200 444
string MASKHINTS_NSDM 0 42 480 377 0 772 480 856
string MASKHINTS_PSDM 0 377 480 772 0 -42 480 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
