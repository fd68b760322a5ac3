# the widest keeper on a net of its own
family dom_or
changes {MKEEP gate keeper_gate MKEEP w 0.45}
drawn {pmos dynamic keeper_gate VDD VDD 0.45}
