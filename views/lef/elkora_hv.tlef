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

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.480 ;
  OFFSET 0.240 ;
  WIDTH 0.170 ;
  SPACING 0.170 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.170 ;
  SPACING 0.190 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.370 ;
  OFFSET 0.185 ;
  WIDTH 0.140 ;
  SPACING 0.140 ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.150 ;
  SPACING 0.170 ;
END via

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.480 ;
  OFFSET 0.240 ;
  WIDTH 0.140 ;
  SPACING 0.140 ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.200 ;
  SPACING 0.200 ;
END via2

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.740 ;
  OFFSET 0.370 ;
  WIDTH 0.300 ;
  SPACING 0.300 ;
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.200 ;
  SPACING 0.200 ;
END via3

LAYER met4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.960 ;
  OFFSET 0.480 ;
  WIDTH 0.300 ;
  SPACING 0.300 ;
END met4

END LIBRARY
