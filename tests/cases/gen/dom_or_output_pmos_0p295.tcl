# output PMOS fingers a grid step narrower than a contacted diffusion
family dom_or
changes {MPOUT1 w 0.295 MPOUT2 w 0.295}
refused {device MPOUT1 w is 0.295; the domino placer draws 0.30 to 1.20 um}
