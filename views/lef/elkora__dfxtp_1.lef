VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__dfxtp_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__dfxtp_1 0.000 0.000 ;
  SIZE 10.560 BY 4.070 ;
  SYMMETRY X Y ;
  SITE elkora_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.560 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 10.560 4.310 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.885 10.560 4.070 ;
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
  PIN CLK
    ANTENNAGATEAREA 0.875000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.775 1.555 1.285 2.120 ;
    END
  END CLK
  PIN D
    ANTENNADIFFAREA 0.270300 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.495 1.580 2.725 2.120 ;
    END
  END D
  PIN Q
    ANTENNADIFFAREA 0.596250 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.755 0.840 10.405 1.010 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 10.560 0.085 ;
      RECT 0.000 3.985 10.560 4.155 ;
      RECT 0.385 0.575 0.555 3.720 ;
      RECT 0.775 1.395 0.945 1.725 ;
      RECT 1.165 0.000 1.335 1.245 ;
      RECT 1.165 2.710 1.335 4.070 ;
      RECT 1.555 1.210 1.725 1.725 ;
      RECT 1.555 1.395 1.725 1.725 ;
      RECT 1.945 0.575 2.115 3.720 ;
      RECT 2.495 0.580 2.665 3.580 ;
      RECT 2.885 1.065 3.055 1.395 ;
      RECT 2.885 2.630 3.055 2.960 ;
      RECT 2.885 2.630 3.055 3.230 ;
      RECT 3.275 0.580 3.445 3.580 ;
      RECT 3.665 0.840 3.835 1.395 ;
      RECT 3.665 1.065 3.835 1.395 ;
      RECT 3.665 2.630 3.835 2.960 ;
      RECT 4.415 1.065 4.585 1.395 ;
      RECT 4.415 1.065 4.585 1.750 ;
      RECT 4.805 0.000 4.975 0.910 ;
      RECT 4.805 3.250 4.975 4.070 ;
      RECT 5.195 1.065 5.365 1.395 ;
      RECT 5.195 1.065 5.365 2.120 ;
      RECT 5.585 0.580 5.755 3.580 ;
      RECT 5.975 0.840 6.145 1.395 ;
      RECT 5.975 1.065 6.145 1.395 ;
      RECT 5.975 2.630 6.145 2.960 ;
      RECT 6.365 0.580 6.535 3.580 ;
      RECT 6.755 1.065 6.925 1.395 ;
      RECT 6.755 2.630 6.925 2.960 ;
      RECT 6.755 2.630 6.925 3.230 ;
      RECT 7.505 1.065 7.675 1.395 ;
      RECT 7.505 1.065 7.675 2.120 ;
      RECT 7.895 0.000 8.065 0.910 ;
      RECT 7.895 3.250 8.065 4.070 ;
      RECT 8.285 1.065 8.455 1.395 ;
      RECT 8.285 1.065 8.455 2.490 ;
      RECT 8.675 0.580 8.845 3.580 ;
      RECT 9.225 0.000 9.395 1.245 ;
      RECT 9.225 2.290 9.395 4.070 ;
      RECT 9.615 1.395 9.785 1.725 ;
      RECT 9.615 1.395 9.785 2.490 ;
      RECT 10.005 0.575 10.175 3.640 ;
    LAYER met1 ;
      RECT 0.325 1.180 0.615 1.410 ;
      RECT 0.325 1.225 6.985 1.365 ;
      RECT 0.325 2.660 0.615 2.890 ;
      RECT 0.325 2.705 6.205 2.845 ;
      RECT 1.495 1.180 1.785 1.410 ;
      RECT 1.885 0.810 2.175 1.040 ;
      RECT 1.885 0.855 6.205 0.995 ;
      RECT 1.885 3.030 2.175 3.260 ;
      RECT 1.885 3.075 6.985 3.215 ;
      RECT 2.825 1.180 3.115 1.410 ;
      RECT 2.825 3.030 3.115 3.260 ;
      RECT 3.215 1.920 3.505 2.150 ;
      RECT 3.215 1.965 5.425 2.105 ;
      RECT 3.605 0.810 3.895 1.040 ;
      RECT 3.605 2.660 3.895 2.890 ;
      RECT 4.355 1.550 4.645 1.780 ;
      RECT 4.355 1.595 5.815 1.735 ;
      RECT 5.135 1.920 5.425 2.150 ;
      RECT 5.525 1.550 5.815 1.780 ;
      RECT 5.915 0.810 6.205 1.040 ;
      RECT 5.915 2.660 6.205 2.890 ;
      RECT 6.305 2.290 6.595 2.520 ;
      RECT 6.305 2.335 9.845 2.475 ;
      RECT 6.695 1.180 6.985 1.410 ;
      RECT 6.695 3.030 6.985 3.260 ;
      RECT 7.445 1.920 7.735 2.150 ;
      RECT 7.445 1.965 8.905 2.105 ;
      RECT 8.225 2.290 8.515 2.520 ;
      RECT 8.615 1.920 8.905 2.150 ;
      RECT 9.555 2.290 9.845 2.520 ;
  END
END elkora__dfxtp_1

END LIBRARY
