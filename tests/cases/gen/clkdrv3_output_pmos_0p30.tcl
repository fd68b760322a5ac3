# phase 3 output PMOS fingers at the least width the driver placer draws
family clkdrv3
changes {MPOUT3_1 w 0.30 MPOUT3_2 w 0.30 MPOUT3_3 w 0.30 MPOUT3_4 w 0.30 MPOUT3_5 w 0.30 MPOUT3_6 w 0.30 MPOUT3_7 w 0.30 MPOUT3_8 w 0.30 MPOUT3_9 w 0.30 MPOUT3_10 w 0.30 MPOUT3_11 w 0.30 MPOUT3_12 w 0.30 MPOUT3_13 w 0.30 MPOUT3_14 w 0.30 MPOUT3_15 w 0.30 MPOUT3_16 w 0.30 MPOUT3_17 w 0.30 MPOUT3_18 w 0.30}
drawn {pmos CK3 ph3_inverted VDD VDD 0.30}
