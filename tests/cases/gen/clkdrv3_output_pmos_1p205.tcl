# phase 3 output PMOS fingers a grid step past the greatest width
family clkdrv3
changes {MPOUT3_1 w 1.205 MPOUT3_2 w 1.205 MPOUT3_3 w 1.205 MPOUT3_4 w 1.205 MPOUT3_5 w 1.205 MPOUT3_6 w 1.205 MPOUT3_7 w 1.205 MPOUT3_8 w 1.205 MPOUT3_9 w 1.205 MPOUT3_10 w 1.205 MPOUT3_11 w 1.205 MPOUT3_12 w 1.205 MPOUT3_13 w 1.205 MPOUT3_14 w 1.205 MPOUT3_15 w 1.205 MPOUT3_16 w 1.205 MPOUT3_17 w 1.205 MPOUT3_18 w 1.205}
refused {device MPOUT3_1 w is 1.205; the driver placer draws 0.30 to 1.20 um}
