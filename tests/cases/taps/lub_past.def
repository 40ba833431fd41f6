VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN lub_past ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 24000 7560 ) ;

ROW ROW_0 CoreSite 0 0 N DO 50 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 50 BY 1 STEP 480 0 ;

COMPONENTS 33 ;
    - tap_1 olt_tap + PLACED ( 0 3780 ) FS ;
    - fill_0 olt_fill + PLACED ( 960 0 ) N ;
    - fill_1 olt_fill + PLACED ( 1440 0 ) N ;
    - fill_2 olt_fill + PLACED ( 1920 0 ) N ;
    - fill_3 olt_fill + PLACED ( 2400 0 ) N ;
    - fill_4 olt_fill + PLACED ( 2880 0 ) N ;
    - fill_5 olt_fill + PLACED ( 3360 0 ) N ;
    - fill_6 olt_fill + PLACED ( 3840 0 ) N ;
    - fill_7 olt_fill + PLACED ( 4320 0 ) N ;
    - fill_8 olt_fill + PLACED ( 4800 0 ) N ;
    - fill_9 olt_fill + PLACED ( 5280 0 ) N ;
    - fill_10 olt_fill + PLACED ( 5760 0 ) N ;
    - fill_11 olt_fill + PLACED ( 6240 0 ) N ;
    - fill_12 olt_fill + PLACED ( 6720 0 ) N ;
    - fill_13 olt_fill + PLACED ( 7200 0 ) N ;
    - fill_14 olt_fill + PLACED ( 7680 0 ) N ;
    - fill_15 olt_fill + PLACED ( 8160 0 ) N ;
    - fill_16 olt_fill + PLACED ( 8640 0 ) N ;
    - fill_17 olt_fill + PLACED ( 9120 0 ) N ;
    - fill_18 olt_fill + PLACED ( 9600 0 ) N ;
    - fill_19 olt_fill + PLACED ( 10080 0 ) N ;
    - fill_20 olt_fill + PLACED ( 10560 0 ) N ;
    - fill_21 olt_fill + PLACED ( 11040 0 ) N ;
    - fill_22 olt_fill + PLACED ( 11520 0 ) N ;
    - fill_23 olt_fill + PLACED ( 12000 0 ) N ;
    - fill_24 olt_fill + PLACED ( 12480 0 ) N ;
    - fill_25 olt_fill + PLACED ( 12960 0 ) N ;
    - fill_26 olt_fill + PLACED ( 13440 0 ) N ;
    - fill_27 olt_fill + PLACED ( 13920 0 ) N ;
    - fill_28 olt_fill + PLACED ( 14400 0 ) N ;
    - fill_29 olt_fill + PLACED ( 14880 0 ) N ;
    - fill_30 olt_fill + PLACED ( 15360 0 ) N ;
    - gate olt_tg3of5_1 + PLACED ( 16131 0 ) N ;
END COMPONENTS

END DESIGN
