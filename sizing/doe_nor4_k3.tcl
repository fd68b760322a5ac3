# doe_nor4_k3 first sizing of the DOE gate's own devices, not searched: the sizing
# search (gen -size) is not built yet. The dynamic stage and the output inverter are
# those of sizing/dom_or4_k3.tcl. Widths in um at 0.13 um length. The delay pair's
# rising edge (delay1_n, delay2_p) is fast, because with an input high the NAND
# stays shut until the dynamic node has fallen even when the delayed clock leads it.

set sizing {
    feedback_n  {w 0.30}
    feedback_p  {w 0.30}
    delay1_n    {w 1.00}
    delay1_p    {w 0.30}
    delay2_n    {w 0.30}
    delay2_p    {w 1.20}
    nand_top    {w 1.10}
    nand_bottom {w 1.10}
    nand_pd     {w 0.30}
    nand_pc     {w 0.30}
}
