# an input PMOS with its source on VSS
family clkdrv3
changes {MPIN3_2 source VSS}
refused {device MPIN3_2 source is VSS; the driver placer draws it on VDD}
