magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 230 852
<< pwell >>
rect 31 -17 65 17
<< locali >>
rect 0 -17 192 17
rect 0 797 192 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 31 797 65 831
rect 127 797 161 831
<< metal1 >>
rect 0 -48 192 48
rect 0 766 192 862
<< labels >>
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string LEFclass CORE SPACER
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 192 814
string MASKHINTS_HVI -38 -38 230 852
string MASKHINTS_NSDM 0 0 192 290
string MASKHINTS_PSDM 0 290 192 814
string MASKHINTS_HVNTM 0 0 192 290
<< end >>
