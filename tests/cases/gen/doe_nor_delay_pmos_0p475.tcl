# second delay inverter PMOS a grid step narrower than its island draws
family doe_nor
changes {MPDLB1 w 0.475}
refused {device MPDLB1 w is 0.475; the domino placer draws 0.48 to 1.20 um}
