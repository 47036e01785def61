* zh33_tap_1 schematic, well and substrate ties only
.subckt zh33_tap_1 VGND VPWR
.ends
