# 20 output fingers in phase 1, whose left half reaches the left ties
family clkdrv3
add {
    MNOUT1_19 {type nmos drain CK1 gate ph1_inverted source VSS bulk VSS w 0.85 l 0.13}
    MPOUT1_19 {type pmos drain CK1 gate ph1_inverted source VDD bulk VDD w 1.20 l 0.13}
    MNOUT1_20 {type nmos drain CK1 gate ph1_inverted source VSS bulk VSS w 0.85 l 0.13}
    MPOUT1_20 {type pmos drain CK1 gate ph1_inverted source VDD bulk VDD w 1.20 l 0.13}
}
refused {the 10 left output fingers of phase 1 reach x = 0.975, within 0.40 um of the left ties; the driver placer has no room for so many fingers}
