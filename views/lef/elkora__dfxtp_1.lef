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
    ANTENNAGATEAREA 0.750000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 1.285 1.750 ;
    END
  END CLK
  PIN D
    ANTENNADIFFAREA 0.222600 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.450 1.580 2.725 2.120 ;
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
      RECT 0.295 0.650 0.465 3.580 ;
      RECT 0.685 1.545 0.855 1.875 ;
      RECT 1.075 0.000 1.245 0.910 ;
      RECT 1.075 3.250 1.245 4.070 ;
      RECT 1.510 1.065 1.680 1.395 ;
      RECT 1.900 0.470 2.070 3.675 ;
      RECT 1.900 0.580 2.070 3.675 ;
      RECT 2.450 0.580 2.620 3.670 ;
      RECT 2.840 1.065 3.010 1.395 ;
      RECT 2.840 2.810 3.010 3.140 ;
      RECT 2.840 2.810 3.010 3.600 ;
      RECT 3.230 0.580 3.400 3.670 ;
      RECT 3.620 0.470 3.790 1.395 ;
      RECT 3.620 1.065 3.790 1.395 ;
      RECT 3.620 2.690 3.790 3.140 ;
      RECT 3.620 2.810 3.790 3.140 ;
      RECT 4.370 1.065 4.540 1.395 ;
      RECT 4.370 1.065 4.540 1.750 ;
      RECT 4.760 0.000 4.930 0.910 ;
      RECT 4.760 3.340 4.930 4.070 ;
      RECT 5.195 1.545 5.365 1.875 ;
      RECT 5.195 1.545 5.365 2.120 ;
      RECT 5.585 0.575 5.755 3.670 ;
      RECT 6.020 0.470 6.190 1.725 ;
      RECT 6.020 1.395 6.190 1.725 ;
      RECT 6.020 2.690 6.190 3.140 ;
      RECT 6.020 2.810 6.190 3.140 ;
      RECT 6.410 0.580 6.580 3.670 ;
      RECT 6.845 1.065 7.015 1.395 ;
      RECT 6.845 2.810 7.015 3.140 ;
      RECT 6.845 2.810 7.015 3.600 ;
      RECT 7.595 1.065 7.765 1.395 ;
      RECT 7.595 1.065 7.765 2.120 ;
      RECT 7.985 0.000 8.155 0.910 ;
      RECT 7.985 3.340 8.155 4.070 ;
      RECT 8.375 1.065 8.545 1.395 ;
      RECT 8.375 1.065 8.545 2.490 ;
      RECT 8.765 0.580 8.935 3.670 ;
      RECT 9.315 0.000 9.485 1.245 ;
      RECT 9.315 2.290 9.485 4.070 ;
      RECT 9.705 1.395 9.875 1.725 ;
      RECT 9.705 1.395 9.875 2.490 ;
      RECT 10.095 0.575 10.265 3.640 ;
    LAYER met1 ;
      RECT 0.235 1.180 0.525 1.410 ;
      RECT 0.235 1.225 7.075 1.365 ;
      RECT 0.235 2.660 0.525 2.890 ;
      RECT 0.235 2.705 6.250 2.845 ;
      RECT 1.450 1.180 1.740 1.410 ;
      RECT 1.840 0.440 2.130 0.670 ;
      RECT 1.840 0.485 6.250 0.625 ;
      RECT 1.840 3.400 2.130 3.630 ;
      RECT 1.840 3.445 7.075 3.585 ;
      RECT 2.780 1.180 3.070 1.410 ;
      RECT 2.780 3.400 3.070 3.630 ;
      RECT 3.170 1.920 3.460 2.150 ;
      RECT 3.170 1.965 5.425 2.105 ;
      RECT 3.560 0.440 3.850 0.670 ;
      RECT 3.560 2.660 3.850 2.890 ;
      RECT 4.310 1.550 4.600 1.780 ;
      RECT 4.310 1.595 5.815 1.735 ;
      RECT 5.135 1.920 5.425 2.150 ;
      RECT 5.525 1.550 5.815 1.780 ;
      RECT 5.960 0.440 6.250 0.670 ;
      RECT 5.960 2.660 6.250 2.890 ;
      RECT 6.350 2.290 6.640 2.520 ;
      RECT 6.350 2.335 9.935 2.475 ;
      RECT 6.785 1.180 7.075 1.410 ;
      RECT 6.785 3.400 7.075 3.630 ;
      RECT 7.535 1.920 7.825 2.150 ;
      RECT 7.535 1.965 8.995 2.105 ;
      RECT 8.315 2.290 8.605 2.520 ;
      RECT 8.705 1.920 8.995 2.150 ;
      RECT 9.645 2.290 9.935 2.520 ;
  END
END elkora__dfxtp_1

END LIBRARY
