# output PMOS fingers no taller than the keeper, whose Y bar must still reach the route
family dom_or
changes {MPOUT1 w 0.30 MPOUT2 w 0.30}
drawn {pmos Y dynamic VDD VDD 0.30}
