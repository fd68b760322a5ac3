# row_tap_inv_x3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO row_tap_inv_x3
  CLASS BLOCK ;
  FOREIGN row_tap_inv_x3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.440 BY 11.340 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN IN0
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
  END IN0
  PIN N1_0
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
  END N1_0
  PIN OUT0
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
  END OUT0
  PIN IN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 5.375 5.740 5.670 6.100 ;
      LAYER Metal2 ;
        RECT 5.415 4.470 5.625 6.060 ;
      LAYER Metal3 ;
        RECT 5.370 4.720 5.670 4.725 ;
        RECT 0.000 4.520 5.670 4.720 ;
        RECT 5.370 4.515 5.670 4.520 ;
    END
  END IN1
  PIN N1_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 5.965 6.060 6.125 7.100 ;
        RECT 5.965 5.760 6.585 6.060 ;
        RECT 5.965 4.260 6.125 5.760 ;
        RECT 8.255 5.740 8.550 6.100 ;
      LAYER Metal2 ;
        RECT 6.375 4.470 6.585 6.060 ;
        RECT 8.295 4.470 8.505 6.060 ;
      LAYER Metal3 ;
        RECT 6.330 4.720 6.720 4.725 ;
        RECT 8.250 4.720 8.550 4.725 ;
        RECT 5.940 4.520 8.550 4.720 ;
        RECT 6.330 4.515 6.720 4.520 ;
        RECT 8.250 4.515 8.550 4.520 ;
    END
  END N1_1
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 8.845 6.060 9.005 7.100 ;
        RECT 8.845 5.760 9.465 6.060 ;
        RECT 8.845 4.260 9.005 5.760 ;
      LAYER Metal2 ;
        RECT 9.255 4.470 9.465 6.060 ;
      LAYER Metal3 ;
        RECT 9.210 4.720 9.600 4.725 ;
        RECT 8.820 4.520 13.440 4.720 ;
        RECT 9.210 4.515 9.600 4.520 ;
    END
  END OUT1
  PIN IN2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 5.375 9.020 5.670 9.380 ;
      LAYER Metal2 ;
        RECT 5.415 9.060 5.625 10.650 ;
      LAYER Metal3 ;
        RECT 5.370 10.600 5.670 10.605 ;
        RECT 0.000 10.400 5.670 10.600 ;
        RECT 5.370 10.395 5.670 10.400 ;
    END
  END IN2
  PIN N1_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 5.965 9.360 6.125 10.860 ;
        RECT 5.965 9.060 6.585 9.360 ;
        RECT 5.965 8.020 6.125 9.060 ;
        RECT 8.255 9.020 8.550 9.380 ;
      LAYER Metal2 ;
        RECT 6.375 9.060 6.585 10.650 ;
        RECT 8.295 9.060 8.505 10.650 ;
      LAYER Metal3 ;
        RECT 6.330 10.600 6.720 10.605 ;
        RECT 8.250 10.600 8.550 10.605 ;
        RECT 5.940 10.400 8.550 10.600 ;
        RECT 6.330 10.395 6.720 10.400 ;
        RECT 8.250 10.395 8.550 10.400 ;
    END
  END N1_2
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 8.845 9.360 9.005 10.860 ;
        RECT 8.845 9.060 9.465 9.360 ;
        RECT 8.845 8.020 9.005 9.060 ;
      LAYER Metal2 ;
        RECT 9.255 9.060 9.465 10.650 ;
      LAYER Metal3 ;
        RECT 9.210 10.600 9.600 10.605 ;
        RECT 8.820 10.400 13.440 10.600 ;
        RECT 9.210 10.395 9.600 10.400 ;
    END
  END OUT2
  PIN CK1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 8.130 0.340 11.340 ;
        RECT 3.980 8.130 4.180 11.340 ;
        RECT 6.860 8.130 7.060 11.340 ;
        RECT 9.740 8.130 9.940 11.340 ;
        RECT 0.135 7.830 0.345 8.130 ;
        RECT 3.975 7.830 4.185 8.130 ;
        RECT 6.855 7.830 7.065 8.130 ;
        RECT 9.735 7.830 9.945 8.130 ;
        RECT 0.140 7.290 0.340 7.830 ;
        RECT 3.980 7.290 4.180 7.830 ;
        RECT 6.860 7.290 7.060 7.830 ;
        RECT 9.740 7.290 9.940 7.830 ;
        RECT 0.135 6.990 0.345 7.290 ;
        RECT 3.975 6.990 4.185 7.290 ;
        RECT 6.855 6.990 7.065 7.290 ;
        RECT 9.735 6.990 9.945 7.290 ;
        RECT 0.140 0.570 0.340 6.990 ;
        RECT 3.980 0.570 4.180 6.990 ;
        RECT 6.860 0.570 7.060 6.990 ;
        RECT 9.740 0.570 9.940 6.990 ;
        RECT 0.135 0.270 0.345 0.570 ;
        RECT 3.975 0.270 4.185 0.570 ;
        RECT 6.855 0.270 7.065 0.570 ;
        RECT 9.735 0.270 9.945 0.570 ;
        RECT 0.140 0.000 0.340 0.270 ;
        RECT 3.980 0.000 4.180 0.270 ;
        RECT 6.860 0.000 7.060 0.270 ;
        RECT 9.740 0.000 9.940 0.270 ;
      LAYER Metal3 ;
        RECT 0.090 8.080 0.390 8.085 ;
        RECT 3.930 8.080 4.230 8.085 ;
        RECT 6.810 8.080 7.110 8.085 ;
        RECT 9.690 8.080 9.990 8.085 ;
        RECT 0.000 7.880 13.440 8.080 ;
        RECT 0.090 7.875 0.390 7.880 ;
        RECT 3.930 7.875 4.230 7.880 ;
        RECT 6.810 7.875 7.110 7.880 ;
        RECT 9.690 7.875 9.990 7.880 ;
        RECT 0.090 7.240 0.390 7.245 ;
        RECT 3.930 7.240 4.230 7.245 ;
        RECT 6.810 7.240 7.110 7.245 ;
        RECT 9.690 7.240 9.990 7.245 ;
        RECT 0.000 7.040 13.440 7.240 ;
        RECT 0.090 7.035 0.390 7.040 ;
        RECT 3.930 7.035 4.230 7.040 ;
        RECT 6.810 7.035 7.110 7.040 ;
        RECT 9.690 7.035 9.990 7.040 ;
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
        RECT 0.620 8.970 0.820 11.340 ;
        RECT 4.460 8.970 4.660 11.340 ;
        RECT 7.340 8.970 7.540 11.340 ;
        RECT 10.220 8.970 10.420 11.340 ;
        RECT 0.615 8.670 0.825 8.970 ;
        RECT 4.455 8.670 4.665 8.970 ;
        RECT 7.335 8.670 7.545 8.970 ;
        RECT 10.215 8.670 10.425 8.970 ;
        RECT 0.620 6.450 0.820 8.670 ;
        RECT 4.460 6.450 4.660 8.670 ;
        RECT 7.340 6.450 7.540 8.670 ;
        RECT 10.220 6.450 10.420 8.670 ;
        RECT 0.615 6.150 0.825 6.450 ;
        RECT 4.455 6.150 4.665 6.450 ;
        RECT 7.335 6.150 7.545 6.450 ;
        RECT 10.215 6.150 10.425 6.450 ;
        RECT 0.620 1.410 0.820 6.150 ;
        RECT 4.460 1.410 4.660 6.150 ;
        RECT 7.340 1.410 7.540 6.150 ;
        RECT 10.220 1.410 10.420 6.150 ;
        RECT 0.615 1.110 0.825 1.410 ;
        RECT 4.455 1.110 4.665 1.410 ;
        RECT 7.335 1.110 7.545 1.410 ;
        RECT 10.215 1.110 10.425 1.410 ;
        RECT 0.620 0.000 0.820 1.110 ;
        RECT 4.460 0.000 4.660 1.110 ;
        RECT 7.340 0.000 7.540 1.110 ;
        RECT 10.220 0.000 10.420 1.110 ;
      LAYER Metal3 ;
        RECT 0.570 8.920 0.870 8.925 ;
        RECT 4.410 8.920 4.710 8.925 ;
        RECT 7.290 8.920 7.590 8.925 ;
        RECT 10.170 8.920 10.470 8.925 ;
        RECT 0.000 8.720 13.440 8.920 ;
        RECT 0.570 8.715 0.870 8.720 ;
        RECT 4.410 8.715 4.710 8.720 ;
        RECT 7.290 8.715 7.590 8.720 ;
        RECT 10.170 8.715 10.470 8.720 ;
        RECT 0.570 6.400 0.870 6.405 ;
        RECT 4.410 6.400 4.710 6.405 ;
        RECT 7.290 6.400 7.590 6.405 ;
        RECT 10.170 6.400 10.470 6.405 ;
        RECT 0.000 6.200 13.440 6.400 ;
        RECT 0.570 6.195 0.870 6.200 ;
        RECT 4.410 6.195 4.710 6.200 ;
        RECT 7.290 6.195 7.590 6.200 ;
        RECT 10.170 6.195 10.470 6.200 ;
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
        RECT 1.100 9.810 1.300 11.340 ;
        RECT 4.940 9.810 5.140 11.340 ;
        RECT 7.820 9.810 8.020 11.340 ;
        RECT 10.700 9.810 10.900 11.340 ;
        RECT 1.095 9.510 1.305 9.810 ;
        RECT 4.935 9.510 5.145 9.810 ;
        RECT 7.815 9.510 8.025 9.810 ;
        RECT 10.695 9.510 10.905 9.810 ;
        RECT 1.100 5.610 1.300 9.510 ;
        RECT 4.940 5.610 5.140 9.510 ;
        RECT 7.820 5.610 8.020 9.510 ;
        RECT 10.700 5.610 10.900 9.510 ;
        RECT 1.095 5.310 1.305 5.610 ;
        RECT 4.935 5.310 5.145 5.610 ;
        RECT 7.815 5.310 8.025 5.610 ;
        RECT 10.695 5.310 10.905 5.610 ;
        RECT 1.100 2.250 1.300 5.310 ;
        RECT 4.940 2.250 5.140 5.310 ;
        RECT 7.820 2.250 8.020 5.310 ;
        RECT 10.700 2.250 10.900 5.310 ;
        RECT 1.095 1.950 1.305 2.250 ;
        RECT 4.935 1.950 5.145 2.250 ;
        RECT 7.815 1.950 8.025 2.250 ;
        RECT 10.695 1.950 10.905 2.250 ;
        RECT 1.100 0.000 1.300 1.950 ;
        RECT 4.940 0.000 5.140 1.950 ;
        RECT 7.820 0.000 8.020 1.950 ;
        RECT 10.700 0.000 10.900 1.950 ;
      LAYER Metal3 ;
        RECT 1.050 9.760 1.350 9.765 ;
        RECT 4.890 9.760 5.190 9.765 ;
        RECT 7.770 9.760 8.070 9.765 ;
        RECT 10.650 9.760 10.950 9.765 ;
        RECT 0.000 9.560 13.440 9.760 ;
        RECT 1.050 9.555 1.350 9.560 ;
        RECT 4.890 9.555 5.190 9.560 ;
        RECT 7.770 9.555 8.070 9.560 ;
        RECT 10.650 9.555 10.950 9.560 ;
        RECT 1.050 5.560 1.350 5.565 ;
        RECT 4.890 5.560 5.190 5.565 ;
        RECT 7.770 5.560 8.070 5.565 ;
        RECT 10.650 5.560 10.950 5.565 ;
        RECT 0.000 5.360 13.440 5.560 ;
        RECT 1.050 5.355 1.350 5.360 ;
        RECT 4.890 5.355 5.190 5.360 ;
        RECT 7.770 5.355 8.070 5.360 ;
        RECT 10.650 5.355 10.950 5.360 ;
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
        RECT 0.000 11.120 13.440 11.340 ;
        RECT 0.500 10.820 3.340 11.120 ;
        RECT 4.340 10.820 4.940 11.120 ;
        RECT 5.425 9.780 5.585 11.120 ;
        RECT 7.220 10.820 7.820 11.120 ;
        RECT 8.305 9.780 8.465 11.120 ;
        RECT 10.100 10.820 12.940 11.120 ;
        RECT 0.500 4.000 3.340 4.300 ;
        RECT 4.340 4.000 4.940 4.300 ;
        RECT 5.425 4.000 5.585 5.340 ;
        RECT 7.220 4.000 7.820 4.300 ;
        RECT 8.305 4.000 8.465 5.340 ;
        RECT 10.100 4.000 12.940 4.300 ;
        RECT 0.000 3.560 13.440 4.000 ;
        RECT 0.500 3.260 3.340 3.560 ;
        RECT 4.340 3.260 4.940 3.560 ;
        RECT 5.425 2.220 5.585 3.560 ;
        RECT 7.220 3.260 7.820 3.560 ;
        RECT 8.305 2.220 8.465 3.560 ;
        RECT 10.100 3.260 12.940 3.560 ;
      LAYER Metal2 ;
        RECT 1.610 10.975 3.435 11.340 ;
        RECT 11.210 10.975 13.035 11.340 ;
        RECT 2.805 9.930 3.435 10.975 ;
        RECT 12.405 9.930 13.035 10.975 ;
        RECT 2.805 4.145 3.435 5.190 ;
        RECT 12.405 4.145 13.035 5.190 ;
        RECT 1.610 3.415 3.435 4.145 ;
        RECT 11.210 3.415 13.035 4.145 ;
        RECT 2.805 2.370 3.435 3.415 ;
        RECT 12.405 2.370 13.035 3.415 ;
      LAYER Metal3 ;
        RECT 2.760 9.975 3.480 10.185 ;
        RECT 12.360 9.975 13.080 10.185 ;
        RECT 2.760 4.935 3.480 5.145 ;
        RECT 12.360 4.935 13.080 5.145 ;
        RECT 2.760 2.415 3.480 2.625 ;
        RECT 12.360 2.415 13.080 2.625 ;
      LAYER Metal4 ;
        RECT 2.805 0.000 3.435 11.340 ;
        RECT 12.405 0.000 13.035 11.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 7.780 3.340 7.945 ;
        RECT 4.340 7.780 4.940 7.945 ;
        RECT 5.425 7.780 5.585 8.720 ;
        RECT 7.220 7.780 7.820 7.945 ;
        RECT 8.305 7.780 8.465 8.720 ;
        RECT 10.100 7.780 12.940 7.945 ;
        RECT 0.000 7.340 13.440 7.780 ;
        RECT 0.500 7.175 3.340 7.340 ;
        RECT 4.340 7.175 4.940 7.340 ;
        RECT 5.425 6.400 5.585 7.340 ;
        RECT 7.220 7.175 7.820 7.340 ;
        RECT 8.305 6.400 8.465 7.340 ;
        RECT 10.100 7.175 12.940 7.340 ;
        RECT 0.500 0.220 3.340 0.385 ;
        RECT 4.340 0.220 4.940 0.385 ;
        RECT 5.425 0.220 5.585 1.160 ;
        RECT 7.220 0.220 7.820 0.385 ;
        RECT 8.305 0.220 8.465 1.160 ;
        RECT 10.100 0.220 12.940 0.385 ;
        RECT 0.000 0.000 13.440 0.220 ;
      LAYER Metal2 ;
        RECT 1.845 7.925 2.475 8.550 ;
        RECT 11.445 7.925 12.075 8.550 ;
        RECT 1.610 7.195 3.080 7.925 ;
        RECT 11.210 7.195 12.680 7.925 ;
        RECT 1.845 6.570 2.475 7.195 ;
        RECT 11.445 6.570 12.075 7.195 ;
        RECT 1.845 0.365 2.475 0.990 ;
        RECT 11.445 0.365 12.075 0.990 ;
        RECT 1.610 0.000 3.080 0.365 ;
        RECT 11.210 0.000 12.680 0.365 ;
      LAYER Metal3 ;
        RECT 1.800 8.295 2.520 8.505 ;
        RECT 11.400 8.295 12.120 8.505 ;
        RECT 1.800 6.615 2.520 6.825 ;
        RECT 11.400 6.615 12.120 6.825 ;
        RECT 1.800 0.735 2.520 0.945 ;
        RECT 11.400 0.735 12.120 0.945 ;
      LAYER Metal4 ;
        RECT 1.845 0.000 2.475 11.340 ;
        RECT 11.445 0.000 12.075 11.340 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 13.440 0.940 ;
        RECT 0.000 1.580 13.440 1.780 ;
        RECT 0.000 2.420 13.440 2.620 ;
        RECT 0.000 6.620 13.440 6.820 ;
        RECT 0.000 5.780 13.440 5.980 ;
        RECT 0.000 4.940 13.440 5.140 ;
        RECT 0.000 8.300 13.440 8.500 ;
        RECT 0.000 9.140 13.440 9.340 ;
        RECT 0.000 9.980 13.440 10.180 ;
  END
END row_tap_inv_x3
END LIBRARY

