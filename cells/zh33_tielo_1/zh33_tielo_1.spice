* zh33_tielo_1 schematic
.subckt zh33_tielo_1 LO VGND VNB VPB VPWR
* MP holds the gate of MN high, MN holds the gate of MP low
XMN LO m VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP m LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends
