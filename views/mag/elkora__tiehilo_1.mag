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
rect 112 593 212 743
rect 268 593 368 743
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
rect 59 593 112 617
rect 212 593 268 617
rect 368 593 421 617
rect 59 617 67 651
rect 101 617 112 651
rect 212 617 223 651
rect 257 617 268 651
rect 368 617 379 651
rect 413 617 421 651
rect 59 651 112 685
rect 212 651 268 685
rect 368 651 421 685
rect 59 685 67 719
rect 101 685 112 719
rect 212 685 223 719
rect 257 685 268 719
rect 368 685 379 719
rect 413 685 421 719
rect 59 719 112 743
rect 212 719 268 743
rect 368 719 421 743
<< poly >>
rect 112 81 212 107
rect 268 81 368 107
rect 112 257 212 295
rect 268 257 368 512
rect 112 295 145 329
rect 179 295 212 329
rect 112 329 212 593
rect 268 512 301 546
rect 335 512 368 546
rect 268 546 368 593
rect 112 743 212 769
rect 268 743 368 769
<< mvndiffc >>
rect 67 131 101 165
rect 223 131 257 165
rect 379 131 413 165
rect 67 199 101 233
rect 223 199 257 233
rect 379 199 413 233
<< mvpdiffc >>
rect 67 617 101 651
rect 223 617 257 651
rect 379 617 413 651
rect 67 685 101 719
rect 223 685 257 719
rect 379 685 413 719
<< polycont >>
rect 145 295 179 329
rect 301 512 335 546
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 223 17 257 131
rect 379 94 449 131
rect 67 115 101 131
rect 413 131 449 165
rect 67 165 101 199
rect 223 165 257 199
rect 379 165 449 199
rect 413 199 449 233
rect 67 233 101 279
rect 223 233 257 249
rect 379 233 449 249
rect 67 279 179 295
rect 67 295 145 329
rect 67 329 179 345
rect 301 496 413 512
rect 335 512 413 546
rect 301 546 413 562
rect 379 562 413 617
rect 31 601 101 617
rect 223 601 257 617
rect 31 617 67 651
rect 31 651 101 685
rect 223 651 257 685
rect 379 651 413 685
rect 31 685 67 719
rect 31 719 101 735
rect 223 719 257 797
rect 379 719 413 735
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
flabel locali s 31 601 101 735 0 FreeSans 100 0 0 0 HI
port 1 nsew signal output
flabel locali s 379 94 449 249 0 FreeSans 100 0 0 0 LO
port 2 nsew signal output
flabel metal1 s 0 -48 480 48 0 FreeSans 100 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 377 480 814 0 FreeSans 100 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 766 480 862 0 FreeSans 100 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 814
string MASKHINTS_HVI -66 -84 546 898
string MASKHINTS_HVNTM -22 70 502 346
string MASKHINTS_NPC 125 275 199 349 281 492 355 566
string MASKHINTS_NSDM 0 42 480 377 0 772 480 856
string MASKHINTS_PSDM 0 377 480 772 0 -42 480 42
string LEFclass CORE
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
