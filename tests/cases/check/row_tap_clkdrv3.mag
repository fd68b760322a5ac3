magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 712 768 756
rect 0 0 768 44
<< metal2 >>
rect 28 0 68 756
rect 124 0 164 756
rect 220 0 260 756
rect 2140 21 2180 325
rect 5404 21 5444 325
rect 8668 21 8708 325
<< metal3 >>
rect 0 568 40 608
rect 11960 568 12000 608
use clkdrv3  clkdrv3_0
timestamp 1
transform 1 0 768 0 1 0
box 0 0 9888 756
use inv_1  inv_1_0
timestamp 1
transform 1 0 10656 0 1 0
box 0 0 576 756
use tap_end  tap_end_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 768 756
use tap_end  tap_end_1
timestamp 1
transform 1 0 11232 0 1 0
box 0 0 768 756
<< labels >>
rlabel metal3 0 568 40 608 0 IN
port 1 nsew signal input
rlabel metal2 2140 21 2180 325 0 PH1
port 2 nsew clock input
rlabel metal2 5404 21 5444 325 0 PH2
port 3 nsew clock input
rlabel metal2 8668 21 8708 325 0 PH3
port 4 nsew clock input
rlabel metal3 11960 568 12000 608 0 OUT
port 5 nsew signal output
rlabel metal2 28 0 68 756 0 CK1
port 6 nsew clock output
rlabel metal2 124 0 164 756 0 CK2
port 7 nsew clock output
rlabel metal2 220 0 260 756 0 CK3
port 8 nsew clock output
rlabel metal1 0 712 768 756 0 VDD
port 9 nsew power bidirectional
rlabel metal1 0 0 768 44 0 VSS
port 10 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 12000 756
<< end >>
