VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

SITE elkora_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END elkora_hv

LAYER nwell
  TYPE MASTERSLICE ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
END pwell

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.480 ;
  OFFSET 0.240 ;
  WIDTH 0.170 ;
  SPACING 0.170 ;
  AREA 0.0561 ;
  RESISTANCE RPERSQ 12.8 ;
  CAPACITANCE CPERSQDIST 3.69866e-05 ;
  EDGECAPACITANCE 4.0697e-05 ;
  THICKNESS 0.1 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 75 ) ( 0.0125 75 ) ( 0.0225 85.125 ) ( 22.5 10200 ) ) ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.170 ;
  SPACING 0.190 ;
  ENCLOSURE BELOW 0.000 0.000 ;
  ENCLOSURE ABOVE 0.030 0.060 ;
  RESISTANCE 9.3 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 3 ) ( 0.0125 3 ) ( 0.0225 3.405 ) ( 22.5 408 ) ) ;
END mcon

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.370 ;
  OFFSET 0.185 ;
  WIDTH 0.140 ;
  SPACING 0.140 ;
  AREA 0.083 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 2.57784e-05 ;
  EDGECAPACITANCE 4.0567e-05 ;
  THICKNESS 0.35 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.150 ;
  SPACING 0.170 ;
  ENCLOSURE BELOW 0.055 0.085 ;
  ENCLOSURE ABOVE 0.055 0.085 ;
  RESISTANCE 4.5 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ;
END via

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.480 ;
  OFFSET 0.240 ;
  WIDTH 0.140 ;
  SPACING 0.140 ;
  AREA 0.0676 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 1.69423e-05 ;
  EDGECAPACITANCE 3.7759e-05 ;
  THICKNESS 0.35 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.200 ;
  SPACING 0.200 ;
  ENCLOSURE BELOW 0.040 0.085 ;
  ENCLOSURE ABOVE 0.065 0.065 ;
  RESISTANCE 3.41 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ;
END via2

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.740 ;
  OFFSET 0.370 ;
  WIDTH 0.300 ;
  SPACING 0.300 ;
  AREA 0.24 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 1.23729e-05 ;
  EDGECAPACITANCE 4.0989e-05 ;
  THICKNESS 0.8 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.200 ;
  SPACING 0.200 ;
  ENCLOSURE BELOW 0.060 0.090 ;
  ENCLOSURE ABOVE 0.065 0.065 ;
  RESISTANCE 3.41 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ;
END via3

LAYER met4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.960 ;
  OFFSET 0.480 ;
  WIDTH 0.300 ;
  SPACING 0.300 ;
  AREA 0.24 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 8.41537e-06 ;
  EDGECAPACITANCE 3.6676e-05 ;
  THICKNESS 0.8 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met4

VIA LI1MET1_PR DEFAULT
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.145 -0.115 0.145 0.115 ;
END LI1MET1_PR

VIARULE LI1MET1_PR GENERATE
  LAYER li1 ;
    ENCLOSURE 0.000 0.000 ;
  LAYER met1 ;
    ENCLOSURE 0.030 0.060 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
    SPACING 0.360 BY 0.360 ;
END LI1MET1_PR

VIA MET1MET2_PR DEFAULT
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met1 ;
    RECT -0.160 -0.130 0.160 0.130 ;
  LAYER met2 ;
    RECT -0.130 -0.160 0.130 0.160 ;
END MET1MET2_PR

VIARULE MET1MET2_PR GENERATE
  LAYER met1 ;
    ENCLOSURE 0.055 0.085 ;
  LAYER met2 ;
    ENCLOSURE 0.055 0.085 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
    SPACING 0.320 BY 0.320 ;
END MET1MET2_PR

VIA MET2MET3_PR DEFAULT
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met2 ;
    RECT -0.140 -0.185 0.140 0.185 ;
  LAYER met3 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END MET2MET3_PR

VIARULE MET2MET3_PR GENERATE
  LAYER met2 ;
    ENCLOSURE 0.040 0.085 ;
  LAYER met3 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END MET2MET3_PR

VIA MET3MET4_PR DEFAULT
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met3 ;
    RECT -0.190 -0.160 0.190 0.160 ;
  LAYER met4 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END MET3MET4_PR

VIARULE MET3MET4_PR GENERATE
  LAYER met3 ;
    ENCLOSURE 0.060 0.090 ;
  LAYER met4 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END MET3MET4_PR

END LIBRARY
