magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1488 834
<< nmos >>
rect 296 96 322 244
rect 500 96 526 196
rect 602 96 628 196
rect 704 96 730 244
rect 806 96 832 244
rect 908 96 934 196
rect 98 96 124 244
rect 1010 96 1036 196
rect 1214 96 1240 244
rect 1316 96 1342 244
<< pmos >>
rect 296 436 322 660
rect 500 512 526 660
rect 602 512 628 660
rect 704 436 730 660
rect 806 436 832 660
rect 908 436 934 584
rect 98 436 124 660
rect 1010 436 1036 584
rect 1214 436 1240 660
rect 1316 436 1342 660
<< ndiff >>
rect 30 96 98 244
rect 322 96 390 244
rect 432 96 500 196
rect 526 96 602 196
rect 628 96 704 196
rect 642 96 704 244
rect 730 96 806 244
rect 832 96 894 244
rect 832 96 908 196
rect 934 96 1010 196
rect 1036 96 1104 196
rect 1146 96 1214 244
rect 124 96 296 244
rect 1240 96 1316 244
rect 1342 96 1410 244
<< pdiff >>
rect 30 436 98 660
rect 322 436 390 660
rect 432 512 500 660
rect 526 512 602 660
rect 628 512 704 660
rect 642 436 704 660
rect 730 436 806 660
rect 832 436 894 660
rect 832 436 908 584
rect 934 436 1010 584
rect 1036 436 1104 584
rect 1146 436 1214 660
rect 124 436 296 660
rect 1240 436 1316 660
rect 1342 436 1410 660
<< psubdiff >>
rect 0 -30 1440 30
<< nsubdiff >>
rect 0 726 1440 786
<< poly >>
rect 279 258 339 318
rect 296 244 322 436
rect 296 60 322 96
rect 296 660 322 696
rect 483 355 543 415
rect 500 60 526 96
rect 500 660 526 696
rect 500 196 526 512
rect 562 258 622 318
rect 602 60 628 96
rect 602 660 628 696
rect 602 196 628 512
rect 687 258 747 318
rect 704 244 730 436
rect 704 60 730 96
rect 704 660 730 696
rect 789 355 849 415
rect 806 244 832 436
rect 806 60 832 96
rect 806 660 832 696
rect 891 258 951 318
rect 908 584 934 620
rect 908 60 934 96
rect 908 196 934 436
rect 98 244 124 436
rect 98 60 124 96
rect 98 660 124 696
rect 993 600 1053 660
rect 1010 372 1240 398
rect 1010 584 1036 620
rect 1010 584 1036 630
rect 1010 60 1036 96
rect 1010 196 1036 436
rect 104 355 164 415
rect 1214 244 1240 436
rect 1214 60 1240 96
rect 1214 660 1240 696
rect 1276 258 1336 318
rect 1316 244 1342 436
rect 1316 60 1342 96
rect 1316 660 1342 696
<< ndiffc >>
rect 344 110 376 142
rect 44 110 76 142
rect 446 110 478 142
rect 548 110 580 142
rect 650 110 682 142
rect 752 110 784 142
rect 854 110 886 142
rect 956 110 988 142
rect 1058 110 1090 142
rect 1160 110 1192 142
rect 1262 110 1294 142
rect 1364 110 1396 142
rect 194 110 226 142
<< pdiffc >>
rect 344 614 376 646
rect 44 614 76 646
rect 446 614 478 646
rect 548 532 580 564
rect 650 614 682 646
rect 752 614 784 646
rect 854 532 886 564
rect 956 532 988 564
rect 1058 450 1090 482
rect 1160 450 1192 482
rect 1262 614 1294 646
rect 1364 614 1396 646
rect 194 614 226 646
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
rect 1184 -16 1216 16
rect 128 -16 160 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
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
rect 1184 740 1216 772
rect 128 740 160 772
rect 1280 740 1312 772
rect 1376 740 1408 772
<< polycont >>
rect 293 272 325 304
rect 497 369 529 401
rect 576 272 608 304
rect 701 272 733 304
rect 803 369 835 401
rect 905 272 937 304
rect 1007 614 1039 646
rect 118 369 150 401
rect 1290 272 1322 304
<< metal1 >>
rect 0 -44 1440 44
rect 0 712 1440 800
rect 283 272 335 304
rect 330 600 390 660
rect 330 96 390 156
rect 331 363 389 407
rect 331 369 1103 401
rect 339 601 381 659
rect 339 97 381 155
rect 432 600 492 660
rect 433 186 491 230
rect 433 192 703 224
rect 44 527 294 569
rect 44 100 76 656
rect 441 601 483 659
rect 446 100 478 218
rect 487 369 539 401
rect 534 96 594 156
rect 535 444 593 488
rect 538 532 797 564
rect 543 97 585 155
rect 566 272 618 304
rect 636 600 696 660
rect 636 96 696 156
rect 645 601 687 659
rect 645 97 687 155
rect 671 272 1205 304
rect 671 192 703 304
rect 691 272 743 304
rect 739 526 797 570
rect 739 186 797 230
rect 739 192 1322 224
rect 742 614 794 646
rect 742 110 794 142
rect 752 0 784 142
rect 752 614 784 756
rect 793 369 845 401
rect 840 518 900 578
rect 840 96 900 156
rect 841 526 899 570
rect 849 97 891 155
rect 895 272 947 304
rect 946 532 998 564
rect 946 609 1216 651
rect 956 450 988 564
rect 956 100 988 218
rect 997 614 1049 646
rect 1044 96 1104 156
rect 1045 363 1103 407
rect 1053 97 1095 155
rect 1058 385 1090 492
rect 112 267 618 309
rect 1146 436 1206 496
rect 1146 96 1206 156
rect 1147 266 1205 310
rect 1147 444 1205 488
rect 1155 97 1197 155
rect 118 359 150 411
rect 118 359 150 466
rect 118 450 988 482
rect 1242 527 1396 569
rect 1252 614 1304 646
rect 1252 110 1304 142
rect 1262 0 1294 142
rect 1262 614 1294 756
rect 1290 208 1322 288
rect 1290 262 1322 314
rect 1364 100 1396 656
rect 184 614 236 646
rect 184 110 236 142
rect 194 0 226 142
rect 194 614 226 756
<< via1 >>
rect 340 365 380 405
rect 340 610 380 650
rect 340 106 380 146
rect 442 610 482 650
rect 442 188 482 228
rect 544 446 584 486
rect 544 106 584 146
rect 646 610 686 650
rect 646 106 686 146
rect 748 528 788 568
rect 748 188 788 228
rect 850 528 890 568
rect 850 106 890 146
rect 1054 365 1094 405
rect 1054 106 1094 146
rect 1156 268 1196 308
rect 1156 446 1196 486
rect 1156 106 1196 146
<< metal2 >>
rect 340 356 380 414
rect 340 601 380 659
rect 340 97 380 155
rect 340 126 380 630
rect 442 208 482 630
rect 442 601 482 659
rect 442 179 482 237
rect 544 437 584 495
rect 544 97 584 155
rect 544 126 584 466
rect 646 601 686 659
rect 646 97 686 155
rect 646 126 686 630
rect 748 208 788 548
rect 748 519 788 577
rect 748 179 788 237
rect 850 519 890 577
rect 850 97 890 155
rect 850 126 890 548
rect 1054 356 1094 414
rect 1054 97 1094 155
rect 1054 126 1094 385
rect 1156 259 1196 317
rect 1156 437 1196 495
rect 1156 97 1196 155
rect 1156 126 1196 466
<< labels >>
flabel metal1 44 527 294 569 0 FreeSans 256 0 0 0 X
port 3 nsew signal output
flabel metal1 1242 527 1396 569 0 FreeSans 256 0 0 0 X_N
port 4 nsew signal output
flabel metal1 112 267 618 309 0 FreeSans 256 0 0 0 A
port 1 nsew signal input
flabel metal1 946 609 1216 651 0 FreeSans 256 0 0 0 B
port 2 nsew signal input
flabel metal1 0 712 1440 800 0 FreeSans 256 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1440 44 0 FreeSans 256 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1440 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1454 720 -14 -36 1454 36
string generator "tclsh cells/newt_xor2_1/draw_layout.tcl"
<< end >>
