VERSION 5.7 ;
MACRO tinv_1
  CLASS CORE ;
  SITE CoreSite ;
END tinv_1
END LIBRARY
