VERSION 5.7 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  OFFSET 0.0 ;
  WIDTH 0.16 ;
  SPACING 0.18 ;
END Metal1
