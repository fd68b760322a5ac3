VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO case_poly
  CLASS BLOCK ;
  FOREIGN case_poly ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.535 1.460 0.830 1.820 ;
      LAYER Metal2 ;
        RECT 0.575 1.500 0.785 3.090 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.120000 ;
    PORT
      LAYER Metal2 ;
        RECT 1.055 0.105 1.265 1.800 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 3.780 ;
    END
  END VDD
  OBS
      LAYER GatPoly ;
        RECT 1.400 0.260 1.530 3.500 ;
      LAYER Metal1 ;
        RECT 1.385 0.460 1.545 3.300 ;
  END
END case_poly
END LIBRARY

