magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 0 378 2496 756
<< nmos >>
rect 359 94 385 242
rect 467 94 493 242
rect 575 94 601 242
rect 683 94 709 242
rect 791 94 817 242
rect 899 94 925 242
rect 1007 94 1033 242
rect 1217 162 1243 222
rect 1427 90 1453 310
rect 1535 90 1561 310
rect 1745 90 1771 150
rect 1955 90 1981 290
rect 2165 90 2191 210
<< pmos >>
rect 359 440 385 500
rect 569 440 595 500
rect 1217 440 1243 500
rect 1427 440 1453 500
rect 1535 440 1561 500
rect 1745 440 1771 680
rect 1955 440 1981 500
rect 2165 440 2191 680
rect 2273 440 2299 680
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
rect 1356 272 1427 310
rect 1356 240 1370 272
rect 1402 240 1427 272
rect 1033 94 1104 196
rect 1146 208 1217 222
rect 1146 176 1160 208
rect 1192 176 1217 208
rect 1146 162 1217 176
rect 1243 208 1314 222
rect 1243 176 1268 208
rect 1300 176 1314 208
rect 1243 162 1314 176
rect 1356 204 1427 240
rect 1356 172 1370 204
rect 1402 172 1427 204
rect 1356 136 1427 172
rect 1356 104 1370 136
rect 1402 104 1427 136
rect 1356 90 1427 104
rect 1453 90 1535 310
rect 1561 272 1632 310
rect 1561 240 1586 272
rect 1618 240 1632 272
rect 1561 204 1632 240
rect 1561 172 1586 204
rect 1618 172 1632 204
rect 1561 136 1632 172
rect 1884 272 1955 290
rect 1884 240 1898 272
rect 1930 240 1955 272
rect 1884 204 1955 240
rect 1884 172 1898 204
rect 1930 172 1955 204
rect 1561 104 1586 136
rect 1618 104 1632 136
rect 1561 90 1632 104
rect 1674 136 1745 150
rect 1674 104 1688 136
rect 1720 104 1745 136
rect 1674 90 1745 104
rect 1771 136 1842 150
rect 1771 104 1796 136
rect 1828 104 1842 136
rect 1771 90 1842 104
rect 1884 136 1955 172
rect 1884 104 1898 136
rect 1930 104 1955 136
rect 1884 90 1955 104
rect 1981 272 2052 290
rect 1981 240 2006 272
rect 2038 240 2052 272
rect 1981 204 2052 240
rect 1981 172 2006 204
rect 2038 172 2052 204
rect 1981 136 2052 172
rect 1981 104 2006 136
rect 2038 104 2052 136
rect 1981 90 2052 104
rect 2094 136 2165 210
rect 2094 104 2108 136
rect 2140 104 2165 136
rect 2094 90 2165 104
rect 2191 136 2262 210
rect 2191 104 2216 136
rect 2248 104 2262 136
rect 2191 90 2262 104
<< pdiff >>
rect 1674 622 1745 680
rect 1674 590 1688 622
rect 1720 590 1745 622
rect 1674 554 1745 590
rect 1674 522 1688 554
rect 1720 522 1745 554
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
rect 1146 486 1217 500
rect 1146 454 1160 486
rect 1192 454 1217 486
rect 1146 440 1217 454
rect 1243 486 1314 500
rect 1243 454 1268 486
rect 1300 454 1314 486
rect 1243 440 1314 454
rect 1356 486 1427 500
rect 1356 454 1370 486
rect 1402 454 1427 486
rect 1356 440 1427 454
rect 1453 486 1535 500
rect 1453 454 1478 486
rect 1510 454 1535 486
rect 1453 440 1535 454
rect 1561 486 1632 500
rect 1561 454 1586 486
rect 1618 454 1632 486
rect 1561 440 1632 454
rect 1674 486 1745 522
rect 1674 454 1688 486
rect 1720 454 1745 486
rect 1674 440 1745 454
rect 1771 622 1842 680
rect 1771 590 1796 622
rect 1828 590 1842 622
rect 2094 622 2165 680
rect 1771 554 1842 590
rect 1771 522 1796 554
rect 1828 522 1842 554
rect 1771 486 1842 522
rect 2094 590 2108 622
rect 2140 590 2165 622
rect 2094 554 2165 590
rect 2094 522 2108 554
rect 2140 522 2165 554
rect 1771 454 1796 486
rect 1828 454 1842 486
rect 1771 440 1842 454
rect 1884 486 1955 500
rect 1884 454 1898 486
rect 1930 454 1955 486
rect 1884 440 1955 454
rect 1981 486 2052 500
rect 1981 454 2006 486
rect 2038 454 2052 486
rect 1981 440 2052 454
rect 2094 486 2165 522
rect 2094 454 2108 486
rect 2140 454 2165 486
rect 2094 440 2165 454
rect 2191 622 2273 680
rect 2191 590 2216 622
rect 2248 590 2273 622
rect 2191 554 2273 590
rect 2191 522 2216 554
rect 2248 522 2273 554
rect 2191 486 2273 522
rect 2191 454 2216 486
rect 2248 454 2273 486
rect 2191 440 2273 454
rect 2299 622 2370 680
rect 2299 590 2324 622
rect 2356 590 2370 622
rect 2299 554 2370 590
rect 2299 522 2324 554
rect 2356 522 2370 554
rect 2299 486 2370 522
rect 2299 454 2324 486
rect 2356 454 2370 486
rect 2299 440 2370 454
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
rect 1370 240 1402 272
rect 1160 176 1192 208
rect 1268 176 1300 208
rect 1370 172 1402 204
rect 1370 104 1402 136
rect 1586 240 1618 272
rect 1586 172 1618 204
rect 1898 240 1930 272
rect 1898 172 1930 204
rect 1586 104 1618 136
rect 1688 104 1720 136
rect 1796 104 1828 136
rect 1898 104 1930 136
rect 2006 240 2038 272
rect 2006 172 2038 204
rect 2006 104 2038 136
rect 2108 104 2140 136
rect 2216 104 2248 136
<< pdiffc >>
rect 1688 590 1720 622
rect 1688 522 1720 554
rect 302 454 334 486
rect 410 454 442 486
rect 512 454 544 486
rect 620 454 652 486
rect 1160 454 1192 486
rect 1268 454 1300 486
rect 1370 454 1402 486
rect 1478 454 1510 486
rect 1586 454 1618 486
rect 1688 454 1720 486
rect 1796 590 1828 622
rect 1796 522 1828 554
rect 2108 590 2140 622
rect 2108 522 2140 554
rect 1796 454 1828 486
rect 1898 454 1930 486
rect 2006 454 2038 486
rect 2108 454 2140 486
rect 2216 590 2248 622
rect 2216 522 2248 554
rect 2216 454 2248 486
rect 2324 590 2356 622
rect 2324 522 2356 554
rect 2324 454 2356 486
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
rect 1745 680 1771 716
rect 2165 680 2191 716
rect 2273 680 2299 716
rect 1498 636 1561 650
rect 1498 604 1512 636
rect 1544 604 1561 636
rect 1498 590 1561 604
rect 566 574 626 588
rect 566 542 580 574
rect 612 542 626 574
rect 359 500 385 536
rect 566 528 626 542
rect 569 500 595 528
rect 1217 500 1243 536
rect 1427 500 1453 536
rect 1535 500 1561 590
rect 1918 578 1981 592
rect 1918 546 1932 578
rect 1964 546 1981 578
rect 1918 532 1981 546
rect 1955 500 1981 532
rect 246 360 306 374
rect 246 328 260 360
rect 292 340 306 360
rect 359 340 385 440
rect 569 404 595 440
rect 1217 356 1243 440
rect 1427 356 1453 440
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
rect 1217 330 1453 356
rect 683 242 709 274
rect 791 242 817 274
rect 899 242 925 274
rect 1007 242 1033 274
rect 1217 222 1243 330
rect 1427 310 1453 330
rect 1535 310 1561 440
rect 1745 325 1771 440
rect 1745 311 1812 325
rect 1217 144 1243 162
rect 1176 130 1243 144
rect 1176 98 1190 130
rect 1222 98 1243 130
rect 359 58 385 94
rect 467 58 493 94
rect 575 58 601 94
rect 683 58 709 94
rect 791 58 817 94
rect 899 58 925 94
rect 1007 58 1033 94
rect 1176 84 1243 98
rect 1745 279 1766 311
rect 1798 279 1812 311
rect 1955 290 1981 440
rect 2165 376 2191 440
rect 2273 376 2299 440
rect 2165 350 2299 376
rect 2165 310 2191 350
rect 2165 296 2232 310
rect 1745 265 1812 279
rect 1745 150 1771 265
rect 2165 264 2186 296
rect 2218 264 2232 296
rect 2165 250 2232 264
rect 2165 210 2191 250
rect 1427 54 1453 90
rect 1535 54 1561 90
rect 1745 54 1771 90
rect 1955 54 1981 90
rect 2165 54 2191 90
<< polycont >>
rect 1512 604 1544 636
rect 580 542 612 574
rect 1932 546 1964 578
rect 260 328 292 360
rect 704 288 736 320
rect 800 288 832 320
rect 896 288 928 320
rect 992 288 1024 320
rect 1190 98 1222 130
rect 1766 279 1798 311
rect 2186 264 2218 296
<< metal1 >>
rect 0 712 2496 756
rect 100 694 220 712
rect 100 662 110 694
rect 210 662 220 694
rect 100 652 220 662
rect 302 486 334 712
rect 302 444 334 454
rect 410 486 442 496
rect 410 404 442 454
rect 512 486 544 712
rect 580 584 612 646
rect 580 574 1192 584
rect 612 542 1192 574
rect 580 532 1192 542
rect 512 444 544 454
rect 620 486 652 496
rect 620 404 652 454
rect 1160 486 1192 532
rect 1071 408 1113 417
rect 1071 404 1072 408
rect 410 372 1072 404
rect 1071 368 1072 372
rect 1112 368 1113 408
rect 20 360 345 365
rect 20 328 260 360
rect 292 356 345 360
rect 1071 359 1113 368
rect 292 328 304 356
rect 20 316 304 328
rect 344 316 345 356
rect 20 307 345 316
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
rect 1160 208 1192 454
rect 1268 486 1300 712
rect 1268 444 1300 454
rect 1370 486 1402 712
rect 1507 636 1549 646
rect 1507 604 1512 636
rect 1544 604 1549 636
rect 1507 581 1549 604
rect 1507 541 1508 581
rect 1548 541 1549 581
rect 1507 532 1549 541
rect 1370 444 1402 454
rect 1478 486 1510 496
rect 1478 392 1510 454
rect 1586 486 1618 712
rect 1688 622 1720 676
rect 1796 622 1828 712
rect 1683 581 1725 590
rect 1683 541 1684 581
rect 1724 541 1725 581
rect 1683 532 1688 541
rect 1586 444 1618 454
rect 1720 532 1725 541
rect 1796 554 1828 590
rect 1688 486 1720 522
rect 1478 360 1618 392
rect 1370 272 1402 306
rect 302 140 334 176
rect 1160 166 1192 176
rect 1268 208 1300 218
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
rect 1071 134 1113 143
rect 1071 130 1072 134
rect 982 108 1072 130
rect 734 98 1072 108
rect 1071 94 1072 98
rect 1112 130 1113 134
rect 1112 98 1190 130
rect 1222 98 1232 130
rect 1112 94 1113 98
rect 1071 85 1113 94
rect 786 44 846 62
rect 882 44 942 62
rect 978 44 1038 62
rect 1268 44 1300 176
rect 1370 204 1402 240
rect 1586 272 1618 360
rect 1586 229 1618 240
rect 1370 136 1402 172
rect 1581 220 1623 229
rect 1581 180 1582 220
rect 1622 180 1623 220
rect 1581 172 1586 180
rect 1618 172 1623 180
rect 1581 171 1623 172
rect 1370 44 1402 104
rect 1586 136 1618 171
rect 1586 94 1618 104
rect 1688 136 1720 454
rect 1927 667 1969 676
rect 1927 627 1928 667
rect 1968 627 1969 667
rect 1927 578 1969 627
rect 1927 546 1932 578
rect 1964 546 1969 578
rect 1927 536 1969 546
rect 1796 486 1828 522
rect 1796 444 1828 454
rect 1898 486 1930 496
rect 1898 321 1930 454
rect 2006 486 2038 712
rect 2006 444 2038 454
rect 2108 622 2140 676
rect 2108 554 2140 590
rect 2108 486 2140 522
rect 1756 311 1930 321
rect 1756 279 1766 311
rect 1798 279 1930 311
rect 2108 404 2140 454
rect 2216 622 2248 712
rect 2216 554 2248 590
rect 2324 622 2356 676
rect 2324 557 2356 590
rect 2216 486 2248 522
rect 2319 554 2361 557
rect 2319 548 2324 554
rect 2356 548 2361 554
rect 2319 508 2320 548
rect 2360 508 2361 548
rect 2319 499 2361 508
rect 2216 444 2248 454
rect 2324 486 2356 499
rect 2324 404 2356 454
rect 2108 372 2356 404
rect 1756 272 1930 279
rect 1756 269 1898 272
rect 1898 204 1930 240
rect 1688 94 1720 104
rect 1796 136 1828 146
rect 1796 44 1828 104
rect 1898 136 1930 172
rect 1898 94 1930 104
rect 2006 272 2038 286
rect 2006 204 2038 240
rect 2006 136 2038 172
rect 2006 44 2038 104
rect 2108 136 2140 372
rect 2181 300 2223 332
rect 2181 260 2182 300
rect 2222 260 2223 300
rect 2181 246 2223 260
rect 2108 94 2140 104
rect 2216 136 2248 206
rect 2216 44 2248 104
rect 210 35 2496 44
rect 0 0 2496 35
<< via1 >>
rect 1072 368 1112 408
rect 304 316 344 356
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
rect 1508 541 1548 581
rect 1684 554 1724 581
rect 1684 541 1688 554
rect 1688 541 1720 554
rect 1720 541 1724 554
rect 1072 94 1112 134
rect 1582 204 1622 220
rect 1582 180 1586 204
rect 1586 180 1618 204
rect 1618 180 1622 204
rect 1928 627 1968 667
rect 2320 522 2324 548
rect 2324 522 2356 548
rect 2356 522 2360 548
rect 2320 508 2360 522
rect 2182 296 2222 300
rect 2182 264 2186 296
rect 2186 264 2218 296
rect 2218 264 2222 296
rect 2182 260 2222 264
<< metal2 >>
rect 28 114 68 756
rect 124 282 164 756
rect 220 450 260 756
rect 304 667 1968 700
rect 304 660 1928 667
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
rect 304 356 344 660
rect 1928 618 1968 627
rect 304 307 344 316
rect 700 608 740 618
rect 2310 608 2370 618
rect 700 324 740 568
rect 1499 541 1508 581
rect 1548 541 1684 581
rect 1724 541 1733 581
rect 2310 568 2320 608
rect 2360 568 2370 608
rect 2310 548 2370 568
rect 2310 508 2320 548
rect 2360 508 2370 548
rect 2310 498 2370 508
rect 1072 408 1112 417
rect 700 275 740 284
rect 796 324 836 333
rect 796 21 836 284
rect 892 324 932 333
rect 892 21 932 284
rect 988 324 1028 333
rect 988 21 1028 284
rect 1072 134 1112 368
rect 2182 300 2222 309
rect 2182 220 2222 260
rect 1573 180 1582 220
rect 1622 180 2222 220
rect 1072 85 1112 94
<< via2 >>
rect 220 400 260 440
rect 124 232 164 272
rect 28 64 68 104
rect 700 568 740 608
rect 2320 568 2360 608
<< metal3 >>
rect 0 568 700 608
rect 740 568 750 608
rect 2310 568 2320 608
rect 2360 568 2496 608
rect 210 440 270 441
rect 0 400 220 440
rect 260 400 2496 440
rect 210 399 270 400
rect 114 272 174 273
rect 0 232 124 272
rect 164 232 2496 272
rect 114 231 174 232
rect 18 104 78 105
rect 0 64 28 104
rect 68 64 2496 104
rect 18 63 78 64
<< labels >>
rlabel metal1 410 372 442 404 0 dynamic
rlabel via1 1688 541 1720 581 0 ck_delayed
rlabel metal3 0 568 40 608 0 A
port 1 nsew signal input
rlabel metal2 796 21 836 333 0 B
port 2 nsew signal input
rlabel metal2 892 21 932 333 0 C
port 3 nsew signal input
rlabel metal2 988 21 1028 333 0 D
port 4 nsew signal input
rlabel metal1 20 307 306 365 0 CK
port 5 nsew clock input
rlabel metal3 2456 568 2496 608 0 Y
port 6 nsew signal output
rlabel metal2 28 0 68 756 0 CK1
port 7 nsew clock input
rlabel metal2 124 0 164 756 0 CK2
port 8 nsew clock input
rlabel metal2 220 0 260 756 0 CK3
port 9 nsew clock input
rlabel metal1 0 712 2496 756 0 VDD
port 10 nsew power bidirectional
rlabel metal1 0 0 2496 44 0 VSS
port 11 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2496 756
string MASKHINTS_PSD 90 0 230 87 0 378 78 756 78 378 242 630 242 378 2496 756
<< end >>
