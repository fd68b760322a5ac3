# phase 1 input NMOS fingers at the least width the driver placer draws
family clkdrv3
changes {MNIN1_1 w 0.405 MNIN1_2 w 0.405 MNIN1_3 w 0.405 MNIN1_4 w 0.405 MNIN1_5 w 0.405 MNIN1_6 w 0.405}
drawn {nmos ph1_inverted PH1 VSS VSS 0.405}
