VERSION 5.7 ;

SITE CoreSite
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_inv_1
  SIZE 1.44 BY 3.78 ;
  PIN VSS
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
END sg13g2_inv_1
