VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1920 4070 ) ;
COMPONENTS 3 ;
    - tap zh33_tap_1 + FIXED ( 0 0 ) N ;
    - fill_0 zh33_fill_1 + PLACED ( 960 0 ) N ;
    - fill_1 zh33_fill_1 + PLACED ( 1440 0 ) N ;
END COMPONENTS
PINS 2 ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met1 ( -960 -240 ) ( 960 240 )
        + FIXED ( 960 0 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met1 ( -960 -240 ) ( 960 240 )
        + FIXED ( 960 4070 ) N ;
END PINS
SPECIALNETS 2 ;
    - VGND ( PIN VGND ) ( * VGND ) + USE GROUND ;
    - VPWR ( PIN VPWR ) ( * VPWR ) + USE POWER ;
END SPECIALNETS
END DESIGN
