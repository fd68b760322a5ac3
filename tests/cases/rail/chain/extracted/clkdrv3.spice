* clkdrv3 for the rail bench's tests: an inverter pair a phase, a netlist of our own rather than an extraction
.subckt clkdrv3 D PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS
X0 ph1_inverted PH1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X1 ph1_inverted PH1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X2 CK1 ph1_inverted VDD VDD sg13_lv_pmos w=4.8u l=0.13u
X3 CK1 ph1_inverted VSS VSS sg13_lv_nmos w=3.2u l=0.13u
X4 ph2_inverted PH2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X5 ph2_inverted PH2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X6 CK2 ph2_inverted VDD VDD sg13_lv_pmos w=4.8u l=0.13u
X7 CK2 ph2_inverted VSS VSS sg13_lv_nmos w=3.2u l=0.13u
X8 ph3_inverted PH3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X9 ph3_inverted PH3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X10 CK3 ph3_inverted VDD VDD sg13_lv_pmos w=4.8u l=0.13u
X11 CK3 ph3_inverted VSS VSS sg13_lv_nmos w=3.2u l=0.13u
C0 CK1 VSS 5f
C1 CK2 VSS 5f
C2 CK3 VDD 5f
C3 D VSS 1f
C4 CK1 CK2 1f
.ends clkdrv3
