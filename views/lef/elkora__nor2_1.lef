VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__nor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__nor2_1 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE elkora_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.885 2.400 4.070 ;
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
    ANTENNAGATEAREA 1.120000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 0.895 2.120 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 1.120000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.740 1.675 2.490 ;
    END
  END B
  PIN Y
    ANTENNADIFFAREA 0.604850 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.880 1.400 2.245 3.645 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.985 2.400 4.155 ;
      RECT 0.255 0.000 0.585 1.165 ;
      RECT 0.270 2.375 0.600 4.070 ;
      RECT 1.115 0.575 1.285 1.570 ;
      RECT 1.115 1.400 2.050 1.570 ;
      RECT 1.815 0.000 2.145 1.165 ;
  END
END elkora__nor2_1

END LIBRARY
