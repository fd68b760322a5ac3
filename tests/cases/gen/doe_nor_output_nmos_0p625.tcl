# DOE output NMOS a grid step past what its Metal1 leaves room for
family doe_nor
changes {MNOUT1 w 0.625}
refused {device MNOUT1 w is 0.625; the domino placer draws 0.30 to 0.62 um}
