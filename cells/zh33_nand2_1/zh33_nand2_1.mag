magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 518 852
<< pwell >>
rect 31 -17 65 17
<< mvnmos >>
rect 94 102 194 222
rect 259 47 359 222
<< mvpmos >>
rect 94 380 194 680
rect 250 380 350 680
<< mvndiff >>
rect 41 102 94 222
rect 194 102 259 222
rect 209 47 259 102
rect 359 47 412 222
<< mvpdiff >>
rect 41 380 94 680
rect 194 380 250 680
rect 350 380 403 680
<< mvndiffc >>
rect 49 145 83 179
rect 370 83 404 117
rect 370 151 404 185
<< mvpdiffc >>
rect 49 420 83 454
rect 49 488 83 522
rect 49 556 83 590
rect 49 624 83 658
rect 205 400 239 434
rect 205 468 239 502
rect 361 400 395 434
rect 361 468 395 502
rect 361 536 395 570
rect 361 604 395 638
<< poly >>
rect 94 76 194 102
rect 94 222 194 248
rect 127 248 194 310
rect 150 310 180 354
rect 94 354 194 380
rect 94 680 194 706
rect 259 21 359 47
rect 259 222 359 248
rect 250 248 359 354
rect 250 354 350 380
rect 250 680 350 706
<< polycont >>
rect 143 260 177 294
rect 305 260 339 294
<< locali >>
rect 0 -17 480 17
rect 0 797 480 831
rect 49 129 83 362
rect 49 328 239 362
rect 205 328 239 518
rect 205 390 257 424
rect 370 17 404 201
rect 49 404 83 797
rect 361 384 395 797
rect 127 242 193 294
rect 305 242 353 310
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
flabel locali s 223 390 257 424 0 FreeSans 200 0 0 0 Y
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
