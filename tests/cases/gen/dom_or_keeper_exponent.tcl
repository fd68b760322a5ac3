# a width written with an exponent; the schematic's sizes stay plain decimals
family dom_or
changes {MKEEP w 4.2e-1}
refused {device MKEEP w is '4.2e-1', not a size in um}
