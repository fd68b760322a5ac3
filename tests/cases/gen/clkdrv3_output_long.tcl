# an output finger longer than the driver's gates
family clkdrv3
changes {MNOUT2_1 l 0.15}
refused {device MNOUT2_1 l is 0.15; the driver placer draws 0.13 um}
