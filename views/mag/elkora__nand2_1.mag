magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 546 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 115 107 215 257
rect 265 107 365 257
<< mvpmos >>
rect 112 443 212 743
rect 268 443 368 743
<< mvndiff >>
rect 62 107 115 131
rect 215 107 265 257
rect 365 107 418 131
rect 62 131 70 165
rect 104 131 115 165
rect 365 131 376 165
rect 410 131 418 165
rect 62 165 115 199
rect 365 165 418 199
rect 62 199 70 233
rect 104 199 115 233
rect 365 199 376 233
rect 410 199 418 233
rect 62 233 115 257
rect 365 233 418 257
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
rect 115 81 215 107
rect 265 81 365 107
rect 115 257 215 283
rect 265 257 365 283
rect 112 283 215 295
rect 265 283 368 295
rect 112 295 148 329
rect 182 295 215 329
rect 265 295 298 329
rect 332 295 368 329
rect 112 329 215 417
rect 265 329 368 417
rect 112 417 212 443
rect 268 417 368 443
rect 112 743 212 769
rect 268 743 368 769
<< mvndiffc >>
rect 70 131 104 165
rect 376 131 410 165
rect 70 199 104 233
rect 376 199 410 233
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
rect 148 295 182 329
rect 298 295 332 329
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 54 17 120 131
rect 376 115 449 131
rect 54 131 70 165
rect 104 131 120 165
rect 410 131 449 165
rect 54 165 120 199
rect 376 165 449 199
rect 54 199 70 233
rect 104 199 120 233
rect 410 199 449 233
rect 376 233 449 384
rect 223 242 332 295
rect 127 279 182 295
rect 127 295 148 329
rect 223 295 298 329
rect 127 329 182 424
rect 223 329 332 350
rect 223 384 449 418
rect 223 418 257 474
rect 67 458 101 474
rect 379 458 413 474
rect 67 508 101 542
rect 223 508 257 542
rect 379 508 413 542
rect 67 576 101 610
rect 223 576 257 610
rect 379 576 413 610
rect 67 644 101 678
rect 223 644 257 678
rect 379 644 413 678
rect 67 712 101 797
rect 223 712 257 728
rect 379 712 413 797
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
flabel locali s 127 279 182 424 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 223 242 332 350 0 FreeSans 100 0 0 0 B
port 2 nsew signal input
flabel locali s 376 115 449 418 0 FreeSans 100 0 0 0 Y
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
string MASKHINTS_NPC 128 275 202 349 278 275 352 349
string MASKHINTS_NSDM 0 42 480 377 0 772 480 856
string MASKHINTS_PSDM 0 377 480 772 0 -42 480 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
