# DOE NOR: the dynamic stage of the domino OR, a feedback inverter on the keeper, a delay
# pair on CK, and a NAND2 of the dynamic node and the delayed clock into an output inverter

proc ::lineslice::cells::doe_nor {options} {
    lassign [stage_options doe_nor $options] fanin keeper
    set rung [string tolower $keeper]
    set cell doe_nor${fanin}_$rung
    set stage [sizing_of dom_or${fanin}_$rung [expr {[dict exists $options stage_sizing] ? [dict get $options stage_sizing] : ""}]]
    set own [doe_sizing_of $cell [expr {[dict exists $options sizing] ? [dict get $options sizing] : ""}]]
    lassign [dynamic_stage $fanin $keeper $stage feedback] ports devices inputs
    dict set ports Y {class output use signal}
    foreach port {CK1 CK2 CK3} {
        dict set ports $port {class input use clock}
    }
    dict set ports VDD {class inout use power}
    dict set ports VSS {class inout use ground}

    # The delayed clock drives the NAND's NMOS next to its output, because it arrives
    # last and the lower device has already pulled the stack node down.
    set parts {
        feedback_n {nmos feedback dynamic VSS}
        feedback_p {pmos feedback dynamic VDD}
        delay1_n   {nmos ck_inverted CK VSS}
        delay1_p   {pmos ck_inverted CK VDD}
        delay2_n   {nmos ck_delayed ck_inverted VSS}
        delay2_p   {pmos ck_delayed ck_inverted VDD}
        nand_top   {nmos nand ck_delayed nand_stack}
        nand_bottom {nmos nand_stack dynamic VSS}
        nand_pd    {pmos nand dynamic VDD}
        nand_pc    {pmos nand ck_delayed VDD}
        output_n   {nmos Y nand VSS}
        output_p   {pmos Y nand VDD}
    }
    set names {
        feedback_n MNFB feedback_p MPFB delay1_n MNDLA delay1_p MPDLA delay2_n MNDLB delay2_p MPDLB
        nand_top MNNT nand_bottom MNNB nand_pd MPND nand_pc MPNC output_n MNOUT output_p MPOUT
    }
    set sizes [dict merge [dict filter $stage key output_*] $own]
    dict for {part connection} $parts {
        lassign $connection type drain gate source
        set size [dict get $sizes $part]
        set fingers [expr {[dict exists $size fingers] ? [dict get $size fingers] : 1}]
        for {set i 1} {$i <= $fingers} {incr i} {
            dict set devices [dict get $names $part]$i [list type $type drain $drain gate $gate \
                source $source bulk [expr {$type eq "nmos" ? "VSS" : "VDD"}] w [dict get $size w] l 0.13]
        }
    }

    return [dict create \
        cell $cell \
        family doe_nor \
        fanin $fanin \
        keeper $keeper \
        peer sg13g2_nor${fanin}_1 \
        peer_pins {Y Y} \
        placer domino \
        precharge !CK \
        setup [list CK $inputs] \
        labels {dynamic ck_delayed} \
        ports $ports \
        devices $devices \
        function "Y = CK & !([join $inputs |])" \
        state [list dynamic [list clock CK discharge [join $inputs |]]] \
        model {Y {CK & dynamic}}]
}

proc ::lineslice::cells::doe_nor_options {cell} {
    if {[regexp {^doe_nor([0-9]+)_k([1-5])$} $cell -> fanin rung]} {
        return [list fanin $fanin keeper K$rung]
    }
    return {}
}

# The DOE gate's own devices; the dynamic stage and output inverter come from the
# domino OR of the same fan-in and keeper
proc ::lineslice::cells::doe_sizing_of {cell {path ""}} {
    return [sizing_record $cell $path \
        {feedback_n feedback_p delay1_n delay1_p delay2_n delay2_p nand_top nand_bottom nand_pd nand_pc} w]
}
