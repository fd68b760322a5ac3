# a change to a device the family does not have
family dom_or
changes {MKEEPER w 0.42}
drawn {pmos dynamic Y VDD VDD 0.42}
