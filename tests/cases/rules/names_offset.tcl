{V1.b - 2 * M2.c}  V1.b   0.0l  {the via carries the M2.c enclosure on both sides}
