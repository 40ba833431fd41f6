VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_gates ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 12960 3780 ) ;

ROW ROW_0 CoreSite 0 0 N DO 27 BY 1 STEP 480 0 ;

COMPONENTS 11 ;
    - tap_0 olt_tap + PLACED ( 0 0 ) N ;
    - fill_0 olt_fill + PLACED ( 960 0 ) N ;
    - fill_1 olt_fill + PLACED ( 1440 0 ) N ;
    - fill_2 olt_fill + PLACED ( 1920 0 ) N ;
    - gate_near olt_tg3of5_1 + PLACED ( 2400 0 ) N ;
    - fill_3 olt_fill + PLACED ( 6240 0 ) N ;
    - fill_4 olt_fill + PLACED ( 6720 0 ) N ;
    - fill_5 olt_fill + PLACED ( 7200 0 ) N ;
    - fill_6 olt_fill + PLACED ( 7680 0 ) N ;
    - fill_7 olt_fill + PLACED ( 8160 0 ) N ;
    - gate_far olt_tg3of5_1 + PLACED ( 8640 0 ) N ;
END COMPONENTS

END DESIGN
