# dom_or4_k3 first sizing, not searched: the sizing search (gen -size) is not built yet.
# Widths in um at 0.13 um length, each finger a device. The NMOS strip is as wide as the
# domino placer draws it, so the foot takes three fingers, and a high-skew output stage
# brings the evaluation delay under its limit.

set sizing {
    keeper    {w 0.30}
    precharge {w 0.30 fingers 1}
    pulldown  {w 0.74}
    foot      {w 0.74 fingers 3}
    output_n  {w 0.60 fingers 1}
    output_p  {w 1.20 fingers 2}
}
