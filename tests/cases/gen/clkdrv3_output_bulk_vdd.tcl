# an output NMOS with its bulk on VDD
family clkdrv3
changes {MNOUT3_7 bulk VDD}
refused {device MNOUT3_7 bulk is VDD; the driver placer draws it on VSS}
