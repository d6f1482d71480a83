magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 738 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 130 107 230 257
rect 286 107 386 257
rect 442 107 542 257
<< mvpmos >>
rect 130 503 230 743
rect 286 503 386 743
rect 442 503 542 743
<< mvndiff >>
rect 77 107 130 131
rect 230 107 286 131
rect 386 107 442 131
rect 542 107 595 131
rect 77 131 85 165
rect 119 131 130 165
rect 230 131 241 165
rect 275 131 286 165
rect 386 131 397 165
rect 431 131 442 165
rect 542 131 553 165
rect 587 131 595 165
rect 77 165 130 199
rect 230 165 286 199
rect 386 165 442 199
rect 542 165 595 199
rect 77 199 85 233
rect 119 199 130 233
rect 230 199 241 233
rect 275 199 286 233
rect 386 199 397 233
rect 431 199 442 233
rect 542 199 553 233
rect 587 199 595 233
rect 77 233 130 257
rect 230 233 286 257
rect 386 233 442 257
rect 542 233 595 257
<< mvpdiff >>
rect 77 503 130 538
rect 230 503 286 538
rect 386 503 442 538
rect 542 503 595 538
rect 77 538 85 572
rect 119 538 130 572
rect 230 538 241 572
rect 275 538 286 572
rect 386 538 397 572
rect 431 538 442 572
rect 542 538 553 572
rect 587 538 595 572
rect 77 572 130 606
rect 230 572 286 606
rect 386 572 442 606
rect 542 572 595 606
rect 77 606 85 640
rect 119 606 130 640
rect 230 606 241 640
rect 275 606 286 640
rect 386 606 397 640
rect 431 606 442 640
rect 542 606 553 640
rect 587 606 595 640
rect 77 640 130 674
rect 230 640 286 674
rect 386 640 442 674
rect 542 640 595 674
rect 77 674 85 708
rect 119 674 130 708
rect 230 674 241 708
rect 275 674 286 708
rect 386 674 397 708
rect 431 674 442 708
rect 542 674 553 708
rect 587 674 595 708
rect 77 708 130 743
rect 230 708 286 743
rect 386 708 442 743
rect 542 708 595 743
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
rect 286 302 386 422
rect 442 302 542 503
rect 130 329 230 503
rect 286 422 319 456
rect 353 422 386 456
rect 286 456 386 503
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
rect 85 538 119 572
rect 241 538 275 572
rect 397 538 431 572
rect 553 538 587 572
rect 85 606 119 640
rect 241 606 275 640
rect 397 606 431 640
rect 553 606 587 640
rect 85 674 119 708
rect 241 674 275 708
rect 397 674 431 708
rect 553 674 587 708
<< polycont >>
rect 163 295 197 329
rect 319 422 353 456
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
rect 397 233 449 538
rect 163 279 353 295
rect 197 295 353 329
rect 163 329 353 350
rect 85 384 353 422
rect 85 422 319 440
rect 85 440 119 538
rect 319 456 353 472
rect 225 538 241 572
rect 275 538 291 572
rect 431 538 449 572
rect 537 538 553 572
rect 587 538 603 572
rect 85 572 119 606
rect 225 572 291 606
rect 397 572 449 606
rect 537 572 603 606
rect 225 606 241 640
rect 275 606 291 640
rect 431 606 449 640
rect 537 606 553 640
rect 587 606 603 640
rect 85 640 119 674
rect 225 640 291 674
rect 397 640 449 674
rect 537 640 603 674
rect 225 674 241 708
rect 275 674 291 708
rect 431 674 449 708
rect 537 674 553 708
rect 587 674 603 708
rect 85 708 119 724
rect 225 708 291 797
rect 397 708 449 724
rect 537 708 603 797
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
flabel locali s 163 279 353 350 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 397 115 449 724 0 FreeSans 100 0 0 0 X
port 2 nsew signal output
flabel metal1 s 0 -48 672 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 377 672 814 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 766 672 862 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 814
string MASKHINTS_HVI -66 -84 738 898
string MASKHINTS_HVNTM -22 70 694 346
string MASKHINTS_NPC 143 275 217 349 299 402 373 476
string MASKHINTS_NSDM 0 42 672 377 0 772 672 856
string MASKHINTS_PSDM 0 377 672 772 0 -42 672 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
