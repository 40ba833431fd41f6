VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN kit_inv ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 4800 3780 ) ;

ROW ROW_0 CoreSite 0 0 N DO 10 BY 1 STEP 480 0 ;

COMPONENTS 1 ;
    - inv sg13g2_inv_1 + PLACED ( 0 0 ) N ;
END COMPONENTS

END DESIGN
