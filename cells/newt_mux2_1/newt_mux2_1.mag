magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797716288
<< nwell >>
rect -48 350 1296 834
<< nmos >>
rect 101 96 127 244
rect 203 96 229 244
rect 407 96 433 244
rect 509 96 535 244
rect 713 96 739 244
rect 815 96 841 244
rect 917 96 943 244
rect 1019 96 1045 244
rect 1121 96 1147 244
<< pmos >>
rect 101 412 127 636
rect 203 468 229 636
rect 305 468 331 636
rect 407 412 433 636
rect 611 468 637 636
rect 713 468 739 636
rect 815 412 841 636
rect 1019 412 1045 636
rect 1121 412 1147 636
<< ndiff >>
rect 33 230 101 244
rect 33 198 47 230
rect 79 198 101 230
rect 33 96 101 198
rect 127 142 203 244
rect 127 110 149 142
rect 181 110 203 142
rect 127 96 203 110
rect 229 230 297 244
rect 229 198 251 230
rect 283 198 297 230
rect 229 142 297 198
rect 229 110 251 142
rect 283 110 297 142
rect 229 96 297 110
rect 339 142 407 244
rect 339 110 353 142
rect 385 110 407 142
rect 339 96 407 110
rect 433 142 509 244
rect 433 110 455 142
rect 487 110 509 142
rect 433 96 509 110
rect 535 142 603 244
rect 535 110 557 142
rect 589 110 603 142
rect 535 96 603 110
rect 645 142 713 244
rect 645 110 659 142
rect 691 110 713 142
rect 645 96 713 110
rect 739 142 815 244
rect 739 110 761 142
rect 793 110 815 142
rect 739 96 815 110
rect 841 142 917 244
rect 841 110 863 142
rect 895 110 917 142
rect 841 96 917 110
rect 943 230 1019 244
rect 943 198 965 230
rect 997 198 1019 230
rect 943 96 1019 198
rect 1045 142 1121 244
rect 1045 110 1067 142
rect 1099 110 1121 142
rect 1045 96 1121 110
rect 1147 142 1215 244
rect 1147 110 1169 142
rect 1201 110 1215 142
rect 1147 96 1215 110
<< pdiff >>
rect 33 532 101 636
rect 33 500 47 532
rect 79 500 101 532
rect 33 412 101 500
rect 127 622 203 636
rect 127 590 149 622
rect 181 590 203 622
rect 127 468 203 590
rect 229 532 305 636
rect 229 500 251 532
rect 283 500 305 532
rect 229 468 305 500
rect 331 622 407 636
rect 331 590 353 622
rect 385 590 407 622
rect 331 468 407 590
rect 127 412 173 468
rect 361 412 407 468
rect 433 458 501 636
rect 543 622 611 636
rect 543 590 557 622
rect 589 590 611 622
rect 543 468 611 590
rect 637 532 713 636
rect 637 500 659 532
rect 691 500 713 532
rect 637 468 713 500
rect 739 622 815 636
rect 739 590 761 622
rect 793 590 815 622
rect 739 468 815 590
rect 433 426 455 458
rect 487 426 501 458
rect 433 412 501 426
rect 769 412 815 468
rect 841 458 909 636
rect 841 426 863 458
rect 895 426 909 458
rect 841 412 909 426
rect 951 532 1019 636
rect 951 500 965 532
rect 997 500 1019 532
rect 951 412 1019 500
rect 1045 458 1121 636
rect 1045 426 1067 458
rect 1099 426 1121 458
rect 1045 412 1121 426
rect 1147 622 1215 636
rect 1147 590 1169 622
rect 1201 590 1215 622
rect 1147 412 1215 590
<< ndiffc >>
rect 47 198 79 230
rect 149 110 181 142
rect 251 198 283 230
rect 251 110 283 142
rect 353 110 385 142
rect 455 110 487 142
rect 557 110 589 142
rect 659 110 691 142
rect 761 110 793 142
rect 863 110 895 142
rect 965 198 997 230
rect 1067 110 1099 142
rect 1169 110 1201 142
<< pdiffc >>
rect 47 500 79 532
rect 149 590 181 622
rect 251 500 283 532
rect 353 590 385 622
rect 557 590 589 622
rect 659 500 691 532
rect 761 590 793 622
rect 455 426 487 458
rect 863 426 895 458
rect 965 500 997 532
rect 1067 426 1099 458
rect 1169 590 1201 622
<< psubdiff >>
rect 0 16 1248 30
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
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -30 1248 -16
<< nsubdiff >>
rect 0 772 1248 786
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
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 726 1248 740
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
rect 1088 -16 1120 16
rect 1184 -16 1216 16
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
rect 1088 740 1120 772
rect 1184 740 1216 772
<< poly >>
rect 101 636 127 672
rect 203 636 229 672
rect 305 636 331 672
rect 407 636 433 672
rect 611 636 637 672
rect 713 636 739 672
rect 815 636 841 672
rect 1019 636 1045 672
rect 1121 636 1147 672
rect 101 396 127 412
rect 84 382 144 396
rect 84 350 98 382
rect 130 350 144 382
rect 84 336 144 350
rect 101 244 127 336
rect 203 318 229 468
rect 186 304 246 318
rect 186 272 200 304
rect 232 301 246 304
rect 305 301 331 468
rect 407 318 433 412
rect 611 396 637 468
rect 594 382 654 396
rect 594 350 608 382
rect 640 379 654 382
rect 713 379 739 468
rect 640 353 739 379
rect 640 350 654 353
rect 594 336 654 350
rect 232 275 331 301
rect 390 304 450 318
rect 232 272 246 275
rect 186 258 246 272
rect 390 272 404 304
rect 436 272 450 304
rect 390 258 450 272
rect 492 304 552 318
rect 492 272 506 304
rect 538 272 552 304
rect 492 258 552 272
rect 203 244 229 258
rect 407 244 433 258
rect 509 244 535 258
rect 713 244 739 353
rect 815 318 841 412
rect 900 382 960 396
rect 900 350 914 382
rect 946 379 960 382
rect 1019 379 1045 412
rect 946 353 1045 379
rect 946 350 960 353
rect 900 336 960 350
rect 798 304 858 318
rect 798 272 812 304
rect 844 272 858 304
rect 798 258 858 272
rect 815 244 841 258
rect 917 244 943 336
rect 1019 244 1045 353
rect 1121 318 1147 412
rect 1104 304 1164 318
rect 1104 272 1118 304
rect 1150 272 1164 304
rect 1104 258 1164 272
rect 1121 244 1147 258
rect 101 60 127 96
rect 203 60 229 96
rect 407 60 433 96
rect 509 60 535 96
rect 713 60 739 96
rect 815 60 841 96
rect 917 60 943 96
rect 1019 60 1045 96
rect 1121 60 1147 96
<< polycont >>
rect 98 350 130 382
rect 200 272 232 304
rect 608 350 640 382
rect 404 272 436 304
rect 506 272 538 304
rect 914 350 946 382
rect 812 272 844 304
rect 1118 272 1150 304
<< metal1 >>
rect 0 772 1248 800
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
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 712 1248 740
rect 149 622 181 712
rect 149 580 181 590
rect 353 622 385 712
rect 353 580 385 590
rect 557 622 589 712
rect 557 580 589 590
rect 761 622 793 712
rect 761 580 793 590
rect 952 626 1010 627
rect 952 586 961 626
rect 1001 622 1010 626
rect 1001 590 1169 622
rect 1201 590 1211 622
rect 1001 586 1010 590
rect 952 585 1010 586
rect 34 536 92 537
rect 34 496 43 536
rect 83 496 92 536
rect 34 445 92 496
rect 238 536 296 537
rect 238 496 247 536
rect 287 496 296 536
rect 748 536 806 537
rect 748 532 757 536
rect 649 500 659 532
rect 691 500 757 532
rect 238 445 296 496
rect 748 496 757 500
rect 797 532 806 536
rect 1156 536 1214 537
rect 1156 532 1165 536
rect 797 500 965 532
rect 997 500 1165 532
rect 797 496 806 500
rect 748 495 806 496
rect 1156 496 1165 500
rect 1205 496 1214 536
rect 1156 495 1214 496
rect 340 462 398 463
rect 340 422 349 462
rect 389 458 398 462
rect 544 462 602 463
rect 389 426 455 458
rect 487 426 497 458
rect 389 422 398 426
rect 340 421 398 422
rect 88 382 242 387
rect 455 382 487 426
rect 544 422 553 462
rect 593 458 602 462
rect 1054 462 1112 463
rect 593 426 863 458
rect 895 426 905 458
rect 593 422 602 426
rect 544 421 602 422
rect 863 382 895 426
rect 1054 422 1063 462
rect 1103 422 1112 462
rect 88 350 98 382
rect 130 350 242 382
rect 445 350 608 382
rect 640 350 650 382
rect 853 350 914 382
rect 946 350 956 382
rect 1054 355 1112 422
rect 88 345 242 350
rect 292 304 446 309
rect 37 272 200 304
rect 232 272 242 304
rect 292 272 404 304
rect 436 272 446 304
rect 47 235 79 272
rect 292 267 446 272
rect 496 304 1160 313
rect 496 272 506 304
rect 538 272 812 304
rect 844 272 1118 304
rect 1150 272 1160 304
rect 496 271 1160 272
rect 34 234 92 235
rect 34 194 43 234
rect 83 194 92 234
rect 952 234 1010 235
rect 952 230 961 234
rect 241 198 251 230
rect 283 198 961 230
rect 34 193 92 194
rect 149 142 181 152
rect 251 147 283 198
rect 952 194 961 198
rect 1001 194 1010 234
rect 952 193 1010 194
rect 149 44 181 110
rect 238 146 296 147
rect 238 106 247 146
rect 287 106 296 146
rect 238 105 296 106
rect 340 146 398 147
rect 340 106 349 146
rect 389 106 398 146
rect 340 81 398 106
rect 455 142 487 152
rect 455 44 487 110
rect 544 146 602 147
rect 544 106 553 146
rect 593 106 602 146
rect 544 81 602 106
rect 659 142 691 152
rect 659 44 691 110
rect 748 146 806 147
rect 748 106 757 146
rect 797 106 806 146
rect 748 81 806 106
rect 853 146 1112 147
rect 853 142 1063 146
rect 853 110 863 142
rect 895 110 1063 142
rect 853 106 1063 110
rect 1103 106 1112 146
rect 853 105 1112 106
rect 1156 146 1214 147
rect 1156 106 1165 146
rect 1205 106 1214 146
rect 1156 81 1214 106
rect 0 16 1248 44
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
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -44 1248 -16
<< via1 >>
rect 961 586 1001 626
rect 43 532 83 536
rect 43 500 47 532
rect 47 500 79 532
rect 79 500 83 532
rect 43 496 83 500
rect 247 532 287 536
rect 247 500 251 532
rect 251 500 283 532
rect 283 500 287 532
rect 247 496 287 500
rect 757 496 797 536
rect 1165 496 1205 536
rect 349 422 389 462
rect 553 422 593 462
rect 1063 458 1103 462
rect 1063 426 1067 458
rect 1067 426 1099 458
rect 1099 426 1103 458
rect 1063 422 1103 426
rect 43 230 83 234
rect 43 198 47 230
rect 47 198 79 230
rect 79 198 83 230
rect 43 194 83 198
rect 961 230 1001 234
rect 961 198 965 230
rect 965 198 997 230
rect 997 198 1001 230
rect 961 194 1001 198
rect 247 142 287 146
rect 247 110 251 142
rect 251 110 283 142
rect 283 110 287 142
rect 247 106 287 110
rect 349 142 389 146
rect 349 110 353 142
rect 353 110 385 142
rect 385 110 389 142
rect 349 106 389 110
rect 553 142 593 146
rect 553 110 557 142
rect 557 110 589 142
rect 589 110 593 142
rect 553 106 593 110
rect 757 142 797 146
rect 757 110 761 142
rect 761 110 793 142
rect 793 110 797 142
rect 757 106 797 110
rect 1063 142 1103 146
rect 1063 110 1067 142
rect 1067 110 1099 142
rect 1099 110 1103 142
rect 1063 106 1103 110
rect 1165 142 1205 146
rect 1165 110 1169 142
rect 1169 110 1201 142
rect 1201 110 1205 142
rect 1165 106 1205 110
<< metal2 >>
rect 961 626 1001 635
rect 43 536 83 545
rect 43 234 83 496
rect 43 185 83 194
rect 247 536 287 545
rect 247 146 287 496
rect 757 536 797 545
rect 247 97 287 106
rect 349 462 389 471
rect 349 146 389 422
rect 349 97 389 106
rect 553 462 593 471
rect 553 146 593 422
rect 553 97 593 106
rect 757 146 797 496
rect 961 234 1001 586
rect 1165 536 1205 545
rect 961 185 1001 194
rect 1063 462 1103 471
rect 757 97 797 106
rect 1063 146 1103 422
rect 1063 97 1103 106
rect 1165 146 1205 496
rect 1165 97 1205 106
<< labels >>
flabel metal1 88 345 242 387 0 FreeSans 256 0 0 0 A0
port 1 nsew signal input
flabel metal1 292 267 446 309 0 FreeSans 256 0 0 0 A1
port 2 nsew signal input
flabel metal1 496 271 1160 313 0 FreeSans 256 0 0 0 S
port 3 nsew signal input
flabel metal1 853 105 1109 147 0 FreeSans 256 0 0 0 X
port 4 nsew signal output
flabel metal1 0 712 1248 800 0 FreeSans 256 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1248 44 0 FreeSans 256 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1248 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1262 720 -14 -36 1262 36
<< end >>
