VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_tap ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 4800 3780 ) ;

ROW ROW_0 CoreSite 0 0 N DO 10 BY 1 STEP 480 0 ;

COMPONENTS 1 ;
    - gate olt_tg3of5_1 + PLACED ( 0 0 ) N ;
END COMPONENTS

END DESIGN
