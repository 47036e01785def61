VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_hvntm ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19200 12210 ) ;
VIAS 1 ;
    - rail_via
      + RECT met1 ( -160 -130 ) ( 160 130 )
      + RECT via ( -75 -75 ) ( 75 75 )
      + RECT met2 ( -160 -130 ) ( 160 130 ) ;
END VIAS
COMPONENTS 24 ;
    - fill_1_1 zh33_fill_1 + FIXED ( 0 0 ) FS ;
    - fill_2_1 zh33_fill_2 + FIXED ( 480 0 ) FS ;
    - tap_1 zh33_tap_1 + FIXED ( 1440 0 ) FS ;
    - nand2_1 zh33_nand2_1 + FIXED ( 3840 0 ) FS ;
    - inv_1 zh33_inv_1 + FIXED ( 6240 0 ) FS ;
    - schmitt_inv_1 zh33_schmitt_inv_1 + FIXED ( 7680 0 ) FS ;
    - tap_2 zh33_tap_1 + FIXED ( 11520 0 ) S ;
    - rnand2_c1y0_1 zh33_rnand2_c1y0_1 + FIXED ( 13920 0 ) FS ;
    - fill_2_2 zh33_fill_2 + FIXED ( 18240 0 ) FS ;
    - fill_2_3 zh33_fill_2 + FIXED ( 0 4070 ) N ;
    - fill_1_2 zh33_fill_1 + FIXED ( 960 4070 ) N ;
    - fill_1_3 zh33_fill_1 + FIXED ( 1440 4070 ) N ;
    - nand2_2 zh33_nand2_1 + FIXED ( 1920 4070 ) N ;
    - nor2_1 zh33_nor2_1 + FIXED ( 4320 4070 ) N ;
    - buf_2_1 zh33_buf_2 + FIXED ( 6720 4070 ) FN ;
    - tiehi_1 zh33_tiehi_1 + FIXED ( 10080 4070 ) N ;
    - tielo_1 zh33_tielo_1 + FIXED ( 11520 4070 ) FN ;
    - schmitt_inv_2 zh33_schmitt_inv_1 + FIXED ( 12960 4070 ) N ;
    - tap_3 zh33_tap_1 + FIXED ( 16800 4070 ) FN ;
    - tap_4 zh33_tap_1 + FIXED ( 0 8140 ) FS ;
    - tap_5 zh33_tap_1 + FIXED ( 2400 8140 ) S ;
    - schmitt_nand2_1 zh33_schmitt_nand2_1 + FIXED ( 4800 8140 ) FS ;
    - rnand2_c0y1_1 zh33_rnand2_c0y1_1 + FIXED ( 10560 8140 ) S ;
    - rnand2_c1y0_2 zh33_rnand2_c1y0_1 + FIXED ( 14880 8140 ) FS ;
END COMPONENTS
PINS 2 ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -240 -240 ) ( 240 240 )
        + FIXED ( 18960 6105 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met2 ( -240 -240 ) ( 240 240 )
        + FIXED ( 240 6105 ) N ;
END PINS
SPECIALNETS 2 ;
    - VGND ( PIN VGND ) ( * VGND ) + USE GROUND
      + ROUTED met2 480 ( 18960 4070 ) ( * 12210 )
      NEW met2 0 ( 18960 4070 ) rail_via
      NEW met2 0 ( 18960 12210 ) rail_via ;
    - VPWR ( PIN VPWR ) ( * VPWR ) + USE POWER
      + ROUTED met2 480 ( 240 0 ) ( * 8140 )
      NEW met2 0 ( 240 0 ) rail_via
      NEW met2 0 ( 240 8140 ) rail_via ;
END SPECIALNETS
END DESIGN
