magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 902 852
<< pwell >>
rect 31 -17 65 17
<< mvnmos >>
rect 94 68 194 218
rect 256 68 356 218
rect 418 68 518 218
rect 580 68 680 218
<< mvpmos >>
rect 94 380 194 580
rect 256 380 356 580
rect 418 380 518 580
rect 580 380 680 580
<< mvndiff >>
rect 38 68 94 218
rect 194 68 256 218
rect 356 68 418 218
rect 518 68 580 218
rect 680 68 736 218
<< mvpdiff >>
rect 38 380 94 580
rect 194 380 256 580
rect 356 380 418 580
rect 518 380 580 580
rect 680 380 736 580
<< mvndiffc >>
rect 46 80 80 114
rect 46 148 80 182
rect 370 148 404 182
rect 694 80 728 114
rect 694 148 728 182
<< mvpdiffc >>
rect 46 392 80 426
rect 46 465 80 499
rect 46 534 80 568
rect 208 392 242 426
rect 208 465 242 499
rect 208 534 242 568
rect 532 392 566 426
rect 532 465 566 499
rect 532 534 566 568
rect 370 465 404 499
rect 370 534 404 568
rect 694 465 728 499
rect 694 534 728 568
<< poly >>
rect 94 42 194 68
rect 94 218 194 300
rect 256 42 356 68
rect 256 218 356 246
rect 256 246 518 300
rect 418 42 518 68
rect 418 218 518 380
rect 418 580 518 606
rect 580 42 680 68
rect 580 218 680 380
rect 580 580 680 606
rect 94 354 194 380
rect 256 354 356 380
rect 94 580 194 600
rect 256 580 356 600
rect 94 600 356 671
<< polycont >>
rect 130 256 164 290
rect 460 256 494 290
rect 590 256 624 290
rect 208 627 242 661
<< locali >>
rect 0 -17 864 17
rect 0 797 864 831
rect 46 17 80 198
rect 130 51 164 306
rect 130 51 624 85
rect 590 51 624 306
rect 223 51 257 128
rect 444 242 545 290
rect 370 132 404 374
rect 208 340 404 374
rect 208 340 242 584
rect 694 64 728 374
rect 511 340 728 374
rect 511 340 566 584
rect 46 376 80 797
rect 370 449 404 797
rect 694 449 728 797
rect 192 627 258 720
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
rect 703 -17 737 17
rect 703 797 737 831
rect 799 -17 833 17
rect 799 797 833 831
<< metal1 >>
rect 0 -48 864 48
rect 0 766 864 862
<< labels >>
flabel locali s 511 242 545 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 223 94 257 128 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 223 686 257 720 0 FreeSans 200 0 0 0 CTRL
port 3 nsew signal input
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali s 511 390 545 424 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 864 814
string MASKHINTS_HVI -38 -38 902 852
string MASKHINTS_NSDM 0 0 864 290
string MASKHINTS_PSDM 0 290 864 814
string MASKHINTS_HVNTM 0 0 864 290
<< end >>
