# a keeper on a net of its own a grid step wider than its pad leaves room for
family dom_or
changes {MKEEP gate keeper_gate MKEEP w 0.455}
refused {device MKEEP w is 0.455; the domino placer draws 0.30 to 0.45 um}
