# two foot fingers, so the strip starts on the foot net
family dom_or
remove {MFOOT3}
drawn {nmos foot CK VSS VSS 0.74}
