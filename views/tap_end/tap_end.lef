# tap_end abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tap_end
  CLASS BLOCK ;
  FOREIGN tap_end ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 3.840 3.040 ;
    END
  END D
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
        RECT 0.000 0.320 3.840 0.520 ;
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
        RECT 0.000 1.160 3.840 1.360 ;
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
        RECT 0.000 2.000 3.840 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 3.780 ;
        RECT 0.500 3.260 3.340 3.560 ;
      LAYER Metal2 ;
        RECT 1.610 3.415 3.435 3.780 ;
        RECT 2.805 2.370 3.435 3.415 ;
      LAYER Metal3 ;
        RECT 2.760 2.415 3.480 2.625 ;
      LAYER Metal4 ;
        RECT 2.805 0.000 3.435 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.220 3.340 0.385 ;
        RECT 0.000 0.000 3.840 0.220 ;
      LAYER Metal2 ;
        RECT 1.845 0.365 2.475 0.990 ;
        RECT 1.610 0.000 3.080 0.365 ;
      LAYER Metal3 ;
        RECT 1.800 0.735 2.520 0.945 ;
      LAYER Metal4 ;
        RECT 1.845 0.000 2.475 3.780 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 3.840 0.940 ;
        RECT 0.000 1.580 3.840 1.780 ;
        RECT 0.000 2.420 3.840 2.620 ;
  END
END tap_end
END LIBRARY

