# keeper gate on node 0, which ngspice takes as ground in any subcircuit
family dom_or
changes {MKEEP gate 0}
refused {device MKEEP gate is '0'; the domino placer draws nets named by a letter, then letters, digits and _}
