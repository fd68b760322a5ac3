# both NAND NMOS ending on VSS, so nothing pulls nand down
family doe_nor
changes {MNNT1 drain VSS}
refused {device MNNB1 source is VSS, the end that MNNT1 takes; the DOE stage draws the NAND stack from VSS to nand}
