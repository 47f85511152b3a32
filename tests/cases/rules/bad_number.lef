VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;
LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.4x2 ;
  WIDTH 0.16 ;
  AREA 0.09 ;
END Metal1
END LIBRARY
