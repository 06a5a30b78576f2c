VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN osh_pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3840 3780 ) ;
ROW ROW_0 CoreSite 0 0 N DO 8 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
- XI1 osh_inv + FIXED ( 0 0 ) N ;
- XN1 osh_nand2 + FIXED ( 1920 0 ) FN ;
END COMPONENTS
PINS 3 ;
- A + NET A + DIRECTION INPUT + USE SIGNAL
  + PORT + LAYER Metal2 ( -100 0 ) ( 100 500 ) + FIXED ( 420 0 ) N ;
- B + NET B + DIRECTION INPUT + USE SIGNAL
  + PORT + LAYER Metal2 ( -100 0 ) ( 100 500 ) + FIXED ( 1260 0 ) N ;
- Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
  + PORT + LAYER Metal2 ( -100 0 ) ( 100 500 ) + FIXED ( 2940 3780 ) S ;
END PINS
NETS 4 ;
- A ( PIN A ) ( XI1 A ) ;
- AN ( XI1 Y ) ( XN1 A ) ;
- B ( PIN B ) ( XN1 B ) ;
- Y ( PIN Y ) ( XN1 Y ) ;
END NETS
END DESIGN
