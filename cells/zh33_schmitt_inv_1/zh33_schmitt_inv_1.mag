magic
tech sky130A
magscale 1 2
timestamp 1766217600
<< nwell >>
rect -38 290 806 852
<< pwell >>
rect 31 -17 65 17
<< mvnmos >>
rect 94 68 194 218
rect 256 68 356 218
rect 528 68 628 218
<< mvpmos >>
rect 94 380 194 680
rect 366 380 466 680
rect 528 380 628 680
<< mvndiff >>
rect 38 68 94 218
rect 194 68 256 218
rect 356 68 412 218
rect 472 68 528 218
rect 628 68 684 218
<< mvpdiff >>
rect 38 380 94 680
rect 194 380 250 680
rect 310 380 366 680
rect 466 380 528 680
rect 628 380 684 680
<< mvndiffc >>
rect 46 80 80 114
rect 46 148 80 182
rect 208 80 242 114
rect 370 136 404 170
rect 480 80 514 114
rect 642 80 676 114
rect 642 148 676 182
<< mvpdiffc >>
rect 46 392 80 426
rect 46 468 80 502
rect 46 544 80 578
rect 46 620 80 654
rect 208 544 242 578
rect 208 620 242 654
rect 318 392 352 426
rect 318 468 352 502
rect 318 544 352 578
rect 318 620 352 654
rect 480 544 514 578
rect 480 620 514 654
rect 642 392 676 426
rect 642 468 676 502
rect 642 544 676 578
rect 642 620 676 654
<< poly >>
rect 94 21 356 53
rect 94 53 194 68
rect 256 53 356 68
rect 528 42 628 68
rect 94 218 194 244
rect 256 218 356 246
rect 256 246 466 300
rect 528 218 628 300
rect 94 289 194 380
rect 366 300 466 380
rect 528 354 628 380
rect 94 680 194 706
rect 366 680 466 695
rect 528 680 628 695
rect 366 695 628 727
<< polycont >>
rect 127 299 161 333
rect 415 256 449 290
rect 561 256 595 290
<< locali >>
rect 0 -17 768 17
rect 46 17 80 670
rect 208 51 514 85
rect 208 85 242 130
rect 480 85 514 130
rect 370 120 404 186
rect 289 136 370 170
rect 289 170 323 299
rect 127 283 161 299
rect 127 299 358 333
rect 127 333 161 349
rect 318 333 358 670
rect 358 340 595 374
rect 561 240 595 340
rect 413 240 451 306
rect 642 64 676 797
rect 208 528 242 729
rect 480 528 514 729
rect 208 729 514 763
rect 0 797 768 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
<< metal1 >>
rect 0 -48 768 48
rect 0 766 768 862
<< labels >>
flabel locali s 415 242 449 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 31 -17 65 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali s 319 538 353 572 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite zh33_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 768 814
string MASKHINTS_HVI -38 -38 806 852
string MASKHINTS_NSDM 0 0 768 290
string MASKHINTS_PSDM 0 290 768 814
string MASKHINTS_HVNTM 0 0 768 290
<< end >>
