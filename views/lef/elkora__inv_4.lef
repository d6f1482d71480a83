VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__inv_4 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE elkora_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.885 3.840 4.070 ;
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
    ANTENNAGATEAREA 4.500000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.885 1.750 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 1.260000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.055 1.950 2.785 2.120 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.840 0.085 ;
      RECT 0.000 3.985 3.840 4.155 ;
      RECT 0.195 0.000 0.525 1.165 ;
      RECT 0.195 2.370 0.525 4.070 ;
      RECT 1.055 0.575 1.225 3.640 ;
      RECT 1.755 0.000 2.085 1.165 ;
      RECT 1.755 2.370 2.085 4.070 ;
      RECT 2.615 0.575 2.785 3.640 ;
      RECT 3.315 0.000 3.645 1.165 ;
      RECT 3.315 2.370 3.645 4.070 ;
  END
END elkora__inv_4

END LIBRARY
