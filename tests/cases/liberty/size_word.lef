VERSION 5.8 ;
MACRO osh_ce2
  CLASS CORE ;
  SIZE wide BY 3.78 ;
  SITE CoreSite ;
END osh_ce2
END LIBRARY
