magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 258 897
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 192 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 31 797 65 831
rect 127 797 161 831
<< metal1 >>
rect 0 -48 192 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 0 17 192 48
rect 0 766 192 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 192 831
rect 0 831 192 862
<< labels >>
flabel metal1 s 0 -48 192 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 192 862 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 814
string MASKHINTS_HVI -66 -84 258 898
string MASKHINTS_HVNTM -22 70 214 346
string MASKHINTS_NSDM 0 42 192 377 0 772 192 856
string MASKHINTS_PSDM 0 377 192 772 0 -42 192 42
string LEFclass CORE SPACER
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
