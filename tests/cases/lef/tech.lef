# A tech LEF of three routing layers, with a masterslice and two cut layers among them
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER GatPoly
  TYPE MASTERSLICE ;
END GatPoly

LAYER Cont
  TYPE CUT ;
END Cont

LAYER Metal1
  TYPE	ROUTING ;
  DIRECTION HORIZONTAL ;
END Metal1

LAYER Via1
  TYPE CUT ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
END Metal2

LAYER Via2
  TYPE CUT ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
END Metal3

END LIBRARY
