# input NMOS fingers of two widths in one phase
family clkdrv3
changes {MNIN2_3 w 0.80}
refused {device MNIN2_3 w is 0.80; the driver placer draws the phase 2 input nmos fingers at MNIN2_1's 0.90 um}
