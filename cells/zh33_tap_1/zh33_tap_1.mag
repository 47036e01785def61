magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 326 852
<< pwell >>
rect 31 -17 65 17
<< mvpsubdiff >>
rect 103 209 185 264
<< mvnsubdiff >>
rect 96 620 192 688
<< mvpsubdiffcont >>
rect 127 219 161 253
<< mvnsubdiffcont >>
rect 127 637 161 671
<< locali >>
rect 0 -17 288 17
rect 127 17 161 269
rect 127 621 161 797
rect 0 797 288 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
<< metal1 >>
rect 0 -48 288 48
rect 0 766 288 862
<< labels >>
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string LEFclass CORE WELLTAP
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 288 814
string MASKHINTS_HVI -38 -38 326 852
string MASKHINTS_NSDM 0 0 288 140 0 400 288 738
string MASKHINTS_PSDM 0 140 288 400 0 738 288 814
string MASKHINTS_HVNTM 0 0 288 140
<< end >>
