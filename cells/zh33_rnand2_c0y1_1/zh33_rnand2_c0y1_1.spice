* zh33_rnand2_c0y1_1 schematic
.subckt zh33_rnand2_c0y1_1 A B CTRL VGND VNB VPB VPWR Y
* pull-down: two series pairs split at x
XNB1 Y B n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNA1 n1 A x VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNA2 x A n2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNB2 n2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
* pass device in two fingers: while CTRL is low it holds x at VPWR, so Y cannot fall
XPP1 x CTRL VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPP2 x CTRL VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
* pull-up
XPA Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPB Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
