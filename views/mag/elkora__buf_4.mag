magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 1026 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 113 107 213 307
rect 278 107 378 247
rect 434 107 534 247
rect 590 107 690 247
rect 746 107 846 247
<< mvpmos >>
rect 113 443 213 743
rect 278 563 378 743
rect 434 563 534 743
rect 590 563 690 743
rect 746 563 846 743
<< mvndiff >>
rect 60 107 113 122
rect 213 107 278 126
rect 378 107 434 126
rect 534 107 590 126
rect 690 107 746 126
rect 846 107 899 126
rect 60 122 68 156
rect 102 122 113 156
rect 213 126 224 160
rect 258 126 278 160
rect 378 126 389 160
rect 423 126 434 160
rect 534 126 545 160
rect 579 126 590 160
rect 690 126 701 160
rect 735 126 746 160
rect 846 126 857 160
rect 891 126 899 160
rect 60 156 113 190
rect 213 160 278 194
rect 378 160 434 194
rect 534 160 590 194
rect 690 160 746 194
rect 846 160 899 194
rect 60 190 68 224
rect 102 190 113 224
rect 213 194 224 228
rect 258 194 278 228
rect 378 194 389 228
rect 423 194 434 228
rect 534 194 545 228
rect 579 194 590 228
rect 690 194 701 228
rect 735 194 746 228
rect 846 194 857 228
rect 891 194 899 228
rect 60 224 113 258
rect 213 228 278 247
rect 378 228 434 247
rect 534 228 590 247
rect 690 228 746 247
rect 846 228 899 247
rect 213 247 263 307
rect 60 258 68 292
rect 102 258 113 292
rect 60 292 113 307
<< mvpdiff >>
rect 60 443 113 474
rect 213 443 263 563
rect 60 474 68 508
rect 102 474 113 508
rect 60 508 113 542
rect 60 542 68 576
rect 102 542 113 576
rect 213 563 278 602
rect 378 563 434 602
rect 534 563 590 602
rect 690 563 746 602
rect 846 563 899 602
rect 60 576 113 610
rect 213 602 224 636
rect 258 602 278 636
rect 378 602 389 636
rect 423 602 434 636
rect 534 602 545 636
rect 579 602 590 636
rect 690 602 701 636
rect 735 602 746 636
rect 846 602 857 636
rect 891 602 899 636
rect 60 610 68 644
rect 102 610 113 644
rect 213 636 278 670
rect 378 636 434 670
rect 534 636 590 670
rect 690 636 746 670
rect 846 636 899 670
rect 60 644 113 678
rect 213 670 224 704
rect 258 670 278 704
rect 378 670 389 704
rect 423 670 434 704
rect 534 670 545 704
rect 579 670 590 704
rect 690 670 701 704
rect 735 670 746 704
rect 846 670 857 704
rect 891 670 899 704
rect 60 678 68 712
rect 102 678 113 712
rect 213 704 278 743
rect 378 704 434 743
rect 534 704 590 743
rect 690 704 746 743
rect 846 704 899 743
rect 60 712 113 743
<< poly >>
rect 113 81 213 107
rect 278 81 378 107
rect 434 81 534 107
rect 590 81 690 107
rect 746 81 846 107
rect 278 247 378 285
rect 434 247 534 285
rect 590 247 690 285
rect 746 247 846 285
rect 278 285 305 319
rect 339 285 846 319
rect 113 307 213 362
rect 278 319 378 563
rect 434 319 534 563
rect 590 319 690 563
rect 746 319 846 563
rect 113 362 152 396
rect 186 362 213 396
rect 113 396 213 443
rect 113 743 213 769
rect 278 743 378 769
rect 434 743 534 769
rect 590 743 690 769
rect 746 743 846 769
<< mvndiffc >>
rect 68 122 102 156
rect 224 126 258 160
rect 389 126 423 160
rect 545 126 579 160
rect 701 126 735 160
rect 857 126 891 160
rect 68 190 102 224
rect 224 194 258 228
rect 389 194 423 228
rect 545 194 579 228
rect 701 194 735 228
rect 857 194 891 228
rect 68 258 102 292
<< mvpdiffc >>
rect 68 474 102 508
rect 68 542 102 576
rect 224 602 258 636
rect 389 602 423 636
rect 545 602 579 636
rect 701 602 735 636
rect 857 602 891 636
rect 68 610 102 644
rect 224 670 258 704
rect 389 670 423 704
rect 545 670 579 704
rect 701 670 735 704
rect 857 670 891 704
rect 68 678 102 712
<< polycont >>
rect 305 285 339 319
rect 152 362 186 396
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
rect 929 -17 960 17
rect 208 17 274 126
rect 529 17 595 126
rect 841 17 907 126
rect 68 106 102 122
rect 389 110 423 126
rect 701 110 735 126
rect 208 126 224 160
rect 258 126 274 160
rect 529 126 545 160
rect 579 126 595 160
rect 841 126 857 160
rect 891 126 907 160
rect 68 156 102 190
rect 208 160 274 194
rect 389 160 423 194
rect 529 160 595 194
rect 701 160 735 194
rect 841 160 907 194
rect 208 194 224 228
rect 258 194 274 228
rect 529 194 545 228
rect 579 194 595 228
rect 841 194 857 228
rect 891 194 907 228
rect 68 224 102 258
rect 389 228 423 362
rect 701 228 735 362
rect 102 285 305 292
rect 339 285 355 319
rect 68 292 305 319
rect 68 319 102 474
rect 136 362 152 396
rect 186 362 353 396
rect 389 362 735 424
rect 136 396 353 424
rect 389 424 423 602
rect 701 424 735 602
rect 68 508 102 542
rect 68 576 102 610
rect 208 602 224 636
rect 258 602 274 636
rect 529 602 545 636
rect 579 602 595 636
rect 841 602 857 636
rect 891 602 907 636
rect 208 636 274 670
rect 389 636 423 670
rect 529 636 595 670
rect 701 636 735 670
rect 841 636 907 670
rect 68 644 102 678
rect 208 670 224 704
rect 258 670 274 704
rect 529 670 545 704
rect 579 670 595 704
rect 841 670 857 704
rect 891 670 907 704
rect 208 704 274 797
rect 389 704 423 720
rect 529 704 595 797
rect 701 704 735 720
rect 841 704 907 797
rect 68 712 102 728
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
rect 929 797 960 831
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
<< metal1 >>
rect 0 -48 960 -17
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
rect 929 -17 960 17
rect 0 17 960 48
rect 0 766 960 797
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
rect 929 797 960 831
rect 0 831 960 862
<< labels >>
flabel locali s 136 362 353 424 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 389 362 735 424 0 FreeSans 100 0 0 0 X
port 2 nsew signal output
flabel metal1 s 0 -48 960 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 377 960 814 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 766 960 862 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 814
string MASKHINTS_HVI -66 -84 1026 898
string MASKHINTS_HVNTM -22 70 982 346
string MASKHINTS_NPC 285 265 359 339 132 342 206 416
string MASKHINTS_NSDM 0 42 960 377 0 772 960 856
string MASKHINTS_PSDM 0 377 960 772 0 -42 960 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
