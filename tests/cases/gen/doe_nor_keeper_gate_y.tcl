# DOE keeper fed from Y instead of its feedback inverter
family doe_nor
changes {MKEEP gate Y}
refused {device MKEEP gate is Y; the domino placer draws it on feedback}
