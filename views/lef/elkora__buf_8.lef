VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__buf_8
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__buf_8 0.000 0.000 ;
  SIZE 9.600 BY 4.070 ;
  SYMMETRY X Y ;
  SITE elkora_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 9.600 4.310 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.885 9.600 4.070 ;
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
    ANTENNAGATEAREA 3.600000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.740 1.810 1.765 2.120 ;
    END
  END A
  PIN X
    ANTENNADIFFAREA 1.624000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.565 1.810 8.415 2.120 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 9.600 0.085 ;
      RECT 0.000 3.985 9.600 4.155 ;
      RECT 0.400 0.650 0.570 3.640 ;
      RECT 0.400 1.410 3.395 1.580 ;
      RECT 1.100 0.000 1.430 1.240 ;
      RECT 1.100 2.370 1.430 4.070 ;
      RECT 1.960 0.650 2.130 3.640 ;
      RECT 2.660 0.000 2.990 1.115 ;
      RECT 2.660 3.060 2.990 4.070 ;
      RECT 3.065 1.410 3.395 1.580 ;
      RECT 3.565 0.525 3.735 3.650 ;
      RECT 4.265 0.000 4.595 1.115 ;
      RECT 4.265 3.060 4.595 4.070 ;
      RECT 5.125 0.525 5.295 3.650 ;
      RECT 5.825 0.000 6.155 1.115 ;
      RECT 5.825 3.060 6.155 4.070 ;
      RECT 6.685 0.525 6.855 3.650 ;
      RECT 7.385 0.000 7.715 1.115 ;
      RECT 7.385 3.060 7.715 4.070 ;
      RECT 8.245 0.525 8.415 3.650 ;
      RECT 8.945 0.000 9.275 1.115 ;
      RECT 8.945 3.060 9.275 4.070 ;
  END
END elkora__buf_8

END LIBRARY
