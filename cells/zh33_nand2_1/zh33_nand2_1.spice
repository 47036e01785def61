* zh33_nand2_1 schematic
.subckt zh33_nand2_1 A B VGND VNB VPB VPWR Y
XNA Y A n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XNB n B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.875 l=0.5
XPA Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XPB Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
