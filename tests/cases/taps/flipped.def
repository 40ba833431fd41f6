VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN flipped ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 9600 7560 ) ;

ROW ROW_0 CoreSite 0 0 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 20 BY 1 STEP 480 0 ;

COMPONENTS 10 ;
    - tap_0 olt_tap + PLACED ( 0 0 ) N ;
    - fill_0 olt_fill + PLACED ( 960 0 ) N ;
    - fill_1 olt_fill + PLACED ( 1440 0 ) N ;
    - fill_2 olt_fill + PLACED ( 1920 0 ) N ;
    - fill_3 olt_fill + PLACED ( 2400 0 ) N ;
    - fill_4 olt_fill + PLACED ( 2880 0 ) N ;
    - fill_5 olt_fill + PLACED ( 3360 0 ) N ;
    - fill_6 olt_fill + PLACED ( 3840 0 ) N ;
    - fill_7 olt_fill + PLACED ( 4320 0 ) N ;
    - gate olt_tg3of5_1 + PLACED ( 4800 3780 ) FS ;
END COMPONENTS

END DESIGN
