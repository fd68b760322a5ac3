* clkdrv3_x3 schematic, written by lineslice from its placement
.subckt clkdrv3_x3 D0 D1 D2 PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS
X0 D0 PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
X1 D1 PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
X2 D2 PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
.ends clkdrv3_x3
