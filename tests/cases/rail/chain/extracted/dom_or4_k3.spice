* dom_or4_k3 for the rail bench's tests: a footed domino OR4 of our own rather than an extraction
.subckt dom_or4_k3 A B C D CK Y CK1 CK2 CK3 VDD VSS
X0 dynamic CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 dynamic A foot VSS sg13_lv_nmos w=0.74u l=0.13u
X2 dynamic B foot VSS sg13_lv_nmos w=0.74u l=0.13u
X3 dynamic C foot VSS sg13_lv_nmos w=0.74u l=0.13u
X4 dynamic D foot VSS sg13_lv_nmos w=0.74u l=0.13u
X5 foot CK VSS VSS sg13_lv_nmos w=2.22u l=0.13u
X6 Y dynamic VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X7 Y dynamic VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X8 dynamic Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
C0 Y VSS 5f
C1 dynamic VSS 1f
C2 CK1 VSS 2f
C3 CK2 VSS 2f
C4 CK3 VSS 2f
.ends dom_or4_k3
