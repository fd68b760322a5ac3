# keeper gate on y, which SPICE reads as Y
family dom_or
changes {MKEEP gate y}
refused {device MKEEP gate is 'y', which differs from Y only in case}
