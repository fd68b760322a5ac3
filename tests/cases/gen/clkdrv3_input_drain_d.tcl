# an input finger whose output is the data port
family clkdrv3
changes {MPIN1_2 drain D}
refused {the driver placer has no place for device MPIN1_2 (pmos, drain D)}
