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
rect 608 96 634 244
rect 710 96 736 244
rect 812 96 838 244
rect 914 96 940 244
rect 1118 96 1144 244
rect 1220 96 1246 244
<< pmos >>
rect 98 412 124 636
rect 200 468 226 636
rect 302 468 328 636
rect 404 412 430 636
rect 710 412 736 636
rect 812 412 838 636
rect 1016 468 1042 636
rect 1118 468 1144 636
rect 1220 412 1246 636
<< ndiff >>
rect 30 222 98 244
rect 30 190 44 222
rect 76 190 98 222
rect 30 96 98 190
rect 124 142 200 244
rect 124 110 146 142
rect 178 110 200 142
rect 124 96 200 110
rect 226 222 294 244
rect 226 190 248 222
rect 280 190 294 222
rect 226 96 294 190
rect 336 142 404 244
rect 336 110 350 142
rect 382 110 404 142
rect 336 96 404 110
rect 430 142 498 244
rect 430 110 452 142
rect 484 110 498 142
rect 430 96 498 110
rect 540 142 608 244
rect 540 110 554 142
rect 586 110 608 142
rect 540 96 608 110
rect 634 222 710 244
rect 634 190 656 222
rect 688 190 710 222
rect 634 96 710 190
rect 736 142 812 244
rect 736 110 758 142
rect 790 110 812 142
rect 736 96 812 110
rect 838 222 914 244
rect 838 190 860 222
rect 892 190 914 222
rect 838 96 914 190
rect 940 142 1008 244
rect 940 110 962 142
rect 994 110 1008 142
rect 940 96 1008 110
rect 1050 222 1118 244
rect 1050 190 1064 222
rect 1096 190 1118 222
rect 1050 96 1118 190
rect 1144 142 1220 244
rect 1144 110 1166 142
rect 1198 110 1220 142
rect 1144 96 1220 110
rect 1246 222 1314 244
rect 1246 190 1268 222
rect 1300 190 1314 222
rect 1246 96 1314 190
<< pdiff >>
rect 30 464 98 636
rect 30 432 44 464
rect 76 432 98 464
rect 30 412 98 432
rect 124 622 200 636
rect 124 590 146 622
rect 178 590 200 622
rect 124 468 200 590
rect 226 542 302 636
rect 226 510 248 542
rect 280 510 302 542
rect 226 468 302 510
rect 328 622 404 636
rect 328 590 350 622
rect 382 590 404 622
rect 328 468 404 590
rect 124 412 170 468
rect 358 412 404 468
rect 430 464 498 636
rect 430 432 452 464
rect 484 432 498 464
rect 430 412 498 432
rect 642 542 710 636
rect 642 510 656 542
rect 688 510 710 542
rect 642 412 710 510
rect 736 464 812 636
rect 736 432 758 464
rect 790 432 812 464
rect 736 412 812 432
rect 838 622 906 636
rect 838 590 860 622
rect 892 590 906 622
rect 838 412 906 590
rect 948 622 1016 636
rect 948 590 962 622
rect 994 590 1016 622
rect 948 468 1016 590
rect 1042 542 1118 636
rect 1042 510 1064 542
rect 1096 510 1118 542
rect 1042 468 1118 510
rect 1144 622 1220 636
rect 1144 590 1166 622
rect 1198 590 1220 622
rect 1144 468 1220 590
rect 1174 412 1220 468
rect 1246 464 1314 636
rect 1246 432 1268 464
rect 1300 432 1314 464
rect 1246 412 1314 432
<< ndiffc >>
rect 44 190 76 222
rect 146 110 178 142
rect 248 190 280 222
rect 350 110 382 142
rect 452 110 484 142
rect 554 110 586 142
rect 656 190 688 222
rect 758 110 790 142
rect 860 190 892 222
rect 962 110 994 142
rect 1064 190 1096 222
rect 1166 110 1198 142
rect 1268 190 1300 222
<< pdiffc >>
rect 44 432 76 464
rect 146 590 178 622
rect 248 510 280 542
rect 350 590 382 622
rect 452 432 484 464
rect 656 510 688 542
rect 758 432 790 464
rect 860 590 892 622
rect 962 590 994 622
rect 1064 510 1096 542
rect 1166 590 1198 622
rect 1268 432 1300 464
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
rect 302 636 328 672
rect 404 636 430 672
rect 710 636 736 672
rect 812 636 838 672
rect 1016 636 1042 672
rect 1118 636 1144 672
rect 1220 636 1246 672
rect 98 398 124 412
rect 81 384 141 398
rect 81 352 95 384
rect 127 352 141 384
rect 81 338 141 352
rect 98 244 124 338
rect 200 318 226 468
rect 302 398 328 468
rect 404 398 430 412
rect 285 384 345 398
rect 285 352 299 384
rect 331 352 345 384
rect 285 338 345 352
rect 387 384 447 398
rect 387 352 401 384
rect 433 352 447 384
rect 183 304 243 318
rect 183 272 197 304
rect 229 301 243 304
rect 302 301 328 338
rect 229 275 328 301
rect 229 272 243 275
rect 183 258 243 272
rect 302 258 328 275
rect 387 304 447 352
rect 591 384 651 398
rect 591 352 605 384
rect 637 381 651 384
rect 710 381 736 412
rect 637 355 736 381
rect 637 352 651 355
rect 591 338 651 352
rect 387 272 401 304
rect 433 272 447 304
rect 387 258 447 272
rect 200 244 226 258
rect 404 244 430 258
rect 608 244 634 338
rect 710 244 736 355
rect 812 318 838 412
rect 1016 398 1042 468
rect 999 384 1059 398
rect 999 352 1013 384
rect 1045 352 1059 384
rect 999 338 1059 352
rect 795 304 855 318
rect 795 272 809 304
rect 841 301 855 304
rect 914 301 940 318
rect 841 275 940 301
rect 841 272 855 275
rect 795 258 855 272
rect 812 244 838 258
rect 914 244 940 275
rect 1016 301 1042 338
rect 1118 318 1144 468
rect 1220 398 1246 412
rect 1203 384 1263 398
rect 1203 352 1217 384
rect 1249 352 1263 384
rect 1203 338 1263 352
rect 1101 304 1161 318
rect 1101 301 1115 304
rect 1016 275 1115 301
rect 1016 258 1042 275
rect 1101 272 1115 275
rect 1147 272 1161 304
rect 1101 258 1161 272
rect 1118 244 1144 258
rect 1220 244 1246 338
rect 98 60 124 96
rect 200 60 226 96
rect 404 60 430 96
rect 608 60 634 96
rect 710 60 736 96
rect 812 60 838 96
rect 914 60 940 96
rect 1118 60 1144 96
rect 1220 60 1246 96
<< polycont >>
rect 95 352 127 384
rect 299 352 331 384
rect 401 352 433 384
rect 197 272 229 304
rect 605 352 637 384
rect 401 272 433 304
rect 1013 352 1045 384
rect 809 272 841 304
rect 1217 352 1249 384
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
rect 350 622 382 712
rect 962 622 994 712
rect 442 590 860 622
rect 892 590 902 622
rect 350 580 382 590
rect 235 546 293 547
rect 235 506 244 546
rect 284 542 293 546
rect 452 542 484 590
rect 962 580 994 590
rect 1166 622 1198 712
rect 1166 580 1198 590
rect 284 510 494 542
rect 646 510 656 542
rect 688 510 1064 542
rect 1096 510 1106 542
rect 284 506 293 510
rect 235 505 293 506
rect 439 468 497 469
rect 34 432 44 464
rect 76 432 341 464
rect 34 384 239 389
rect 299 384 331 432
rect 439 428 448 468
rect 488 464 497 468
rect 745 468 803 469
rect 745 464 754 468
rect 794 464 803 468
rect 911 464 943 510
rect 488 432 647 464
rect 697 432 754 464
rect 794 432 851 464
rect 901 432 953 464
rect 1003 432 1268 464
rect 1300 432 1310 464
rect 488 428 497 432
rect 439 427 497 428
rect 605 384 637 432
rect 745 428 754 432
rect 794 428 803 432
rect 745 427 803 428
rect 911 384 943 432
rect 1013 384 1045 432
rect 1105 384 1310 389
rect 34 352 95 384
rect 127 352 239 384
rect 289 352 299 384
rect 331 352 341 384
rect 391 352 401 384
rect 433 352 443 384
rect 595 352 605 384
rect 637 352 647 384
rect 901 352 953 384
rect 1003 352 1013 384
rect 1045 352 1055 384
rect 1105 352 1217 384
rect 1249 352 1310 384
rect 34 347 239 352
rect 401 309 433 352
rect 391 304 851 309
rect 911 304 943 352
rect 1105 347 1310 352
rect 34 272 197 304
rect 229 272 239 304
rect 391 272 401 304
rect 433 272 809 304
rect 841 272 851 304
rect 901 272 953 304
rect 1105 272 1115 304
rect 1147 272 1310 304
rect 44 222 76 272
rect 391 267 851 272
rect 235 226 293 227
rect 34 190 44 222
rect 76 190 86 222
rect 235 186 244 226
rect 284 222 293 226
rect 911 222 943 272
rect 1268 222 1300 272
rect 284 190 656 222
rect 688 190 698 222
rect 850 190 860 222
rect 892 190 1064 222
rect 1096 190 1106 222
rect 1258 190 1268 222
rect 1300 190 1310 222
rect 284 186 293 190
rect 235 185 293 186
rect 146 142 178 152
rect 146 44 178 110
rect 350 142 382 152
rect 350 44 382 110
rect 431 146 506 150
rect 431 106 448 146
rect 488 106 506 146
rect 431 84 506 106
rect 544 146 1004 147
rect 544 142 754 146
rect 794 142 1004 146
rect 544 110 554 142
rect 586 110 754 142
rect 794 110 962 142
rect 994 110 1004 142
rect 544 106 754 110
rect 794 106 1004 110
rect 544 105 1004 106
rect 1166 142 1198 152
rect 1166 44 1198 110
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
rect 244 542 284 546
rect 244 510 248 542
rect 248 510 280 542
rect 280 510 284 542
rect 244 506 284 510
rect 448 464 488 468
rect 754 464 794 468
rect 448 432 452 464
rect 452 432 484 464
rect 484 432 488 464
rect 754 432 758 464
rect 758 432 790 464
rect 790 432 794 464
rect 448 428 488 432
rect 754 428 794 432
rect 244 222 284 226
rect 244 190 248 222
rect 248 190 280 222
rect 280 190 284 222
rect 244 186 284 190
rect 448 142 488 146
rect 448 110 452 142
rect 452 110 484 142
rect 484 110 488 142
rect 448 106 488 110
rect 754 142 794 146
rect 754 110 758 142
rect 758 110 790 142
rect 790 110 794 142
rect 754 106 794 110
<< metal2 >>
rect 244 546 284 555
rect 244 226 284 506
rect 244 177 284 186
rect 448 468 488 477
rect 448 146 488 428
rect 448 97 488 106
rect 754 468 794 477
rect 754 146 794 428
rect 754 97 794 106
<< labels >>
flabel metal1 34 347 239 389 0 FreeSans 256 0 0 0 A0
port 1 nsew signal input
flabel metal1 1105 347 1310 389 0 FreeSans 256 0 0 0 A1
port 2 nsew signal input
flabel metal1 391 267 851 309 0 FreeSans 256 0 0 0 S
port 3 nsew signal input
flabel metal1 544 105 1004 147 0 FreeSans 256 0 0 0 X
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
