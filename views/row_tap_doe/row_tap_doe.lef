# row_tap_doe abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO row_tap_doe
  CLASS BLOCK ;
  FOREIGN row_tap_doe ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.720 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 7.290 1.370 7.590 1.670 ;
      LAYER Metal2 ;
        RECT 7.340 1.375 7.540 3.090 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 7.590 3.040 ;
    END
  END IN
  PIN B_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 7.770 1.370 8.070 1.670 ;
      LAYER Metal2 ;
        RECT 7.820 0.105 8.020 1.665 ;
    END
  END B_1
  PIN C_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 8.250 1.370 8.550 1.670 ;
      LAYER Metal2 ;
        RECT 8.300 0.105 8.500 1.665 ;
    END
  END C_1
  PIN D_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 8.730 1.370 9.030 1.670 ;
      LAYER Metal2 ;
        RECT 8.780 0.105 8.980 1.665 ;
    END
  END D_1
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.940 1.535 5.370 1.825 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 21.155 2.680 21.365 3.380 ;
        RECT 11.620 1.535 13.245 1.825 ;
      LAYER Metal2 ;
        RECT 13.040 3.300 21.360 3.500 ;
        RECT 13.040 1.535 13.240 3.300 ;
        RECT 21.160 3.090 21.360 3.300 ;
    END
  END CK
  PIN N1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.135200 ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.690 2.920 9.850 3.380 ;
        RECT 6.740 2.660 9.850 2.920 ;
        RECT 9.690 2.020 9.850 2.660 ;
        RECT 10.770 2.020 10.930 3.380 ;
        RECT 9.690 1.860 10.930 2.020 ;
        RECT 9.690 0.830 9.850 1.860 ;
        RECT 14.970 1.370 15.270 1.670 ;
      LAYER Metal2 ;
        RECT 9.120 2.640 9.420 3.140 ;
        RECT 15.020 1.375 15.220 3.090 ;
      LAYER Metal3 ;
        RECT 9.120 2.840 15.270 3.040 ;
    END
  END N1
  PIN B_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 15.450 1.370 15.750 1.670 ;
      LAYER Metal2 ;
        RECT 15.500 0.105 15.700 1.665 ;
    END
  END B_2
  PIN C_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 15.930 1.370 16.230 1.670 ;
      LAYER Metal2 ;
        RECT 15.980 0.105 16.180 1.665 ;
    END
  END C_2
  PIN D_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 16.410 1.370 16.710 1.670 ;
      LAYER Metal2 ;
        RECT 16.460 0.105 16.660 1.665 ;
    END
  END D_2
  PIN N2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 22.060 2.020 22.220 3.380 ;
        RECT 23.140 2.785 23.300 3.380 ;
        RECT 23.115 2.495 23.325 2.785 ;
        RECT 23.140 2.020 23.300 2.495 ;
        RECT 22.060 1.860 23.300 2.020 ;
        RECT 22.060 0.470 22.220 1.860 ;
        RECT 25.535 1.460 25.830 1.820 ;
      LAYER Metal2 ;
        RECT 23.070 2.490 23.370 3.090 ;
        RECT 25.575 1.500 25.785 3.090 ;
      LAYER Metal3 ;
        RECT 25.530 3.040 25.830 3.045 ;
        RECT 23.070 2.840 25.830 3.040 ;
        RECT 25.530 2.835 25.830 2.840 ;
    END
  END N2
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 26.125 1.800 26.285 3.300 ;
        RECT 26.125 1.500 26.745 1.800 ;
        RECT 26.125 0.460 26.285 1.500 ;
      LAYER Metal2 ;
        RECT 26.535 1.500 26.745 3.090 ;
      LAYER Metal3 ;
        RECT 26.490 3.040 26.880 3.045 ;
        RECT 26.100 2.840 30.720 3.040 ;
        RECT 26.490 2.835 26.880 2.840 ;
    END
  END OUT
  PIN CK1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.570 0.340 3.780 ;
        RECT 3.980 0.570 4.180 3.780 ;
        RECT 11.660 0.570 11.860 3.780 ;
        RECT 24.140 0.570 24.340 3.780 ;
        RECT 27.020 0.570 27.220 3.780 ;
        RECT 0.135 0.270 0.345 0.570 ;
        RECT 3.975 0.270 4.185 0.570 ;
        RECT 11.655 0.270 11.865 0.570 ;
        RECT 24.135 0.270 24.345 0.570 ;
        RECT 27.015 0.270 27.225 0.570 ;
        RECT 0.140 0.000 0.340 0.270 ;
        RECT 3.980 0.000 4.180 0.270 ;
        RECT 11.660 0.000 11.860 0.270 ;
        RECT 24.140 0.000 24.340 0.270 ;
        RECT 27.020 0.000 27.220 0.270 ;
      LAYER Metal3 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 3.930 0.520 4.230 0.525 ;
        RECT 11.610 0.520 11.910 0.525 ;
        RECT 24.090 0.520 24.390 0.525 ;
        RECT 26.970 0.520 27.270 0.525 ;
        RECT 0.000 0.320 30.720 0.520 ;
        RECT 0.090 0.315 0.390 0.320 ;
        RECT 3.930 0.315 4.230 0.320 ;
        RECT 11.610 0.315 11.910 0.320 ;
        RECT 24.090 0.315 24.390 0.320 ;
        RECT 26.970 0.315 27.270 0.320 ;
    END
  END CK1
  PIN CK2
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.410 0.820 3.780 ;
        RECT 4.460 1.410 4.660 3.780 ;
        RECT 12.140 1.410 12.340 3.780 ;
        RECT 24.620 1.410 24.820 3.780 ;
        RECT 27.500 1.410 27.700 3.780 ;
        RECT 0.615 1.110 0.825 1.410 ;
        RECT 4.455 1.110 4.665 1.410 ;
        RECT 12.135 1.110 12.345 1.410 ;
        RECT 24.615 1.110 24.825 1.410 ;
        RECT 27.495 1.110 27.705 1.410 ;
        RECT 0.620 0.000 0.820 1.110 ;
        RECT 4.460 0.000 4.660 1.110 ;
        RECT 12.140 0.000 12.340 1.110 ;
        RECT 24.620 0.000 24.820 1.110 ;
        RECT 27.500 0.000 27.700 1.110 ;
      LAYER Metal3 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 4.410 1.360 4.710 1.365 ;
        RECT 12.090 1.360 12.390 1.365 ;
        RECT 24.570 1.360 24.870 1.365 ;
        RECT 27.450 1.360 27.750 1.365 ;
        RECT 0.000 1.160 30.720 1.360 ;
        RECT 0.570 1.155 0.870 1.160 ;
        RECT 4.410 1.155 4.710 1.160 ;
        RECT 12.090 1.155 12.390 1.160 ;
        RECT 24.570 1.155 24.870 1.160 ;
        RECT 27.450 1.155 27.750 1.160 ;
    END
  END CK2
  PIN CK3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 2.250 1.300 3.780 ;
        RECT 4.940 2.250 5.140 3.780 ;
        RECT 12.620 2.250 12.820 3.780 ;
        RECT 25.100 2.250 25.300 3.780 ;
        RECT 27.980 2.250 28.180 3.780 ;
        RECT 1.095 1.950 1.305 2.250 ;
        RECT 4.935 1.950 5.145 2.250 ;
        RECT 12.615 1.950 12.825 2.250 ;
        RECT 25.095 1.950 25.305 2.250 ;
        RECT 27.975 1.950 28.185 2.250 ;
        RECT 1.100 0.000 1.300 1.950 ;
        RECT 4.940 0.000 5.140 1.950 ;
        RECT 12.620 0.000 12.820 1.950 ;
        RECT 25.100 0.000 25.300 1.950 ;
        RECT 27.980 0.000 28.180 1.950 ;
      LAYER Metal3 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 4.890 2.200 5.190 2.205 ;
        RECT 12.570 2.200 12.870 2.205 ;
        RECT 25.050 2.200 25.350 2.205 ;
        RECT 27.930 2.200 28.230 2.205 ;
        RECT 0.000 2.000 30.720 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
        RECT 4.890 1.995 5.190 2.000 ;
        RECT 12.570 1.995 12.870 2.000 ;
        RECT 25.050 1.995 25.350 2.000 ;
        RECT 27.930 1.995 28.230 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 30.720 3.780 ;
        RECT 0.500 3.260 3.340 3.560 ;
        RECT 4.340 3.260 4.940 3.560 ;
        RECT 5.350 2.220 5.510 3.560 ;
        RECT 6.400 2.220 6.560 3.560 ;
        RECT 10.230 2.220 10.390 3.560 ;
        RECT 12.020 3.260 12.620 3.560 ;
        RECT 13.030 2.220 13.190 3.560 ;
        RECT 14.080 2.220 14.240 3.560 ;
        RECT 17.860 2.220 18.020 3.560 ;
        RECT 18.370 2.220 18.530 3.560 ;
        RECT 19.450 2.220 19.610 3.560 ;
        RECT 20.500 2.220 20.660 3.560 ;
        RECT 21.550 2.220 21.710 3.560 ;
        RECT 22.600 2.220 22.760 3.560 ;
        RECT 24.500 3.260 25.100 3.560 ;
        RECT 25.585 2.220 25.745 3.560 ;
        RECT 27.380 3.260 30.220 3.560 ;
      LAYER Metal2 ;
        RECT 1.610 3.415 3.435 3.780 ;
        RECT 28.490 3.415 30.315 3.780 ;
        RECT 2.805 2.370 3.435 3.415 ;
        RECT 29.685 2.370 30.315 3.415 ;
      LAYER Metal3 ;
        RECT 2.760 2.415 3.480 2.625 ;
        RECT 29.640 2.415 30.360 2.625 ;
      LAYER Metal4 ;
        RECT 2.805 0.000 3.435 3.780 ;
        RECT 29.685 0.000 30.315 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.220 3.340 0.385 ;
        RECT 4.340 0.220 4.940 0.385 ;
        RECT 5.350 0.220 5.510 1.090 ;
        RECT 6.430 0.220 6.590 0.750 ;
        RECT 7.770 0.220 8.070 0.310 ;
        RECT 8.250 0.220 8.550 0.310 ;
        RECT 8.730 0.220 9.030 0.310 ;
        RECT 10.230 0.220 10.390 1.390 ;
        RECT 12.020 0.220 12.620 0.385 ;
        RECT 13.030 0.220 13.190 1.090 ;
        RECT 14.110 0.220 14.270 0.750 ;
        RECT 15.450 0.220 15.750 0.310 ;
        RECT 15.930 0.220 16.230 0.310 ;
        RECT 16.410 0.220 16.710 0.310 ;
        RECT 17.860 0.220 18.020 1.090 ;
        RECT 18.370 0.220 18.530 1.530 ;
        RECT 20.500 0.220 20.660 0.730 ;
        RECT 21.550 0.220 21.710 1.430 ;
        RECT 22.600 0.220 22.760 1.030 ;
        RECT 24.500 0.220 25.100 0.385 ;
        RECT 25.585 0.220 25.745 1.160 ;
        RECT 27.380 0.220 30.220 0.385 ;
        RECT 0.000 0.000 30.720 0.220 ;
      LAYER Metal2 ;
        RECT 1.845 0.365 2.475 0.990 ;
        RECT 28.725 0.365 29.355 0.990 ;
        RECT 1.610 0.000 3.080 0.365 ;
        RECT 28.490 0.000 29.960 0.365 ;
      LAYER Metal3 ;
        RECT 1.800 0.735 2.520 0.945 ;
        RECT 28.680 0.735 29.400 0.945 ;
      LAYER Metal4 ;
        RECT 1.845 0.000 2.475 3.780 ;
        RECT 28.725 0.000 29.355 3.780 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 30.720 0.940 ;
        RECT 0.000 1.580 30.720 1.780 ;
        RECT 0.000 2.420 30.720 2.620 ;
      LAYER GatPoly ;
        RECT 9.975 3.400 10.105 3.580 ;
        RECT 10.515 3.400 10.645 3.580 ;
        RECT 20.245 3.400 20.375 3.580 ;
        RECT 22.345 3.400 22.475 3.580 ;
        RECT 22.885 3.400 23.015 3.580 ;
        RECT 19.010 2.950 19.325 3.250 ;
        RECT 14.350 2.640 14.650 2.940 ;
        RECT 14.365 2.500 14.495 2.640 ;
        RECT 17.605 2.500 17.735 2.680 ;
        RECT 18.655 2.500 18.785 2.680 ;
        RECT 19.195 2.500 19.325 2.950 ;
        RECT 9.975 2.090 10.105 2.200 ;
        RECT 10.515 2.090 10.645 2.200 ;
        RECT 9.230 1.790 10.645 2.090 ;
        RECT 14.365 2.020 14.495 2.200 ;
        RECT 9.975 1.410 10.105 1.790 ;
        RECT 17.605 1.780 17.735 2.200 ;
        RECT 18.655 1.780 18.785 2.200 ;
        RECT 17.605 1.650 18.785 1.780 ;
        RECT 17.605 1.110 17.735 1.650 ;
        RECT 18.655 1.550 18.785 1.650 ;
        RECT 19.195 1.550 19.325 2.200 ;
        RECT 20.245 1.625 20.375 2.200 ;
        RECT 22.345 1.880 22.475 2.200 ;
        RECT 22.885 1.880 23.015 2.200 ;
        RECT 22.345 1.750 23.015 1.880 ;
        RECT 20.245 1.325 20.580 1.625 ;
        RECT 22.345 1.550 22.475 1.750 ;
        RECT 9.975 0.720 10.105 0.810 ;
        RECT 17.605 0.720 17.735 0.810 ;
        RECT 20.245 0.750 20.375 1.325 ;
        RECT 22.345 1.250 22.680 1.550 ;
        RECT 22.345 1.050 22.475 1.250 ;
        RECT 9.770 0.420 10.105 0.720 ;
        RECT 17.400 0.420 17.735 0.720 ;
        RECT 18.655 0.270 18.785 0.450 ;
        RECT 19.195 0.270 19.325 0.450 ;
        RECT 20.245 0.270 20.375 0.450 ;
        RECT 22.345 0.270 22.475 0.450 ;
      LAYER Metal1 ;
        RECT 14.420 2.920 14.580 3.230 ;
        RECT 14.420 2.660 17.480 2.920 ;
        RECT 19.055 2.660 19.265 3.230 ;
        RECT 19.960 2.950 20.120 3.380 ;
        RECT 19.935 2.660 20.145 2.950 ;
        RECT 5.890 2.020 6.050 2.480 ;
        RECT 6.940 2.020 7.100 2.480 ;
        RECT 13.570 2.020 13.730 2.480 ;
        RECT 14.620 2.020 14.780 2.480 ;
        RECT 16.875 2.020 17.085 2.085 ;
        RECT 5.890 1.860 9.510 2.020 ;
        RECT 13.570 1.860 17.085 2.020 ;
        RECT 16.875 1.795 17.085 1.860 ;
        RECT 5.890 1.030 9.290 1.190 ;
        RECT 5.890 0.930 6.050 1.030 ;
        RECT 6.970 0.930 7.130 1.030 ;
        RECT 8.050 0.930 8.210 1.030 ;
        RECT 9.130 0.930 9.290 1.030 ;
        RECT 13.570 1.030 16.970 1.190 ;
        RECT 13.570 0.930 13.730 1.030 ;
        RECT 14.650 0.930 14.810 1.030 ;
        RECT 15.730 0.930 15.890 1.030 ;
        RECT 16.810 0.930 16.970 1.030 ;
        RECT 17.320 0.830 17.480 2.660 ;
        RECT 18.910 1.960 19.070 2.480 ;
        RECT 18.910 1.800 19.610 1.960 ;
        RECT 19.450 1.145 19.610 1.800 ;
        RECT 19.425 0.855 19.635 1.145 ;
        RECT 7.510 0.650 7.670 0.750 ;
        RECT 8.590 0.650 8.750 0.750 ;
        RECT 15.190 0.650 15.350 0.750 ;
        RECT 16.270 0.650 16.430 0.750 ;
        RECT 16.875 0.650 17.085 0.715 ;
        RECT 7.510 0.490 10.050 0.650 ;
        RECT 15.190 0.490 17.680 0.650 ;
        RECT 16.875 0.425 17.085 0.490 ;
        RECT 19.450 0.470 19.610 0.855 ;
        RECT 19.960 0.470 20.120 2.660 ;
        RECT 21.010 1.605 21.170 2.480 ;
        RECT 20.300 1.345 21.170 1.605 ;
        RECT 21.010 0.470 21.170 1.345 ;
        RECT 22.425 1.230 22.635 1.660 ;
      LAYER Metal2 ;
        RECT 19.015 2.705 20.185 2.905 ;
        RECT 16.880 0.425 17.080 2.085 ;
        RECT 22.430 1.100 22.630 1.545 ;
        RECT 19.385 0.900 22.630 1.100 ;
  END
END row_tap_doe
END LIBRARY

