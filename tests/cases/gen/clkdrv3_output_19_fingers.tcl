# a 19th output finger in phase 1, which leaves no room for the tie before phase 2
family clkdrv3
add {
    MNOUT1_19 {type nmos drain CK1 gate ph1_inverted source VSS bulk VSS w 0.85 l 0.13}
    MPOUT1_19 {type pmos drain CK1 gate ph1_inverted source VDD bulk VDD w 1.20 l 0.13}
}
refused {phase 1 and phase 2 leave 0.935 um between their diffusions for a tie, less than 1.16 um; the driver placer has no room for so many fingers}
