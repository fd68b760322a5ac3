* dom_or4_k3 schematic, written by lineslice from its topology
.subckt dom_or4_k3 A B C D CK Y CK1 CK2 CK3 VDD VSS
XMPRE1 dynamic CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMKEEP dynamic Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMA dynamic A foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMB dynamic B foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMC dynamic C foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMD dynamic D foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMFOOT1 foot CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMFOOT2 foot CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMFOOT3 foot CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNOUT1 Y dynamic VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMPOUT1 Y dynamic VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2 Y dynamic VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends dom_or4_k3
