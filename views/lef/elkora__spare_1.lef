VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__spare_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__spare_1 0.000 0.000 ;
  SIZE 7.680 BY 4.070 ;
  SYMMETRY X Y ;
  SITE elkora_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 7.680 4.310 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.885 7.680 4.070 ;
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
  PIN INV_A
    ANTENNAGATEAREA 1.125000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.825 1.555 1.285 2.120 ;
    END
  END INV_A
  PIN NOR_A
    ANTENNAGATEAREA 1.125000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.580 1.775 2.120 ;
    END
  END NOR_A
  PIN NOR_B
    ANTENNAGATEAREA 1.125000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.890 2.555 2.490 ;
    END
  END NOR_B
  PIN NAND_A
    ANTENNAGATEAREA 1.125000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.210 3.925 1.750 ;
    END
  END NAND_A
  PIN NAND_B
    ANTENNAGATEAREA 1.125000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 0.840 4.705 1.565 ;
    END
  END NAND_B
  PIN INV_Y
    ANTENNADIFFAREA 0.641250 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.840 0.805 1.010 ;
    END
  END INV_Y
  PIN NOR_Y
    ANTENNADIFFAREA 0.637500 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 2.690 2.945 2.860 ;
    END
  END NOR_Y
  PIN NAND_Y
    ANTENNADIFFAREA 0.633750 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.925 0.470 5.125 1.010 ;
    END
  END NAND_Y
  PIN HI
    ANTENNADIFFAREA 0.427500 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.950 5.685 2.490 ;
    END
  END HI
  PIN LO
    ANTENNADIFFAREA 0.213750 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.875 0.840 7.525 1.010 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.680 0.085 ;
      RECT 0.000 3.985 7.680 4.155 ;
      RECT 0.435 0.575 0.605 3.640 ;
      RECT 0.825 1.395 0.995 1.725 ;
      RECT 1.135 0.000 1.465 1.165 ;
      RECT 1.135 2.370 1.465 4.070 ;
      RECT 1.995 0.575 2.165 1.560 ;
      RECT 1.995 1.390 2.945 1.560 ;
      RECT 2.385 1.730 2.555 2.060 ;
      RECT 2.695 0.000 3.025 1.165 ;
      RECT 2.775 1.390 2.945 3.640 ;
      RECT 3.285 2.370 3.615 4.070 ;
      RECT 4.145 1.895 4.315 3.640 ;
      RECT 4.145 1.895 5.095 2.065 ;
      RECT 4.535 1.395 4.705 1.725 ;
      RECT 4.845 2.370 5.175 4.070 ;
      RECT 4.925 0.575 5.095 2.065 ;
      RECT 5.515 0.575 5.685 1.245 ;
      RECT 5.515 0.575 5.685 1.725 ;
      RECT 5.515 1.395 6.075 1.725 ;
      RECT 5.515 2.290 5.685 3.640 ;
      RECT 5.905 1.395 6.075 1.725 ;
      RECT 6.215 0.000 6.545 1.165 ;
      RECT 6.215 2.370 6.545 4.070 ;
      RECT 6.685 1.730 6.855 2.060 ;
      RECT 6.685 1.730 7.245 2.060 ;
      RECT 7.075 0.575 7.245 1.245 ;
      RECT 7.075 1.730 7.245 3.640 ;
      RECT 7.075 2.290 7.245 3.640 ;
  END
END elkora__spare_1

END LIBRARY
