VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO acc_origin
  CLASS CORE ;
  ORIGIN 0.48 0 ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.18 1.575 0.72 1.785 ;
    END
  END P
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.18 2.415 0.22 2.625 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.48 3.56 1.44 4.00 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.48 -0.22 1.44 0.22 ;
    END
  END VSS
END acc_origin
END LIBRARY
