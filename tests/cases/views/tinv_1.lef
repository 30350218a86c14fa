VERSION 5.7 ;
MACRO tinv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SITE CoreSite ;
END tinv_1
END LIBRARY
