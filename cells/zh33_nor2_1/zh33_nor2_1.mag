magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 518 852
<< pwell >>
rect 31 -17 65 17
<< mvnmos >>
rect 94 47 194 222
rect 250 47 350 222
<< mvpmos >>
rect 94 380 194 750
rect 259 380 359 570
<< mvndiff >>
rect 41 47 94 222
rect 194 47 250 222
rect 350 47 403 222
<< mvpdiff >>
rect 41 380 94 750
rect 194 380 259 570
rect 194 570 244 750
rect 359 380 412 570
<< mvndiffc >>
rect 49 83 83 117
rect 49 151 83 185
rect 205 180 239 214
rect 361 83 395 117
rect 361 151 395 185
<< mvpdiffc >>
rect 49 420 83 454
rect 49 488 83 522
rect 49 556 83 590
rect 49 624 83 658
rect 49 692 83 726
rect 370 392 404 426
rect 370 460 404 494
<< poly >>
rect 94 21 194 47
rect 94 222 194 380
rect 94 750 194 776
rect 250 21 350 47
rect 250 222 350 248
rect 290 248 320 354
rect 259 354 359 380
rect 259 570 359 667
<< polycont >>
rect 127 260 161 294
rect 305 617 339 651
<< locali >>
rect 0 -17 480 17
rect 0 797 480 831
rect 49 17 83 201
rect 361 17 395 201
rect 205 164 239 350
rect 205 316 404 350
rect 370 316 404 510
rect 49 404 83 797
rect 127 242 161 310
rect 305 601 353 667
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
flabel locali s 319 612 353 646 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali s 223 316 257 350 0 FreeSans 200 0 0 0 Y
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
