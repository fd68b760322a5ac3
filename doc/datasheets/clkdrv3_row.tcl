# Load of clkdrv3 in the row chain_doe4_k3_s16, fF; written by make clock-row-record, edits are overwritten

chain chain_doe4_k3_s16
sources {build/extracted/chain_doe4_k3_s16.spice build/extracted/clkdrv3.spice build/extracted/doe_nor4_k3.spice views/lib/lineslice_typ_1p20V_25C.lib}
phase CK2
load 117.696
CK1 {wiring 78.149 driver 13.139 stages 5 devices 25.262 load 90.272}
CK2 {wiring 102.455 driver 15.073 stages 6 devices 30.315 load 117.696}
CK3 {wiring 86.868 driver 14.444 stages 6 devices 30.315 load 102.739}
