# a keeper gate name with a space, which the schematic would write as two nets
family dom_or
changes {MKEEP gate {x VDD}}
refused {device MKEEP gate is 'x VDD'; the domino placer draws nets named by a letter, then letters, digits and _}
