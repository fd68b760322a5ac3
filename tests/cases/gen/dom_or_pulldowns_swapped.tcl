# the pull-downs of A and B with their gates exchanged, so A's device is not the first listed
family dom_or
changes {MA gate B MB gate A}
drawn {nmos dynamic A foot VSS 0.74}
