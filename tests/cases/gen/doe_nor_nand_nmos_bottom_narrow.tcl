# NAND NMOS of two widths, the one on the dynamic node narrower
family doe_nor
changes {MNNB1 w 0.74}
refused {device MNNT1 w is 1.10; the NAND's NMOS share their diffusion, so the DOE stage draws it at MNNB1's 0.74 um}
