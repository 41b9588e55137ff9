magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797716288
<< nwell >>
rect -48 350 1392 834
<< nmos >>
rect 98 96 124 244
rect 200 96 226 244
rect 404 96 430 244
rect 506 96 532 244
rect 608 96 634 244
rect 812 96 838 244
rect 914 96 940 244
rect 1016 96 1042 244
rect 1118 96 1144 244
rect 1220 96 1246 244
<< pmos >>
rect 98 412 124 636
rect 200 412 226 636
rect 404 412 430 636
rect 506 412 532 636
rect 608 412 634 636
rect 812 412 838 636
rect 914 412 940 636
rect 1016 412 1042 636
rect 1118 412 1144 636
rect 1220 412 1246 636
<< ndiff >>
rect 30 230 98 244
rect 30 198 44 230
rect 76 198 98 230
rect 30 96 98 198
rect 124 142 200 244
rect 124 110 146 142
rect 178 110 200 142
rect 124 96 200 110
rect 226 230 294 244
rect 226 198 248 230
rect 280 198 294 230
rect 226 96 294 198
rect 336 230 404 244
rect 336 198 350 230
rect 382 198 404 230
rect 336 96 404 198
rect 430 142 506 244
rect 430 110 452 142
rect 484 110 506 142
rect 430 96 506 110
rect 532 142 608 244
rect 532 110 554 142
rect 586 110 608 142
rect 532 96 608 110
rect 634 142 702 244
rect 634 110 656 142
rect 688 110 702 142
rect 634 96 702 110
rect 744 142 812 244
rect 744 110 758 142
rect 790 110 812 142
rect 744 96 812 110
rect 838 142 914 244
rect 838 110 860 142
rect 892 110 914 142
rect 838 96 914 110
rect 940 142 1016 244
rect 940 110 962 142
rect 994 110 1016 142
rect 940 96 1016 110
rect 1042 142 1118 244
rect 1042 110 1064 142
rect 1096 110 1118 142
rect 1042 96 1118 110
rect 1144 230 1220 244
rect 1144 198 1166 230
rect 1198 198 1220 230
rect 1144 96 1220 198
rect 1246 142 1314 244
rect 1246 110 1268 142
rect 1300 110 1314 142
rect 1246 96 1314 110
<< pdiff >>
rect 30 536 98 636
rect 30 504 44 536
rect 76 504 98 536
rect 30 412 98 504
rect 124 622 200 636
rect 124 590 146 622
rect 178 590 200 622
rect 124 412 200 590
rect 226 536 294 636
rect 226 504 248 536
rect 280 504 294 536
rect 226 412 294 504
rect 336 622 404 636
rect 336 590 350 622
rect 382 590 404 622
rect 336 412 404 590
rect 430 458 506 636
rect 430 426 452 458
rect 484 426 506 458
rect 430 412 506 426
rect 532 622 608 636
rect 532 590 554 622
rect 586 590 608 622
rect 532 412 608 590
rect 634 622 702 636
rect 634 590 656 622
rect 688 590 702 622
rect 634 412 702 590
rect 744 622 812 636
rect 744 590 758 622
rect 790 590 812 622
rect 744 412 812 590
rect 838 536 914 636
rect 838 504 860 536
rect 892 504 914 536
rect 838 412 914 504
rect 940 622 1016 636
rect 940 590 962 622
rect 994 590 1016 622
rect 940 412 1016 590
rect 1042 622 1118 636
rect 1042 590 1064 622
rect 1096 590 1118 622
rect 1042 412 1118 590
rect 1144 458 1220 636
rect 1144 426 1166 458
rect 1198 426 1220 458
rect 1144 412 1220 426
rect 1246 622 1314 636
rect 1246 590 1268 622
rect 1300 590 1314 622
rect 1246 412 1314 590
<< ndiffc >>
rect 44 198 76 230
rect 146 110 178 142
rect 248 198 280 230
rect 350 198 382 230
rect 452 110 484 142
rect 554 110 586 142
rect 656 110 688 142
rect 758 110 790 142
rect 860 110 892 142
rect 962 110 994 142
rect 1064 110 1096 142
rect 1166 198 1198 230
rect 1268 110 1300 142
<< pdiffc >>
rect 44 504 76 536
rect 146 590 178 622
rect 248 504 280 536
rect 350 590 382 622
rect 452 426 484 458
rect 554 590 586 622
rect 656 590 688 622
rect 758 590 790 622
rect 860 504 892 536
rect 962 590 994 622
rect 1064 590 1096 622
rect 1166 426 1198 458
rect 1268 590 1300 622
<< psubdiff >>
rect 0 16 1344 30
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
rect 1216 -16 1280 16
rect 1312 -16 1344 16
rect 0 -30 1344 -16
<< nsubdiff >>
rect 0 772 1344 786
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
rect 1216 740 1280 772
rect 1312 740 1344 772
rect 0 726 1344 740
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
rect 1280 -16 1312 16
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
rect 1280 740 1312 772
<< poly >>
rect 98 636 124 672
rect 200 636 226 672
rect 404 636 430 672
rect 506 636 532 672
rect 608 636 634 672
rect 812 636 838 672
rect 914 636 940 672
rect 1016 636 1042 672
rect 1118 636 1144 672
rect 1220 636 1246 672
rect 98 301 124 412
rect 200 318 226 412
rect 183 304 243 318
rect 183 301 197 304
rect 98 275 197 301
rect 98 244 124 275
rect 183 272 197 275
rect 229 301 243 304
rect 404 301 430 412
rect 506 392 532 412
rect 489 378 549 392
rect 489 346 503 378
rect 535 346 549 378
rect 489 332 549 346
rect 229 275 430 301
rect 229 272 243 275
rect 183 258 243 272
rect 200 244 226 258
rect 404 244 430 275
rect 506 244 532 332
rect 608 318 634 412
rect 608 304 702 318
rect 608 272 656 304
rect 688 301 702 304
rect 812 301 838 412
rect 914 318 940 412
rect 1016 392 1042 412
rect 999 378 1059 392
rect 999 346 1013 378
rect 1045 346 1059 378
rect 999 332 1059 346
rect 688 275 838 301
rect 688 272 702 275
rect 608 258 702 272
rect 608 244 634 258
rect 812 244 838 275
rect 897 304 957 318
rect 897 272 911 304
rect 943 272 957 304
rect 897 258 957 272
rect 914 244 940 258
rect 1016 244 1042 332
rect 1118 318 1144 412
rect 1101 304 1161 318
rect 1101 272 1115 304
rect 1147 301 1161 304
rect 1220 301 1246 412
rect 1147 275 1246 301
rect 1147 272 1161 275
rect 1101 258 1161 272
rect 1118 244 1144 258
rect 1220 244 1246 275
rect 98 60 124 96
rect 200 60 226 96
rect 404 60 430 96
rect 506 60 532 96
rect 608 60 634 96
rect 812 60 838 96
rect 914 60 940 96
rect 1016 60 1042 96
rect 1118 60 1144 96
rect 1220 60 1246 96
<< polycont >>
rect 197 272 229 304
rect 503 346 535 378
rect 656 272 688 304
rect 1013 346 1045 378
rect 911 272 943 304
rect 1115 272 1147 304
<< metal1 >>
rect 0 772 1344 800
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
rect 1216 740 1280 772
rect 1312 740 1344 772
rect 0 712 1344 740
rect 146 622 178 712
rect 146 580 178 590
rect 323 626 409 627
rect 323 586 346 626
rect 386 586 409 626
rect 323 585 409 586
rect 527 626 613 627
rect 527 586 550 626
rect 590 586 613 626
rect 527 585 613 586
rect 656 622 688 712
rect 656 580 688 590
rect 731 626 817 627
rect 731 586 754 626
rect 794 586 817 626
rect 731 585 817 586
rect 935 626 1021 627
rect 935 586 958 626
rect 998 586 1021 626
rect 935 585 1021 586
rect 1064 622 1096 712
rect 1064 580 1096 590
rect 1268 622 1300 712
rect 1268 580 1300 590
rect 439 540 1249 541
rect 34 504 44 536
rect 76 504 248 536
rect 280 504 290 536
rect 44 378 76 504
rect 439 500 448 540
rect 488 536 1249 540
rect 488 504 860 536
rect 892 504 1249 536
rect 488 500 1249 504
rect 439 499 1249 500
rect 146 462 905 463
rect 146 458 856 462
rect 146 426 452 458
rect 484 426 856 458
rect 146 422 856 426
rect 896 422 905 462
rect 1156 426 1166 458
rect 1198 426 1300 458
rect 146 421 905 422
rect 745 382 803 383
rect 745 378 754 382
rect 44 346 503 378
rect 535 346 754 378
rect 44 230 76 346
rect 745 342 754 346
rect 794 378 803 382
rect 794 346 1013 378
rect 1045 346 1055 378
rect 794 342 803 346
rect 745 341 803 342
rect 146 304 315 309
rect 901 304 1198 309
rect 146 272 197 304
rect 229 272 315 304
rect 646 272 656 304
rect 688 272 698 304
rect 901 272 911 304
rect 943 272 1115 304
rect 1147 272 1198 304
rect 146 267 315 272
rect 337 234 395 235
rect 34 198 44 230
rect 76 198 248 230
rect 280 198 290 230
rect 337 194 346 234
rect 386 230 395 234
rect 656 230 688 272
rect 901 267 1198 272
rect 1268 230 1300 426
rect 386 198 1166 230
rect 1198 198 1300 230
rect 386 194 395 198
rect 337 193 395 194
rect 146 142 178 152
rect 146 44 178 110
rect 438 146 498 157
rect 438 106 448 146
rect 488 106 498 146
rect 438 95 498 106
rect 540 146 600 157
rect 540 106 550 146
rect 590 106 600 146
rect 540 95 600 106
rect 656 142 688 152
rect 656 44 688 110
rect 744 146 804 157
rect 744 106 754 146
rect 794 106 804 146
rect 744 95 804 106
rect 846 146 906 157
rect 846 106 856 146
rect 896 106 906 146
rect 846 95 906 106
rect 948 146 1008 157
rect 948 106 958 146
rect 998 106 1008 146
rect 948 95 1008 106
rect 1064 142 1096 152
rect 1064 44 1096 110
rect 1268 142 1300 152
rect 1268 44 1300 110
rect 0 16 1344 44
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
rect 1216 -16 1280 16
rect 1312 -16 1344 16
rect 0 -44 1344 -16
<< via1 >>
rect 346 622 386 626
rect 346 590 350 622
rect 350 590 382 622
rect 382 590 386 622
rect 346 586 386 590
rect 550 622 590 626
rect 550 590 554 622
rect 554 590 586 622
rect 586 590 590 622
rect 550 586 590 590
rect 754 622 794 626
rect 754 590 758 622
rect 758 590 790 622
rect 790 590 794 622
rect 754 586 794 590
rect 958 622 998 626
rect 958 590 962 622
rect 962 590 994 622
rect 994 590 998 622
rect 958 586 998 590
rect 448 500 488 540
rect 856 422 896 462
rect 754 342 794 382
rect 346 230 386 234
rect 346 198 350 230
rect 350 198 382 230
rect 382 198 386 230
rect 346 194 386 198
rect 448 142 488 146
rect 448 110 452 142
rect 452 110 484 142
rect 484 110 488 142
rect 448 106 488 110
rect 550 142 590 146
rect 550 110 554 142
rect 554 110 586 142
rect 586 110 590 142
rect 550 106 590 110
rect 754 142 794 146
rect 754 110 758 142
rect 758 110 790 142
rect 790 110 794 142
rect 754 106 794 110
rect 856 142 896 146
rect 856 110 860 142
rect 860 110 892 142
rect 892 110 896 142
rect 856 106 896 110
rect 958 142 998 146
rect 958 110 962 142
rect 962 110 994 142
rect 994 110 998 142
rect 958 106 998 110
<< metal2 >>
rect 346 626 386 635
rect 346 234 386 586
rect 550 626 590 635
rect 346 185 386 194
rect 448 540 488 549
rect 448 146 488 500
rect 448 97 488 106
rect 550 146 590 586
rect 550 97 590 106
rect 754 626 794 635
rect 754 382 794 586
rect 958 626 998 635
rect 754 146 794 342
rect 754 97 794 106
rect 856 462 896 471
rect 856 146 896 422
rect 856 97 896 106
rect 958 146 998 586
rect 958 97 998 106
<< labels >>
flabel metal1 146 267 315 309 0 FreeSans 256 0 0 0 A
port 1 nsew signal input
flabel metal1 901 267 1198 309 0 FreeSans 256 0 0 0 B
port 2 nsew signal input
flabel metal1 439 499 1249 541 0 FreeSans 256 0 0 0 X
port 3 nsew signal output
flabel metal1 146 421 905 463 0 FreeSans 256 0 0 0 X_N
port 4 nsew signal output
flabel metal1 0 712 1344 800 0 FreeSans 256 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1344 44 0 FreeSans 256 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1358 720 -14 -36 1358 36
<< end >>
