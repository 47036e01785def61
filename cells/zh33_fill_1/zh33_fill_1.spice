* zh33_fill_1 schematic, wells, implants and rails only
.subckt zh33_fill_1 VGND VNB VPB VPWR
.ends
