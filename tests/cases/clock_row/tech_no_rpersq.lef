VERSION 5.8 ;
LAYER Metal3
  TYPE ROUTING ;
  WIDTH 0.20 ;
END Metal3
END LIBRARY
