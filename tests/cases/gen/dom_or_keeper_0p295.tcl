# a keeper a grid step narrower than a contacted diffusion
family dom_or
changes {MKEEP w 0.295}
refused {device MKEEP w is 0.295; the domino placer draws 0.30 to 0.60 um}
