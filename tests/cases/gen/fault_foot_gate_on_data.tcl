# the device list that the planted fault foot_gate_on_data gives
family dom_or
fault foot_gate_on_data
changes {MFOOT1 gate A MFOOT2 gate A MFOOT3 gate A}
drawn {nmos foot A VSS VSS 0.74}
