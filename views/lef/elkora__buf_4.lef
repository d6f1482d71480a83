VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__buf_4 0.000 0.000 ;
  SIZE 4.800 BY 4.070 ;
  SYMMETRY X Y ;
  SITE elkora_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 4.800 4.310 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.885 4.800 4.070 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 0.285 0.325 0.455 ;
    END
  END VNB
  PIN A
    ANTENNAGATEAREA 1.250000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.680 1.810 1.765 2.120 ;
    END
  END A
  PIN X
    ANTENNADIFFAREA 0.896000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.945 1.810 3.675 2.120 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.800 0.085 ;
      RECT 0.000 3.985 4.800 4.155 ;
      RECT 0.340 0.530 0.510 3.640 ;
      RECT 0.340 1.425 1.775 1.595 ;
      RECT 1.040 0.000 1.370 1.140 ;
      RECT 1.040 3.010 1.370 4.070 ;
      RECT 1.445 1.425 1.775 1.595 ;
      RECT 1.945 0.550 2.115 3.600 ;
      RECT 2.645 0.000 2.975 1.140 ;
      RECT 2.645 3.010 2.975 4.070 ;
      RECT 3.505 0.550 3.675 3.600 ;
      RECT 4.205 0.000 4.535 1.140 ;
      RECT 4.205 3.010 4.535 4.070 ;
  END
END elkora__buf_4

END LIBRARY
