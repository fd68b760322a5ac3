# Three-phase clock driver: for each phase a small inverter into a wide one, which drives
# the phase's clock strap and track

namespace eval ::lineslice::cells {
    # The driver's outputs see a row's clock load, far past the library's load grid (pF).
    # They settle within 0.5 ns of an input edge at every corner, where char's 1.5 ns
    # would triple the cost of simulating 144 devices.
    variable driver_loads {0.010 0.025 0.060 0.120 0.250}
    variable driver_settle 0.5
}

proc ::lineslice::cells::clkdrv3 {options} {
    variable driver_loads
    variable driver_settle
    set sizing [sizing_record clkdrv3 [expr {[dict exists $options sizing] ? [dict get $options sizing] : ""}] \
        {input_n input_p output_n output_p} w]
    foreach part {input_n input_p output_n output_p} {
        if {![dict exists $sizing $part fingers]} {
            error "clkdrv3: sizing record has no $part fingers"
        }
    }

    set ports [dict create D {class input use signal}]
    foreach phase {1 2 3} {
        dict set ports PH$phase {class input use clock}
    }
    foreach phase {1 2 3} {
        dict set ports CK$phase {class output use clock}
    }
    dict set ports VDD {class inout use power}
    dict set ports VSS {class inout use ground}

    # each finger a device of its own, so the placer confirms every one
    set length 0.13
    set devices [dict create]
    set functions {}
    foreach phase {1 2 3} {
        set inverted ph${phase}_inverted
        foreach {part name type gate drain rail} [list \
                input_n  MNIN  nmos PH$phase $inverted VSS \
                input_p  MPIN  pmos PH$phase $inverted VDD \
                output_n MNOUT nmos $inverted CK$phase VSS \
                output_p MPOUT pmos $inverted CK$phase VDD] {
            set w [dict get $sizing $part w]
            for {set i 1} {$i <= [dict get $sizing $part fingers]} {incr i} {
                dict set devices $name${phase}_$i [list type $type drain $drain gate $gate source $rail bulk $rail w $w l $length]
            }
        }
        lappend functions CK$phase PH$phase
    }

    return [dict create \
        cell clkdrv3 \
        family clkdrv3 \
        placer driver \
        ports $ports \
        devices $devices \
        functions $functions \
        function {} \
        shared {PH1 PH2 PH3} \
        loads $driver_loads \
        settle $driver_settle]
}
