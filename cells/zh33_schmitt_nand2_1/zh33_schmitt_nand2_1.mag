magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 1190 852
<< pwell >>
rect 31 -17 65 17
<< mvnmos >>
rect 94 68 194 218
rect 256 68 356 218
rect 418 68 518 218
rect 580 68 680 218
rect 852 68 952 218
<< mvpmos >>
rect 94 380 194 580
rect 256 380 356 580
rect 418 380 518 580
rect 580 380 680 580
rect 772 380 872 580
<< mvndiff >>
rect 38 68 94 218
rect 194 68 256 218
rect 356 68 418 218
rect 518 68 580 218
rect 680 68 736 218
rect 796 68 852 218
rect 952 68 1008 218
<< mvpdiff >>
rect 38 380 94 580
rect 194 380 256 580
rect 356 380 418 580
rect 518 380 580 580
rect 680 380 772 580
rect 872 380 928 580
<< mvndiffc >>
rect 46 80 80 114
rect 46 148 80 182
rect 370 80 404 114
rect 694 148 728 182
rect 804 80 838 114
rect 966 80 1000 114
rect 966 148 1000 182
<< mvpdiffc >>
rect 46 392 80 426
rect 46 465 80 499
rect 46 534 80 568
rect 208 408 242 442
rect 208 476 242 510
rect 370 392 404 426
rect 370 465 404 499
rect 370 534 404 568
rect 532 392 566 426
rect 532 465 566 499
rect 532 534 566 568
rect 694 465 728 499
rect 694 534 728 568
rect 886 392 920 426
rect 886 465 920 499
rect 886 534 920 568
<< poly >>
rect 94 42 194 68
rect 94 218 194 380
rect 94 580 194 606
rect 256 42 356 68
rect 418 42 518 68
rect 256 218 356 380
rect 418 218 518 380
rect 256 246 518 300
rect 256 580 356 606
rect 418 580 518 606
rect 580 42 680 68
rect 580 218 680 380
rect 580 580 680 606
rect 852 42 952 68
rect 852 218 952 246
rect 726 246 952 300
rect 772 300 872 380
rect 772 580 872 606
<< polycont >>
rect 130 256 164 290
rect 415 256 449 290
rect 590 256 624 290
rect 742 256 776 290
<< locali >>
rect 0 -17 1152 17
rect 0 797 1152 831
rect 46 17 80 198
rect 370 51 838 85
rect 370 85 404 130
rect 804 85 838 130
rect 694 132 728 240
rect 694 240 776 358
rect 511 324 776 358
rect 511 358 566 588
rect 114 256 180 290
rect 130 168 164 256
rect 130 168 624 202
rect 590 202 624 256
rect 574 256 640 290
rect 399 242 465 290
rect 46 324 404 358
rect 46 358 80 588
rect 370 358 404 729
rect 370 729 728 763
rect 694 449 728 729
rect 208 392 242 797
rect 966 64 1000 797
rect 886 17 920 588
<< viali >>
rect 1087 -17 1121 17
rect 1087 797 1121 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
<< metal1 >>
rect 0 -48 1152 48
rect 0 766 1152 862
<< labels >>
flabel locali s 415 242 449 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 223 168 257 202 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali s 511 538 545 572 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 1152 814
string MASKHINTS_HVI -38 -38 1190 852
string MASKHINTS_NSDM 0 0 1152 290
string MASKHINTS_PSDM 0 290 1152 814
string MASKHINTS_HVNTM 0 0 1152 290
<< end >>
