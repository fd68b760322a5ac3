* row_tap_dom schematic, written by lineslice from its placement
.subckt row_tap_dom IN B C D CK N1 OUT CK1 CK2 CK3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN B C D CK N1 CK1 CK2 CK3 VDD VSS dom_or4_k3
X2 N1 OUT CK1 CK2 CK3 VDD VSS inv_1
X3 OUT CK1 CK2 CK3 VDD VSS tap_end
.ends row_tap_dom
