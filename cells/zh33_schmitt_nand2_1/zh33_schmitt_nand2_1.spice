* zh33_schmitt_nand2_1 schematic
.subckt zh33_schmitt_nand2_1 A B VGND VNB VPB VPWR Y
* pull-down: two series pairs, NF lifts x while Y is high
XNB1 Y B n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNA1 n1 A x VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNA2 x A n2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNB2 n2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XNF VPWR Y x VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
* pull-up: two parallel pairs, PF lowers z while Y is low
XPA1 z A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPB1 z B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPA2 Y A z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPB2 Y B z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPF VGND Y z VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
