# the narrowest DOE output PMOS fingers
family doe_nor
changes {MPOUT1 w 0.315 MPOUT2 w 0.315}
drawn {pmos Y nand VDD VDD 0.315}
