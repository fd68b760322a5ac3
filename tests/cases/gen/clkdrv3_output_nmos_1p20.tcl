# phase 1 output NMOS fingers at the greatest width the driver placer draws
family clkdrv3
changes {MNOUT1_1 w 1.20 MNOUT1_2 w 1.20 MNOUT1_3 w 1.20 MNOUT1_4 w 1.20 MNOUT1_5 w 1.20 MNOUT1_6 w 1.20 MNOUT1_7 w 1.20 MNOUT1_8 w 1.20 MNOUT1_9 w 1.20 MNOUT1_10 w 1.20 MNOUT1_11 w 1.20 MNOUT1_12 w 1.20 MNOUT1_13 w 1.20 MNOUT1_14 w 1.20 MNOUT1_15 w 1.20 MNOUT1_16 w 1.20 MNOUT1_17 w 1.20 MNOUT1_18 w 1.20}
drawn {nmos CK1 ph1_inverted VSS VSS 1.20}
