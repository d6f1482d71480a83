magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 354 897
<< pwell >>
rect 31 57 65 91
<< mvndiode >>
rect 107 107 181 123
rect 107 123 127 157
rect 161 123 181 157
rect 107 157 181 191
rect 107 191 127 225
rect 161 191 181 225
rect 107 225 181 259
rect 107 259 127 293
rect 161 259 181 293
rect 107 293 181 309
<< mvndiodec >>
rect 127 123 161 157
rect 127 191 161 225
rect 127 259 161 293
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 127 107 161 123
rect 127 157 161 191
rect 127 225 161 259
rect 127 293 161 309
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
<< metal1 >>
rect 0 -48 288 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 17 288 48
rect 0 766 288 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 831 288 862
<< labels >>
flabel locali s 127 107 161 309 0 FreeSans 100 0 0 0 DIODE
port 1 nsew signal input
flabel metal1 s 0 -48 288 48 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 31 57 65 91 0 FreeSans 100 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 0 377 288 814 0 FreeSans 100 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 766 288 862 0 FreeSans 100 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 814
string MASKHINTS_HVI -66 -84 354 898
string MASKHINTS_HVNTM -22 70 310 346
string MASKHINTS_NSDM 0 42 288 377 0 772 288 856
string MASKHINTS_PSDM 0 377 288 772 0 -42 288 42
string LEFclass CORE ANTENNACELL
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
