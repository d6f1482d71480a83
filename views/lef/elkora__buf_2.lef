VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__buf_2 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE elkora_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.885 3.360 4.070 ;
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
    ANTENNAGATEAREA 0.975000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.815 1.395 1.765 1.750 ;
    END
  END A
  PIN X
    ANTENNADIFFAREA 0.546000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.575 2.245 3.620 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.000 3.985 3.360 4.155 ;
      RECT 0.425 0.575 0.595 3.620 ;
      RECT 0.425 1.920 1.765 2.200 ;
      RECT 1.125 0.000 1.455 1.165 ;
      RECT 1.125 2.690 1.455 4.070 ;
      RECT 1.595 2.030 1.765 2.360 ;
      RECT 2.685 0.000 3.015 1.165 ;
      RECT 2.685 2.690 3.015 4.070 ;
  END
END elkora__buf_2

END LIBRARY
