# an output NMOS finger without its PMOS
family clkdrv3
remove {MPOUT2_18}
refused {phase 2 has 18 output NMOS and 17 output PMOS fingers; the driver placer draws them in pairs on straight gates}
