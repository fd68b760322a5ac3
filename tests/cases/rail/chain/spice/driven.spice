* a tap, the driver, one domino stage and a tap
.subckt driven IN OUT PH1 PH2 PH3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
X2 IN VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS dom_or4_k3
X3 OUT CK1 CK2 CK3 VDD VSS tap_end
.ends driven
