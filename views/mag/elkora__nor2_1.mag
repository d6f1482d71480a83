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
rect 115 445 215 743
rect 265 445 365 743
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
rect 62 445 115 475
rect 215 445 265 743
rect 365 445 418 475
rect 62 475 70 509
rect 104 475 115 509
rect 365 475 376 509
rect 410 475 418 509
rect 62 509 115 543
rect 365 509 418 543
rect 62 543 70 577
rect 104 543 115 577
rect 365 543 376 577
rect 410 543 418 577
rect 62 577 115 611
rect 365 577 418 611
rect 62 611 70 645
rect 104 611 115 645
rect 365 611 376 645
rect 410 611 418 645
rect 62 645 115 679
rect 365 645 418 679
rect 62 679 70 713
rect 104 679 115 713
rect 365 679 376 713
rect 410 679 418 713
rect 62 713 115 743
rect 365 713 418 743
<< poly >>
rect 112 81 212 107
rect 268 81 368 107
rect 112 257 212 283
rect 268 257 368 283
rect 112 283 215 364
rect 265 283 368 364
rect 112 364 145 398
rect 179 364 215 398
rect 265 364 301 398
rect 335 364 368 398
rect 112 398 215 419
rect 265 398 368 419
rect 115 419 215 445
rect 265 419 365 445
rect 115 743 215 769
rect 265 743 365 769
<< mvndiffc >>
rect 67 131 101 165
rect 223 131 257 165
rect 379 131 413 165
rect 67 199 101 233
rect 223 199 257 233
rect 379 199 413 233
<< mvpdiffc >>
rect 70 475 104 509
rect 376 475 410 509
rect 70 543 104 577
rect 376 543 410 577
rect 70 611 104 645
rect 376 611 410 645
rect 70 679 104 713
rect 376 679 410 713
<< polycont >>
rect 145 364 179 398
rect 301 364 335 398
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
rect 223 233 257 280
rect 223 280 449 314
rect 376 314 449 475
rect 127 316 179 364
rect 223 348 335 364
rect 127 364 145 398
rect 223 364 301 398
rect 127 398 179 424
rect 223 398 335 498
rect 54 475 70 509
rect 104 475 120 509
rect 410 475 449 509
rect 54 509 120 543
rect 376 509 449 543
rect 54 543 70 577
rect 104 543 120 577
rect 410 543 449 577
rect 54 577 120 611
rect 376 577 449 611
rect 54 611 70 645
rect 104 611 120 645
rect 410 611 449 645
rect 54 645 120 679
rect 376 645 449 679
rect 54 679 70 713
rect 104 679 120 713
rect 410 679 449 713
rect 54 713 120 797
rect 376 713 449 729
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
flabel locali s 223 348 335 498 0 FreeSans 100 0 0 0 B
port 2 nsew signal input
flabel locali s 376 280 449 729 0 FreeSans 100 0 0 0 Y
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
string MASKHINTS_NPC 125 344 199 418 281 344 355 418
string MASKHINTS_NSDM 0 42 480 377 0 772 480 856
string MASKHINTS_PSDM 0 377 480 772 0 -42 480 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
