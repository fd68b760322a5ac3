* dom_or2_x2, a two-bit domino OR2, a test input that lineslice did not generate
.subckt dom_or2_x2 A0 B0 CK_0 Y0 A1 B1 CK_1 Y1 VDD VSS
XMPRE0 dynamic0 CK_0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMKEEP0 dynamic0 Y0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMA0 dynamic0 A0 foot0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMB0 dynamic0 B0 foot0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMFOOT0 foot0 CK_0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNOUT0 Y0 dynamic0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPOUT0 Y0 dynamic0 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPRE1 dynamic1 CK_1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMKEEP1 dynamic1 Y1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMA1 dynamic1 A1 foot1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMB1 dynamic1 B1 foot1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMFOOT1 foot1 CK_1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNOUT1 Y1 dynamic1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPOUT1 Y1 dynamic1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends dom_or2_x2
