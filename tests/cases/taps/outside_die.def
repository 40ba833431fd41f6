VERSION 5.8 ;
DESIGN outside_die ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 3780 ) ;

COMPONENTS 2 ;
    - tap_0 olt_tap + PLACED ( 0 0 ) N ;
    - gate olt_tg3of5_1 + PLACED ( 9840 0 ) N ;
END COMPONENTS

END DESIGN
