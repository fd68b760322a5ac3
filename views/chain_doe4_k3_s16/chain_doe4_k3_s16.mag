magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 712 768 756
rect 0 0 768 44
<< via1 >>
rect 10780 316 10820 356
rect 13372 316 13412 356
rect 15676 316 15716 356
rect 19036 316 19076 356
rect 21628 316 21668 356
rect 23932 316 23972 356
rect 27292 316 27332 356
rect 29884 316 29924 356
rect 32188 316 32228 356
rect 35548 316 35588 356
rect 38140 316 38180 356
rect 40444 316 40484 356
rect 43804 316 43844 356
rect 46396 316 46436 356
rect 48700 316 48740 356
rect 52060 316 52100 356
rect 54652 316 54692 356
rect 11452 21 11492 61
rect 11548 21 11588 61
rect 11644 21 11684 61
rect 13948 21 13988 61
rect 14044 21 14084 61
rect 14140 21 14180 61
rect 16444 21 16484 61
rect 16540 21 16580 61
rect 16636 21 16676 61
rect 19708 21 19748 61
rect 19804 21 19844 61
rect 19900 21 19940 61
rect 22204 21 22244 61
rect 22300 21 22340 61
rect 22396 21 22436 61
rect 24700 21 24740 61
rect 24796 21 24836 61
rect 24892 21 24932 61
rect 27964 21 28004 61
rect 28060 21 28100 61
rect 28156 21 28196 61
rect 30460 21 30500 61
rect 30556 21 30596 61
rect 30652 21 30692 61
rect 32956 21 32996 61
rect 33052 21 33092 61
rect 33148 21 33188 61
rect 36220 21 36260 61
rect 36316 21 36356 61
rect 36412 21 36452 61
rect 38716 21 38756 61
rect 38812 21 38852 61
rect 38908 21 38948 61
rect 41212 21 41252 61
rect 41308 21 41348 61
rect 41404 21 41444 61
rect 44476 21 44516 61
rect 44572 21 44612 61
rect 44668 21 44708 61
rect 46972 21 47012 61
rect 47068 21 47108 61
rect 47164 21 47204 61
rect 49468 21 49508 61
rect 49564 21 49604 61
rect 49660 21 49700 61
rect 52732 21 52772 61
rect 52828 21 52868 61
rect 52924 21 52964 61
rect 55228 21 55268 61
rect 55324 21 55364 61
rect 55420 21 55460 61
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
rect 13939 21 13948 61
rect 13988 21 14044 61
rect 14084 21 14140 61
rect 14180 21 14189 61
rect 16435 21 16444 61
rect 16484 21 16540 61
rect 16580 21 16636 61
rect 16676 21 16685 61
rect 19699 21 19708 61
rect 19748 21 19804 61
rect 19844 21 19900 61
rect 19940 21 19949 61
rect 22195 21 22204 61
rect 22244 21 22300 61
rect 22340 21 22396 61
rect 22436 21 22445 61
rect 24691 21 24700 61
rect 24740 21 24796 61
rect 24836 21 24892 61
rect 24932 21 24941 61
rect 27955 21 27964 61
rect 28004 21 28060 61
rect 28100 21 28156 61
rect 28196 21 28205 61
rect 30451 21 30460 61
rect 30500 21 30556 61
rect 30596 21 30652 61
rect 30692 21 30701 61
rect 32947 21 32956 61
rect 32996 21 33052 61
rect 33092 21 33148 61
rect 33188 21 33197 61
rect 36211 21 36220 61
rect 36260 21 36316 61
rect 36356 21 36412 61
rect 36452 21 36461 61
rect 38707 21 38716 61
rect 38756 21 38812 61
rect 38852 21 38908 61
rect 38948 21 38957 61
rect 41203 21 41212 61
rect 41252 21 41308 61
rect 41348 21 41404 61
rect 41444 21 41453 61
rect 44467 21 44476 61
rect 44516 21 44572 61
rect 44612 21 44668 61
rect 44708 21 44717 61
rect 46963 21 46972 61
rect 47012 21 47068 61
rect 47108 21 47164 61
rect 47204 21 47213 61
rect 49459 21 49468 61
rect 49508 21 49564 61
rect 49604 21 49660 61
rect 49700 21 49709 61
rect 52723 21 52732 61
rect 52772 21 52828 61
rect 52868 21 52924 61
rect 52964 21 52973 61
rect 55219 21 55228 61
rect 55268 21 55324 61
rect 55364 21 55420 61
rect 55460 21 55469 61
<< metal3 >>
rect 0 568 40 608
rect 13112 568 13152 608
rect 15608 568 15648 608
rect 18104 568 18144 608
rect 21368 568 21408 608
rect 23864 568 23904 608
rect 26360 568 26400 608
rect 29624 568 29664 608
rect 32120 568 32160 608
rect 34616 568 34656 608
rect 37880 568 37920 608
rect 40376 568 40416 608
rect 42872 568 42912 608
rect 46136 568 46176 608
rect 48632 568 48672 608
rect 51128 568 51168 608
rect 54392 568 54432 608
rect 56888 568 56928 608
use clkdrv3  clkdrv3_0
timestamp 1
transform 1 0 768 0 1 0
box 0 0 9888 756
use doe_nor4_k3  doe_nor4_k3_0
timestamp 1
transform 1 0 10656 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_1
timestamp 1
transform 1 0 13152 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_2
timestamp 1
transform 1 0 15648 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_3
timestamp 1
transform 1 0 18912 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_4
timestamp 1
transform 1 0 21408 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_5
timestamp 1
transform 1 0 23904 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_6
timestamp 1
transform 1 0 27168 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_7
timestamp 1
transform 1 0 29664 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_8
timestamp 1
transform 1 0 32160 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_9
timestamp 1
transform 1 0 35424 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_10
timestamp 1
transform 1 0 37920 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_11
timestamp 1
transform 1 0 40416 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_12
timestamp 1
transform 1 0 43680 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_13
timestamp 1
transform 1 0 46176 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_14
timestamp 1
transform 1 0 48672 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_15
timestamp 1
transform 1 0 51936 0 1 0
box 0 0 2496 756
use doe_nor4_k3  doe_nor4_k3_16
timestamp 1
transform 1 0 54432 0 1 0
box 0 0 2496 756
use tap_end  tap_end_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 768 756
use tap_end  tap_end_1
timestamp 1
transform 1 0 18144 0 1 0
box 0 0 768 756
use tap_end  tap_end_2
timestamp 1
transform 1 0 26400 0 1 0
box 0 0 768 756
use tap_end  tap_end_3
timestamp 1
transform 1 0 34656 0 1 0
box 0 0 768 756
use tap_end  tap_end_4
timestamp 1
transform 1 0 42912 0 1 0
box 0 0 768 756
use tap_end  tap_end_5
timestamp 1
transform 1 0 51168 0 1 0
box 0 0 768 756
use tap_end  tap_end_6
timestamp 1
transform 1 0 56928 0 1 0
box 0 0 768 756
<< labels >>
rlabel metal3 0 568 40 608 0 IN
port 1 nsew signal input
rlabel metal3 54392 568 54432 608 0 OUT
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
rlabel metal3 13112 568 13152 608 0 N1
rlabel metal3 15608 568 15648 608 0 N2
rlabel metal3 18104 568 18144 608 0 N3
rlabel metal3 21368 568 21408 608 0 N4
rlabel metal3 23864 568 23904 608 0 N5
rlabel metal3 26360 568 26400 608 0 N6
rlabel metal3 29624 568 29664 608 0 N7
rlabel metal3 32120 568 32160 608 0 N8
rlabel metal3 34616 568 34656 608 0 N9
rlabel metal3 37880 568 37920 608 0 N10
rlabel metal3 40376 568 40416 608 0 N11
rlabel metal3 42872 568 42912 608 0 N12
rlabel metal3 46136 568 46176 608 0 N13
rlabel metal3 48632 568 48672 608 0 N14
rlabel metal3 51128 568 51168 608 0 N15
rlabel metal3 56888 568 56928 608 0 N17
rlabel metal2 28 0 68 756 0 CK1
rlabel metal2 124 0 164 756 0 CK2
rlabel metal2 220 0 260 756 0 CK3
<< properties >>
string FIXED_BBOX 0 0 57696 756
<< end >>
