magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 712 768 756
rect 788 307 1074 365
rect 2324 307 2610 365
rect 0 0 768 44
<< metal2 >>
rect 28 0 68 756
rect 124 0 164 756
rect 220 0 260 756
rect 1564 21 1604 333
rect 1660 21 1700 333
rect 1756 21 1796 333
rect 3100 21 3140 333
rect 3196 21 3236 333
rect 3292 21 3332 333
<< metal3 >>
rect 0 568 40 608
rect 2264 568 2304 608
rect 4760 568 4800 608
rect 6104 568 6144 608
use doe_nor4_k3  doe_nor4_k3_0
timestamp 1
transform 1 0 2304 0 1 0
box 0 0 2496 756
use dom_or4_k3  dom_or4_k3_0
timestamp 1
transform 1 0 768 0 1 0
box 0 0 1536 756
use inv_1  inv_1_0
timestamp 1
transform 1 0 4800 0 1 0
box 0 0 576 756
use tap_end  tap_end_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 768 756
use tap_end  tap_end_1
timestamp 1
transform 1 0 5376 0 1 0
box 0 0 768 756
<< labels >>
rlabel metal3 0 568 40 608 0 IN
port 1 nsew signal input
rlabel metal2 1564 21 1604 333 0 B_1
port 2 nsew signal input
rlabel metal2 1660 21 1700 333 0 C_1
port 3 nsew signal input
rlabel metal2 1756 21 1796 333 0 D_1
port 4 nsew signal input
rlabel metal1 788 307 1074 365 0 CK
port 5 nsew clock input
rlabel metal1 2324 307 2610 365 0 CK
port 5 nsew clock input
rlabel metal3 2264 568 2304 608 0 N1
port 6 nsew signal output
rlabel metal2 3100 21 3140 333 0 B_2
port 7 nsew signal input
rlabel metal2 3196 21 3236 333 0 C_2
port 8 nsew signal input
rlabel metal2 3292 21 3332 333 0 D_2
port 9 nsew signal input
rlabel metal3 4760 568 4800 608 0 N2
port 10 nsew signal output
rlabel metal3 6104 568 6144 608 0 OUT
port 11 nsew signal output
rlabel metal2 28 0 68 756 0 CK1
port 12 nsew clock input
rlabel metal2 124 0 164 756 0 CK2
port 13 nsew clock input
rlabel metal2 220 0 260 756 0 CK3
port 14 nsew clock input
rlabel metal1 0 712 768 756 0 VDD
port 15 nsew power bidirectional
rlabel metal1 0 0 768 44 0 VSS
port 16 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 6144 756
<< end >>
