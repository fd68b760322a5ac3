# the widest DOE output NMOS
family doe_nor
changes {MNOUT1 w 0.62}
drawn {nmos Y nand VSS VSS 0.62}
