# phase 1 input NMOS fingers a grid step below the least width
family clkdrv3
changes {MNIN1_1 w 0.40 MNIN1_2 w 0.40 MNIN1_3 w 0.40 MNIN1_4 w 0.40 MNIN1_5 w 0.40 MNIN1_6 w 0.40}
refused {device MNIN1_1 w is 0.40; the driver placer draws 0.405 to 0.93 um}
