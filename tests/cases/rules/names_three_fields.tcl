{V1.b - 2 * M2.c}  V1.b   0.01  {the via carries the M2.c enclosure on both sides}
{Gta.d}            Gat.d  {misspelt}
