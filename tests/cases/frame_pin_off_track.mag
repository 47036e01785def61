magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 326 852
<< pwell >>
rect 31 -17 65 17
<< mvnmos >>
rect 94 68 194 218
<< mvpmos >>
rect 94 380 194 680
<< mvndiff >>
rect 38 68 94 218
rect 194 68 250 218
<< mvpdiff >>
rect 38 380 94 680
rect 194 380 250 680
<< mvndiffc >>
rect 46 80 80 114
rect 46 148 80 182
rect 208 80 242 114
rect 208 148 242 182
<< mvpdiffc >>
rect 46 392 80 426
rect 46 468 80 502
rect 46 544 80 578
rect 46 620 80 654
rect 208 392 242 426
rect 208 468 242 502
rect 208 544 242 578
rect 208 620 242 654
<< poly >>
rect 94 42 194 68
rect 94 218 194 380
rect 32 248 94 302
rect 94 680 194 706
<< polycont >>
rect 48 258 82 292
<< locali >>
rect 0 -17 288 17
rect 46 17 80 198
rect 31 234 98 310
rect 208 64 258 670
rect 46 376 80 797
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
flabel locali s 31 250 65 284 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali s 223 316 257 350 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 288 814
string MASKHINTS_HVI -38 -38 326 852
string MASKHINTS_NSDM 0 0 288 290
string MASKHINTS_PSDM 0 290 288 814
string MASKHINTS_HVNTM 0 0 288 290
<< end >>
