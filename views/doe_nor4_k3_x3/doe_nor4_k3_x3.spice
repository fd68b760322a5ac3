* doe_nor4_k3_x3 schematic, written by lineslice from its placement
.subckt doe_nor4_k3_x3 A0 B0 C0 D0 CK_0 Y0 A1 B1 C1 D1 CK_1 Y1 A2 B2 C2 D2 CK_2 Y2 CK1 CK2 CK3 VDD VSS
X0 A0 B0 C0 D0 CK_0 Y0 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X1 A1 B1 C1 D1 CK_1 Y1 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X2 A2 B2 C2 D2 CK_2 Y2 CK1 CK2 CK3 VDD VSS doe_nor4_k3
.ends doe_nor4_k3_x3
