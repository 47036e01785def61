* zh33_fill_2 schematic, wells, implants and rails only
.subckt zh33_fill_2 VGND VNB VPB VPWR
.ends
