* row_tap_doe schematic, written by lineslice from its placement
.subckt row_tap_doe IN B_1 C_1 D_1 CK N1 B_2 C_2 D_2 N2 OUT CK1 CK2 CK3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN B_1 C_1 D_1 CK N1 CK1 CK2 CK3 VDD VSS dom_or4_k3
X2 N1 B_2 C_2 D_2 CK N2 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X3 N2 OUT CK1 CK2 CK3 VDD VSS inv_1
X4 OUT CK1 CK2 CK3 VDD VSS tap_end
.ends row_tap_doe
