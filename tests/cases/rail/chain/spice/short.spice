* a tap, one domino stage and a tap, clocked straight onto CK1 to CK3
.subckt short IN OUT CK1 CK2 CK3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS dom_or4_k3
X2 OUT CK1 CK2 CK3 VDD VSS tap_end
.ends short
