* row_tap_clkdrv3 schematic, written by lineslice from its placement
.subckt row_tap_clkdrv3 IN PH1 PH2 PH3 OUT CK1 CK2 CK3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
X2 IN OUT CK1 CK2 CK3 VDD VSS inv_1
X3 OUT CK1 CK2 CK3 VDD VSS tap_end
.ends row_tap_clkdrv3
