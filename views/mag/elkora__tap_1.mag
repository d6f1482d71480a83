magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 377 162 897
<< mvnsubdiff >>
rect 0 797 31 831
rect 65 797 96 831
<< mvpsubdiff >>
rect 0 -17 31 17
rect 65 -17 96 17
<< mvnsubdiffcont >>
rect 31 797 65 831
<< mvpsubdiffcont >>
rect 31 -17 65 17
<< locali >>
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 797 31 831
rect 65 797 96 831
<< viali >>
rect 31 -17 65 17
rect 31 797 65 831
<< metal1 >>
rect 0 -48 96 -17
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 17 96 48
rect 0 766 96 797
rect 0 797 31 831
rect 65 797 96 831
rect 0 831 96 862
<< labels >>
flabel metal1 s 0 -48 96 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 96 862 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 814
string MASKHINTS_HVI -66 -84 162 898
string MASKHINTS_HVNTM -22 70 118 346
string MASKHINTS_NSDM 0 42 96 377 0 772 96 856 -25 772 121 856
string MASKHINTS_PSDM 0 377 96 772 0 -42 96 42 -25 -42 121 42
string LEFclass CORE WELLTAP
string LEFsite elkora_hv
string LEFsymmetry X Y
<< end >>
