# a keeper a grid step wider than the K5 rung the placer draws
family dom_or
changes {MKEEP w 0.605}
refused {device MKEEP w is 0.605; the domino placer draws 0.30 to 0.60 um}
