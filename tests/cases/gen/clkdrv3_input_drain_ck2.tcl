# an input finger of phase 2 whose output is the port CK2
family clkdrv3
changes {MNIN2_4 drain CK2}
refused {device MNIN2_4 gate is PH2; the driver placer draws it on ph2_inverted}
