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
rect 115 447 215 743
rect 265 447 365 743
<< mvndiff >>
rect 59 107 112 129
rect 212 107 268 129
rect 368 107 421 129
rect 59 129 67 163
rect 101 129 112 163
rect 212 129 223 163
rect 257 129 268 163
rect 368 129 379 163
rect 413 129 421 163
rect 59 163 112 197
rect 212 163 268 197
rect 368 163 421 197
rect 59 197 67 231
rect 101 197 112 231
rect 212 197 223 231
rect 257 197 268 231
rect 368 197 379 231
rect 413 197 421 231
rect 59 231 112 253
rect 212 231 268 253
rect 368 231 421 253
<< mvpdiff >>
rect 62 447 115 476
rect 215 447 265 743
rect 365 447 418 476
rect 62 476 70 510
rect 104 476 115 510
rect 365 476 376 510
rect 410 476 418 510
rect 62 510 115 544
rect 365 510 418 544
rect 62 544 70 578
rect 104 544 115 578
rect 365 544 376 578
rect 410 544 418 578
rect 62 578 115 612
rect 365 578 418 612
rect 62 612 70 646
rect 104 612 115 646
rect 365 612 376 646
rect 410 612 418 646
rect 62 646 115 680
rect 365 646 418 680
rect 62 680 70 714
rect 104 680 115 714
rect 365 680 376 714
rect 410 680 418 714
rect 62 714 115 743
rect 365 714 418 743
<< poly >>
rect 112 81 212 107
rect 268 81 368 107
rect 112 253 212 279
rect 268 253 368 279
rect 112 279 215 366
rect 265 279 368 366
rect 112 366 145 400
rect 179 366 215 400
rect 265 366 301 400
rect 335 366 368 400
rect 112 400 215 421
rect 265 400 368 421
rect 115 421 215 447
rect 265 421 365 447
rect 115 743 215 769
rect 265 743 365 769
<< mvndiffc >>
rect 67 129 101 163
rect 223 129 257 163
rect 379 129 413 163
rect 67 197 101 231
rect 223 197 257 231
rect 379 197 413 231
<< mvpdiffc >>
rect 70 476 104 510
rect 376 476 410 510
rect 70 544 104 578
rect 376 544 410 578
rect 70 612 104 646
rect 376 612 410 646
rect 70 680 104 714
rect 376 680 410 714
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
rect 376 316 449 476
rect 223 350 335 366
rect 127 366 145 400
rect 223 366 301 400
rect 127 400 179 424
rect 223 400 335 498
rect 54 476 70 510
rect 104 476 120 510
rect 410 476 449 510
rect 54 510 120 544
rect 376 510 449 544
rect 54 544 70 578
rect 104 544 120 578
rect 410 544 449 578
rect 54 578 120 612
rect 376 578 449 612
rect 54 612 70 646
rect 104 612 120 646
rect 410 612 449 646
rect 54 646 120 680
rect 376 646 449 680
rect 54 680 70 714
rect 104 680 120 714
rect 410 680 449 714
rect 54 714 120 797
rect 376 714 449 730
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
flabel locali s 376 282 449 730 0 FreeSans 100 0 0 0 Y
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
