# a second keeper on a net of its own
family dom_or
add {MKEEP2 {type pmos drain dynamic gate keeper_gate source VDD bulk VDD w 0.30 l 0.13}}
refused {the domino placer draws one keeper finger, not MKEEP, MKEEP2}
