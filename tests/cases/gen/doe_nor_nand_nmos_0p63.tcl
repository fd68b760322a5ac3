# the narrowest NAND NMOS
family doe_nor
changes {MNNT1 w 0.63 MNNB1 w 0.63}
drawn {nmos nand ck_delayed nand_stack VSS 0.63}
