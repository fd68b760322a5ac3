# NAND NMOS a grid step short of the delayed clock's poly overhang
family doe_nor
changes {MNNT1 w 0.625 MNNB1 w 0.625}
refused {device MNNT1 w is 0.625; the domino placer draws 0.63 to 1.13 um}
