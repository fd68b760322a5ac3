* chain_dom4_k3 schematic, written by lineslice from its placement
.subckt chain_dom4_k3 IN OUT PH1 PH2 PH3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
X2 IN VSS VSS VSS CK2 N1 CK1 CK2 CK3 VDD VSS dom_or4_k3
X3 N1 VSS VSS VSS CK3 N2 CK1 CK2 CK3 VDD VSS dom_or4_k3
X4 N2 VSS VSS VSS CK1 N3 CK1 CK2 CK3 VDD VSS dom_or4_k3
X5 N3 CK1 CK2 CK3 VDD VSS tap_end
X6 N3 VSS VSS VSS CK2 N4 CK1 CK2 CK3 VDD VSS dom_or4_k3
X7 N4 VSS VSS VSS CK3 N5 CK1 CK2 CK3 VDD VSS dom_or4_k3
X8 N5 VSS VSS VSS CK1 N6 CK1 CK2 CK3 VDD VSS dom_or4_k3
X9 N6 CK1 CK2 CK3 VDD VSS tap_end
X10 N6 VSS VSS VSS CK2 N7 CK1 CK2 CK3 VDD VSS dom_or4_k3
X11 N7 VSS VSS VSS CK3 N8 CK1 CK2 CK3 VDD VSS dom_or4_k3
X12 N8 VSS VSS VSS CK1 N9 CK1 CK2 CK3 VDD VSS dom_or4_k3
X13 N9 CK1 CK2 CK3 VDD VSS tap_end
X14 N9 VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS dom_or4_k3
X15 OUT VSS VSS VSS CK3 N11 CK1 CK2 CK3 VDD VSS dom_or4_k3
X16 N11 CK1 CK2 CK3 VDD VSS tap_end
.ends chain_dom4_k3
