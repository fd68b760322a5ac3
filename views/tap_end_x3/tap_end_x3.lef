# tap_end_x3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tap_end_x3
  CLASS BLOCK ;
  FOREIGN tap_end_x3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 11.340 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 3.840 3.040 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.520 3.840 4.720 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.400 3.840 10.600 ;
    END
  END D2
  PIN CK1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 8.130 0.340 11.340 ;
        RECT 0.135 7.830 0.345 8.130 ;
        RECT 0.140 7.290 0.340 7.830 ;
        RECT 0.135 6.990 0.345 7.290 ;
        RECT 0.140 0.570 0.340 6.990 ;
        RECT 0.135 0.270 0.345 0.570 ;
        RECT 0.140 0.000 0.340 0.270 ;
      LAYER Metal3 ;
        RECT 0.090 8.080 0.390 8.085 ;
        RECT 0.000 7.880 3.840 8.080 ;
        RECT 0.090 7.875 0.390 7.880 ;
        RECT 0.090 7.240 0.390 7.245 ;
        RECT 0.000 7.040 3.840 7.240 ;
        RECT 0.090 7.035 0.390 7.040 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 0.000 0.320 3.840 0.520 ;
        RECT 0.090 0.315 0.390 0.320 ;
    END
  END CK1
  PIN CK2
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 8.970 0.820 11.340 ;
        RECT 0.615 8.670 0.825 8.970 ;
        RECT 0.620 6.450 0.820 8.670 ;
        RECT 0.615 6.150 0.825 6.450 ;
        RECT 0.620 1.410 0.820 6.150 ;
        RECT 0.615 1.110 0.825 1.410 ;
        RECT 0.620 0.000 0.820 1.110 ;
      LAYER Metal3 ;
        RECT 0.570 8.920 0.870 8.925 ;
        RECT 0.000 8.720 3.840 8.920 ;
        RECT 0.570 8.715 0.870 8.720 ;
        RECT 0.570 6.400 0.870 6.405 ;
        RECT 0.000 6.200 3.840 6.400 ;
        RECT 0.570 6.195 0.870 6.200 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 0.000 1.160 3.840 1.360 ;
        RECT 0.570 1.155 0.870 1.160 ;
    END
  END CK2
  PIN CK3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 9.810 1.300 11.340 ;
        RECT 1.095 9.510 1.305 9.810 ;
        RECT 1.100 5.610 1.300 9.510 ;
        RECT 1.095 5.310 1.305 5.610 ;
        RECT 1.100 2.250 1.300 5.310 ;
        RECT 1.095 1.950 1.305 2.250 ;
        RECT 1.100 0.000 1.300 1.950 ;
      LAYER Metal3 ;
        RECT 1.050 9.760 1.350 9.765 ;
        RECT 0.000 9.560 3.840 9.760 ;
        RECT 1.050 9.555 1.350 9.560 ;
        RECT 1.050 5.560 1.350 5.565 ;
        RECT 0.000 5.360 3.840 5.560 ;
        RECT 1.050 5.355 1.350 5.360 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 0.000 2.000 3.840 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.120 3.840 11.340 ;
        RECT 0.500 10.820 3.340 11.120 ;
        RECT 0.500 4.000 3.340 4.300 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.500 3.260 3.340 3.560 ;
      LAYER Metal2 ;
        RECT 1.610 10.975 3.435 11.340 ;
        RECT 2.805 9.930 3.435 10.975 ;
        RECT 2.805 4.145 3.435 5.190 ;
        RECT 1.610 3.415 3.435 4.145 ;
        RECT 2.805 2.370 3.435 3.415 ;
      LAYER Metal3 ;
        RECT 2.760 9.975 3.480 10.185 ;
        RECT 2.760 4.935 3.480 5.145 ;
        RECT 2.760 2.415 3.480 2.625 ;
      LAYER Metal4 ;
        RECT 2.805 0.000 3.435 11.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 7.780 3.340 7.945 ;
        RECT 0.000 7.340 3.840 7.780 ;
        RECT 0.500 7.175 3.340 7.340 ;
        RECT 0.500 0.220 3.340 0.385 ;
        RECT 0.000 0.000 3.840 0.220 ;
      LAYER Metal2 ;
        RECT 1.845 7.925 2.475 8.550 ;
        RECT 1.610 7.195 3.080 7.925 ;
        RECT 1.845 6.570 2.475 7.195 ;
        RECT 1.845 0.365 2.475 0.990 ;
        RECT 1.610 0.000 3.080 0.365 ;
      LAYER Metal3 ;
        RECT 1.800 8.295 2.520 8.505 ;
        RECT 1.800 6.615 2.520 6.825 ;
        RECT 1.800 0.735 2.520 0.945 ;
      LAYER Metal4 ;
        RECT 1.845 0.000 2.475 11.340 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 3.840 0.940 ;
        RECT 0.000 1.580 3.840 1.780 ;
        RECT 0.000 2.420 3.840 2.620 ;
        RECT 0.000 6.620 3.840 6.820 ;
        RECT 0.000 5.780 3.840 5.980 ;
        RECT 0.000 4.940 3.840 5.140 ;
        RECT 0.000 8.300 3.840 8.500 ;
        RECT 0.000 9.140 3.840 9.340 ;
        RECT 0.000 9.980 3.840 10.180 ;
  END
END tap_end_x3
END LIBRARY

