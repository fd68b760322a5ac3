* short made-up row: two stages on CK1, three on CK2 and CK3
.subckt chain_doe4_k3_s16 IN OUT PH1 PH2 PH3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
X2 IN VSS VSS VSS CK2 N1 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X3 N1 VSS VSS VSS CK3 N2 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X4 N2 VSS VSS VSS CK1 N3 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X5 N3 CK1 CK2 CK3 VDD VSS tap_end
X6 N3 VSS VSS VSS CK2 N4 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X7 N4 VSS VSS VSS CK3 N5 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X8 N5 VSS VSS VSS CK1 N6 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X9 N6 VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS doe_nor4_k3
X10 OUT VSS VSS VSS CK3 N8
+ CK1 CK2 CK3 VDD VSS doe_nor4_k3
X11 N8 CK1 CK2 CK3 VDD VSS tap_end
.ends chain_doe4_k3_s16
