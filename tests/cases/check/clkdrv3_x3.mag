magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 2224 9888 2268
rect 0 1468 9888 1556
rect 0 712 9888 800
rect 0 0 9888 44
<< metal2 >>
rect 1372 1533 1412 1837
rect 4636 1533 4676 1837
rect 7900 1533 7940 1837
rect 1372 1187 1412 1491
rect 4636 1187 4676 1491
rect 7900 1187 7940 1491
rect 28 0 68 756
rect 124 0 164 756
rect 220 0 260 756
rect 1372 21 1412 325
rect 4636 21 4676 325
rect 7900 21 7940 325
<< metal3 >>
rect 0 2080 40 2120
rect 0 904 40 944
rect 0 568 40 608
use clkdrv3  clkdrv3_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 9888 756
use clkdrv3  clkdrv3_1
timestamp 1
transform 1 0 0 0 -1 1512
box 0 0 9888 756
use clkdrv3  clkdrv3_2
timestamp 1
transform 1 0 0 0 1 1512
box 0 0 9888 756
<< labels >>
rlabel metal3 0 568 40 608 0 D0
port 1 nsew signal input
rlabel metal3 0 904 40 944 0 D1
port 2 nsew signal input
rlabel metal3 0 2080 40 2120 0 D2
port 3 nsew signal input
rlabel metal2 1372 21 1412 325 0 PH1
port 4 nsew clock input
rlabel metal2 1372 1187 1412 1491 0 PH1
port 4 nsew clock input
rlabel metal2 1372 1533 1412 1837 0 PH1
port 4 nsew clock input
rlabel metal2 4636 21 4676 325 0 PH2
port 5 nsew clock input
rlabel metal2 4636 1187 4676 1491 0 PH2
port 5 nsew clock input
rlabel metal2 4636 1533 4676 1837 0 PH2
port 5 nsew clock input
rlabel metal2 7900 21 7940 325 0 PH3
port 6 nsew clock input
rlabel metal2 7900 1187 7940 1491 0 PH3
port 6 nsew clock input
rlabel metal2 7900 1533 7940 1837 0 PH3
port 6 nsew clock input
rlabel metal2 28 0 68 756 0 CK1
port 7 nsew clock output
rlabel metal2 124 0 164 756 0 CK2
port 8 nsew clock output
rlabel metal2 220 0 260 756 0 CK3
port 9 nsew clock output
rlabel metal1 0 712 9888 756 0 VDD
port 10 nsew power bidirectional
rlabel metal1 0 756 9888 800 0 VDD
port 10 nsew power bidirectional
rlabel metal1 0 2224 9888 2268 0 VDD
port 10 nsew power bidirectional
rlabel metal1 0 0 9888 44 0 VSS
port 11 nsew ground bidirectional
rlabel metal1 0 1468 9888 1512 0 VSS
port 11 nsew ground bidirectional
rlabel metal1 0 1512 9888 1556 0 VSS
port 11 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 9888 2268
<< end >>
