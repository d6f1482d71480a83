magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 738 897
<< mvnmos >>
rect 130 107 230 257
rect 286 107 386 257
rect 442 107 542 257
<< mvpmos >>
rect 130 443 230 743
rect 286 443 386 743
rect 442 443 542 743
<< mvndiff >>
rect 73 107 130 131
rect 230 107 286 131
rect 386 107 442 131
rect 542 107 599 131
rect 73 131 85 165
rect 119 131 130 165
rect 230 131 241 165
rect 275 131 286 165
rect 386 131 397 165
rect 431 131 442 165
rect 542 131 553 165
rect 587 131 599 165
rect 73 165 130 199
rect 230 165 286 199
rect 386 165 442 199
rect 542 165 599 199
rect 73 199 85 233
rect 119 199 130 233
rect 230 199 241 233
rect 275 199 286 233
rect 386 199 397 233
rect 431 199 442 233
rect 542 199 553 233
rect 587 199 599 233
rect 73 233 130 257
rect 230 233 286 257
rect 386 233 442 257
rect 542 233 599 257
<< mvpdiff >>
rect 73 443 130 474
rect 230 443 286 474
rect 386 443 442 474
rect 542 443 599 474
rect 73 474 85 508
rect 119 474 130 508
rect 230 474 241 508
rect 275 474 286 508
rect 386 474 397 508
rect 431 474 442 508
rect 542 474 553 508
rect 587 474 599 508
rect 73 508 130 542
rect 230 508 286 542
rect 386 508 442 542
rect 542 508 599 542
rect 73 542 85 576
rect 119 542 130 576
rect 230 542 241 576
rect 275 542 286 576
rect 386 542 397 576
rect 431 542 442 576
rect 542 542 553 576
rect 587 542 599 576
rect 73 576 130 610
rect 230 576 286 610
rect 386 576 442 610
rect 542 576 599 610
rect 73 610 85 644
rect 119 610 130 644
rect 230 610 241 644
rect 275 610 286 644
rect 386 610 397 644
rect 431 610 442 644
rect 542 610 553 644
rect 587 610 599 644
rect 73 644 130 678
rect 230 644 286 678
rect 386 644 442 678
rect 542 644 599 678
rect 73 678 85 712
rect 119 678 130 712
rect 230 678 241 712
rect 275 678 286 712
rect 386 678 397 712
rect 431 678 442 712
rect 542 678 553 712
rect 587 678 599 712
rect 73 712 130 743
rect 230 712 286 743
rect 386 712 442 743
rect 542 712 599 743
<< poly >>
rect 130 81 230 107
rect 286 81 386 107
rect 442 81 542 107
rect 130 257 230 295
rect 286 257 386 272
rect 442 257 542 272
rect 286 272 542 302
rect 130 295 163 329
rect 197 295 230 329
rect 286 302 386 362
rect 442 302 542 443
rect 130 329 230 443
rect 286 362 319 396
rect 353 362 386 396
rect 286 396 386 443
rect 130 743 230 769
rect 286 743 386 769
rect 442 743 542 769
<< mvndiffc >>
rect 85 131 119 165
rect 241 131 275 165
rect 397 131 431 165
rect 553 131 587 165
rect 85 199 119 233
rect 241 199 275 233
rect 397 199 431 233
rect 553 199 587 233
<< mvpdiffc >>
rect 85 474 119 508
rect 241 474 275 508
rect 397 474 431 508
rect 553 474 587 508
rect 85 542 119 576
rect 241 542 275 576
rect 397 542 431 576
rect 553 542 587 576
rect 85 610 119 644
rect 241 610 275 644
rect 397 610 431 644
rect 553 610 587 644
rect 85 678 119 712
rect 241 678 275 712
rect 397 678 431 712
rect 553 678 587 712
<< polycont >>
rect 163 295 197 329
rect 319 362 353 396
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 225 17 291 131
rect 537 17 603 131
rect 85 115 119 131
rect 397 115 449 131
rect 225 131 241 165
rect 275 131 291 165
rect 431 131 449 165
rect 537 131 553 165
rect 587 131 603 165
rect 85 165 119 199
rect 225 165 291 199
rect 397 165 449 199
rect 537 165 603 199
rect 225 199 241 233
rect 275 199 291 233
rect 431 199 449 233
rect 537 199 553 233
rect 587 199 603 233
rect 85 233 119 384
rect 397 233 449 474
rect 163 279 257 295
rect 197 295 257 329
rect 163 329 257 350
rect 319 346 353 362
rect 85 384 319 396
rect 85 396 353 418
rect 85 418 119 474
rect 225 474 241 508
rect 275 474 291 508
rect 431 474 449 508
rect 537 474 553 508
rect 587 474 603 508
rect 85 508 119 542
rect 225 508 291 542
rect 397 508 449 542
rect 537 508 603 542
rect 225 542 241 576
rect 275 542 291 576
rect 431 542 449 576
rect 537 542 553 576
rect 587 542 603 576
rect 85 576 119 610
rect 225 576 291 610
rect 397 576 449 610
rect 537 576 603 610
rect 225 610 241 644
rect 275 610 291 644
rect 431 610 449 644
rect 537 610 553 644
rect 587 610 603 644
rect 85 644 119 678
rect 225 644 291 678
rect 397 644 449 678
rect 537 644 603 678
rect 225 678 241 712
rect 275 678 291 712
rect 431 678 449 712
rect 537 678 553 712
rect 587 678 603 712
rect 85 712 119 728
rect 225 712 291 797
rect 397 712 449 728
rect 537 712 603 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 672 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
<< metal1 >>
rect 0 -48 672 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 17 672 48
rect 0 766 672 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 672 831
rect 0 831 672 862
<< labels >>
flabel locali s 163 279 257 350 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 397 115 449 728 0 FreeSans 100 0 0 0 X
port 2 nsew signal output
flabel metal1 s 0 -48 672 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 766 672 862 0 FreeSans 100 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 814
string MASKHINTS_HVI -66 -84 738 898
string MASKHINTS_HVNTM -22 70 694 346
string MASKHINTS_NPC 143 275 217 349 299 342 373 416
string MASKHINTS_NSDM 0 42 672 377 0 772 672 856
string MASKHINTS_PSDM 0 377 672 772 0 -42 672 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry Y
<< end >>
