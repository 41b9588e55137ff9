magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797716288
<< nwell >>
rect -48 350 1104 834
<< nmos >>
rect 102 96 128 216
rect 204 96 230 244
rect 306 96 332 244
rect 408 96 434 244
rect 520 96 546 244
rect 622 96 648 244
rect 826 96 852 244
rect 928 96 954 244
<< pmos >>
rect 102 436 128 660
rect 204 436 230 660
rect 306 436 332 660
rect 408 436 434 660
rect 520 436 546 660
rect 622 436 648 660
rect 724 436 750 660
rect 826 436 852 660
rect 928 436 954 660
<< ndiff >>
rect 142 216 204 244
rect 34 142 102 216
rect 34 110 48 142
rect 80 110 102 142
rect 34 96 102 110
rect 128 142 204 216
rect 128 110 150 142
rect 182 110 204 142
rect 128 96 204 110
rect 230 210 306 244
rect 230 178 252 210
rect 284 178 306 210
rect 230 142 306 178
rect 230 110 252 142
rect 284 110 306 142
rect 230 96 306 110
rect 332 210 408 244
rect 332 178 354 210
rect 386 178 408 210
rect 332 142 408 178
rect 332 110 354 142
rect 386 110 408 142
rect 332 96 408 110
rect 434 210 520 244
rect 434 178 461 210
rect 493 178 520 210
rect 434 142 520 178
rect 434 110 461 142
rect 493 110 520 142
rect 434 96 520 110
rect 546 210 622 244
rect 546 178 568 210
rect 600 178 622 210
rect 546 142 622 178
rect 546 110 568 142
rect 600 110 622 142
rect 546 96 622 110
rect 648 210 716 244
rect 648 178 670 210
rect 702 178 716 210
rect 648 142 716 178
rect 648 110 670 142
rect 702 110 716 142
rect 648 96 716 110
rect 758 210 826 244
rect 758 178 772 210
rect 804 178 826 210
rect 758 142 826 178
rect 758 110 772 142
rect 804 110 826 142
rect 758 96 826 110
rect 852 210 928 244
rect 852 178 874 210
rect 906 178 928 210
rect 852 142 928 178
rect 852 110 874 142
rect 906 110 928 142
rect 852 96 928 110
rect 954 210 1022 244
rect 954 178 976 210
rect 1008 178 1022 210
rect 954 142 1022 178
rect 954 110 976 142
rect 1008 110 1022 142
rect 954 96 1022 110
<< pdiff >>
rect 34 646 102 660
rect 34 614 48 646
rect 80 614 102 646
rect 34 436 102 614
rect 128 646 204 660
rect 128 614 150 646
rect 182 614 204 646
rect 128 578 204 614
rect 128 546 150 578
rect 182 546 204 578
rect 128 436 204 546
rect 230 646 306 660
rect 230 614 252 646
rect 284 614 306 646
rect 230 578 306 614
rect 230 546 252 578
rect 284 546 306 578
rect 230 436 306 546
rect 332 646 408 660
rect 332 614 354 646
rect 386 614 408 646
rect 332 578 408 614
rect 332 546 354 578
rect 386 546 408 578
rect 332 436 408 546
rect 434 646 520 660
rect 434 614 461 646
rect 493 614 520 646
rect 434 436 520 614
rect 546 646 622 660
rect 546 614 568 646
rect 600 614 622 646
rect 546 436 622 614
rect 648 578 724 660
rect 648 546 670 578
rect 702 546 724 578
rect 648 436 724 546
rect 750 646 826 660
rect 750 614 772 646
rect 804 614 826 646
rect 750 578 826 614
rect 750 546 772 578
rect 804 546 826 578
rect 750 436 826 546
rect 852 646 928 660
rect 852 614 874 646
rect 906 614 928 646
rect 852 578 928 614
rect 852 546 874 578
rect 906 546 928 578
rect 852 436 928 546
rect 954 646 1022 660
rect 954 614 976 646
rect 1008 614 1022 646
rect 954 578 1022 614
rect 954 546 976 578
rect 1008 546 1022 578
rect 954 436 1022 546
<< ndiffc >>
rect 48 110 80 142
rect 150 110 182 142
rect 252 178 284 210
rect 252 110 284 142
rect 354 178 386 210
rect 354 110 386 142
rect 461 178 493 210
rect 461 110 493 142
rect 568 178 600 210
rect 568 110 600 142
rect 670 178 702 210
rect 670 110 702 142
rect 772 178 804 210
rect 772 110 804 142
rect 874 178 906 210
rect 874 110 906 142
rect 976 178 1008 210
rect 976 110 1008 142
<< pdiffc >>
rect 48 614 80 646
rect 150 614 182 646
rect 150 546 182 578
rect 252 614 284 646
rect 252 546 284 578
rect 354 614 386 646
rect 354 546 386 578
rect 461 614 493 646
rect 568 614 600 646
rect 670 546 702 578
rect 772 614 804 646
rect 772 546 804 578
rect 874 614 906 646
rect 874 546 906 578
rect 976 614 1008 646
rect 976 546 1008 578
<< psubdiff >>
rect 0 16 1056 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1056 16
rect 0 -30 1056 -16
<< nsubdiff >>
rect 0 772 1056 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1056 772
rect 0 726 1056 740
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
rect 896 -16 928 16
rect 992 -16 1024 16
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
rect 896 740 928 772
rect 992 740 1024 772
<< poly >>
rect 102 660 128 696
rect 204 660 230 696
rect 306 660 332 696
rect 408 660 434 696
rect 520 660 546 696
rect 622 660 648 696
rect 724 660 750 696
rect 826 660 852 696
rect 928 660 954 696
rect 102 408 128 436
rect 102 394 162 408
rect 102 362 116 394
rect 148 362 162 394
rect 102 348 162 362
rect 102 216 128 348
rect 204 318 230 436
rect 306 318 332 436
rect 408 318 434 436
rect 520 391 546 436
rect 520 377 580 391
rect 520 345 534 377
rect 566 345 580 377
rect 520 331 580 345
rect 204 304 478 318
rect 204 272 432 304
rect 464 272 478 304
rect 204 258 478 272
rect 204 244 230 258
rect 306 244 332 258
rect 408 244 434 258
rect 520 244 546 331
rect 622 318 648 436
rect 724 318 750 436
rect 826 391 852 436
rect 928 408 954 436
rect 792 377 852 391
rect 792 345 806 377
rect 838 345 852 377
rect 888 394 954 408
rect 888 362 902 394
rect 934 362 954 394
rect 888 348 954 362
rect 792 331 852 345
rect 622 304 750 318
rect 622 272 655 304
rect 687 272 750 304
rect 622 258 750 272
rect 622 244 648 258
rect 826 244 852 331
rect 928 244 954 348
rect 102 60 128 96
rect 204 60 230 96
rect 306 60 332 96
rect 408 60 434 96
rect 520 60 546 96
rect 622 60 648 96
rect 826 60 852 96
rect 928 60 954 96
<< polycont >>
rect 116 362 148 394
rect 534 345 566 377
rect 432 272 464 304
rect 806 345 838 377
rect 902 362 934 394
rect 655 272 687 304
<< metal1 >>
rect 0 772 1056 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1056 772
rect 0 712 1056 740
rect 38 646 90 712
rect 38 614 48 646
rect 80 614 90 646
rect 150 646 182 656
rect 150 578 182 614
rect 242 646 294 712
rect 451 646 503 712
rect 864 646 916 712
rect 242 614 252 646
rect 284 614 294 646
rect 242 578 294 614
rect 38 546 150 578
rect 182 546 192 578
rect 242 546 252 578
rect 284 546 294 578
rect 344 614 354 646
rect 386 614 396 646
rect 451 614 461 646
rect 493 614 503 646
rect 558 614 568 646
rect 600 614 772 646
rect 804 614 814 646
rect 344 606 396 614
rect 344 566 350 606
rect 390 566 396 606
rect 762 606 814 614
rect 344 546 354 566
rect 386 546 396 566
rect 522 577 670 578
rect 38 536 192 546
rect 522 537 564 577
rect 604 546 670 577
rect 702 546 712 578
rect 762 566 768 606
rect 808 566 814 606
rect 762 546 772 566
rect 804 546 814 566
rect 864 614 874 646
rect 906 614 916 646
rect 864 578 916 614
rect 864 546 874 578
rect 906 546 916 578
rect 976 646 1008 656
rect 976 578 1008 614
rect 604 537 712 546
rect 522 536 712 537
rect 48 142 80 536
rect 116 418 934 460
rect 116 394 148 418
rect 902 394 934 418
rect 116 352 148 362
rect 340 381 848 382
rect 340 341 350 381
rect 390 377 848 381
rect 390 345 534 377
rect 566 345 806 377
rect 838 345 848 377
rect 902 352 934 362
rect 390 341 848 345
rect 340 340 848 341
rect 354 304 386 340
rect 976 304 1008 546
rect 48 100 80 110
rect 150 262 386 304
rect 422 272 432 304
rect 464 272 595 304
rect 422 262 595 272
rect 645 272 655 304
rect 687 272 1008 304
rect 645 262 1008 272
rect 150 142 182 262
rect 354 210 386 262
rect 558 210 610 220
rect 762 210 814 220
rect 976 210 1008 262
rect 150 100 182 110
rect 242 178 252 210
rect 284 178 294 210
rect 242 142 294 178
rect 242 110 252 142
rect 284 110 294 142
rect 242 44 294 110
rect 354 142 386 178
rect 354 100 386 110
rect 451 178 461 210
rect 493 178 503 210
rect 451 142 503 178
rect 451 110 461 142
rect 493 110 503 142
rect 451 44 503 110
rect 558 180 568 210
rect 600 180 610 210
rect 558 140 564 180
rect 604 140 610 180
rect 558 110 568 140
rect 600 110 610 140
rect 558 100 610 110
rect 660 178 670 210
rect 702 178 712 210
rect 660 142 712 178
rect 660 110 670 142
rect 702 110 712 142
rect 660 44 712 110
rect 762 180 772 210
rect 804 180 814 210
rect 762 140 768 180
rect 808 140 814 180
rect 762 110 772 140
rect 804 110 814 140
rect 762 100 814 110
rect 864 178 874 210
rect 906 178 916 210
rect 864 142 916 178
rect 864 110 874 142
rect 906 110 916 142
rect 864 44 916 110
rect 976 142 1008 178
rect 976 100 1008 110
rect 0 16 1056 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1056 16
rect 0 -44 1056 -16
<< via1 >>
rect 350 578 390 606
rect 350 566 354 578
rect 354 566 386 578
rect 386 566 390 578
rect 564 537 604 577
rect 768 578 808 606
rect 768 566 772 578
rect 772 566 804 578
rect 804 566 808 578
rect 350 341 390 381
rect 564 178 568 180
rect 568 178 600 180
rect 600 178 604 180
rect 564 142 604 178
rect 564 140 568 142
rect 568 140 600 142
rect 600 140 604 142
rect 768 178 772 180
rect 772 178 804 180
rect 804 178 808 180
rect 768 142 808 178
rect 768 140 772 142
rect 772 140 804 142
rect 804 140 808 142
<< metal2 >>
rect 350 606 390 615
rect 768 606 808 615
rect 350 381 390 566
rect 350 332 390 341
rect 564 577 604 586
rect 564 180 604 537
rect 564 131 604 140
rect 768 180 808 566
rect 768 131 808 140
<< labels >>
flabel metal1 422 262 595 304 0 FreeSans 256 0 0 0 A
port 1 nsew signal input
flabel metal1 116 418 934 460 0 FreeSans 256 0 0 0 B
port 2 nsew signal input
flabel metal1 522 536 702 578 0 FreeSans 256 0 0 0 X
port 3 nsew signal output
flabel metal1 38 536 192 578 0 FreeSans 256 0 0 0 X_N
port 4 nsew signal output
flabel metal1 0 712 1056 800 0 FreeSans 256 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1056 44 0 FreeSans 256 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1056 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 -36 1070 36 -14 352 1070 720
<< end >>
