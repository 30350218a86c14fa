VERSION 5.7 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42um ;
  OFFSET 0.0 ;
  WIDTH 0.16 ;
  SPACING 0.18 ;
END Metal1
