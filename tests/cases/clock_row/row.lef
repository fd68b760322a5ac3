VERSION 5.7 ;
MACRO chain_doe4_k3_s16
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 3.780 ;
  PIN IN
    DIRECTION INPUT ;
  END IN
END chain_doe4_k3_s16
END LIBRARY
