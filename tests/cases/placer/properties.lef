VERSION 5.8 ;
PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

MACRO osh_inv
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN C
  END C
END osh_inv

MACRO osh_nand2
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END osh_nand2

END LIBRARY
