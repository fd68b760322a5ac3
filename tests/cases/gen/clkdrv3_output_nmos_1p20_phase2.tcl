# phase 2 output NMOS fingers at the greatest width, with their Via1 over the diffusion
family clkdrv3
changes {MNOUT2_1 w 1.20 MNOUT2_2 w 1.20 MNOUT2_3 w 1.20 MNOUT2_4 w 1.20 MNOUT2_5 w 1.20 MNOUT2_6 w 1.20 MNOUT2_7 w 1.20 MNOUT2_8 w 1.20 MNOUT2_9 w 1.20 MNOUT2_10 w 1.20 MNOUT2_11 w 1.20 MNOUT2_12 w 1.20 MNOUT2_13 w 1.20 MNOUT2_14 w 1.20 MNOUT2_15 w 1.20 MNOUT2_16 w 1.20 MNOUT2_17 w 1.20 MNOUT2_18 w 1.20}
drawn {nmos CK2 ph2_inverted VSS VSS 1.20}
