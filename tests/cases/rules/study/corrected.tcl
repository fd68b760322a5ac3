# Corrections over the rules table, one line a deck rule: NAME VALUE REASON. The rules
# study adds a line where it finds Magic's value looser than the deck's.
V2.b  0.22  {the deck flags Magic's via2 spacing of 0.2 um, 0.21 um with the V2.c enclosures}
