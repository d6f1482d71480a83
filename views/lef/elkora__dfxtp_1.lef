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
        RECT 0.705 1.210 1.285 1.750 ;
    END
  END CLK
  PIN D
    ANTENNADIFFAREA 0.222600 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.470 1.580 2.725 2.120 ;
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
      RECT 0.315 0.575 0.485 3.720 ;
      RECT 1.095 0.000 1.265 0.950 ;
      RECT 1.095 3.005 1.265 4.070 ;
      RECT 1.530 1.145 1.700 1.475 ;
      RECT 1.920 0.470 2.090 3.675 ;
      RECT 1.920 0.620 2.090 3.675 ;
      RECT 2.470 0.580 2.640 3.670 ;
      RECT 2.860 1.065 3.030 1.395 ;
      RECT 2.860 2.810 3.030 3.140 ;
      RECT 2.860 2.810 3.030 3.600 ;
      RECT 3.250 0.580 3.420 3.670 ;
      RECT 3.640 0.470 3.810 1.395 ;
      RECT 3.640 1.065 3.810 1.395 ;
      RECT 3.640 2.690 3.810 3.140 ;
      RECT 3.640 2.810 3.810 3.140 ;
      RECT 4.390 1.065 4.560 1.395 ;
      RECT 4.390 1.065 4.560 1.750 ;
      RECT 4.780 0.000 4.950 0.910 ;
      RECT 4.780 3.340 4.950 4.070 ;
      RECT 5.215 1.395 5.385 1.725 ;
      RECT 5.215 1.395 5.385 2.120 ;
      RECT 5.605 0.575 5.775 3.720 ;
      RECT 5.995 0.470 6.165 1.725 ;
      RECT 5.995 1.395 6.165 1.725 ;
      RECT 5.995 2.230 6.165 2.560 ;
      RECT 5.995 2.230 6.165 2.860 ;
      RECT 6.385 0.580 6.555 3.670 ;
      RECT 6.820 1.065 6.990 1.395 ;
      RECT 6.820 2.810 6.990 3.140 ;
      RECT 6.820 2.810 6.990 3.600 ;
      RECT 7.570 1.065 7.740 1.395 ;
      RECT 7.570 1.065 7.740 2.120 ;
      RECT 7.960 0.000 8.130 0.910 ;
      RECT 7.960 3.340 8.130 4.070 ;
      RECT 8.350 1.065 8.520 1.395 ;
      RECT 8.350 1.065 8.520 2.490 ;
      RECT 8.740 0.580 8.910 3.670 ;
      RECT 9.290 0.000 9.460 1.245 ;
      RECT 9.290 2.290 9.460 4.070 ;
      RECT 9.680 1.395 9.850 1.725 ;
      RECT 9.680 1.395 9.850 2.490 ;
      RECT 10.070 0.575 10.240 3.640 ;
    LAYER met1 ;
      RECT 0.255 1.180 0.545 1.410 ;
      RECT 0.255 1.225 7.050 1.365 ;
      RECT 0.255 2.660 0.545 2.890 ;
      RECT 0.255 2.705 6.225 2.845 ;
      RECT 1.470 1.180 1.760 1.410 ;
      RECT 1.860 0.440 2.150 0.670 ;
      RECT 1.860 0.485 6.225 0.625 ;
      RECT 1.860 3.400 2.150 3.630 ;
      RECT 1.860 3.445 7.050 3.585 ;
      RECT 2.800 1.180 3.090 1.410 ;
      RECT 2.800 3.400 3.090 3.630 ;
      RECT 3.190 1.920 3.480 2.150 ;
      RECT 3.190 1.965 5.445 2.105 ;
      RECT 3.580 0.440 3.870 0.670 ;
      RECT 3.580 2.660 3.870 2.890 ;
      RECT 4.330 1.550 4.620 1.780 ;
      RECT 4.330 1.595 5.835 1.735 ;
      RECT 5.155 1.920 5.445 2.150 ;
      RECT 5.545 1.550 5.835 1.780 ;
      RECT 5.935 0.440 6.225 0.670 ;
      RECT 5.935 2.660 6.225 2.890 ;
      RECT 6.325 2.290 6.615 2.520 ;
      RECT 6.325 2.335 9.910 2.475 ;
      RECT 6.760 1.180 7.050 1.410 ;
      RECT 6.760 3.400 7.050 3.630 ;
      RECT 7.510 1.920 7.800 2.150 ;
      RECT 7.510 1.965 8.970 2.105 ;
      RECT 8.290 2.290 8.580 2.520 ;
      RECT 8.680 1.920 8.970 2.150 ;
      RECT 9.620 2.290 9.910 2.520 ;
  END
END elkora__dfxtp_1

END LIBRARY
