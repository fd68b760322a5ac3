# refused and drawn at once
family dom_or
changes {MKEEP w 0.42}
drawn {pmos dynamic Y VDD VDD 0.42}
refused {device MKEEP}
