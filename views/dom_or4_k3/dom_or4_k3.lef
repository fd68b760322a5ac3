# dom_or4_k3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_or4_k3
  CLASS BLOCK ;
  FOREIGN dom_or4_k3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.780 ;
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
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.535 1.530 1.825 ;
    END
  END CK
  PIN Y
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
        RECT 0.000 0.320 7.680 0.520 ;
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
        RECT 0.000 1.160 7.680 1.360 ;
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
        RECT 0.000 2.000 7.680 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 3.780 ;
        RECT 0.500 3.260 1.100 3.560 ;
        RECT 1.510 2.220 1.670 3.560 ;
        RECT 2.560 2.220 2.720 3.560 ;
        RECT 6.390 2.220 6.550 3.560 ;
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
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 7.680 0.940 ;
        RECT 0.000 1.580 7.680 1.780 ;
        RECT 0.000 2.420 7.680 2.620 ;
      LAYER GatPoly ;
        RECT 6.135 3.400 6.265 3.580 ;
        RECT 6.675 3.400 6.805 3.580 ;
        RECT 6.135 2.090 6.265 2.200 ;
        RECT 6.675 2.090 6.805 2.200 ;
        RECT 5.390 1.790 6.805 2.090 ;
        RECT 6.135 1.410 6.265 1.790 ;
        RECT 6.135 0.720 6.265 0.810 ;
        RECT 5.930 0.420 6.265 0.720 ;
      LAYER Metal1 ;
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
END dom_or4_k3
END LIBRARY

