# second delay inverter's NMOS on CK, skipping the first inverter
family doe_nor
changes {MNDLB1 gate CK}
refused {device MNDLB1 gate is CK; the domino placer draws it on ck_inverted}
