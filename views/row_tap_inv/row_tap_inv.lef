# row_tap_inv abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO row_tap_inv
  CLASS BLOCK ;
  FOREIGN row_tap_inv ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.440 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 5.375 1.460 5.670 1.820 ;
      LAYER Metal2 ;
        RECT 5.415 1.500 5.625 3.090 ;
      LAYER Metal3 ;
        RECT 5.370 3.040 5.670 3.045 ;
        RECT 0.000 2.840 5.670 3.040 ;
        RECT 5.370 2.835 5.670 2.840 ;
    END
  END IN
  PIN N1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 5.965 1.800 6.125 3.300 ;
        RECT 5.965 1.500 6.585 1.800 ;
        RECT 5.965 0.460 6.125 1.500 ;
        RECT 8.255 1.460 8.550 1.820 ;
      LAYER Metal2 ;
        RECT 6.375 1.500 6.585 3.090 ;
        RECT 8.295 1.500 8.505 3.090 ;
      LAYER Metal3 ;
        RECT 6.330 3.040 6.720 3.045 ;
        RECT 8.250 3.040 8.550 3.045 ;
        RECT 5.940 2.840 8.550 3.040 ;
        RECT 6.330 2.835 6.720 2.840 ;
        RECT 8.250 2.835 8.550 2.840 ;
    END
  END N1
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 8.845 1.800 9.005 3.300 ;
        RECT 8.845 1.500 9.465 1.800 ;
        RECT 8.845 0.460 9.005 1.500 ;
      LAYER Metal2 ;
        RECT 9.255 1.500 9.465 3.090 ;
      LAYER Metal3 ;
        RECT 9.210 3.040 9.600 3.045 ;
        RECT 8.820 2.840 13.440 3.040 ;
        RECT 9.210 2.835 9.600 2.840 ;
    END
  END OUT
  PIN CK1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.570 0.340 3.780 ;
        RECT 3.980 0.570 4.180 3.780 ;
        RECT 6.860 0.570 7.060 3.780 ;
        RECT 9.740 0.570 9.940 3.780 ;
        RECT 0.135 0.270 0.345 0.570 ;
        RECT 3.975 0.270 4.185 0.570 ;
        RECT 6.855 0.270 7.065 0.570 ;
        RECT 9.735 0.270 9.945 0.570 ;
        RECT 0.140 0.000 0.340 0.270 ;
        RECT 3.980 0.000 4.180 0.270 ;
        RECT 6.860 0.000 7.060 0.270 ;
        RECT 9.740 0.000 9.940 0.270 ;
      LAYER Metal3 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 3.930 0.520 4.230 0.525 ;
        RECT 6.810 0.520 7.110 0.525 ;
        RECT 9.690 0.520 9.990 0.525 ;
        RECT 0.000 0.320 13.440 0.520 ;
        RECT 0.090 0.315 0.390 0.320 ;
        RECT 3.930 0.315 4.230 0.320 ;
        RECT 6.810 0.315 7.110 0.320 ;
        RECT 9.690 0.315 9.990 0.320 ;
    END
  END CK1
  PIN CK2
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.410 0.820 3.780 ;
        RECT 4.460 1.410 4.660 3.780 ;
        RECT 7.340 1.410 7.540 3.780 ;
        RECT 10.220 1.410 10.420 3.780 ;
        RECT 0.615 1.110 0.825 1.410 ;
        RECT 4.455 1.110 4.665 1.410 ;
        RECT 7.335 1.110 7.545 1.410 ;
        RECT 10.215 1.110 10.425 1.410 ;
        RECT 0.620 0.000 0.820 1.110 ;
        RECT 4.460 0.000 4.660 1.110 ;
        RECT 7.340 0.000 7.540 1.110 ;
        RECT 10.220 0.000 10.420 1.110 ;
      LAYER Metal3 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 4.410 1.360 4.710 1.365 ;
        RECT 7.290 1.360 7.590 1.365 ;
        RECT 10.170 1.360 10.470 1.365 ;
        RECT 0.000 1.160 13.440 1.360 ;
        RECT 0.570 1.155 0.870 1.160 ;
        RECT 4.410 1.155 4.710 1.160 ;
        RECT 7.290 1.155 7.590 1.160 ;
        RECT 10.170 1.155 10.470 1.160 ;
    END
  END CK2
  PIN CK3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 2.250 1.300 3.780 ;
        RECT 4.940 2.250 5.140 3.780 ;
        RECT 7.820 2.250 8.020 3.780 ;
        RECT 10.700 2.250 10.900 3.780 ;
        RECT 1.095 1.950 1.305 2.250 ;
        RECT 4.935 1.950 5.145 2.250 ;
        RECT 7.815 1.950 8.025 2.250 ;
        RECT 10.695 1.950 10.905 2.250 ;
        RECT 1.100 0.000 1.300 1.950 ;
        RECT 4.940 0.000 5.140 1.950 ;
        RECT 7.820 0.000 8.020 1.950 ;
        RECT 10.700 0.000 10.900 1.950 ;
      LAYER Metal3 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 4.890 2.200 5.190 2.205 ;
        RECT 7.770 2.200 8.070 2.205 ;
        RECT 10.650 2.200 10.950 2.205 ;
        RECT 0.000 2.000 13.440 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
        RECT 4.890 1.995 5.190 2.000 ;
        RECT 7.770 1.995 8.070 2.000 ;
        RECT 10.650 1.995 10.950 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.440 3.780 ;
        RECT 0.500 3.260 3.340 3.560 ;
        RECT 4.340 3.260 4.940 3.560 ;
        RECT 5.425 2.220 5.585 3.560 ;
        RECT 7.220 3.260 7.820 3.560 ;
        RECT 8.305 2.220 8.465 3.560 ;
        RECT 10.100 3.260 12.940 3.560 ;
      LAYER Metal2 ;
        RECT 1.610 3.415 3.435 3.780 ;
        RECT 11.210 3.415 13.035 3.780 ;
        RECT 2.805 2.370 3.435 3.415 ;
        RECT 12.405 2.370 13.035 3.415 ;
      LAYER Metal3 ;
        RECT 2.760 2.415 3.480 2.625 ;
        RECT 12.360 2.415 13.080 2.625 ;
      LAYER Metal4 ;
        RECT 2.805 0.000 3.435 3.780 ;
        RECT 12.405 0.000 13.035 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.220 3.340 0.385 ;
        RECT 4.340 0.220 4.940 0.385 ;
        RECT 5.425 0.220 5.585 1.160 ;
        RECT 7.220 0.220 7.820 0.385 ;
        RECT 8.305 0.220 8.465 1.160 ;
        RECT 10.100 0.220 12.940 0.385 ;
        RECT 0.000 0.000 13.440 0.220 ;
      LAYER Metal2 ;
        RECT 1.845 0.365 2.475 0.990 ;
        RECT 11.445 0.365 12.075 0.990 ;
        RECT 1.610 0.000 3.080 0.365 ;
        RECT 11.210 0.000 12.680 0.365 ;
      LAYER Metal3 ;
        RECT 1.800 0.735 2.520 0.945 ;
        RECT 11.400 0.735 12.120 0.945 ;
      LAYER Metal4 ;
        RECT 1.845 0.000 2.475 3.780 ;
        RECT 11.445 0.000 12.075 3.780 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 13.440 0.940 ;
        RECT 0.000 1.580 13.440 1.780 ;
        RECT 0.000 2.420 13.440 2.620 ;
  END
END row_tap_inv
END LIBRARY

