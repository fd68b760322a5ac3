# the device list that the planted fault doe_nand_swap gives
family doe_nor
fault doe_nand_swap
changes {MNNT1 gate dynamic MNNB1 gate ck_delayed}
drawn {nmos nand dynamic nand_stack VSS 1.10}
