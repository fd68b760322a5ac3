# a second delay inverter NMOS between 10 nm steps, whose gap pad sits on the grid
family doe_nor
changes {MNDLB1 w 0.305}
drawn {nmos ck_delayed ck_inverted VSS VSS 0.305}
