* made-up extraction of a short row: 60, 80 and 70 fF on the phases
.subckt chain_doe4_k3_s16 IN OUT PH1 PH2 PH3 VDD VSS
X0 ck1 x1_ph1_inverted VDD VDD sg13_lv_pmos ad=0.246p pd=1.61u as=0.246p ps=1.61u w=1.2u l=0.13u
+ pre_layout=0
Cw0 ck1 VSS 40f
Cw1 ck1 ck2 10f
Cw2 ck1 VDD 1e-14
Cw3 ck2 VSS 5.0e-14
Cw4 ck2 ck3 20e-15
Cw5 ck3 VSS 0.05p
Cw6 IN VSS 2f
Cw7 ck3 ck3 3f
.ends chain_doe4_k3_s16
