# an output NMOS a grid step wider than its island
family dom_or
changes {MNOUT1 w 0.695}
refused {device MNOUT1 w is 0.695; the domino placer draws 0.30 to 0.69 um}
