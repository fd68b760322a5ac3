# DOE output PMOS fingers a grid step narrower than their Metal1 draws
family doe_nor
changes {MPOUT1 w 0.31 MPOUT2 w 0.31}
refused {device MPOUT1 w is 0.31; the domino placer draws 0.315 to 1.20 um}
