# phase 2 input PMOS fingers a grid step past the greatest width
family clkdrv3
changes {MPIN2_1 w 1.205 MPIN2_2 w 1.205 MPIN2_3 w 1.205 MPIN2_4 w 1.205 MPIN2_5 w 1.205 MPIN2_6 w 1.205}
refused {device MPIN2_1 w is 1.205; the driver placer draws 0.30 to 1.20 um}
