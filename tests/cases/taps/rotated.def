VERSION 5.8 ;
DESIGN rotated ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 9600 ) ;

COMPONENTS 2 ;
    - tap_0 olt_tap + PLACED ( 0 0 ) N ;
    - gate olt_tg3of5_1
      + PLACED ( 960 0 ) E ;
END COMPONENTS

END DESIGN
