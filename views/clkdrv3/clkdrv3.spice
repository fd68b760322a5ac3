* clkdrv3 schematic, written by lineslice from its topology
.subckt clkdrv3 D PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS
XMNIN1_1 ph1_inverted PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN1_2 ph1_inverted PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN1_3 ph1_inverted PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN1_4 ph1_inverted PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN1_5 ph1_inverted PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN1_6 ph1_inverted PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMPIN1_1 ph1_inverted PH1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN1_2 ph1_inverted PH1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN1_3 ph1_inverted PH1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN1_4 ph1_inverted PH1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN1_5 ph1_inverted PH1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN1_6 ph1_inverted PH1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMNOUT1_1 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_2 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_3 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_4 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_5 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_6 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_7 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_8 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_9 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_10 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_11 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_12 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_13 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_14 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_15 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_16 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_17 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT1_18 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMPOUT1_1 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_2 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_3 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_4 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_5 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_6 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_7 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_8 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_9 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_10 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_11 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_12 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_13 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_14 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_15 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_16 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_17 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT1_18 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMNIN2_1 ph2_inverted PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN2_2 ph2_inverted PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN2_3 ph2_inverted PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN2_4 ph2_inverted PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN2_5 ph2_inverted PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN2_6 ph2_inverted PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMPIN2_1 ph2_inverted PH2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN2_2 ph2_inverted PH2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN2_3 ph2_inverted PH2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN2_4 ph2_inverted PH2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN2_5 ph2_inverted PH2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN2_6 ph2_inverted PH2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMNOUT2_1 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_2 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_3 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_4 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_5 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_6 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_7 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_8 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_9 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_10 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_11 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_12 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_13 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_14 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_15 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_16 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_17 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT2_18 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMPOUT2_1 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_2 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_3 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_4 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_5 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_6 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_7 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_8 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_9 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_10 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_11 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_12 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_13 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_14 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_15 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_16 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_17 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2_18 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMNIN3_1 ph3_inverted PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN3_2 ph3_inverted PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN3_3 ph3_inverted PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN3_4 ph3_inverted PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN3_5 ph3_inverted PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMNIN3_6 ph3_inverted PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMPIN3_1 ph3_inverted PH3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN3_2 ph3_inverted PH3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN3_3 ph3_inverted PH3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN3_4 ph3_inverted PH3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN3_5 ph3_inverted PH3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPIN3_6 ph3_inverted PH3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMNOUT3_1 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_2 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_3 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_4 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_5 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_6 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_7 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_8 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_9 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_10 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_11 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_12 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_13 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_14 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_15 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_16 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_17 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMNOUT3_18 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XMPOUT3_1 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_2 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_3 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_4 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_5 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_6 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_7 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_8 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_9 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_10 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_11 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_12 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_13 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_14 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_15 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_16 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_17 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT3_18 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends clkdrv3
