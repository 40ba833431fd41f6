VERSION 5.8 ;
DESIGN unknown_master ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 3780 ) ;

COMPONENTS 2 ;
    - tap_0 olt_tap + PLACED ( 0 0 ) N ;
    - gate olt_nosuchcell + PLACED ( 960 0 ) N ;
END COMPONENTS

END DESIGN
