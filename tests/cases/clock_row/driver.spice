* made-up extraction of the driver alone: 10, 12 and 11 fF on the phases
.subckt clkdrv3 D PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS
Cw0 CK1 VSS 8f
Cw1 CK1 CK2 2f
Cw2 CK2 VSS 10f
Cw3 CK3 VSS 11f
.ends clkdrv3
