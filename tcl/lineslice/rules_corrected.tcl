# Corrections over the rules table, one line a deck rule: NAME VALUE REASON. The rules
# study adds a line where it finds Magic's value looser than the deck's.
