# the widest DOE keeper
family doe_nor
changes {MKEEP w 0.45}
drawn {pmos dynamic feedback VDD VDD 0.45}
