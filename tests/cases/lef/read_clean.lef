# A site and a block that OpenROAD reads without a word
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE case_site
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 3.78 ;
END case_site

MACRO case_clean
  CLASS BLOCK ;
  FOREIGN case_clean ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X ;
  SITE case_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.000 0.340 3.780 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.960 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
  END
END case_clean

END LIBRARY
