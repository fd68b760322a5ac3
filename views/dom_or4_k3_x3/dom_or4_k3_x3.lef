# dom_or4_k3_x3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_or4_k3_x3
  CLASS BLOCK ;
  FOREIGN dom_or4_k3_x3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 11.340 ;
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
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.535 1.530 1.825 ;
    END
  END CK_0
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.850 2.920 6.010 3.380 ;
        RECT 2.900 2.660 6.010 2.920 ;
        RECT 5.850 2.020 6.010 2.660 ;
        RECT 6.930 2.020 7.090 3.380 ;
        RECT 5.850 1.860 7.090 2.020 ;
        RECT 5.850 0.830 6.010 1.860 ;
      LAYER Metal2 ;
        RECT 5.280 2.640 5.580 3.140 ;
      LAYER Metal3 ;
        RECT 5.280 2.840 7.680 3.040 ;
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
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 5.735 1.530 6.025 ;
    END
  END CK_1
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.850 5.700 6.010 6.730 ;
        RECT 5.850 5.540 7.090 5.700 ;
        RECT 5.850 4.900 6.010 5.540 ;
        RECT 2.900 4.640 6.010 4.900 ;
        RECT 5.850 4.180 6.010 4.640 ;
        RECT 6.930 4.180 7.090 5.540 ;
      LAYER Metal2 ;
        RECT 5.280 4.420 5.580 4.920 ;
      LAYER Metal3 ;
        RECT 5.280 4.520 7.680 4.720 ;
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
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 9.095 1.530 9.385 ;
    END
  END CK_2
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.850 10.480 6.010 10.940 ;
        RECT 2.900 10.220 6.010 10.480 ;
        RECT 5.850 9.580 6.010 10.220 ;
        RECT 6.930 9.580 7.090 10.940 ;
        RECT 5.850 9.420 7.090 9.580 ;
        RECT 5.850 8.390 6.010 9.420 ;
      LAYER Metal2 ;
        RECT 5.280 10.200 5.580 10.700 ;
      LAYER Metal3 ;
        RECT 5.280 10.400 7.680 10.600 ;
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
        RECT 0.000 7.880 7.680 8.080 ;
        RECT 0.090 7.875 0.390 7.880 ;
        RECT 0.090 7.240 0.390 7.245 ;
        RECT 0.000 7.040 7.680 7.240 ;
        RECT 0.090 7.035 0.390 7.040 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 0.000 0.320 7.680 0.520 ;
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
        RECT 0.000 8.720 7.680 8.920 ;
        RECT 0.570 8.715 0.870 8.720 ;
        RECT 0.570 6.400 0.870 6.405 ;
        RECT 0.000 6.200 7.680 6.400 ;
        RECT 0.570 6.195 0.870 6.200 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 0.000 1.160 7.680 1.360 ;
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
        RECT 0.000 9.560 7.680 9.760 ;
        RECT 1.050 9.555 1.350 9.560 ;
        RECT 1.050 5.560 1.350 5.565 ;
        RECT 0.000 5.360 7.680 5.560 ;
        RECT 1.050 5.355 1.350 5.360 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 0.000 2.000 7.680 2.200 ;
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
        RECT 6.390 4.000 6.550 5.340 ;
        RECT 0.000 3.560 7.680 4.000 ;
        RECT 0.500 3.260 1.100 3.560 ;
        RECT 1.510 2.220 1.670 3.560 ;
        RECT 2.560 2.220 2.720 3.560 ;
        RECT 6.390 2.220 6.550 3.560 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.120 7.680 11.340 ;
        RECT 0.500 10.820 1.100 11.120 ;
        RECT 1.510 9.780 1.670 11.120 ;
        RECT 2.560 9.780 2.720 11.120 ;
        RECT 6.390 9.780 6.550 11.120 ;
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
        RECT 6.390 0.220 6.550 1.390 ;
        RECT 0.000 0.000 7.680 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.500 7.780 1.100 7.945 ;
        RECT 1.510 7.780 1.670 8.650 ;
        RECT 2.590 7.780 2.750 8.310 ;
        RECT 3.930 7.780 4.230 7.870 ;
        RECT 4.410 7.780 4.710 7.870 ;
        RECT 4.890 7.780 5.190 7.870 ;
        RECT 6.390 7.780 6.550 8.950 ;
        RECT 0.000 7.340 7.680 7.780 ;
        RECT 0.500 7.175 1.100 7.340 ;
        RECT 1.510 6.470 1.670 7.340 ;
        RECT 2.590 6.810 2.750 7.340 ;
        RECT 3.930 7.250 4.230 7.340 ;
        RECT 4.410 7.250 4.710 7.340 ;
        RECT 4.890 7.250 5.190 7.340 ;
        RECT 6.390 6.170 6.550 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 7.680 0.940 ;
        RECT 0.000 1.580 7.680 1.780 ;
        RECT 0.000 2.420 7.680 2.620 ;
        RECT 0.000 6.620 7.680 6.820 ;
        RECT 0.000 5.780 7.680 5.980 ;
        RECT 0.000 4.940 7.680 5.140 ;
        RECT 0.000 8.300 7.680 8.500 ;
        RECT 0.000 9.140 7.680 9.340 ;
        RECT 0.000 9.980 7.680 10.180 ;
      LAYER GatPoly ;
        RECT 6.135 10.960 6.265 11.140 ;
        RECT 6.675 10.960 6.805 11.140 ;
        RECT 6.135 9.650 6.265 9.760 ;
        RECT 6.675 9.650 6.805 9.760 ;
        RECT 5.390 9.350 6.805 9.650 ;
        RECT 6.135 8.970 6.265 9.350 ;
        RECT 6.135 8.280 6.265 8.370 ;
        RECT 5.930 7.980 6.265 8.280 ;
        RECT 5.930 6.840 6.265 7.140 ;
        RECT 6.135 6.750 6.265 6.840 ;
        RECT 6.135 5.770 6.265 6.150 ;
        RECT 5.390 5.470 6.805 5.770 ;
        RECT 6.135 5.360 6.265 5.470 ;
        RECT 6.675 5.360 6.805 5.470 ;
        RECT 6.135 3.980 6.265 4.160 ;
        RECT 6.675 3.980 6.805 4.160 ;
        RECT 6.135 3.400 6.265 3.580 ;
        RECT 6.675 3.400 6.805 3.580 ;
        RECT 6.135 2.090 6.265 2.200 ;
        RECT 6.675 2.090 6.805 2.200 ;
        RECT 5.390 1.790 6.805 2.090 ;
        RECT 6.135 1.410 6.265 1.790 ;
        RECT 6.135 0.720 6.265 0.810 ;
        RECT 5.930 0.420 6.265 0.720 ;
      LAYER Metal1 ;
        RECT 2.050 9.580 2.210 10.040 ;
        RECT 3.100 9.580 3.260 10.040 ;
        RECT 2.050 9.420 5.670 9.580 ;
        RECT 2.050 8.590 5.450 8.750 ;
        RECT 2.050 8.490 2.210 8.590 ;
        RECT 3.130 8.490 3.290 8.590 ;
        RECT 4.210 8.490 4.370 8.590 ;
        RECT 5.290 8.490 5.450 8.590 ;
        RECT 3.670 8.210 3.830 8.310 ;
        RECT 4.750 8.210 4.910 8.310 ;
        RECT 3.670 8.050 6.210 8.210 ;
        RECT 3.670 6.910 6.210 7.070 ;
        RECT 3.670 6.810 3.830 6.910 ;
        RECT 4.750 6.810 4.910 6.910 ;
        RECT 2.050 6.530 2.210 6.630 ;
        RECT 3.130 6.530 3.290 6.630 ;
        RECT 4.210 6.530 4.370 6.630 ;
        RECT 5.290 6.530 5.450 6.630 ;
        RECT 2.050 6.370 5.450 6.530 ;
        RECT 2.050 5.540 5.670 5.700 ;
        RECT 2.050 5.080 2.210 5.540 ;
        RECT 3.100 5.080 3.260 5.540 ;
        RECT 2.050 2.020 2.210 2.480 ;
        RECT 3.100 2.020 3.260 2.480 ;
        RECT 2.050 1.860 5.670 2.020 ;
        RECT 2.050 1.030 5.450 1.190 ;
        RECT 2.050 0.930 2.210 1.030 ;
        RECT 3.130 0.930 3.290 1.030 ;
        RECT 4.210 0.930 4.370 1.030 ;
        RECT 5.290 0.930 5.450 1.030 ;
        RECT 3.670 0.650 3.830 0.750 ;
        RECT 4.750 0.650 4.910 0.750 ;
        RECT 3.670 0.490 6.210 0.650 ;
  END
END dom_or4_k3_x3
END LIBRARY

