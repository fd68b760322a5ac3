M2.b 0.23 {the deck flags Metal2 at 0.21 um}
M1.b 0,265 {a comma for a point}
