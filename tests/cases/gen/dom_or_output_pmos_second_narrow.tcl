# output PMOS fingers of two widths, the second narrower
family dom_or
changes {MPOUT2 w 1.00}
refused {device MPOUT2 w is 1.00; the domino placer draws the output PMOS fingers at MPOUT1's 1.20 um}
