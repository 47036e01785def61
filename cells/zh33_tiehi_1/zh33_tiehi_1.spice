* zh33_tiehi_1 schematic
.subckt zh33_tiehi_1 HI VGND VNB VPB VPWR
* MN holds the gate of MP low, MP holds the gate of MN high
XMN n HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP HI n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends
