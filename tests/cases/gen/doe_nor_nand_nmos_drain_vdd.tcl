# the NAND's top NMOS from VDD instead of the NAND output
family doe_nor
changes {MNNT1 drain VDD}
refused {device MNNT1 drain is VDD; the DOE stage draws the NAND stack from VSS to nand}
