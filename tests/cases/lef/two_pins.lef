VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO t
  CLASS CORE ;
  FOREIGN t ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 0.260 1.800 ;
        RECT 0.100 1.800 0.500 2.000 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1710 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 0.500 0.860 3.600 ;
    END
  END X
  OBS
      LAYER Metal1 ;
        RECT 0.380 0.300 0.540 1.500 ;
        RECT 0.380 2.300 0.540 3.200 ;
      LAYER Via1 ;
        RECT 0.365 1.300 0.555 1.490 ;
        RECT 0.365 2.400 0.555 2.590 ;
      LAYER Metal2 ;
        RECT 0.360 0.300 0.560 3.300 ;
  END
END t
END LIBRARY
