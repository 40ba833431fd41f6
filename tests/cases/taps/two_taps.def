VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_taps ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 12960 3780 ) ;

ROW ROW_0 CoreSite 0 0 N DO 27 BY 1 STEP 480 0 ;

COMPONENTS 16 ;
    - tap_left olt_tap + PLACED ( 0 0 ) N ;
    - fill_0 olt_fill + PLACED ( 960 0 ) N ;
    - fill_1 olt_fill + PLACED ( 1440 0 ) N ;
    - fill_2 olt_fill + PLACED ( 1920 0 ) N ;
    - fill_3 olt_fill + PLACED ( 2400 0 ) N ;
    - fill_4 olt_fill + PLACED ( 2880 0 ) N ;
    - fill_5 olt_fill + PLACED ( 3360 0 ) N ;
    - fill_6 olt_fill + PLACED ( 3840 0 ) N ;
    - fill_7 olt_fill + PLACED ( 4320 0 ) N ;
    - gate olt_tg3of5_1 + PLACED ( 4800 0 ) N ;
    - fill_8 olt_fill + PLACED ( 8640 0 ) N ;
    - fill_9 olt_fill + PLACED ( 9120 0 ) N ;
    - fill_10 olt_fill + PLACED ( 9600 0 ) N ;
    - fill_11 olt_fill + PLACED ( 10080 0 ) N ;
    - fill_12 olt_fill + PLACED ( 10560 0 ) N ;
    - tap_right olt_tap + PLACED ( 11040 0 ) N ;
END COMPONENTS

END DESIGN
