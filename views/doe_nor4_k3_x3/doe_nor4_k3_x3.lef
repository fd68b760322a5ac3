# doe_nor4_k3_x3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO doe_nor4_k3_x3
  CLASS BLOCK ;
  FOREIGN doe_nor4_k3_x3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 11.340 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.450 1.370 3.750 1.670 ;
      LAYER Metal2 ;
        RECT 3.500 1.375 3.700 3.090 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 3.750 3.040 ;
    END
  END A0
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.930 1.370 4.230 1.670 ;
      LAYER Metal2 ;
        RECT 3.980 0.105 4.180 1.665 ;
    END
  END B0
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.410 1.370 4.710 1.670 ;
      LAYER Metal2 ;
        RECT 4.460 0.105 4.660 1.665 ;
    END
  END C0
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.890 1.370 5.190 1.670 ;
      LAYER Metal2 ;
        RECT 4.940 0.105 5.140 1.665 ;
    END
  END D0
  PIN CK_0
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.496600 ;
    PORT
      LAYER Metal1 ;
        RECT 9.635 2.680 9.845 3.380 ;
        RECT 0.100 1.535 1.725 1.825 ;
      LAYER Metal2 ;
        RECT 1.520 3.300 9.840 3.500 ;
        RECT 1.520 1.535 1.720 3.300 ;
        RECT 9.640 3.090 9.840 3.300 ;
    END
  END CK_0
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 10.540 2.020 10.700 3.380 ;
        RECT 11.620 2.785 11.780 3.380 ;
        RECT 11.595 2.495 11.805 2.785 ;
        RECT 11.620 2.020 11.780 2.495 ;
        RECT 10.540 1.860 11.780 2.020 ;
        RECT 10.540 0.470 10.700 1.860 ;
      LAYER Metal2 ;
        RECT 11.550 2.490 11.850 3.090 ;
      LAYER Metal3 ;
        RECT 11.550 2.840 12.480 3.040 ;
    END
  END Y0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.450 5.890 3.750 6.190 ;
      LAYER Metal2 ;
        RECT 3.500 4.470 3.700 6.185 ;
      LAYER Metal3 ;
        RECT 0.000 4.520 3.750 4.720 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.930 5.890 4.230 6.190 ;
      LAYER Metal2 ;
        RECT 3.980 5.895 4.180 7.455 ;
    END
  END B1
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.410 5.890 4.710 6.190 ;
      LAYER Metal2 ;
        RECT 4.460 5.895 4.660 7.455 ;
    END
  END C1
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.890 5.890 5.190 6.190 ;
      LAYER Metal2 ;
        RECT 4.940 5.895 5.140 7.455 ;
    END
  END D1
  PIN CK_1
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.496600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 5.735 1.725 6.025 ;
        RECT 9.635 4.180 9.845 4.880 ;
      LAYER Metal2 ;
        RECT 1.520 4.260 1.720 6.025 ;
        RECT 9.640 4.260 9.840 4.470 ;
        RECT 1.520 4.060 9.840 4.260 ;
    END
  END CK_1
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 10.540 5.700 10.700 7.090 ;
        RECT 10.540 5.540 11.780 5.700 ;
        RECT 10.540 4.180 10.700 5.540 ;
        RECT 11.620 5.065 11.780 5.540 ;
        RECT 11.595 4.775 11.805 5.065 ;
        RECT 11.620 4.180 11.780 4.775 ;
      LAYER Metal2 ;
        RECT 11.550 4.470 11.850 5.070 ;
      LAYER Metal3 ;
        RECT 11.550 4.520 12.480 4.720 ;
    END
  END Y1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.450 8.930 3.750 9.230 ;
      LAYER Metal2 ;
        RECT 3.500 8.935 3.700 10.650 ;
      LAYER Metal3 ;
        RECT 0.000 10.400 3.750 10.600 ;
    END
  END A2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.930 8.930 4.230 9.230 ;
      LAYER Metal2 ;
        RECT 3.980 7.665 4.180 9.225 ;
    END
  END B2
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.410 8.930 4.710 9.230 ;
      LAYER Metal2 ;
        RECT 4.460 7.665 4.660 9.225 ;
    END
  END C2
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.890 8.930 5.190 9.230 ;
      LAYER Metal2 ;
        RECT 4.940 7.665 5.140 9.225 ;
    END
  END D2
  PIN CK_2
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.496600 ;
    PORT
      LAYER Metal1 ;
        RECT 9.635 10.240 9.845 10.940 ;
        RECT 0.100 9.095 1.725 9.385 ;
      LAYER Metal2 ;
        RECT 1.520 10.860 9.840 11.060 ;
        RECT 1.520 9.095 1.720 10.860 ;
        RECT 9.640 10.650 9.840 10.860 ;
    END
  END CK_2
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 10.540 9.580 10.700 10.940 ;
        RECT 11.620 10.345 11.780 10.940 ;
        RECT 11.595 10.055 11.805 10.345 ;
        RECT 11.620 9.580 11.780 10.055 ;
        RECT 10.540 9.420 11.780 9.580 ;
        RECT 10.540 8.030 10.700 9.420 ;
      LAYER Metal2 ;
        RECT 11.550 10.050 11.850 10.650 ;
      LAYER Metal3 ;
        RECT 11.550 10.400 12.480 10.600 ;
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
        RECT 0.000 7.880 12.480 8.080 ;
        RECT 0.090 7.875 0.390 7.880 ;
        RECT 0.090 7.240 0.390 7.245 ;
        RECT 0.000 7.040 12.480 7.240 ;
        RECT 0.090 7.035 0.390 7.040 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 0.000 0.320 12.480 0.520 ;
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
        RECT 0.000 8.720 12.480 8.920 ;
        RECT 0.570 8.715 0.870 8.720 ;
        RECT 0.570 6.400 0.870 6.405 ;
        RECT 0.000 6.200 12.480 6.400 ;
        RECT 0.570 6.195 0.870 6.200 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 0.000 1.160 12.480 1.360 ;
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
        RECT 0.000 9.560 12.480 9.760 ;
        RECT 1.050 9.555 1.350 9.560 ;
        RECT 1.050 5.560 1.350 5.565 ;
        RECT 0.000 5.360 12.480 5.560 ;
        RECT 1.050 5.355 1.350 5.360 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 0.000 2.000 12.480 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 4.000 1.100 4.300 ;
        RECT 1.510 4.000 1.670 5.340 ;
        RECT 2.560 4.000 2.720 5.340 ;
        RECT 6.340 4.000 6.500 5.340 ;
        RECT 6.850 4.000 7.010 5.340 ;
        RECT 7.930 4.000 8.090 5.340 ;
        RECT 8.980 4.000 9.140 5.340 ;
        RECT 10.030 4.000 10.190 5.340 ;
        RECT 11.080 4.000 11.240 5.340 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 0.500 3.260 1.100 3.560 ;
        RECT 1.510 2.220 1.670 3.560 ;
        RECT 2.560 2.220 2.720 3.560 ;
        RECT 6.340 2.220 6.500 3.560 ;
        RECT 6.850 2.220 7.010 3.560 ;
        RECT 7.930 2.220 8.090 3.560 ;
        RECT 8.980 2.220 9.140 3.560 ;
        RECT 10.030 2.220 10.190 3.560 ;
        RECT 11.080 2.220 11.240 3.560 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.120 12.480 11.340 ;
        RECT 0.500 10.820 1.100 11.120 ;
        RECT 1.510 9.780 1.670 11.120 ;
        RECT 2.560 9.780 2.720 11.120 ;
        RECT 6.340 9.780 6.500 11.120 ;
        RECT 6.850 9.780 7.010 11.120 ;
        RECT 7.930 9.780 8.090 11.120 ;
        RECT 8.980 9.780 9.140 11.120 ;
        RECT 10.030 9.780 10.190 11.120 ;
        RECT 11.080 9.780 11.240 11.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.220 1.100 0.385 ;
        RECT 1.510 0.220 1.670 1.090 ;
        RECT 2.590 0.220 2.750 0.750 ;
        RECT 3.930 0.220 4.230 0.310 ;
        RECT 4.410 0.220 4.710 0.310 ;
        RECT 4.890 0.220 5.190 0.310 ;
        RECT 6.340 0.220 6.500 1.090 ;
        RECT 6.850 0.220 7.010 1.530 ;
        RECT 8.980 0.220 9.140 0.730 ;
        RECT 10.030 0.220 10.190 1.430 ;
        RECT 11.080 0.220 11.240 1.030 ;
        RECT 0.000 0.000 12.480 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.500 7.780 1.100 7.945 ;
        RECT 1.510 7.780 1.670 8.650 ;
        RECT 2.590 7.780 2.750 8.310 ;
        RECT 3.930 7.780 4.230 7.870 ;
        RECT 4.410 7.780 4.710 7.870 ;
        RECT 4.890 7.780 5.190 7.870 ;
        RECT 6.340 7.780 6.500 8.650 ;
        RECT 6.850 7.780 7.010 9.090 ;
        RECT 8.980 7.780 9.140 8.290 ;
        RECT 10.030 7.780 10.190 8.990 ;
        RECT 11.080 7.780 11.240 8.590 ;
        RECT 0.000 7.340 12.480 7.780 ;
        RECT 0.500 7.175 1.100 7.340 ;
        RECT 1.510 6.470 1.670 7.340 ;
        RECT 2.590 6.810 2.750 7.340 ;
        RECT 3.930 7.250 4.230 7.340 ;
        RECT 4.410 7.250 4.710 7.340 ;
        RECT 4.890 7.250 5.190 7.340 ;
        RECT 6.340 6.470 6.500 7.340 ;
        RECT 6.850 6.030 7.010 7.340 ;
        RECT 8.980 6.830 9.140 7.340 ;
        RECT 10.030 6.130 10.190 7.340 ;
        RECT 11.080 6.530 11.240 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 12.480 0.940 ;
        RECT 0.000 1.580 12.480 1.780 ;
        RECT 0.000 2.420 12.480 2.620 ;
        RECT 0.000 6.620 12.480 6.820 ;
        RECT 0.000 5.780 12.480 5.980 ;
        RECT 0.000 4.940 12.480 5.140 ;
        RECT 0.000 8.300 12.480 8.500 ;
        RECT 0.000 9.140 12.480 9.340 ;
        RECT 0.000 9.980 12.480 10.180 ;
      LAYER GatPoly ;
        RECT 8.725 10.960 8.855 11.140 ;
        RECT 10.825 10.960 10.955 11.140 ;
        RECT 11.365 10.960 11.495 11.140 ;
        RECT 7.490 10.510 7.805 10.810 ;
        RECT 2.830 10.200 3.130 10.500 ;
        RECT 2.845 10.060 2.975 10.200 ;
        RECT 6.085 10.060 6.215 10.240 ;
        RECT 7.135 10.060 7.265 10.240 ;
        RECT 7.675 10.060 7.805 10.510 ;
        RECT 2.845 9.580 2.975 9.760 ;
        RECT 6.085 9.340 6.215 9.760 ;
        RECT 7.135 9.340 7.265 9.760 ;
        RECT 6.085 9.210 7.265 9.340 ;
        RECT 6.085 8.670 6.215 9.210 ;
        RECT 7.135 9.110 7.265 9.210 ;
        RECT 7.675 9.110 7.805 9.760 ;
        RECT 8.725 9.185 8.855 9.760 ;
        RECT 10.825 9.440 10.955 9.760 ;
        RECT 11.365 9.440 11.495 9.760 ;
        RECT 10.825 9.310 11.495 9.440 ;
        RECT 8.725 8.885 9.060 9.185 ;
        RECT 10.825 9.110 10.955 9.310 ;
        RECT 6.085 8.280 6.215 8.370 ;
        RECT 8.725 8.310 8.855 8.885 ;
        RECT 10.825 8.810 11.160 9.110 ;
        RECT 10.825 8.610 10.955 8.810 ;
        RECT 5.880 7.980 6.215 8.280 ;
        RECT 7.135 7.830 7.265 8.010 ;
        RECT 7.675 7.830 7.805 8.010 ;
        RECT 8.725 7.830 8.855 8.010 ;
        RECT 10.825 7.830 10.955 8.010 ;
        RECT 5.880 6.840 6.215 7.140 ;
        RECT 7.135 7.110 7.265 7.290 ;
        RECT 7.675 7.110 7.805 7.290 ;
        RECT 8.725 7.110 8.855 7.290 ;
        RECT 10.825 7.110 10.955 7.290 ;
        RECT 6.085 6.750 6.215 6.840 ;
        RECT 6.085 5.910 6.215 6.450 ;
        RECT 8.725 6.235 8.855 6.810 ;
        RECT 10.825 6.310 10.955 6.510 ;
        RECT 7.135 5.910 7.265 6.010 ;
        RECT 6.085 5.780 7.265 5.910 ;
        RECT 2.845 5.360 2.975 5.540 ;
        RECT 6.085 5.360 6.215 5.780 ;
        RECT 7.135 5.360 7.265 5.780 ;
        RECT 7.675 5.360 7.805 6.010 ;
        RECT 8.725 5.935 9.060 6.235 ;
        RECT 10.825 6.010 11.160 6.310 ;
        RECT 8.725 5.360 8.855 5.935 ;
        RECT 10.825 5.810 10.955 6.010 ;
        RECT 10.825 5.680 11.495 5.810 ;
        RECT 10.825 5.360 10.955 5.680 ;
        RECT 11.365 5.360 11.495 5.680 ;
        RECT 2.845 4.920 2.975 5.060 ;
        RECT 2.830 4.620 3.130 4.920 ;
        RECT 6.085 4.880 6.215 5.060 ;
        RECT 7.135 4.880 7.265 5.060 ;
        RECT 7.675 4.610 7.805 5.060 ;
        RECT 7.490 4.310 7.805 4.610 ;
        RECT 8.725 3.980 8.855 4.160 ;
        RECT 10.825 3.980 10.955 4.160 ;
        RECT 11.365 3.980 11.495 4.160 ;
        RECT 8.725 3.400 8.855 3.580 ;
        RECT 10.825 3.400 10.955 3.580 ;
        RECT 11.365 3.400 11.495 3.580 ;
        RECT 7.490 2.950 7.805 3.250 ;
        RECT 2.830 2.640 3.130 2.940 ;
        RECT 2.845 2.500 2.975 2.640 ;
        RECT 6.085 2.500 6.215 2.680 ;
        RECT 7.135 2.500 7.265 2.680 ;
        RECT 7.675 2.500 7.805 2.950 ;
        RECT 2.845 2.020 2.975 2.200 ;
        RECT 6.085 1.780 6.215 2.200 ;
        RECT 7.135 1.780 7.265 2.200 ;
        RECT 6.085 1.650 7.265 1.780 ;
        RECT 6.085 1.110 6.215 1.650 ;
        RECT 7.135 1.550 7.265 1.650 ;
        RECT 7.675 1.550 7.805 2.200 ;
        RECT 8.725 1.625 8.855 2.200 ;
        RECT 10.825 1.880 10.955 2.200 ;
        RECT 11.365 1.880 11.495 2.200 ;
        RECT 10.825 1.750 11.495 1.880 ;
        RECT 8.725 1.325 9.060 1.625 ;
        RECT 10.825 1.550 10.955 1.750 ;
        RECT 6.085 0.720 6.215 0.810 ;
        RECT 8.725 0.750 8.855 1.325 ;
        RECT 10.825 1.250 11.160 1.550 ;
        RECT 10.825 1.050 10.955 1.250 ;
        RECT 5.880 0.420 6.215 0.720 ;
        RECT 7.135 0.270 7.265 0.450 ;
        RECT 7.675 0.270 7.805 0.450 ;
        RECT 8.725 0.270 8.855 0.450 ;
        RECT 10.825 0.270 10.955 0.450 ;
      LAYER Metal1 ;
        RECT 2.900 10.480 3.060 10.790 ;
        RECT 2.900 10.220 5.960 10.480 ;
        RECT 7.535 10.220 7.745 10.790 ;
        RECT 8.440 10.510 8.600 10.940 ;
        RECT 8.415 10.220 8.625 10.510 ;
        RECT 2.050 9.580 2.210 10.040 ;
        RECT 3.100 9.580 3.260 10.040 ;
        RECT 5.355 9.580 5.565 9.645 ;
        RECT 2.050 9.420 5.565 9.580 ;
        RECT 5.355 9.355 5.565 9.420 ;
        RECT 2.050 8.590 5.450 8.750 ;
        RECT 2.050 8.490 2.210 8.590 ;
        RECT 3.130 8.490 3.290 8.590 ;
        RECT 4.210 8.490 4.370 8.590 ;
        RECT 5.290 8.490 5.450 8.590 ;
        RECT 5.800 8.390 5.960 10.220 ;
        RECT 7.390 9.520 7.550 10.040 ;
        RECT 7.390 9.360 8.090 9.520 ;
        RECT 7.930 8.705 8.090 9.360 ;
        RECT 7.905 8.415 8.115 8.705 ;
        RECT 3.670 8.210 3.830 8.310 ;
        RECT 4.750 8.210 4.910 8.310 ;
        RECT 5.355 8.210 5.565 8.275 ;
        RECT 3.670 8.050 6.160 8.210 ;
        RECT 5.355 7.985 5.565 8.050 ;
        RECT 7.930 8.030 8.090 8.415 ;
        RECT 8.440 8.030 8.600 10.220 ;
        RECT 9.490 9.165 9.650 10.040 ;
        RECT 8.780 8.905 9.650 9.165 ;
        RECT 9.490 8.030 9.650 8.905 ;
        RECT 10.905 8.790 11.115 9.220 ;
        RECT 5.355 7.070 5.565 7.135 ;
        RECT 3.670 6.910 6.160 7.070 ;
        RECT 3.670 6.810 3.830 6.910 ;
        RECT 4.750 6.810 4.910 6.910 ;
        RECT 5.355 6.845 5.565 6.910 ;
        RECT 2.050 6.530 2.210 6.630 ;
        RECT 3.130 6.530 3.290 6.630 ;
        RECT 4.210 6.530 4.370 6.630 ;
        RECT 5.290 6.530 5.450 6.630 ;
        RECT 2.050 6.370 5.450 6.530 ;
        RECT 5.355 5.700 5.565 5.765 ;
        RECT 2.050 5.540 5.565 5.700 ;
        RECT 2.050 5.080 2.210 5.540 ;
        RECT 3.100 5.080 3.260 5.540 ;
        RECT 5.355 5.475 5.565 5.540 ;
        RECT 5.800 4.900 5.960 6.730 ;
        RECT 7.930 6.705 8.090 7.090 ;
        RECT 7.905 6.415 8.115 6.705 ;
        RECT 7.930 5.760 8.090 6.415 ;
        RECT 7.390 5.600 8.090 5.760 ;
        RECT 7.390 5.080 7.550 5.600 ;
        RECT 8.440 4.900 8.600 7.090 ;
        RECT 9.490 6.215 9.650 7.090 ;
        RECT 8.780 5.955 9.650 6.215 ;
        RECT 9.490 5.080 9.650 5.955 ;
        RECT 10.905 5.900 11.115 6.330 ;
        RECT 2.900 4.640 5.960 4.900 ;
        RECT 2.900 4.330 3.060 4.640 ;
        RECT 7.535 4.330 7.745 4.900 ;
        RECT 8.415 4.610 8.625 4.900 ;
        RECT 8.440 4.180 8.600 4.610 ;
        RECT 2.900 2.920 3.060 3.230 ;
        RECT 2.900 2.660 5.960 2.920 ;
        RECT 7.535 2.660 7.745 3.230 ;
        RECT 8.440 2.950 8.600 3.380 ;
        RECT 8.415 2.660 8.625 2.950 ;
        RECT 2.050 2.020 2.210 2.480 ;
        RECT 3.100 2.020 3.260 2.480 ;
        RECT 5.355 2.020 5.565 2.085 ;
        RECT 2.050 1.860 5.565 2.020 ;
        RECT 5.355 1.795 5.565 1.860 ;
        RECT 2.050 1.030 5.450 1.190 ;
        RECT 2.050 0.930 2.210 1.030 ;
        RECT 3.130 0.930 3.290 1.030 ;
        RECT 4.210 0.930 4.370 1.030 ;
        RECT 5.290 0.930 5.450 1.030 ;
        RECT 5.800 0.830 5.960 2.660 ;
        RECT 7.390 1.960 7.550 2.480 ;
        RECT 7.390 1.800 8.090 1.960 ;
        RECT 7.930 1.145 8.090 1.800 ;
        RECT 7.905 0.855 8.115 1.145 ;
        RECT 3.670 0.650 3.830 0.750 ;
        RECT 4.750 0.650 4.910 0.750 ;
        RECT 5.355 0.650 5.565 0.715 ;
        RECT 3.670 0.490 6.160 0.650 ;
        RECT 5.355 0.425 5.565 0.490 ;
        RECT 7.930 0.470 8.090 0.855 ;
        RECT 8.440 0.470 8.600 2.660 ;
        RECT 9.490 1.605 9.650 2.480 ;
        RECT 8.780 1.345 9.650 1.605 ;
        RECT 9.490 0.470 9.650 1.345 ;
        RECT 10.905 1.230 11.115 1.660 ;
      LAYER Metal2 ;
        RECT 7.495 10.265 8.665 10.465 ;
        RECT 5.360 7.985 5.560 9.645 ;
        RECT 10.910 8.660 11.110 9.105 ;
        RECT 7.865 8.460 11.110 8.660 ;
        RECT 5.360 5.475 5.560 7.135 ;
        RECT 7.865 6.460 11.110 6.660 ;
        RECT 10.910 6.015 11.110 6.460 ;
        RECT 7.495 4.655 8.665 4.855 ;
        RECT 7.495 2.705 8.665 2.905 ;
        RECT 5.360 0.425 5.560 2.085 ;
        RECT 10.910 1.100 11.110 1.545 ;
        RECT 7.865 0.900 11.110 1.100 ;
  END
END doe_nor4_k3_x3
END LIBRARY

