# one output PMOS finger a grid step taller than its row
family clkdrv3
changes {MPOUT2_5 w 1.205}
refused {device MPOUT2_5 w is 1.205; the driver placer draws 0.30 to 1.20 um}
