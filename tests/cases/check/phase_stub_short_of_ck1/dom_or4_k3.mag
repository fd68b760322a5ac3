magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 0 378 1536 756
<< nmos >>
rect 359 94 385 242
rect 467 94 493 242
rect 575 94 601 242
rect 683 94 709 242
rect 791 94 817 242
rect 899 94 925 242
rect 1007 94 1033 242
rect 1227 162 1253 282
<< pmos >>
rect 359 440 385 500
rect 569 440 595 500
rect 1227 440 1253 680
rect 1335 440 1361 680
<< ndiff >>
rect 288 208 359 242
rect 288 176 302 208
rect 334 176 359 208
rect 288 140 359 176
rect 288 108 302 140
rect 334 108 359 140
rect 288 94 359 108
rect 385 228 467 242
rect 385 196 410 228
rect 442 196 467 228
rect 385 94 467 196
rect 493 140 575 242
rect 493 108 518 140
rect 550 108 575 140
rect 493 94 575 108
rect 601 228 683 242
rect 601 196 626 228
rect 658 196 683 228
rect 601 94 683 196
rect 709 140 791 242
rect 709 108 734 140
rect 766 108 791 140
rect 709 94 791 108
rect 817 228 899 242
rect 817 196 842 228
rect 874 196 899 228
rect 817 94 899 196
rect 925 140 1007 242
rect 925 108 950 140
rect 982 108 1007 140
rect 925 94 1007 108
rect 1033 228 1104 242
rect 1033 196 1058 228
rect 1090 196 1104 228
rect 1033 94 1104 196
rect 1156 208 1227 282
rect 1156 176 1170 208
rect 1202 176 1227 208
rect 1156 162 1227 176
rect 1253 208 1324 282
rect 1253 176 1278 208
rect 1310 176 1324 208
rect 1253 162 1324 176
<< pdiff >>
rect 1156 622 1227 680
rect 1156 590 1170 622
rect 1202 590 1227 622
rect 1156 554 1227 590
rect 1156 522 1170 554
rect 1202 522 1227 554
rect 288 486 359 500
rect 288 454 302 486
rect 334 454 359 486
rect 288 440 359 454
rect 385 486 456 500
rect 385 454 410 486
rect 442 454 456 486
rect 385 440 456 454
rect 498 486 569 500
rect 498 454 512 486
rect 544 454 569 486
rect 498 440 569 454
rect 595 486 666 500
rect 595 454 620 486
rect 652 454 666 486
rect 595 440 666 454
rect 1156 486 1227 522
rect 1156 454 1170 486
rect 1202 454 1227 486
rect 1156 440 1227 454
rect 1253 622 1335 680
rect 1253 590 1278 622
rect 1310 590 1335 622
rect 1253 554 1335 590
rect 1253 522 1278 554
rect 1310 522 1335 554
rect 1253 486 1335 522
rect 1253 454 1278 486
rect 1310 454 1335 486
rect 1253 440 1335 454
rect 1361 622 1432 680
rect 1361 590 1386 622
rect 1418 590 1432 622
rect 1361 554 1432 590
rect 1361 522 1386 554
rect 1418 522 1432 554
rect 1361 486 1432 522
rect 1361 454 1386 486
rect 1418 454 1432 486
rect 1361 440 1432 454
<< ndiffc >>
rect 302 176 334 208
rect 302 108 334 140
rect 410 196 442 228
rect 518 108 550 140
rect 626 196 658 228
rect 734 108 766 140
rect 842 196 874 228
rect 950 108 982 140
rect 1058 196 1090 228
rect 1170 176 1202 208
rect 1278 176 1310 208
<< pdiffc >>
rect 1170 590 1202 622
rect 1170 522 1202 554
rect 302 454 334 486
rect 410 454 442 486
rect 512 454 544 486
rect 620 454 652 486
rect 1170 454 1202 486
rect 1278 590 1310 622
rect 1278 522 1310 554
rect 1278 454 1310 486
rect 1386 590 1418 622
rect 1386 522 1418 554
rect 1386 454 1418 486
<< psubdiff >>
rect 96 67 224 81
rect 96 35 110 67
rect 210 35 224 67
rect 96 21 224 35
<< nsubdiff >>
rect 96 694 224 708
rect 96 662 110 694
rect 210 662 224 694
rect 96 648 224 662
<< psubdiffcont >>
rect 110 35 210 67
<< nsubdiffcont >>
rect 110 662 210 694
<< poly >>
rect 1227 680 1253 716
rect 1335 680 1361 716
rect 566 574 626 588
rect 566 542 580 574
rect 612 542 626 574
rect 359 500 385 536
rect 566 528 626 542
rect 569 500 595 528
rect 246 360 306 374
rect 246 328 260 360
rect 292 340 306 360
rect 359 340 385 440
rect 569 404 595 440
rect 1227 418 1253 440
rect 1335 418 1361 440
rect 1078 404 1361 418
rect 1078 372 1092 404
rect 1124 372 1361 404
rect 1078 358 1361 372
rect 292 328 601 340
rect 246 314 601 328
rect 359 242 385 314
rect 467 242 493 314
rect 575 242 601 314
rect 683 320 750 334
rect 683 288 704 320
rect 736 288 750 320
rect 683 274 750 288
rect 786 320 846 334
rect 786 288 800 320
rect 832 288 846 320
rect 786 274 846 288
rect 882 320 942 334
rect 882 288 896 320
rect 928 288 942 320
rect 882 274 942 288
rect 978 320 1038 334
rect 978 288 992 320
rect 1024 288 1038 320
rect 978 274 1038 288
rect 1227 282 1253 358
rect 683 242 709 274
rect 791 242 817 274
rect 899 242 925 274
rect 1007 242 1033 274
rect 1227 144 1253 162
rect 1186 130 1253 144
rect 1186 98 1200 130
rect 1232 98 1253 130
rect 359 58 385 94
rect 467 58 493 94
rect 575 58 601 94
rect 683 58 709 94
rect 791 58 817 94
rect 899 58 925 94
rect 1007 58 1033 94
rect 1186 84 1253 98
<< polycont >>
rect 580 542 612 574
rect 260 328 292 360
rect 1092 372 1124 404
rect 704 288 736 320
rect 800 288 832 320
rect 896 288 928 320
rect 992 288 1024 320
rect 1200 98 1232 130
<< metal1 >>
rect 0 712 1536 756
rect 100 694 220 712
rect 100 662 110 694
rect 210 662 220 694
rect 100 652 220 662
rect 302 486 334 712
rect 302 444 334 454
rect 410 486 442 496
rect 410 404 442 454
rect 512 486 544 712
rect 1170 622 1202 676
rect 1170 584 1202 590
rect 580 578 1202 584
rect 580 574 1066 578
rect 612 542 1066 574
rect 580 538 1066 542
rect 1106 554 1202 578
rect 1106 538 1170 554
rect 580 532 1170 538
rect 512 444 544 454
rect 620 486 652 496
rect 620 404 652 454
rect 1170 486 1202 522
rect 1170 404 1202 454
rect 1278 622 1310 712
rect 1278 554 1310 590
rect 1278 486 1310 522
rect 1278 444 1310 454
rect 1386 622 1418 676
rect 1386 554 1418 590
rect 1386 486 1418 522
rect 1386 404 1418 454
rect 410 372 1092 404
rect 1124 372 1134 404
rect 1170 372 1418 404
rect 28 360 306 365
rect 28 328 260 360
rect 292 328 306 360
rect 28 307 306 328
rect 690 324 750 334
rect 690 284 700 324
rect 740 284 750 324
rect 690 274 750 284
rect 786 324 846 334
rect 786 284 796 324
rect 836 284 846 324
rect 786 274 846 284
rect 882 324 942 334
rect 882 284 892 324
rect 932 284 942 324
rect 882 274 942 284
rect 978 324 1038 334
rect 978 284 988 324
rect 1028 284 1038 324
rect 978 274 1038 284
rect 410 228 1090 238
rect 302 208 334 218
rect 442 206 626 228
rect 410 186 442 196
rect 658 206 842 228
rect 626 186 658 196
rect 874 206 1058 228
rect 842 186 874 196
rect 1058 186 1090 196
rect 1170 208 1202 372
rect 302 140 334 176
rect 1170 166 1202 176
rect 1278 208 1310 278
rect 100 67 220 77
rect 100 44 110 67
rect 0 35 110 44
rect 210 44 220 67
rect 302 44 334 108
rect 518 140 550 150
rect 518 44 550 108
rect 734 140 766 150
rect 950 140 982 150
rect 766 108 950 130
rect 982 108 1200 130
rect 734 98 1200 108
rect 1232 98 1242 130
rect 786 44 846 62
rect 882 44 942 62
rect 978 44 1038 62
rect 1278 44 1310 176
rect 210 35 1536 44
rect 0 0 1536 35
<< via1 >>
rect 1066 538 1106 578
rect 700 320 740 324
rect 700 288 704 320
rect 704 288 736 320
rect 736 288 740 320
rect 700 284 740 288
rect 796 320 836 324
rect 796 288 800 320
rect 800 288 832 320
rect 832 288 836 320
rect 796 284 836 288
rect 892 320 932 324
rect 892 288 896 320
rect 896 288 928 320
rect 928 288 932 320
rect 892 284 932 288
rect 988 320 1028 324
rect 988 288 992 320
rect 992 288 1024 320
rect 1024 288 1028 320
rect 988 284 1028 288
<< metal2 >>
rect 28 114 68 756
rect 124 282 164 756
rect 220 450 260 756
rect 700 608 740 618
rect 219 440 261 450
rect 219 400 220 440
rect 260 400 261 440
rect 219 390 261 400
rect 123 272 165 282
rect 123 232 124 272
rect 164 232 165 272
rect 123 222 165 232
rect 27 104 69 114
rect 27 64 28 104
rect 68 64 69 104
rect 27 54 69 64
rect 28 0 68 54
rect 124 0 164 222
rect 220 0 260 390
rect 700 324 740 568
rect 1056 608 1116 628
rect 1056 538 1066 608
rect 1106 538 1116 608
rect 1056 528 1116 538
rect 700 275 740 284
rect 796 324 836 333
rect 796 21 836 284
rect 892 324 932 333
rect 892 21 932 284
rect 988 324 1028 333
rect 988 21 1028 284
<< via2 >>
rect 700 568 740 608
rect 220 400 260 440
rect 124 232 164 272
rect 28 64 68 104
rect 1066 578 1106 608
rect 1066 568 1106 578
<< metal3 >>
rect 0 568 700 608
rect 740 568 750 608
rect 1056 568 1066 608
rect 1106 568 1536 608
rect 210 440 270 441
rect 0 400 220 440
rect 260 400 1536 440
rect 210 399 270 400
rect 114 272 174 273
rect 0 232 124 272
rect 164 232 1536 272
rect 114 231 174 232
rect 18 104 78 105
rect 0 64 28 104
rect 68 64 1536 104
rect 18 63 78 64
<< labels >>
rlabel metal1 410 372 442 404 0 dynamic
rlabel metal3 0 568 40 608 0 A
port 1 nsew signal input
rlabel metal2 796 21 836 333 0 B
port 2 nsew signal input
rlabel metal2 892 21 932 333 0 C
port 3 nsew signal input
rlabel metal2 988 21 1028 333 0 D
port 4 nsew signal input
rlabel metal1 28 307 306 365 0 CK
port 5 nsew clock input
rlabel metal3 1496 568 1536 608 0 Y
port 6 nsew signal output
rlabel metal2 28 0 68 756 0 CK1
port 7 nsew clock input
rlabel metal2 124 0 164 756 0 CK2
port 8 nsew clock input
rlabel metal2 220 0 260 756 0 CK3
port 9 nsew clock input
rlabel metal1 0 712 1536 756 0 VDD
port 10 nsew power bidirectional
rlabel metal1 0 0 1536 44 0 VSS
port 11 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1536 756
string MASKHINTS_PSD 90 0 230 87 0 378 78 756 78 378 242 630 242 378 1536 756
<< end >>
