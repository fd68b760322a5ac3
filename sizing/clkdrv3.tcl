# clkdrv3 first sizing, not searched: the sizing search (gen -size) does not cover the
# driver. Widths in um at 0.13 um length, each finger a device. The output inverter
# takes 18 fingers of the tallest PMOS the row holds, so that each phase meets the
# specification's 40 ps edges into a 16-stage row of doe_nor4_k3 with margin; the
# input inverter's 6 fingers keep the output's input edge short.

set sizing {
    input_n  {w 0.90 fingers 6}
    input_p  {w 1.20 fingers 6}
    output_n {w 0.85 fingers 18}
    output_p {w 1.20 fingers 18}
}
