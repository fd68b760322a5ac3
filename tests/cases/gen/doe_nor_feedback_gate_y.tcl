# feedback inverter driven from Y instead of the dynamic node
family doe_nor
changes {MNFB1 gate Y}
refused {device MNFB1 gate is Y; the domino placer draws it on dynamic}
