# a keeper width between grid steps, inside the 1% that LVS allows
family dom_or
changes {MKEEP w 0.3024}
refused {device MKEEP w is 0.3024, off the 0.005 um grid that the domino placer draws on}
