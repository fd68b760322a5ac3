# a DOE keeper a grid step past what its Metal1 leaves room for
family doe_nor
changes {MKEEP w 0.455}
refused {device MKEEP w is 0.455; the domino placer draws 0.30 to 0.45 um}
