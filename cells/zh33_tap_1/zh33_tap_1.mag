magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 230 852
<< pwell >>
rect 31 -17 65 17
<< mvpsubdiff >>
rect 60 177 132 259
<< mvnsubdiff >>
rect 48 620 144 688
<< mvpsubdiffcont >>
rect 79 201 113 235
<< mvnsubdiffcont >>
rect 79 637 113 671
<< locali >>
rect 0 -17 192 17
rect 79 17 113 251
rect 79 621 113 797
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
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string LEFclass CORE WELLTAP
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 192 814
string MASKHINTS_HVI -38 -38 230 852
string MASKHINTS_NSDM 0 0 192 140 0 400 192 738
string MASKHINTS_PSDM 0 140 192 400 0 738 192 814
string MASKHINTS_HVNTM 0 0 192 140
<< end >>
