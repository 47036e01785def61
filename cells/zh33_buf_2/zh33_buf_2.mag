magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 710 852
<< pwell >>
rect 31 -17 65 17
<< mvnmos >>
rect 91 78 191 218
rect 256 68 356 218
rect 418 68 518 218
<< mvpmos >>
rect 91 380 191 660
rect 256 380 356 680
rect 418 380 518 680
<< mvndiff >>
rect 38 78 91 218
rect 191 78 256 218
rect 206 68 256 78
rect 356 68 418 218
rect 518 68 574 218
<< mvpdiff >>
rect 38 380 91 660
rect 191 380 256 660
rect 206 660 256 680
rect 356 380 418 680
rect 518 380 574 680
<< mvndiffc >>
rect 46 90 80 124
rect 46 158 80 192
rect 211 107 245 141
rect 211 175 245 209
rect 370 80 404 114
rect 370 148 404 182
rect 532 80 566 114
rect 532 148 566 182
<< mvpdiffc >>
rect 46 392 80 426
rect 46 468 80 502
rect 211 468 245 502
rect 211 544 245 578
rect 370 392 404 426
rect 370 468 404 502
rect 370 544 404 578
rect 370 620 404 654
rect 532 392 566 426
rect 532 468 566 502
rect 532 544 566 578
rect 532 620 566 654
<< poly >>
rect 91 52 191 78
rect 91 218 191 380
rect 91 660 191 686
rect 256 42 356 68
rect 256 218 356 246
rect 256 246 518 300
rect 256 300 356 380
rect 256 680 356 706
rect 418 42 518 68
rect 418 218 518 246
rect 418 300 518 380
rect 418 680 518 706
<< polycont >>
rect 127 256 161 290
rect 289 256 323 290
<< locali >>
rect 0 -17 672 17
rect 0 797 672 831
rect 211 17 245 225
rect 532 17 566 198
rect 46 74 80 518
rect 46 340 323 374
rect 289 240 323 374
rect 127 240 161 306
rect 370 64 404 670
rect 370 390 449 424
rect 211 452 245 797
rect 532 376 566 797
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
rect 511 -17 545 17
rect 511 797 545 831
rect 607 -17 641 17
rect 607 797 641 831
<< metal1 >>
rect 0 -48 672 48
rect 0 766 672 862
<< labels >>
flabel locali s 127 242 161 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali s 415 390 449 424 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 672 814
string MASKHINTS_HVI -38 -38 710 852
string MASKHINTS_NSDM 0 0 672 290
string MASKHINTS_PSDM 0 290 672 814
string MASKHINTS_HVNTM 0 0 672 290
<< end >>
