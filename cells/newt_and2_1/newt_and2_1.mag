magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797708640
<< nwell >>
rect -48 350 912 834
<< nmos >>
rect 114 96 140 244
rect 216 96 242 244
rect 420 96 446 244
rect 522 96 548 244
rect 624 96 650 244
rect 726 96 752 244
<< pmos >>
rect 114 436 140 660
rect 216 436 242 660
rect 318 436 344 660
rect 420 436 446 660
rect 624 436 650 660
rect 726 436 752 660
<< ndiff >>
rect 46 210 114 244
rect 46 178 60 210
rect 92 178 114 210
rect 46 142 114 178
rect 46 110 60 142
rect 92 110 114 142
rect 46 96 114 110
rect 140 210 216 244
rect 140 178 162 210
rect 194 178 216 210
rect 140 142 216 178
rect 140 110 162 142
rect 194 110 216 142
rect 140 96 216 110
rect 242 210 310 244
rect 242 178 264 210
rect 296 178 310 210
rect 242 142 310 178
rect 242 110 264 142
rect 296 110 310 142
rect 242 96 310 110
rect 352 210 420 244
rect 352 178 366 210
rect 398 178 420 210
rect 352 142 420 178
rect 352 110 366 142
rect 398 110 420 142
rect 352 96 420 110
rect 446 210 522 244
rect 446 178 468 210
rect 500 178 522 210
rect 446 142 522 178
rect 446 110 468 142
rect 500 110 522 142
rect 446 96 522 110
rect 548 210 624 244
rect 548 178 570 210
rect 602 178 624 210
rect 548 142 624 178
rect 548 110 570 142
rect 602 110 624 142
rect 548 96 624 110
rect 650 210 726 244
rect 650 178 672 210
rect 704 178 726 210
rect 650 142 726 178
rect 650 110 672 142
rect 704 110 726 142
rect 650 96 726 110
rect 752 210 820 244
rect 752 178 774 210
rect 806 178 820 210
rect 752 142 820 178
rect 752 110 774 142
rect 806 110 820 142
rect 752 96 820 110
<< pdiff >>
rect 46 646 114 660
rect 46 614 60 646
rect 92 614 114 646
rect 46 578 114 614
rect 46 546 60 578
rect 92 546 114 578
rect 46 436 114 546
rect 140 646 216 660
rect 140 614 162 646
rect 194 614 216 646
rect 140 578 216 614
rect 140 546 162 578
rect 194 546 216 578
rect 140 436 216 546
rect 242 646 318 660
rect 242 614 264 646
rect 296 614 318 646
rect 242 578 318 614
rect 242 546 264 578
rect 296 546 318 578
rect 242 436 318 546
rect 344 646 420 660
rect 344 614 366 646
rect 398 614 420 646
rect 344 578 420 614
rect 344 546 366 578
rect 398 546 420 578
rect 344 436 420 546
rect 446 646 514 660
rect 446 614 468 646
rect 500 614 514 646
rect 446 578 514 614
rect 446 546 468 578
rect 500 546 514 578
rect 446 436 514 546
rect 556 646 624 660
rect 556 614 570 646
rect 602 614 624 646
rect 556 578 624 614
rect 556 546 570 578
rect 602 546 624 578
rect 556 436 624 546
rect 650 646 726 660
rect 650 614 672 646
rect 704 614 726 646
rect 650 578 726 614
rect 650 546 672 578
rect 704 546 726 578
rect 650 436 726 546
rect 752 646 820 660
rect 752 614 774 646
rect 806 614 820 646
rect 752 578 820 614
rect 752 546 774 578
rect 806 546 820 578
rect 752 436 820 546
<< ndiffc >>
rect 60 178 92 210
rect 60 110 92 142
rect 162 178 194 210
rect 162 110 194 142
rect 264 178 296 210
rect 264 110 296 142
rect 366 178 398 210
rect 366 110 398 142
rect 468 178 500 210
rect 468 110 500 142
rect 570 178 602 210
rect 570 110 602 142
rect 672 178 704 210
rect 672 110 704 142
rect 774 178 806 210
rect 774 110 806 142
<< pdiffc >>
rect 60 614 92 646
rect 60 546 92 578
rect 162 614 194 646
rect 162 546 194 578
rect 264 614 296 646
rect 264 546 296 578
rect 366 614 398 646
rect 366 546 398 578
rect 468 614 500 646
rect 468 546 500 578
rect 570 614 602 646
rect 570 546 602 578
rect 672 614 704 646
rect 672 546 704 578
rect 774 614 806 646
rect 774 546 806 578
<< psubdiff >>
rect 0 16 864 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 864 16
rect 0 -30 864 -16
<< nsubdiff >>
rect 0 772 864 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 864 772
rect 0 726 864 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
<< poly >>
rect 114 660 140 696
rect 216 660 242 696
rect 318 660 344 696
rect 420 660 446 696
rect 624 660 650 696
rect 726 660 752 696
rect 114 422 140 436
rect 97 416 157 422
rect 216 416 242 436
rect 318 422 344 436
rect 97 408 242 416
rect 97 376 111 408
rect 143 390 242 408
rect 301 408 361 422
rect 143 376 157 390
rect 97 362 157 376
rect 301 376 315 408
rect 347 376 361 408
rect 301 362 361 376
rect 114 244 140 362
rect 318 284 344 362
rect 420 284 446 436
rect 624 422 650 436
rect 607 408 667 422
rect 607 376 621 408
rect 653 376 667 408
rect 607 362 667 376
rect 216 258 446 284
rect 505 304 565 318
rect 505 272 519 304
rect 551 272 565 304
rect 505 258 565 272
rect 216 244 242 258
rect 420 244 446 258
rect 522 244 548 258
rect 624 244 650 362
rect 726 318 752 436
rect 709 304 769 318
rect 709 272 723 304
rect 755 272 769 304
rect 709 258 769 272
rect 726 244 752 258
rect 114 60 140 96
rect 216 60 242 96
rect 420 60 446 96
rect 522 60 548 96
rect 624 60 650 96
rect 726 60 752 96
<< polycont >>
rect 111 376 143 408
rect 315 376 347 408
rect 621 376 653 408
rect 519 272 551 304
rect 723 272 755 304
<< metal1 >>
rect 0 772 864 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 864 772
rect 0 712 864 740
rect 152 646 204 712
rect 18 614 60 646
rect 92 614 102 646
rect 18 578 102 614
rect 18 546 60 578
rect 92 546 102 578
rect 152 614 162 646
rect 194 614 204 646
rect 152 578 204 614
rect 152 546 162 578
rect 194 546 204 578
rect 259 646 301 656
rect 259 614 264 646
rect 296 614 301 646
rect 259 600 301 614
rect 259 560 260 600
rect 300 560 301 600
rect 259 550 264 560
rect 296 550 301 560
rect 356 646 408 712
rect 764 646 816 712
rect 356 614 366 646
rect 398 614 408 646
rect 356 578 408 614
rect 356 546 366 578
rect 398 546 408 578
rect 458 614 468 646
rect 500 614 510 646
rect 458 600 510 614
rect 458 560 464 600
rect 504 560 510 600
rect 458 546 468 560
rect 500 546 510 560
rect 560 614 570 646
rect 602 614 612 646
rect 560 600 612 614
rect 560 560 566 600
rect 606 560 612 600
rect 560 546 570 560
rect 602 546 612 560
rect 662 614 672 646
rect 704 614 714 646
rect 662 600 714 614
rect 662 560 668 600
rect 708 560 714 600
rect 662 546 672 560
rect 704 546 714 560
rect 764 614 774 646
rect 806 614 816 646
rect 764 578 816 614
rect 764 546 774 578
rect 806 546 816 578
rect 18 278 50 546
rect 264 504 296 546
rect 560 504 612 546
rect 86 460 228 504
rect 264 460 420 504
rect 480 460 690 504
rect 111 408 143 460
rect 111 366 143 376
rect 180 408 357 416
rect 180 376 315 408
rect 347 376 357 408
rect 180 372 357 376
rect 455 412 663 413
rect 455 372 464 412
rect 504 408 663 412
rect 504 376 621 408
rect 653 376 663 408
rect 504 372 663 376
rect 455 371 663 372
rect 509 278 519 304
rect 18 272 519 278
rect 551 278 561 304
rect 713 278 723 304
rect 551 272 723 278
rect 755 272 765 304
rect 18 246 765 272
rect 152 210 204 246
rect 50 178 60 210
rect 92 178 102 210
rect 50 142 102 178
rect 50 110 60 142
rect 92 110 102 142
rect 152 178 162 210
rect 194 178 204 210
rect 152 142 204 178
rect 152 110 162 142
rect 194 110 204 142
rect 254 180 264 210
rect 296 180 306 210
rect 254 140 260 180
rect 300 140 306 180
rect 254 110 264 140
rect 296 110 306 140
rect 356 180 366 210
rect 398 180 408 210
rect 356 140 362 180
rect 402 140 408 180
rect 356 110 366 140
rect 398 110 408 140
rect 458 178 468 210
rect 500 178 510 210
rect 458 142 510 178
rect 458 110 468 142
rect 500 110 510 142
rect 560 180 570 210
rect 602 180 612 210
rect 560 140 566 180
rect 606 140 612 180
rect 560 110 570 140
rect 602 110 612 140
rect 662 178 672 210
rect 704 178 714 210
rect 662 142 714 178
rect 662 110 672 142
rect 704 110 714 142
rect 764 180 774 210
rect 806 180 816 210
rect 764 140 770 180
rect 810 140 816 180
rect 764 110 774 140
rect 806 110 816 140
rect 50 44 102 110
rect 458 44 510 110
rect 662 44 714 110
rect 0 16 864 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 864 16
rect 0 -44 864 -16
<< via1 >>
rect 260 578 300 600
rect 260 560 264 578
rect 264 560 296 578
rect 296 560 300 578
rect 464 578 504 600
rect 464 560 468 578
rect 468 560 500 578
rect 500 560 504 578
rect 566 578 606 600
rect 566 560 570 578
rect 570 560 602 578
rect 602 560 606 578
rect 668 578 708 600
rect 668 560 672 578
rect 672 560 704 578
rect 704 560 708 578
rect 464 372 504 412
rect 260 178 264 180
rect 264 178 296 180
rect 296 178 300 180
rect 260 142 300 178
rect 260 140 264 142
rect 264 140 296 142
rect 296 140 300 142
rect 362 178 366 180
rect 366 178 398 180
rect 398 178 402 180
rect 362 142 402 178
rect 362 140 366 142
rect 366 140 398 142
rect 398 140 402 142
rect 566 178 570 180
rect 570 178 602 180
rect 602 178 606 180
rect 566 142 606 178
rect 566 140 570 142
rect 570 140 602 142
rect 602 140 606 142
rect 770 178 774 180
rect 774 178 806 180
rect 806 178 810 180
rect 770 142 810 178
rect 770 140 774 142
rect 774 140 806 142
rect 806 140 810 142
<< metal2 >>
rect 260 600 300 609
rect 260 180 300 560
rect 464 600 504 609
rect 464 412 504 560
rect 260 131 300 140
rect 362 372 464 400
rect 362 360 504 372
rect 566 600 606 609
rect 362 180 402 360
rect 362 131 402 140
rect 566 180 606 560
rect 668 600 708 609
rect 668 412 708 560
rect 668 372 810 412
rect 566 131 606 140
rect 770 180 810 372
rect 770 131 810 140
<< labels >>
flabel metal1 86 460 228 504 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 180 372 357 416 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 480 460 690 504 0 FreeSans 320 0 0 0 X
port 3 nsew signal output
flabel metal1 264 460 420 504 0 FreeSans 320 0 0 0 X_N
port 4 nsew signal output
flabel metal1 0 712 864 800 0 FreeSans 320 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 864 44 0 FreeSans 320 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string FIXED_BBOX 0 0 864 756
string MASKHINTS_PSD -14 -36 878 36 -14 352 878 720
<< end >>
