# the widest output NMOS
family dom_or
changes {MNOUT1 w 0.69}
drawn {nmos Y dynamic VSS VSS 0.69}
