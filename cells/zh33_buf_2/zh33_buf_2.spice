* zh33_buf_2 schematic
.subckt zh33_buf_2 A VGND VNB VPB VPWR X
XN1 n A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5
XP1 n A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* output stage in two fingers
XN2 X n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3 X n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XP2 X n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XP3 X n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
