* zh33_nor2_1 schematic
.subckt zh33_nor2_1 A B VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.875 l=0.5
XNB Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.875 l=0.5
XPA p A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.85 l=0.5
XPB Y B p VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5
.ends
