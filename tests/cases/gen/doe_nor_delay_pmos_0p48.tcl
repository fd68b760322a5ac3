# the narrowest second delay inverter PMOS
family doe_nor
changes {MPDLB1 w 0.48}
drawn {pmos ck_delayed ck_inverted VDD VDD 0.48}
