VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN other_well_only ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 14400 11340 ) ;

ROW ROW_0 CoreSite 0 0 N DO 30 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 30 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 30 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
    - gate olt_tg3of5_1 + PLACED ( 9600 0 ) N ;
    - tap_2 olt_tap + PLACED ( 11040 7560 ) N ;
END COMPONENTS

END DESIGN
