# a 19th output finger in phase 3, past the right keep-out
family clkdrv3
add {
    MNOUT3_19 {type nmos drain CK3 gate ph3_inverted source VSS bulk VSS w 0.85 l 0.13}
    MPOUT3_19 {type pmos drain CK3 gate ph3_inverted source VDD bulk VDD w 1.20 l 0.13}
}
refused {the right output fingers of phase 3 reach x = 49.540, past the keep-out of a slice 49.44 um wide; the driver placer has no room for so many fingers}
