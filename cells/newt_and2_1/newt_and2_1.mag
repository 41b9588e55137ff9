magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1200 834
<< nmos >>
rect 206 96 232 244
rect 308 96 334 244
rect 512 96 538 244
rect 614 96 640 244
rect 716 96 742 244
rect 920 96 946 244
rect 1022 96 1048 244
rect 104 96 130 244
<< pmos >>
rect 206 436 232 660
rect 308 436 334 660
rect 410 436 436 660
rect 512 436 538 660
rect 716 436 742 660
rect 818 436 844 660
rect 920 436 946 660
rect 1022 512 1048 660
rect 104 436 130 660
<< ndiff >>
rect 232 96 308 244
rect 334 96 402 244
rect 36 96 104 244
rect 444 96 512 244
rect 538 96 614 244
rect 640 96 716 244
rect 742 96 810 244
rect 852 96 920 244
rect 946 96 1022 244
rect 1048 96 1116 244
rect 130 96 206 244
<< pdiff >>
rect 232 436 308 660
rect 334 436 410 660
rect 36 436 104 660
rect 436 436 512 660
rect 538 436 606 660
rect 648 436 716 660
rect 742 436 818 660
rect 844 436 920 660
rect 946 436 1008 660
rect 946 512 1022 660
rect 1048 512 1116 660
rect 130 436 206 660
<< psubdiff >>
rect 0 -30 1152 30
<< nsubdiff >>
rect 0 726 1152 786
<< poly >>
rect 206 244 232 436
rect 206 60 232 96
rect 206 660 232 696
rect 212 355 272 415
rect 268 258 328 318
rect 308 244 334 436
rect 308 275 436 301
rect 308 60 334 96
rect 308 660 334 696
rect 410 288 436 436
rect 410 660 436 696
rect 495 355 555 415
rect 512 244 538 436
rect 512 60 538 96
rect 512 660 538 696
rect 614 244 640 288
rect 614 275 844 301
rect 614 60 640 96
rect 716 244 742 436
rect 716 60 742 96
rect 716 660 742 696
rect 818 288 844 436
rect 818 660 844 696
rect 824 258 884 318
rect 920 244 946 436
rect 920 60 946 96
rect 920 660 946 696
rect 926 355 986 415
rect 982 258 1042 318
rect 1022 244 1048 512
rect 1022 60 1048 96
rect 1022 660 1048 696
rect 104 244 130 436
rect 104 60 130 96
rect 104 660 130 696
rect 110 355 170 415
<< ndiffc >>
rect 254 194 286 226
rect 356 110 388 142
rect 458 110 490 142
rect 50 110 82 142
rect 560 110 592 142
rect 662 110 694 142
rect 764 110 796 142
rect 866 194 898 226
rect 968 194 1000 226
rect 1070 110 1102 142
rect 152 110 184 142
<< pdiffc >>
rect 254 450 286 482
rect 356 614 388 646
rect 458 450 490 482
rect 50 450 82 482
rect 560 614 592 646
rect 662 450 694 482
rect 764 614 796 646
rect 866 450 898 482
rect 968 614 1000 646
rect 1070 533 1102 565
rect 152 614 184 646
<< psubdiffcont >>
rect 224 -16 256 16
rect 32 -16 64 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 128 -16 160 16
<< nsubdiffcont >>
rect 224 740 256 772
rect 32 740 64 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 128 740 160 772
<< polycont >>
rect 226 369 258 401
rect 282 272 314 304
rect 509 369 541 401
rect 838 272 870 304
rect 940 369 972 401
rect 996 272 1028 304
rect 124 369 156 401
<< metal1 >>
rect 0 -44 1152 44
rect 0 712 1152 800
rect 216 369 268 401
rect 216 369 694 401
rect 244 450 474 482
rect 272 272 324 304
rect 328 608 416 652
rect 346 110 398 142
rect 351 181 393 239
rect 356 0 388 142
rect 444 444 504 488
rect 444 94 504 158
rect 453 97 495 155
rect 499 369 551 401
rect 50 272 321 304
rect 50 100 82 492
rect 550 614 602 646
rect 550 110 602 142
rect 560 0 592 142
rect 560 614 592 756
rect 662 100 694 492
rect 740 189 912 231
rect 754 614 806 646
rect 754 110 806 142
rect 756 450 882 482
rect 756 189 788 482
rect 764 0 796 142
rect 764 614 796 756
rect 828 267 1028 309
rect 828 272 880 304
rect 866 440 898 492
rect 940 359 972 411
rect 940 359 972 549
rect 958 614 1010 646
rect 958 194 1102 226
rect 968 614 1000 756
rect 996 262 1028 314
rect 1060 110 1112 142
rect 1070 0 1102 142
rect 1070 194 1102 575
rect 118 189 393 231
rect 124 359 156 411
rect 124 359 156 549
rect 124 528 972 570
rect 142 614 194 646
rect 142 110 194 142
rect 152 0 184 142
rect 152 614 184 756
<< via1 >>
rect 352 610 392 650
rect 352 190 392 230
rect 454 446 494 486
rect 454 106 494 146
<< metal2 >>
rect 352 210 392 630
rect 352 601 392 659
rect 352 181 392 239
rect 454 437 494 495
rect 454 97 494 155
rect 454 126 494 466
<< labels >>
flabel metal1 118 189 393 231 0 FreeSans 256 0 0 0 X
port 3 nsew signal output
flabel metal1 740 189 912 231 0 FreeSans 256 0 0 0 X_N
port 4 nsew signal output
flabel metal1 828 267 1028 309 0 FreeSans 256 0 0 0 A
port 1 nsew signal input
flabel metal1 124 528 972 570 0 FreeSans 256 0 0 0 B
port 2 nsew signal input
flabel metal1 0 712 1152 800 0 FreeSans 256 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1152 44 0 FreeSans 256 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1166 720 -14 -36 1166 36
string generator "tclsh cells/newt_and2_1/draw_layout.tcl"
<< end >>
