VERSION 5.8 ;
LAYER Metal2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.2 ;
END Metal2
LAYER Metal3
  TYPE ROUTING ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.1 ;
END Metal3
VIA Via2_XX DEFAULT
  LAYER Metal3 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via2_XX
END LIBRARY
