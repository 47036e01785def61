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
rect 94 450 194 650
<< mvndiff >>
rect 38 68 94 218
rect 194 68 250 218
<< mvpdiff >>
rect 38 450 94 650
rect 194 450 250 650
<< mvndiffc >>
rect 46 80 80 114
rect 46 148 80 182
rect 208 80 242 114
rect 208 148 242 182
<< mvpdiffc >>
rect 46 462 80 496
rect 46 533 80 567
rect 46 604 80 638
rect 208 462 242 496
rect 208 533 242 567
rect 208 604 242 638
<< poly >>
rect 94 42 194 68
rect 94 218 194 306
rect 94 348 194 450
rect 94 650 194 676
<< polycont >>
rect 150 256 184 290
rect 104 364 138 398
<< locali >>
rect 0 -17 288 17
rect 208 17 242 198
rect 31 64 80 356
rect 31 356 154 406
rect 134 248 208 298
rect 208 248 258 654
rect 46 446 80 797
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
flabel locali s 31 242 65 276 0 FreeSans 200 0 0 0 LO
port 1 nsew signal output
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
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
