# one foot finger, so the strip starts on VSS and the pull-down on the foot net
family dom_or
remove {MFOOT2 MFOOT3}
drawn {nmos foot CK VSS VSS 0.74}
