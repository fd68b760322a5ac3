# phase 2 input PMOS fingers a grid step below the least width
family clkdrv3
changes {MPIN2_1 w 0.295 MPIN2_2 w 0.295 MPIN2_3 w 0.295 MPIN2_4 w 0.295 MPIN2_5 w 0.295 MPIN2_6 w 0.295}
refused {device MPIN2_1 w is 0.295; the driver placer draws 0.30 to 1.20 um}
