# an output finger of phase 1 on the inverted phase 2
family clkdrv3
changes {MNOUT1_3 gate ph2_inverted}
refused {device MNOUT1_3 gate is ph2_inverted; the driver placer draws it on ph1_inverted}
