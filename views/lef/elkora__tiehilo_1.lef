VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__tiehilo_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__tiehilo_1 0.000 0.000 ;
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
  PIN HI
    ANTENNADIFFAREA 0.198750 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 3.005 0.505 3.675 ;
    END
  END HI
  PIN LO
    ANTENNADIFFAREA 0.198750 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.895 0.470 2.245 1.245 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.985 2.400 4.155 ;
      RECT 0.335 0.575 0.505 1.245 ;
      RECT 0.335 0.575 0.505 1.725 ;
      RECT 0.335 1.395 0.895 1.725 ;
      RECT 0.725 1.395 0.895 1.725 ;
      RECT 1.115 0.000 1.285 1.245 ;
      RECT 1.115 3.005 1.285 4.070 ;
      RECT 1.505 2.480 1.675 2.810 ;
      RECT 1.505 2.480 2.065 2.810 ;
      RECT 1.895 2.480 2.065 3.675 ;
      RECT 1.895 3.005 2.065 3.675 ;
  END
END elkora__tiehilo_1

END LIBRARY
