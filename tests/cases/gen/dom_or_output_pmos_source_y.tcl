# second output PMOS finger with both diffusions on Y
family dom_or
changes {MPOUT2 source Y}
refused {device MPOUT2 source is Y; the domino placer draws it on VDD}
