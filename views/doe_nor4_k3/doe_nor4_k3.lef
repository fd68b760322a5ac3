# doe_nor4_k3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO doe_nor4_k3
  CLASS BLOCK ;
  FOREIGN doe_nor4_k3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN A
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
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.930 1.370 4.230 1.670 ;
      LAYER Metal2 ;
        RECT 3.980 0.105 4.180 1.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.410 1.370 4.710 1.670 ;
      LAYER Metal2 ;
        RECT 4.460 0.105 4.660 1.665 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.890 1.370 5.190 1.670 ;
      LAYER Metal2 ;
        RECT 4.940 0.105 5.140 1.665 ;
    END
  END D
  PIN CK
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
  END CK
  PIN Y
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
  END Y
  PIN CK1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.570 0.340 3.780 ;
        RECT 0.135 0.270 0.345 0.570 ;
        RECT 0.140 0.000 0.340 0.270 ;
      LAYER Metal3 ;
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
        RECT 0.620 1.410 0.820 3.780 ;
        RECT 0.615 1.110 0.825 1.410 ;
        RECT 0.620 0.000 0.820 1.110 ;
      LAYER Metal3 ;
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
        RECT 1.100 2.250 1.300 3.780 ;
        RECT 1.095 1.950 1.305 2.250 ;
        RECT 1.100 0.000 1.300 1.950 ;
      LAYER Metal3 ;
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
        RECT 0.000 3.560 12.480 3.780 ;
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
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 12.480 0.940 ;
        RECT 0.000 1.580 12.480 1.780 ;
        RECT 0.000 2.420 12.480 2.620 ;
      LAYER GatPoly ;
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
        RECT 7.495 2.705 8.665 2.905 ;
        RECT 5.360 0.425 5.560 2.085 ;
        RECT 10.910 1.100 11.110 1.545 ;
        RECT 7.865 0.900 11.110 1.100 ;
  END
END doe_nor4_k3
END LIBRARY

