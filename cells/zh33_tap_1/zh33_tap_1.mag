magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 518 852
<< pwell >>
rect 31 -17 65 17
<< mvpsubdiff >>
rect 199 209 281 264
<< mvnsubdiff >>
rect 192 620 288 688
<< mvpsubdiffcont >>
rect 223 219 257 253
<< mvnsubdiffcont >>
rect 223 637 257 671
<< locali >>
rect 0 -17 480 17
rect 223 17 257 269
rect 223 621 257 797
rect 0 797 480 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
<< metal1 >>
rect 0 -48 480 48
rect 0 766 480 862
<< labels >>
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string LEFclass CORE WELLTAP
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 480 814
string MASKHINTS_HVI -38 -38 518 852
string MASKHINTS_NSDM 0 0 480 140 0 400 480 738
string MASKHINTS_PSDM 0 140 480 400 0 738 480 814
string MASKHINTS_HVNTM 0 0 480 172 0 172 162 290 318 172 480 290
<< end >>
