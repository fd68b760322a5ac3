# a device on a net that the driver does not draw
family clkdrv3
add {MNSPARE {type nmos drain spare gate PH1 source VSS bulk VSS w 0.50 l 0.13}}
refused {the driver placer has no place for device MNSPARE (nmos, drain spare)}
