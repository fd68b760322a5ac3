# phase 2 input PMOS fingers at the least width the driver placer draws
family clkdrv3
changes {MPIN2_1 w 0.30 MPIN2_2 w 0.30 MPIN2_3 w 0.30 MPIN2_4 w 0.30 MPIN2_5 w 0.30 MPIN2_6 w 0.30}
drawn {pmos ph2_inverted PH2 VDD VDD 0.30}
