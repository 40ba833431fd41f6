VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_active ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 4800 3780 ) ;

ROW ROW_0 CoreSite 0 0 N DO 10 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
    - tap_0 olt_tap + PLACED ( 0 0 ) N ;
    - fill_0 olt_fill + PLACED ( 960 0 ) N ;
END COMPONENTS

END DESIGN
