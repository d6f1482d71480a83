magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 354 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 94 107 194 257
<< mvpmos >>
rect 94 443 194 743
<< mvndiff >>
rect 41 107 94 131
rect 194 107 247 131
rect 41 131 49 165
rect 83 131 94 165
rect 194 131 205 165
rect 239 131 247 165
rect 41 165 94 199
rect 194 165 247 199
rect 41 199 49 233
rect 83 199 94 233
rect 194 199 205 233
rect 239 199 247 233
rect 41 233 94 257
rect 194 233 247 257
<< mvpdiff >>
rect 41 443 94 474
rect 194 443 247 474
rect 41 474 49 508
rect 83 474 94 508
rect 194 474 205 508
rect 239 474 247 508
rect 41 508 94 542
rect 194 508 247 542
rect 41 542 49 576
rect 83 542 94 576
rect 194 542 205 576
rect 239 542 247 576
rect 41 576 94 610
rect 194 576 247 610
rect 41 610 49 644
rect 83 610 94 644
rect 194 610 205 644
rect 239 610 247 644
rect 41 644 94 678
rect 194 644 247 678
rect 41 678 49 712
rect 83 678 94 712
rect 194 678 205 712
rect 239 678 247 712
rect 41 712 94 743
rect 194 712 247 743
<< poly >>
rect 94 81 194 107
rect 94 257 194 316
rect 94 316 127 350
rect 161 316 194 350
rect 94 350 194 443
rect 94 743 194 769
<< mvndiffc >>
rect 49 131 83 165
rect 205 131 239 165
rect 49 199 83 233
rect 205 199 239 233
<< mvpdiffc >>
rect 49 474 83 508
rect 205 474 239 508
rect 49 542 83 576
rect 205 542 239 576
rect 49 610 83 644
rect 205 610 239 644
rect 49 678 83 712
rect 205 678 239 712
<< polycont >>
rect 127 316 161 350
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 49 17 83 131
rect 205 115 257 131
rect 239 131 257 165
rect 49 165 83 199
rect 205 165 257 199
rect 239 199 257 233
rect 49 233 83 249
rect 205 233 257 474
rect 127 300 171 316
rect 161 316 171 350
rect 127 350 171 424
rect 49 458 83 474
rect 239 474 257 508
rect 49 508 83 542
rect 205 508 257 542
rect 239 542 257 576
rect 49 576 83 610
rect 205 576 257 610
rect 239 610 257 644
rect 49 644 83 678
rect 205 644 257 678
rect 239 678 257 712
rect 49 712 83 797
rect 205 712 257 728
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
<< metal1 >>
rect 0 -48 288 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 17 288 48
rect 0 766 288 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 831 288 862
<< labels >>
flabel locali s 127 300 171 424 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 205 115 257 728 0 FreeSans 100 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 -48 288 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 377 288 814 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 766 288 862 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 814
string MASKHINTS_HVI -66 -84 354 898
string MASKHINTS_HVNTM -22 70 310 346
string MASKHINTS_NPC 107 296 181 370
string MASKHINTS_NSDM 0 42 288 377 0 772 288 856
string MASKHINTS_PSDM 0 377 288 772 0 -42 288 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
