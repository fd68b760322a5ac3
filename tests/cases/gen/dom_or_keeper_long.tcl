# a long keeper, which the placer's straight 0.13 um gates cannot draw
family dom_or
changes {MKEEP l 0.20}
refused {device MKEEP l is 0.20; the domino placer draws 0.13 um}
