magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 450 897
<< pwell >>
rect 31 57 65 91
<< mvnmos >>
rect 56 107 251 309
<< mvpmos >>
rect 133 443 328 743
<< mvndiff >>
rect 251 107 354 123
rect 251 123 308 157
rect 342 123 354 157
rect 251 157 354 191
rect 251 191 308 225
rect 342 191 354 225
rect 251 225 354 259
rect 251 259 308 293
rect 342 259 354 293
rect 251 293 354 309
<< mvpdiff >>
rect 30 443 133 474
rect 30 474 42 508
rect 76 474 133 508
rect 30 508 133 542
rect 30 542 42 576
rect 76 542 133 576
rect 30 576 133 610
rect 30 610 42 644
rect 76 610 133 644
rect 30 644 133 678
rect 30 678 42 712
rect 76 678 133 712
rect 30 712 133 743
<< poly >>
rect 30 81 251 107
rect 30 107 56 309
rect 30 309 251 335
rect 37 335 91 354
rect 293 338 347 354
rect 37 354 47 388
rect 81 354 91 388
rect 293 354 303 388
rect 337 354 347 388
rect 37 388 91 404
rect 293 388 347 417
rect 133 417 354 443
rect 328 443 354 743
rect 133 743 354 769
<< mvndiffc >>
rect 308 123 342 157
rect 308 191 342 225
rect 308 259 342 293
<< mvpdiffc >>
rect 42 474 76 508
rect 42 542 76 576
rect 42 610 76 644
rect 42 678 76 712
<< polycont >>
rect 47 354 81 388
rect 303 354 337 388
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 303 17 342 123
rect 303 123 308 157
rect 303 157 342 191
rect 303 191 308 225
rect 303 225 342 259
rect 303 259 308 293
rect 303 293 342 354
rect 42 338 81 354
rect 42 354 47 388
rect 337 354 342 388
rect 42 388 81 474
rect 303 388 342 404
rect 76 474 81 508
rect 42 508 81 542
rect 76 542 81 576
rect 42 576 81 610
rect 76 610 81 644
rect 42 644 81 678
rect 76 678 81 712
rect 42 712 81 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
<< metal1 >>
rect 0 -48 384 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 17 384 48
rect 0 766 384 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
rect 0 831 384 862
<< labels >>
flabel metal1 s 0 -48 384 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 0 377 384 814 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 766 384 862 0 FreeSans 100 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 814
string MASKHINTS_HVI -66 -84 450 898
string MASKHINTS_HVNTM -22 70 406 346
string MASKHINTS_NPC 27 334 101 408 283 334 357 408
string MASKHINTS_NSDM 0 42 384 377 0 772 384 856
string MASKHINTS_PSDM 0 377 384 772 0 -42 384 42
string LEFclass CORE SPACER
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
