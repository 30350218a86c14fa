VERSION 5.7 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  WIDTH 0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.18 0.18
  WIDTH 0.30 0.18 0.22 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  WIDTH 0.20 ;
END Metal2

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via1_XX

VIA Via1_DC1B DEFAULT
  LAYER Metal1 ;
    RECT -0.105 -0.145 0.105 0.555 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Via1 ;
    RECT -0.095 0.315 0.095 0.505 ;
  LAYER Metal2 ;
    RECT -0.1 -0.155 0.1 0.565 ;
END Via1_DC1B

VIA Via1_plain
  LAYER Metal1 ;
    RECT -0.145 -0.145 0.145 0.145 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.19 -0.19 0.19 0.19 ;
END Via1_plain
