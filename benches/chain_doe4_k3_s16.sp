* chain_doe4_k3_s16 chain bench at 1 GHz, OUT of stage 16 sampled at the end of each observed evaluation phase
* Written by make chain-decks (tclsh scripts/chain_deck.tcl chain_doe4_k3_s16) from tcl/lineslice/chain_bench.tcl; edits are overwritten.
xchain IN OUT PH1 PH2 PH3 VDD VSS chain_doe4_k3_s16
Vdd VDD 0 {vdd}
Vss VSS 0 0

* three overlapped phases, each high for half the period
Vph1 PH1 0 PWL(
+ 0 0 100p 0 120p {vdd} 600p {vdd} 620p 0 1100p 0 1120p {vdd}
+ 1600p {vdd} 1620p 0 2100p 0 2120p {vdd} 2600p {vdd} 2620p 0 3100p 0 3120p {vdd}
+ 3600p {vdd} 3620p 0 4100p 0 4120p {vdd} 4600p {vdd} 4620p 0 5100p 0 5120p {vdd}
+ 5600p {vdd} 5620p 0 6100p 0 6120p {vdd} 6600p {vdd} 6620p 0 7100p 0 7120p {vdd}
+ 7600p {vdd} 7620p 0 8100p 0 8120p {vdd} 8600p {vdd} 8620p 0 9100p 0 9120p {vdd}
+ 9600p {vdd} 9620p 0 10100p 0 10120p {vdd} 10600p {vdd} 10620p 0 11100p 0 11120p {vdd}
+ 11600p {vdd} 11620p 0 12100p 0 12120p {vdd} 12600p {vdd} 12620p 0
+ )
Vph2 PH2 0 PWL(
+ 0 0 433.333p 0 453.333p {vdd} 933.333p {vdd} 953.333p 0 1433.333p 0 1453.333p {vdd}
+ 1933.333p {vdd} 1953.333p 0 2433.333p 0 2453.333p {vdd} 2933.333p {vdd} 2953.333p 0 3433.333p 0 3453.333p {vdd}
+ 3933.333p {vdd} 3953.333p 0 4433.333p 0 4453.333p {vdd} 4933.333p {vdd} 4953.333p 0 5433.333p 0 5453.333p {vdd}
+ 5933.333p {vdd} 5953.333p 0 6433.333p 0 6453.333p {vdd} 6933.333p {vdd} 6953.333p 0 7433.333p 0 7453.333p {vdd}
+ 7933.333p {vdd} 7953.333p 0 8433.333p 0 8453.333p {vdd} 8933.333p {vdd} 8953.333p 0 9433.333p 0 9453.333p {vdd}
+ 9933.333p {vdd} 9953.333p 0 10433.333p 0 10453.333p {vdd} 10933.333p {vdd} 10953.333p 0 11433.333p 0 11453.333p {vdd}
+ 11933.333p {vdd} 11953.333p 0 12433.333p 0 12453.333p {vdd} 12933.333p {vdd} 12953.333p 0
+ )
Vph3 PH3 0 PWL(
+ 0 0 766.667p 0 786.667p {vdd} 1266.667p {vdd} 1286.667p 0 1766.667p 0 1786.667p {vdd}
+ 2266.667p {vdd} 2286.667p 0 2766.667p 0 2786.667p {vdd} 3266.667p {vdd} 3286.667p 0 3766.667p 0 3786.667p {vdd}
+ 4266.667p {vdd} 4286.667p 0 4766.667p 0 4786.667p {vdd} 5266.667p {vdd} 5286.667p 0 5766.667p 0 5786.667p {vdd}
+ 6266.667p {vdd} 6286.667p 0 6766.667p 0 6786.667p {vdd} 7266.667p {vdd} 7286.667p 0 7766.667p 0 7786.667p {vdd}
+ 8266.667p {vdd} 8286.667p 0 8766.667p 0 8786.667p {vdd} 9266.667p {vdd} 9286.667p 0 9766.667p 0 9786.667p {vdd}
+ 10266.667p {vdd} 10286.667p 0 10766.667p 0 10786.667p {vdd} 11266.667p {vdd} 11286.667p 0 11766.667p 0 11786.667p {vdd}
+ 12266.667p {vdd} 12286.667p 0 12766.667p 0 12786.667p {vdd} 13266.667p {vdd} 13286.667p 0
+ )

* IN is a domino output of phase 1: CK1 of the chain itself, in the cycles that carry a 1.
* Timed from PH1 instead, it would fall early by the clock driver's delay and cut stage 1's overlap.
Vpattern PATTERN 0 PWL(
+ 0 0 850p 0 870p 1 1850p 1 1870p 0 2850p 0 2870p 1
+ 3850p 1 3870p 0 4850p 0 4870p 1 5850p 1 5870p 0 6850p 0 6870p 1
+ 7850p 1 7870p 0 8850p 0 8870p 1 9850p 1 9870p 0 10850p 0 10870p 1
+ 11850p 1 11870p 0
+ )
Bin IN 0 V = v(PATTERN) * v(xchain.CK1)

.control
set num_threads=1
tran 20p 12938.333p
meas tran supply find v(VDD) at=5928.333p
let half = supply / 2
* cycle 5, IN of cycle 0, OUT expected 0
meas tran out_01 find v(OUT) at=5928.333p
let margin_01 = half - out_01
* cycle 6, IN of cycle 1, OUT expected 1
meas tran out_02 find v(OUT) at=6928.333p
let margin_02 = out_02 - half
* cycle 7, IN of cycle 2, OUT expected 0
meas tran out_03 find v(OUT) at=7928.333p
let margin_03 = half - out_03
* cycle 8, IN of cycle 3, OUT expected 1
meas tran out_04 find v(OUT) at=8928.333p
let margin_04 = out_04 - half
* cycle 9, IN of cycle 4, OUT expected 0
meas tran out_05 find v(OUT) at=9928.333p
let margin_05 = half - out_05
* cycle 10, IN of cycle 5, OUT expected 1
meas tran out_06 find v(OUT) at=10928.333p
let margin_06 = out_06 - half
* cycle 11, IN of cycle 6, OUT expected 0
meas tran out_07 find v(OUT) at=11928.333p
let margin_07 = half - out_07
* cycle 12, IN of cycle 7, OUT expected 1
meas tran out_08 find v(OUT) at=12928.333p
let margin_08 = out_08 - half
let wrong = (margin_01 le 0) + (margin_02 le 0) + (margin_03 le 0) + (margin_04 le 0) + (margin_05 le 0) + (margin_06 le 0) + (margin_07 le 0) + (margin_08 le 0)
let worst = margin_01
if margin_02 lt worst
let worst = margin_02
end
if margin_03 lt worst
let worst = margin_03
end
if margin_04 lt worst
let worst = margin_04
end
if margin_05 lt worst
let worst = margin_05
end
if margin_06 lt worst
let worst = margin_06
end
if margin_07 lt worst
let worst = margin_07
end
if margin_08 lt worst
let worst = margin_08
end
let worst_mv = worst * 1000
echo "wrong_samples = $&wrong"
echo "worst_margin_mv = $&worst_mv"
.endc
.end
