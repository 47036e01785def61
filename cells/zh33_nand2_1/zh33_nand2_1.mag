magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 518 852
<< pwell >>
rect 31 -17 65 17
<< mvnmos >>
rect 94 68 194 218
rect 256 68 356 218
<< mvpmos >>
rect 94 380 194 680
rect 256 380 356 680
<< mvndiff >>
rect 38 68 94 218
rect 194 68 256 218
rect 356 68 412 218
<< mvpdiff >>
rect 38 380 94 680
rect 194 380 256 680
rect 356 380 412 680
<< mvndiffc >>
rect 46 80 80 114
rect 46 148 80 182
rect 370 80 404 114
rect 370 148 404 182
<< mvpdiffc >>
rect 46 468 80 502
rect 46 544 80 578
rect 46 620 80 654
rect 208 392 242 426
rect 208 468 242 502
rect 208 544 242 578
rect 208 620 242 654
rect 370 468 404 502
rect 370 544 404 578
rect 370 620 404 654
<< poly >>
rect 94 42 194 68
rect 94 218 194 380
rect 94 680 194 706
rect 256 42 356 68
rect 256 218 356 380
rect 256 680 356 706
<< polycont >>
rect 127 256 161 290
rect 305 256 339 290
<< locali >>
rect 0 -17 480 17
rect 0 797 480 831
rect 370 17 404 198
rect 31 64 80 374
rect 31 340 242 374
rect 208 340 242 670
rect 46 452 80 797
rect 370 452 404 797
rect 127 240 161 306
rect 305 240 353 306
<< viali >>
rect 31 -17 65 17
rect 31 797 65 831
rect 127 -17 161 17
rect 127 797 161 831
rect 223 -17 257 17
rect 223 797 257 831
rect 319 -17 353 17
rect 319 797 353 831
rect 415 -17 449 17
rect 415 797 449 831
<< metal1 >>
rect 0 -48 480 48
rect 0 766 480 862
<< labels >>
flabel locali s 127 242 161 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 319 242 353 276 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali s 31 316 65 350 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 480 814
string MASKHINTS_HVI -38 -38 518 852
string MASKHINTS_NSDM 0 0 480 290
string MASKHINTS_PSDM 0 290 480 814
string MASKHINTS_HVNTM 0 0 480 290
<< end >>
