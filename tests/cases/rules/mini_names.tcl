# Message names of mini-drc.tech that are not plain deck rules: NAME DECK OFFSET REASON

{V1.b - 2 * M2.c}  V1.b   0.01  {the via carries the 0.005 um M2.c enclosure on both sides}
{Gta.d}            Gat.d  0     {misspelt: the poly enclosure of a contact is Gat.d}
