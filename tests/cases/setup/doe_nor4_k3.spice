* doe_nor4_k3 schematic, written by lineslice from its topology
.subckt doe_nor4_k3 A B C D CK Y CK1 CK2 CK3 VDD VSS
XMPRE1 dynamic CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMKEEP dynamic feedback VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMA dynamic A foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMB dynamic B foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMC dynamic C foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMD dynamic D foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMFOOT1 foot CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMFOOT2 foot CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMFOOT3 foot CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNFB1 feedback dynamic VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPFB1 feedback dynamic VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNDLA1 ck_inverted CK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMPDLA1 ck_inverted CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNDLB1 ck_delayed ck_inverted VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPDLB1 ck_delayed ck_inverted VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMNNT1 nand ck_delayed nand_stack VSS sg13_lv_nmos w=1.10u l=0.13u ng=1 m=1
XMNNB1 nand_stack dynamic VSS VSS sg13_lv_nmos w=1.10u l=0.13u ng=1 m=1
XMPND1 nand dynamic VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMPNC1 nand ck_delayed VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNOUT1 Y nand VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMPOUT1 Y nand VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPOUT2 Y nand VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends doe_nor4_k3

