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
rect 94 440 194 640
rect 256 440 356 640
rect 418 440 518 640
rect 580 440 680 640
<< mvndiff >>
rect 38 68 94 218
rect 194 68 256 218
rect 356 68 418 218
rect 518 68 580 218
rect 680 68 736 218
<< mvpdiff >>
rect 38 440 94 640
rect 194 440 256 640
rect 356 440 418 640
rect 518 440 580 640
rect 680 440 736 640
<< mvndiffc >>
rect 46 80 80 114
rect 46 148 80 182
rect 208 80 242 114
rect 208 148 242 182
rect 370 80 404 114
rect 370 148 404 182
rect 694 80 728 114
rect 694 148 728 182
<< mvpdiffc >>
rect 46 452 80 486
rect 46 525 80 559
rect 46 594 80 628
rect 208 452 242 486
rect 208 525 242 559
rect 208 594 242 628
rect 370 452 404 486
rect 370 525 404 559
rect 370 594 404 628
rect 532 452 566 486
rect 532 525 566 559
rect 532 594 566 628
rect 694 452 728 486
rect 694 525 728 559
rect 694 594 728 628
<< poly >>
rect 94 42 194 68
rect 256 42 356 68
rect 418 42 518 68
rect 580 42 680 68
rect 94 218 194 246
rect 256 218 356 246
rect 94 246 356 300
rect 418 218 518 440
rect 580 218 680 440
rect 94 342 194 440
rect 94 342 518 372
rect 256 414 356 440
rect 94 640 194 666
rect 418 640 518 666
rect 256 640 356 708
rect 580 640 680 708
rect 256 708 680 738
<< polycont >>
rect 127 256 161 290
rect 460 256 494 290
rect 607 688 641 722
<< locali >>
rect 0 -17 864 17
rect 0 797 864 831
rect 46 17 80 198
rect 370 17 404 198
rect 208 64 242 763
rect 208 729 566 763
rect 532 436 566 763
rect 694 64 737 202
rect 694 202 728 374
rect 370 324 728 374
rect 370 374 404 644
rect 46 436 80 797
rect 694 436 728 797
rect 127 240 161 306
rect 444 242 545 290
rect 607 670 641 738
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
flabel locali s 607 686 641 720 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 511 242 545 276 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 127 242 161 276 0 FreeSans 200 0 0 0 CTRL
port 3 nsew signal input
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali s 703 168 737 202 0 FreeSans 200 0 0 0 Y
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
