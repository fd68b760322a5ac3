# A tech LEF with no routing layer
VERSION 5.7 ;

LAYER GatPoly
  TYPE MASTERSLICE ;
END GatPoly

LAYER Cont
  TYPE CUT ;
END Cont

END LIBRARY
