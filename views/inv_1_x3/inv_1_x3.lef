# inv_1_x3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO inv_1_x3
  CLASS BLOCK ;
  FOREIGN inv_1_x3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 11.340 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.460 1.830 1.820 ;
      LAYER Metal2 ;
        RECT 1.575 1.500 1.785 3.090 ;
      LAYER Metal3 ;
        RECT 1.530 3.040 1.830 3.045 ;
        RECT 0.000 2.840 1.830 3.040 ;
        RECT 1.530 2.835 1.830 2.840 ;
    END
  END A0
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 2.125 1.800 2.285 3.300 ;
        RECT 2.125 1.500 2.745 1.800 ;
        RECT 2.125 0.460 2.285 1.500 ;
      LAYER Metal2 ;
        RECT 2.535 1.500 2.745 3.090 ;
      LAYER Metal3 ;
        RECT 2.490 3.040 2.880 3.045 ;
        RECT 2.100 2.840 2.880 3.040 ;
        RECT 2.490 2.835 2.880 2.840 ;
    END
  END Y0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 5.740 1.830 6.100 ;
      LAYER Metal2 ;
        RECT 1.575 4.470 1.785 6.060 ;
      LAYER Metal3 ;
        RECT 1.530 4.720 1.830 4.725 ;
        RECT 0.000 4.520 1.830 4.720 ;
        RECT 1.530 4.515 1.830 4.520 ;
    END
  END A1
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 2.125 6.060 2.285 7.100 ;
        RECT 2.125 5.760 2.745 6.060 ;
        RECT 2.125 4.260 2.285 5.760 ;
      LAYER Metal2 ;
        RECT 2.535 4.470 2.745 6.060 ;
      LAYER Metal3 ;
        RECT 2.490 4.720 2.880 4.725 ;
        RECT 2.100 4.520 2.880 4.720 ;
        RECT 2.490 4.515 2.880 4.520 ;
    END
  END Y1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 9.020 1.830 9.380 ;
      LAYER Metal2 ;
        RECT 1.575 9.060 1.785 10.650 ;
      LAYER Metal3 ;
        RECT 1.530 10.600 1.830 10.605 ;
        RECT 0.000 10.400 1.830 10.600 ;
        RECT 1.530 10.395 1.830 10.400 ;
    END
  END A2
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 2.125 9.360 2.285 10.860 ;
        RECT 2.125 9.060 2.745 9.360 ;
        RECT 2.125 8.020 2.285 9.060 ;
      LAYER Metal2 ;
        RECT 2.535 9.060 2.745 10.650 ;
      LAYER Metal3 ;
        RECT 2.490 10.600 2.880 10.605 ;
        RECT 2.100 10.400 2.880 10.600 ;
        RECT 2.490 10.395 2.880 10.400 ;
    END
  END Y2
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
        RECT 0.000 7.880 2.880 8.080 ;
        RECT 0.090 7.875 0.390 7.880 ;
        RECT 0.090 7.240 0.390 7.245 ;
        RECT 0.000 7.040 2.880 7.240 ;
        RECT 0.090 7.035 0.390 7.040 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 0.000 0.320 2.880 0.520 ;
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
        RECT 0.000 8.720 2.880 8.920 ;
        RECT 0.570 8.715 0.870 8.720 ;
        RECT 0.570 6.400 0.870 6.405 ;
        RECT 0.000 6.200 2.880 6.400 ;
        RECT 0.570 6.195 0.870 6.200 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 0.000 1.160 2.880 1.360 ;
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
        RECT 0.000 9.560 2.880 9.760 ;
        RECT 1.050 9.555 1.350 9.560 ;
        RECT 1.050 5.560 1.350 5.565 ;
        RECT 0.000 5.360 2.880 5.560 ;
        RECT 1.050 5.355 1.350 5.360 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 0.000 2.000 2.880 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 4.000 1.100 4.300 ;
        RECT 1.585 4.000 1.745 5.340 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 0.500 3.260 1.100 3.560 ;
        RECT 1.585 2.220 1.745 3.560 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.120 2.880 11.340 ;
        RECT 0.500 10.820 1.100 11.120 ;
        RECT 1.585 9.780 1.745 11.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.220 1.100 0.385 ;
        RECT 1.585 0.220 1.745 1.160 ;
        RECT 0.000 0.000 2.880 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.500 7.780 1.100 7.945 ;
        RECT 1.585 7.780 1.745 8.720 ;
        RECT 0.000 7.340 2.880 7.780 ;
        RECT 0.500 7.175 1.100 7.340 ;
        RECT 1.585 6.400 1.745 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 2.880 0.940 ;
        RECT 0.000 1.580 2.880 1.780 ;
        RECT 0.000 2.420 2.880 2.620 ;
        RECT 0.000 6.620 2.880 6.820 ;
        RECT 0.000 5.780 2.880 5.980 ;
        RECT 0.000 4.940 2.880 5.140 ;
        RECT 0.000 8.300 2.880 8.500 ;
        RECT 0.000 9.140 2.880 9.340 ;
        RECT 0.000 9.980 2.880 10.180 ;
  END
END inv_1_x3
END LIBRARY

