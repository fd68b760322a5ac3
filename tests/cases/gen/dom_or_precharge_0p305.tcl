# a precharge device a grid step wider than the one the placer draws
family dom_or
changes {MPRE1 w 0.305}
refused {device MPRE1 w is 0.305; the domino placer draws 0.30 um}
