# inv_1 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO inv_1
  CLASS BLOCK ;
  FOREIGN inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN A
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
  END A
  PIN Y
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
        RECT 0.000 0.320 2.880 0.520 ;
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
        RECT 0.000 1.160 2.880 1.360 ;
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
        RECT 0.000 2.000 2.880 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 3.780 ;
        RECT 0.500 3.260 1.100 3.560 ;
        RECT 1.585 2.220 1.745 3.560 ;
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
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 2.880 0.940 ;
        RECT 0.000 1.580 2.880 1.780 ;
        RECT 0.000 2.420 2.880 2.620 ;
  END
END inv_1
END LIBRARY

