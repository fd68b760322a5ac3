# phase 1 output NMOS fingers a grid step below the least width
family clkdrv3
changes {MNOUT1_1 w 0.49 MNOUT1_2 w 0.49 MNOUT1_3 w 0.49 MNOUT1_4 w 0.49 MNOUT1_5 w 0.49 MNOUT1_6 w 0.49 MNOUT1_7 w 0.49 MNOUT1_8 w 0.49 MNOUT1_9 w 0.49 MNOUT1_10 w 0.49 MNOUT1_11 w 0.49 MNOUT1_12 w 0.49 MNOUT1_13 w 0.49 MNOUT1_14 w 0.49 MNOUT1_15 w 0.49 MNOUT1_16 w 0.49 MNOUT1_17 w 0.49 MNOUT1_18 w 0.49}
refused {device MNOUT1_1 w is 0.49; the driver placer draws 0.495 to 1.20 um}
