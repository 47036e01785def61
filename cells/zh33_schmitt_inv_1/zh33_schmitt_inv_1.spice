* zh33_schmitt_inv_1 schematic
.subckt zh33_schmitt_inv_1 A VGND VNB VPB VPWR Y
* pull-down stack, N3 lifts x while Y is high
XN1 x A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2 Y A x VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3 VPWR Y x VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
* pull-up stack, P3 lowers z while Y is low
XP1 z A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XP2 Y A z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XP3 VGND Y z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
