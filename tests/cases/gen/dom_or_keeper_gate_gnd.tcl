# keeper gate on gnd, which ngspice ties to ground in any subcircuit
family dom_or
changes {MKEEP gate gnd}
refused {device MKEEP gate is 'gnd', which SPICE reads as ground; the domino placer draws nets of their own}
