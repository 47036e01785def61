VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1920 4070 ) ;
COMPONENTS 3 ;
    - tap zh33_tap_1 + FIXED ( 0 0 ) N ;
    - fill_0 zh33_fill_1 + PLACED ( 960 0 ) N ;
    - fill_1 zh33_fill_1 + PLA
CED ( 1440 0 N ;
END COMPO
