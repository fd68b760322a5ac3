magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 712 768 756
rect 0 0 768 44
<< via1 >>
rect 10780 316 10820 356
rect 12412 316 12452 356
rect 13756 316 13796 356
rect 16156 316 16196 356
rect 17788 316 17828 356
rect 19132 316 19172 356
rect 21532 316 21572 356
rect 23164 316 23204 356
rect 24508 316 24548 356
rect 26908 316 26948 356
rect 28540 316 28580 356
rect 11452 21 11492 61
rect 11548 21 11588 61
rect 11644 21 11684 61
rect 12988 21 13028 61
rect 13084 21 13124 61
rect 13180 21 13220 61
rect 14524 21 14564 61
rect 14620 21 14660 61
rect 14716 21 14756 61
rect 16828 21 16868 61
rect 16924 21 16964 61
rect 17020 21 17060 61
rect 18364 21 18404 61
rect 18460 21 18500 61
rect 18556 21 18596 61
rect 19900 21 19940 61
rect 19996 21 20036 61
rect 20092 21 20132 61
rect 22204 21 22244 61
rect 22300 21 22340 61
rect 22396 21 22436 61
rect 23740 21 23780 61
rect 23836 21 23876 61
rect 23932 21 23972 61
rect 25276 21 25316 61
rect 25372 21 25412 61
rect 25468 21 25508 61
rect 27580 21 27620 61
rect 27676 21 27716 61
rect 27772 21 27812 61
rect 29116 21 29156 61
rect 29212 21 29252 61
rect 29308 21 29348 61
<< metal2 >>
rect 28 0 68 756
rect 124 0 164 756
rect 220 0 260 756
rect 2140 21 2180 325
rect 5404 21 5444 325
rect 8668 21 8708 325
rect 11443 21 11452 61
rect 11492 21 11548 61
rect 11588 21 11644 61
rect 11684 21 11693 61
rect 12979 21 12988 61
rect 13028 21 13084 61
rect 13124 21 13180 61
rect 13220 21 13229 61
rect 14515 21 14524 61
rect 14564 21 14620 61
rect 14660 21 14716 61
rect 14756 21 14765 61
rect 16819 21 16828 61
rect 16868 21 16924 61
rect 16964 21 17020 61
rect 17060 21 17069 61
rect 18355 21 18364 61
rect 18404 21 18460 61
rect 18500 21 18556 61
rect 18596 21 18605 61
rect 19891 21 19900 61
rect 19940 21 19996 61
rect 20036 21 20092 61
rect 20132 21 20141 61
rect 22195 21 22204 61
rect 22244 21 22300 61
rect 22340 21 22396 61
rect 22436 21 22445 61
rect 23731 21 23740 61
rect 23780 21 23836 61
rect 23876 21 23932 61
rect 23972 21 23981 61
rect 25267 21 25276 61
rect 25316 21 25372 61
rect 25412 21 25468 61
rect 25508 21 25517 61
rect 27571 21 27580 61
rect 27620 21 27676 61
rect 27716 21 27772 61
rect 27812 21 27821 61
rect 29107 21 29116 61
rect 29156 21 29212 61
rect 29252 21 29308 61
rect 29348 21 29357 61
<< metal3 >>
rect 0 568 40 608
rect 12152 568 12192 608
rect 13688 568 13728 608
rect 15224 568 15264 608
rect 17528 568 17568 608
rect 19064 568 19104 608
rect 20600 568 20640 608
rect 22904 568 22944 608
rect 24440 568 24480 608
rect 25976 568 26016 608
rect 28280 568 28320 608
rect 29816 568 29856 608
use clkdrv3  clkdrv3_0
timestamp 1
transform 1 0 768 0 1 0
box 0 0 9888 756
use dom_or4_k3  dom_or4_k3_0
timestamp 1
transform 1 0 10656 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_1
timestamp 1
transform 1 0 12192 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_2
timestamp 1
transform 1 0 13728 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_3
timestamp 1
transform 1 0 16032 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_4
timestamp 1
transform 1 0 17568 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_5
timestamp 1
transform 1 0 19104 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_6
timestamp 1
transform 1 0 21408 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_7
timestamp 1
transform 1 0 22944 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_8
timestamp 1
transform 1 0 24480 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_9
timestamp 1
transform 1 0 26784 0 1 0
box 0 0 1536 756
use dom_or4_k3  dom_or4_k3_10
timestamp 1
transform 1 0 28320 0 1 0
box 0 0 1536 756
use tap_end  tap_end_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 768 756
use tap_end  tap_end_1
timestamp 1
transform 1 0 15264 0 1 0
box 0 0 768 756
use tap_end  tap_end_2
timestamp 1
transform 1 0 20640 0 1 0
box 0 0 768 756
use tap_end  tap_end_3
timestamp 1
transform 1 0 26016 0 1 0
box 0 0 768 756
use tap_end  tap_end_4
timestamp 1
transform 1 0 29856 0 1 0
box 0 0 768 756
<< labels >>
rlabel metal3 0 568 40 608 0 IN
port 1 nsew signal input
rlabel metal3 28280 568 28320 608 0 OUT
port 2 nsew signal output
rlabel metal2 2140 21 2180 325 0 PH1
port 3 nsew clock input
rlabel metal2 5404 21 5444 325 0 PH2
port 4 nsew clock input
rlabel metal2 8668 21 8708 325 0 PH3
port 5 nsew clock input
rlabel metal1 0 712 768 756 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 0 768 44 0 VSS
port 7 nsew ground bidirectional
rlabel metal3 12152 568 12192 608 0 N1
rlabel metal3 13688 568 13728 608 0 N2
rlabel metal3 15224 568 15264 608 0 N3
rlabel metal3 17528 568 17568 608 0 N4
rlabel metal3 19064 568 19104 608 0 N5
rlabel metal3 20600 568 20640 608 0 N6
rlabel metal3 22904 568 22944 608 0 N7
rlabel metal3 24440 568 24480 608 0 N8
rlabel metal3 25976 568 26016 608 0 N9
rlabel metal3 29816 568 29856 608 0 N11
rlabel metal2 28 0 68 756 0 CK1
rlabel metal2 124 0 164 756 0 CK2
rlabel metal2 220 0 260 756 0 CK3
<< properties >>
string FIXED_BBOX 0 0 30624 756
<< end >>
