# a device type the kit's models do not name
family dom_or
changes {MKEEP type pfet}
refused {device MKEEP type is pfet; the domino placer draws nmos and pmos}
