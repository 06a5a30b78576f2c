VERSION 5.8 ;
MACRO osh_ce2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END osh_ce2
END LIBRARY
