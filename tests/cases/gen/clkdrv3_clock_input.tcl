# CK1 as an input, which the driver drives
family clkdrv3
add_ports {CK1 {class input use clock}}
refused {port CK1 is input; the driver placer draws it as an output}
