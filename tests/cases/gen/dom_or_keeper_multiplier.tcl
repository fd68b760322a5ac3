# a keeper with a multiplier, which the schematic would not write
family dom_or
changes {MKEEP m 2}
refused {device MKEEP has m, which the domino placer does not draw}
