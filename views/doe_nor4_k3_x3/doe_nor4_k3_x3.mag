magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 2224 2496 2268
rect 20 1819 306 1877
rect 0 1468 2496 1556
rect 20 1147 306 1205
rect 0 712 2496 800
rect 20 307 306 365
rect 0 0 2496 44
<< metal2 >>
rect 796 1533 836 1845
rect 892 1533 932 1845
rect 988 1533 1028 1845
rect 796 1179 836 1491
rect 892 1179 932 1491
rect 988 1179 1028 1491
rect 28 0 68 756
rect 124 0 164 756
rect 220 0 260 756
rect 796 21 836 333
rect 892 21 932 333
rect 988 21 1028 333
<< metal3 >>
rect 0 2080 40 2120
rect 2456 2080 2496 2120
rect 0 904 40 944
rect 2456 904 2496 944
rect 0 568 40 608
rect 2456 568 2496 608
use doe_nor4_k3  doe_nor4_k3_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_1
timestamp 1
transform 1 0 0 0 -1 1512
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_2
timestamp 1
transform 1 0 0 0 1 1512
box 0 0 2496 756
<< labels >>
rlabel metal3 0 568 40 608 0 A0
port 1 nsew signal input
rlabel metal2 796 21 836 333 0 B0
port 2 nsew signal input
rlabel metal2 892 21 932 333 0 C0
port 3 nsew signal input
rlabel metal2 988 21 1028 333 0 D0
port 4 nsew signal input
rlabel metal1 20 307 306 365 0 CK_0
port 5 nsew clock input
rlabel metal3 2456 568 2496 608 0 Y0
port 6 nsew signal output
rlabel metal3 0 904 40 944 0 A1
port 7 nsew signal input
rlabel metal2 796 1179 836 1491 0 B1
port 8 nsew signal input
rlabel metal2 892 1179 932 1491 0 C1
port 9 nsew signal input
rlabel metal2 988 1179 1028 1491 0 D1
port 10 nsew signal input
rlabel metal1 20 1147 306 1205 0 CK_1
port 11 nsew clock input
rlabel metal3 2456 904 2496 944 0 Y1
port 12 nsew signal output
rlabel metal3 0 2080 40 2120 0 A2
port 13 nsew signal input
rlabel metal2 796 1533 836 1845 0 B2
port 14 nsew signal input
rlabel metal2 892 1533 932 1845 0 C2
port 15 nsew signal input
rlabel metal2 988 1533 1028 1845 0 D2
port 16 nsew signal input
rlabel metal1 20 1819 306 1877 0 CK_2
port 17 nsew clock input
rlabel metal3 2456 2080 2496 2120 0 Y2
port 18 nsew signal output
rlabel metal2 28 0 68 756 0 CK1
port 19 nsew clock input
rlabel metal2 124 0 164 756 0 CK2
port 20 nsew clock input
rlabel metal2 220 0 260 756 0 CK3
port 21 nsew clock input
rlabel metal1 0 712 2496 756 0 VDD
port 22 nsew power bidirectional
rlabel metal1 0 756 2496 800 0 VDD
port 22 nsew power bidirectional
rlabel metal1 0 2224 2496 2268 0 VDD
port 22 nsew power bidirectional
rlabel metal1 0 0 2496 44 0 VSS
port 23 nsew ground bidirectional
rlabel metal1 0 1468 2496 1512 0 VSS
port 23 nsew ground bidirectional
rlabel metal1 0 1512 2496 1556 0 VSS
port 23 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2496 2268
<< end >>
