VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN kit_fill ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 4800 3780 ) ;

ROW ROW_0 CoreSite 0 0 N DO 10 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
    - inv sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - fill sg13g2_fill_1 + PLACED ( 1440 0 ) N ;
END COMPONENTS

END DESIGN
