VERSION 5.7 ;

SITE IOSite
  CLASS PAD ;
  SIZE 1 BY 180 ;
END IOSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1
