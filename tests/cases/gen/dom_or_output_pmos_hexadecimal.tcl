# a width that Tcl reads as 1 and SPICE does not
family dom_or
changes {MPOUT1 w 0x1 MPOUT2 w 0x1}
refused {device MPOUT1 w is '0x1', not a size in um}
