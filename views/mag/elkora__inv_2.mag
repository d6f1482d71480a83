magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 546 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 112 107 212 257
rect 268 107 368 257
<< mvpmos >>
rect 112 443 212 743
rect 268 443 368 743
<< mvndiff >>
rect 59 107 112 131
rect 212 107 268 131
rect 368 107 421 131
rect 59 131 67 165
rect 101 131 112 165
rect 212 131 223 165
rect 257 131 268 165
rect 368 131 379 165
rect 413 131 421 165
rect 59 165 112 199
rect 212 165 268 199
rect 368 165 421 199
rect 59 199 67 233
rect 101 199 112 233
rect 212 199 223 233
rect 257 199 268 233
rect 368 199 379 233
rect 413 199 421 233
rect 59 233 112 257
rect 212 233 268 257
rect 368 233 421 257
<< mvpdiff >>
rect 59 443 112 474
rect 212 443 268 474
rect 368 443 421 474
rect 59 474 67 508
rect 101 474 112 508
rect 212 474 223 508
rect 257 474 268 508
rect 368 474 379 508
rect 413 474 421 508
rect 59 508 112 542
rect 212 508 268 542
rect 368 508 421 542
rect 59 542 67 576
rect 101 542 112 576
rect 212 542 223 576
rect 257 542 268 576
rect 368 542 379 576
rect 413 542 421 576
rect 59 576 112 610
rect 212 576 268 610
rect 368 576 421 610
rect 59 610 67 644
rect 101 610 112 644
rect 212 610 223 644
rect 257 610 268 644
rect 368 610 379 644
rect 413 610 421 644
rect 59 644 112 678
rect 212 644 268 678
rect 368 644 421 678
rect 59 678 67 712
rect 101 678 112 712
rect 212 678 223 712
rect 257 678 268 712
rect 368 678 379 712
rect 413 678 421 712
rect 59 712 112 743
rect 212 712 268 743
rect 368 712 421 743
<< poly >>
rect 112 81 212 107
rect 268 81 368 107
rect 112 257 212 316
rect 268 257 368 316
rect 112 316 139 350
rect 173 316 368 350
rect 112 350 212 443
rect 268 350 368 443
rect 112 743 212 769
rect 268 743 368 769
<< mvndiffc >>
rect 67 131 101 165
rect 223 131 257 165
rect 379 131 413 165
rect 67 199 101 233
rect 223 199 257 233
rect 379 199 413 233
<< mvpdiffc >>
rect 67 474 101 508
rect 223 474 257 508
rect 379 474 413 508
rect 67 542 101 576
rect 223 542 257 576
rect 379 542 413 576
rect 67 610 101 644
rect 223 610 257 644
rect 379 610 413 644
rect 67 678 101 712
rect 223 678 257 712
rect 379 678 413 712
<< polycont >>
rect 139 316 173 350
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 51 17 117 131
rect 363 17 429 131
rect 223 115 257 131
rect 51 131 67 165
rect 101 131 117 165
rect 363 131 379 165
rect 413 131 429 165
rect 51 165 117 199
rect 223 165 257 199
rect 363 165 429 199
rect 51 199 67 233
rect 101 199 117 233
rect 363 199 379 233
rect 413 199 429 233
rect 223 233 257 474
rect 31 316 139 350
rect 173 316 189 350
rect 51 474 67 508
rect 101 474 117 508
rect 363 474 379 508
rect 413 474 429 508
rect 51 508 117 542
rect 223 508 257 542
rect 363 508 429 542
rect 51 542 67 576
rect 101 542 117 576
rect 363 542 379 576
rect 413 542 429 576
rect 51 576 117 610
rect 223 576 257 610
rect 363 576 429 610
rect 51 610 67 644
rect 101 610 117 644
rect 363 610 379 644
rect 413 610 429 644
rect 51 644 117 678
rect 223 644 257 678
rect 363 644 429 678
rect 51 678 67 712
rect 101 678 117 712
rect 363 678 379 712
rect 413 678 429 712
rect 51 712 117 797
rect 223 712 257 728
rect 363 712 429 797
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
flabel locali s 31 316 189 350 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 223 115 257 728 0 FreeSans 100 0 0 0 Y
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
string MASKHINTS_NPC 119 296 193 370
string MASKHINTS_NSDM 0 42 480 377 0 772 480 856
string MASKHINTS_PSDM 0 377 480 772 0 -42 480 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
