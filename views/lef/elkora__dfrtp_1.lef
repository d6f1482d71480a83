VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elkora__dfrtp_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN elkora__dfrtp_1 0.000 0.000 ;
  SIZE 13.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE elkora_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 13.440 4.310 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.885 13.440 4.070 ;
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
        RECT 0.815 1.210 1.285 1.750 ;
    END
  END CLK
  PIN D
    ANTENNADIFFAREA 0.222600 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.580 2.750 2.120 ;
    END
  END D
  PIN RESET_B
    ANTENNAGATEAREA 1.420000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.755 1.210 10.405 1.380 ;
    END
  END RESET_B
  PIN Q
    ANTENNADIFFAREA 0.596250 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.635 0.840 13.285 1.010 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 13.440 0.085 ;
      RECT 0.000 3.985 13.440 4.155 ;
      RECT 0.425 0.575 0.595 3.720 ;
      RECT 1.205 0.000 1.375 0.950 ;
      RECT 1.205 3.005 1.375 4.070 ;
      RECT 1.640 1.145 1.810 1.475 ;
      RECT 2.030 0.470 2.200 3.675 ;
      RECT 2.030 0.620 2.200 3.675 ;
      RECT 2.580 0.580 2.750 3.670 ;
      RECT 2.970 1.065 3.140 1.395 ;
      RECT 2.970 2.810 3.140 3.140 ;
      RECT 2.970 2.810 3.140 3.600 ;
      RECT 3.360 0.580 3.530 3.670 ;
      RECT 3.750 0.470 3.920 1.395 ;
      RECT 3.750 1.065 3.920 1.395 ;
      RECT 3.750 2.690 3.920 3.140 ;
      RECT 3.750 2.810 3.920 3.140 ;
      RECT 4.500 1.065 4.670 1.395 ;
      RECT 4.500 1.065 4.670 1.750 ;
      RECT 4.890 0.000 5.060 0.910 ;
      RECT 4.890 3.340 5.060 4.070 ;
      RECT 5.325 0.840 5.495 1.975 ;
      RECT 5.325 1.645 5.495 1.975 ;
      RECT 5.715 1.580 5.885 3.720 ;
      RECT 5.715 2.710 5.885 3.720 ;
      RECT 6.105 1.645 6.275 1.975 ;
      RECT 6.105 1.645 6.275 2.120 ;
      RECT 6.495 0.575 6.665 1.245 ;
      RECT 6.495 0.575 6.665 1.750 ;
      RECT 6.495 2.710 6.665 4.070 ;
      RECT 7.045 1.580 7.215 3.720 ;
      RECT 7.045 2.710 7.215 3.720 ;
      RECT 7.435 0.470 7.605 1.725 ;
      RECT 7.435 1.395 7.605 1.725 ;
      RECT 7.435 2.230 7.605 2.560 ;
      RECT 7.435 2.230 7.605 2.860 ;
      RECT 7.825 0.580 7.995 3.670 ;
      RECT 8.260 1.065 8.430 1.395 ;
      RECT 8.260 2.810 8.430 3.140 ;
      RECT 8.260 2.810 8.430 3.600 ;
      RECT 9.010 1.065 9.180 1.395 ;
      RECT 9.010 1.065 9.180 2.120 ;
      RECT 9.400 3.340 9.570 4.070 ;
      RECT 9.790 0.840 9.960 1.395 ;
      RECT 9.790 1.065 9.960 1.395 ;
      RECT 10.180 0.000 10.350 0.910 ;
      RECT 10.180 2.320 10.350 3.670 ;
      RECT 10.180 3.340 10.350 3.670 ;
      RECT 10.730 3.340 10.900 4.070 ;
      RECT 11.120 1.065 11.290 1.395 ;
      RECT 11.120 1.065 11.290 2.490 ;
      RECT 11.510 0.580 11.680 3.670 ;
      RECT 12.060 0.000 12.230 1.245 ;
      RECT 12.060 2.290 12.230 4.070 ;
      RECT 12.450 1.395 12.620 1.725 ;
      RECT 12.450 1.395 12.620 2.490 ;
      RECT 12.840 0.575 13.010 3.640 ;
    LAYER met1 ;
      RECT 0.365 1.180 0.655 1.410 ;
      RECT 0.365 1.225 8.490 1.365 ;
      RECT 0.365 2.660 0.655 2.890 ;
      RECT 0.365 2.705 7.665 2.845 ;
      RECT 1.580 1.180 1.870 1.410 ;
      RECT 1.970 0.440 2.260 0.670 ;
      RECT 1.970 0.485 7.665 0.625 ;
      RECT 1.970 3.400 2.260 3.630 ;
      RECT 1.970 3.445 8.490 3.585 ;
      RECT 2.910 1.180 3.200 1.410 ;
      RECT 2.910 3.400 3.200 3.630 ;
      RECT 3.300 1.920 3.590 2.150 ;
      RECT 3.300 1.965 6.335 2.105 ;
      RECT 3.690 0.440 3.980 0.670 ;
      RECT 3.690 2.660 3.980 2.890 ;
      RECT 4.440 1.550 4.730 1.780 ;
      RECT 4.440 1.595 7.275 1.735 ;
      RECT 5.265 0.810 5.555 1.040 ;
      RECT 5.265 0.855 10.020 0.995 ;
      RECT 5.655 1.550 5.945 1.780 ;
      RECT 6.045 1.920 6.335 2.150 ;
      RECT 6.435 1.550 6.725 1.780 ;
      RECT 6.985 1.550 7.275 1.780 ;
      RECT 7.375 0.440 7.665 0.670 ;
      RECT 7.375 2.660 7.665 2.890 ;
      RECT 7.765 2.290 8.055 2.520 ;
      RECT 7.765 2.335 12.680 2.475 ;
      RECT 8.200 1.180 8.490 1.410 ;
      RECT 8.200 3.400 8.490 3.630 ;
      RECT 8.950 1.920 9.240 2.150 ;
      RECT 8.950 1.965 11.740 2.105 ;
      RECT 9.730 0.810 10.020 1.040 ;
      RECT 10.120 2.290 10.410 2.520 ;
      RECT 11.060 2.290 11.350 2.520 ;
      RECT 11.450 1.920 11.740 2.150 ;
      RECT 12.390 2.290 12.680 2.520 ;
  END
END elkora__dfrtp_1

END LIBRARY
