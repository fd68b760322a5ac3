# M2.b raised over the table's 0.21 um
M2.b 0.23 {the deck flags Metal2 at 0.21 um}
