magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 546 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 112 107 212 253
rect 268 107 368 253
<< mvpmos >>
rect 112 447 212 743
rect 268 447 368 743
<< mvndiff >>
rect 55 107 112 129
rect 212 107 268 129
rect 368 107 425 129
rect 55 129 67 163
rect 101 129 112 163
rect 212 129 223 163
rect 257 129 268 163
rect 368 129 379 163
rect 413 129 425 163
rect 55 163 112 197
rect 212 163 268 197
rect 368 163 425 197
rect 55 197 67 231
rect 101 197 112 231
rect 212 197 223 231
rect 257 197 268 231
rect 368 197 379 231
rect 413 197 425 231
rect 55 231 112 253
rect 212 231 268 253
rect 368 231 425 253
<< mvpdiff >>
rect 55 447 112 476
rect 212 447 268 743
rect 368 447 425 476
rect 55 476 67 510
rect 101 476 112 510
rect 368 476 379 510
rect 413 476 425 510
rect 55 510 112 544
rect 368 510 425 544
rect 55 544 67 578
rect 101 544 112 578
rect 368 544 379 578
rect 413 544 425 578
rect 55 578 112 612
rect 368 578 425 612
rect 55 612 67 646
rect 101 612 112 646
rect 368 612 379 646
rect 413 612 425 646
rect 55 646 112 680
rect 368 646 425 680
rect 55 680 67 714
rect 101 680 112 714
rect 368 680 379 714
rect 413 680 425 714
rect 55 714 112 743
rect 368 714 425 743
<< poly >>
rect 112 81 212 107
rect 268 81 368 107
rect 112 253 212 366
rect 268 253 368 366
rect 112 366 145 400
rect 179 366 212 400
rect 268 366 301 400
rect 335 366 368 400
rect 112 400 212 447
rect 268 400 368 447
rect 112 743 212 769
rect 268 743 368 769
<< mvndiffc >>
rect 67 129 101 163
rect 223 129 257 163
rect 379 129 413 163
rect 67 197 101 231
rect 223 197 257 231
rect 379 197 413 231
<< mvpdiffc >>
rect 67 476 101 510
rect 379 476 413 510
rect 67 544 101 578
rect 379 544 413 578
rect 67 612 101 646
rect 379 612 413 646
rect 67 680 101 714
rect 379 680 413 714
<< polycont >>
rect 145 366 179 400
rect 301 366 335 400
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 51 17 117 129
rect 363 17 429 129
rect 223 113 257 129
rect 51 129 67 163
rect 101 129 117 163
rect 363 129 379 163
rect 413 129 429 163
rect 51 163 117 197
rect 223 163 257 197
rect 363 163 429 197
rect 51 197 67 231
rect 101 197 117 231
rect 363 197 379 231
rect 413 197 429 231
rect 223 231 257 282
rect 223 282 449 316
rect 127 316 179 366
rect 379 316 449 476
rect 223 350 335 366
rect 127 366 145 400
rect 223 366 301 400
rect 127 400 179 424
rect 223 400 335 498
rect 51 476 67 510
rect 101 476 117 510
rect 413 476 449 510
rect 51 510 117 544
rect 379 510 449 544
rect 51 544 67 578
rect 101 544 117 578
rect 413 544 449 578
rect 51 578 117 612
rect 379 578 449 612
rect 51 612 67 646
rect 101 612 117 646
rect 413 612 449 646
rect 51 646 117 680
rect 379 646 449 680
rect 51 680 67 714
rect 101 680 117 714
rect 413 680 449 714
rect 51 714 117 797
rect 379 714 449 730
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
flabel locali s 127 316 179 424 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 223 350 335 498 0 FreeSans 100 0 0 0 B
port 2 nsew signal input
flabel locali s 379 282 449 730 0 FreeSans 100 0 0 0 Y
port 3 nsew signal output
flabel metal1 s 0 -48 480 48 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 377 480 814 0 FreeSans 100 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 766 480 862 0 FreeSans 100 0 0 0 VPWR
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 814
string MASKHINTS_HVI -66 -84 546 898
string MASKHINTS_HVNTM -22 70 502 346
string MASKHINTS_NPC 125 346 199 420 281 346 355 420
string MASKHINTS_NSDM 0 42 480 377 0 772 480 856
string MASKHINTS_PSDM 0 377 480 772 0 -42 480 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
