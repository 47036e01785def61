* zh33_rnand2_c1y0_1 schematic
.subckt zh33_rnand2_c1y0_1 A B CTRL VGND VNB VPB VPWR Y
* pull-up: two parallel pairs split at z
XPA2 z A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPB1 Y B z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPA1 Y A z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPB2 z B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
* pass device in two fingers: while CTRL is high it holds z at VGND, so Y cannot rise
XNP1 z CTRL VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNP2 z CTRL VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
* pull-down
XNA Y A n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNB n1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends
