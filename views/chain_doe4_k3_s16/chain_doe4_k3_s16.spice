* chain_doe4_k3_s16 schematic, written by lineslice from its placement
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
X9 N6 CK1 CK2 CK3 VDD VSS tap_end
X10 N6 VSS VSS VSS CK2 N7 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X11 N7 VSS VSS VSS CK3 N8 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X12 N8 VSS VSS VSS CK1 N9 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X13 N9 CK1 CK2 CK3 VDD VSS tap_end
X14 N9 VSS VSS VSS CK2 N10 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X15 N10 VSS VSS VSS CK3 N11 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X16 N11 VSS VSS VSS CK1 N12 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X17 N12 CK1 CK2 CK3 VDD VSS tap_end
X18 N12 VSS VSS VSS CK2 N13 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X19 N13 VSS VSS VSS CK3 N14 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X20 N14 VSS VSS VSS CK1 N15 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X21 N15 CK1 CK2 CK3 VDD VSS tap_end
X22 N15 VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS doe_nor4_k3
X23 OUT VSS VSS VSS CK3 N17 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X24 N17 CK1 CK2 CK3 VDD VSS tap_end
.ends chain_doe4_k3_s16
