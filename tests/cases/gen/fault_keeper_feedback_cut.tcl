# the device list that the planted fault keeper_feedback_cut gives
family dom_or
fault keeper_feedback_cut
changes {MKEEP gate keeper_gate}
drawn {pmos dynamic keeper_gate VDD VDD 0.30}
