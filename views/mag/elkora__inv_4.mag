magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 834 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 100 107 200 257
rect 256 107 356 257
rect 412 107 512 257
rect 568 107 668 257
<< mvpmos >>
rect 100 443 200 743
rect 256 443 356 743
rect 412 443 512 743
rect 568 443 668 743
<< mvndiff >>
rect 47 107 100 131
rect 200 107 256 131
rect 356 107 412 131
rect 512 107 568 131
rect 668 107 721 131
rect 47 131 55 165
rect 89 131 100 165
rect 200 131 211 165
rect 245 131 256 165
rect 356 131 367 165
rect 401 131 412 165
rect 512 131 523 165
rect 557 131 568 165
rect 668 131 679 165
rect 713 131 721 165
rect 47 165 100 199
rect 200 165 256 199
rect 356 165 412 199
rect 512 165 568 199
rect 668 165 721 199
rect 47 199 55 233
rect 89 199 100 233
rect 200 199 211 233
rect 245 199 256 233
rect 356 199 367 233
rect 401 199 412 233
rect 512 199 523 233
rect 557 199 568 233
rect 668 199 679 233
rect 713 199 721 233
rect 47 233 100 257
rect 200 233 256 257
rect 356 233 412 257
rect 512 233 568 257
rect 668 233 721 257
<< mvpdiff >>
rect 47 443 100 474
rect 200 443 256 474
rect 356 443 412 474
rect 512 443 568 474
rect 668 443 721 474
rect 47 474 55 508
rect 89 474 100 508
rect 200 474 211 508
rect 245 474 256 508
rect 356 474 367 508
rect 401 474 412 508
rect 512 474 523 508
rect 557 474 568 508
rect 668 474 679 508
rect 713 474 721 508
rect 47 508 100 542
rect 200 508 256 542
rect 356 508 412 542
rect 512 508 568 542
rect 668 508 721 542
rect 47 542 55 576
rect 89 542 100 576
rect 200 542 211 576
rect 245 542 256 576
rect 356 542 367 576
rect 401 542 412 576
rect 512 542 523 576
rect 557 542 568 576
rect 668 542 679 576
rect 713 542 721 576
rect 47 576 100 610
rect 200 576 256 610
rect 356 576 412 610
rect 512 576 568 610
rect 668 576 721 610
rect 47 610 55 644
rect 89 610 100 644
rect 200 610 211 644
rect 245 610 256 644
rect 356 610 367 644
rect 401 610 412 644
rect 512 610 523 644
rect 557 610 568 644
rect 668 610 679 644
rect 713 610 721 644
rect 47 644 100 678
rect 200 644 256 678
rect 356 644 412 678
rect 512 644 568 678
rect 668 644 721 678
rect 47 678 55 712
rect 89 678 100 712
rect 200 678 211 712
rect 245 678 256 712
rect 356 678 367 712
rect 401 678 412 712
rect 512 678 523 712
rect 557 678 568 712
rect 668 678 679 712
rect 713 678 721 712
rect 47 712 100 743
rect 200 712 256 743
rect 356 712 412 743
rect 512 712 568 743
rect 668 712 721 743
<< poly >>
rect 100 81 200 107
rect 256 81 356 107
rect 412 81 512 107
rect 568 81 668 107
rect 100 257 200 316
rect 256 257 356 316
rect 412 257 512 316
rect 568 257 668 316
rect 100 316 127 350
rect 161 316 668 350
rect 100 350 200 443
rect 256 350 356 443
rect 412 350 512 443
rect 568 350 668 443
rect 100 743 200 769
rect 256 743 356 769
rect 412 743 512 769
rect 568 743 668 769
<< mvndiffc >>
rect 55 131 89 165
rect 211 131 245 165
rect 367 131 401 165
rect 523 131 557 165
rect 679 131 713 165
rect 55 199 89 233
rect 211 199 245 233
rect 367 199 401 233
rect 523 199 557 233
rect 679 199 713 233
<< mvpdiffc >>
rect 55 474 89 508
rect 211 474 245 508
rect 367 474 401 508
rect 523 474 557 508
rect 679 474 713 508
rect 55 542 89 576
rect 211 542 245 576
rect 367 542 401 576
rect 523 542 557 576
rect 679 542 713 576
rect 55 610 89 644
rect 211 610 245 644
rect 367 610 401 644
rect 523 610 557 644
rect 679 610 713 644
rect 55 678 89 712
rect 211 678 245 712
rect 367 678 401 712
rect 523 678 557 712
rect 679 678 713 712
<< polycont >>
rect 127 316 161 350
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 39 17 105 131
rect 351 17 417 131
rect 663 17 729 131
rect 211 115 245 131
rect 523 115 557 131
rect 39 131 55 165
rect 89 131 105 165
rect 351 131 367 165
rect 401 131 417 165
rect 663 131 679 165
rect 713 131 729 165
rect 39 165 105 199
rect 211 165 245 199
rect 351 165 417 199
rect 523 165 557 199
rect 663 165 729 199
rect 39 199 55 233
rect 89 199 105 233
rect 351 199 367 233
rect 401 199 417 233
rect 663 199 679 233
rect 713 199 729 233
rect 211 233 245 390
rect 523 233 557 390
rect 31 316 127 350
rect 161 316 177 350
rect 211 390 557 424
rect 211 424 245 474
rect 523 424 557 474
rect 39 474 55 508
rect 89 474 105 508
rect 351 474 367 508
rect 401 474 417 508
rect 663 474 679 508
rect 713 474 729 508
rect 39 508 105 542
rect 211 508 245 542
rect 351 508 417 542
rect 523 508 557 542
rect 663 508 729 542
rect 39 542 55 576
rect 89 542 105 576
rect 351 542 367 576
rect 401 542 417 576
rect 663 542 679 576
rect 713 542 729 576
rect 39 576 105 610
rect 211 576 245 610
rect 351 576 417 610
rect 523 576 557 610
rect 663 576 729 610
rect 39 610 55 644
rect 89 610 105 644
rect 351 610 367 644
rect 401 610 417 644
rect 663 610 679 644
rect 713 610 729 644
rect 39 644 105 678
rect 211 644 245 678
rect 351 644 417 678
rect 523 644 557 678
rect 663 644 729 678
rect 39 678 55 712
rect 89 678 105 712
rect 351 678 367 712
rect 401 678 417 712
rect 663 678 679 712
rect 713 678 729 712
rect 39 712 105 797
rect 211 712 245 728
rect 351 712 417 797
rect 523 712 557 728
rect 663 712 729 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
<< metal1 >>
rect 0 -48 768 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 17 768 48
rect 0 766 768 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 0 831 768 862
<< labels >>
flabel locali s 31 316 177 350 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel locali s 211 390 557 424 0 FreeSans 100 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 -48 768 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 377 768 814 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 766 768 862 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 814
string MASKHINTS_HVI -66 -84 834 898
string MASKHINTS_HVNTM -22 70 790 346
string MASKHINTS_NPC 107 296 181 370
string MASKHINTS_NSDM 0 42 768 377 0 772 768 856
string MASKHINTS_PSDM 0 377 768 772 0 -42 768 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
