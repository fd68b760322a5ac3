# Placers: a complementary pair (inverter) and the tap slice

namespace eval ::lineslice::place {
    namespace path {::lineslice::draw ::lineslice::frame ::lineslice::template}
    namespace import ::lineslice::rule
}

namespace eval ::lineslice::place {
    # the keys of a device, all written to the schematic and all drawn
    variable device_keys {type drain gate source bulk w l}
    variable rails {nmos VSS pmos VDD}

    # the pair's NMOS and PMOS bottoms, and its gate pad between them: the pad's centre
    # and the Metal1 over it
    variable pair_nmos_bottom 0.44
    variable pair_pmos_bottom 2.20
    variable pair_gate_y 1.65
    variable pair_pad_metal {1.46 1.82}
}

# Lengths summed from rule values, on the layout grid
proc ::lineslice::place::on_grid {value} {
    set grid $::lineslice::template::grid
    return [expr {round($value / $grid) * $grid}]
}

# The narrowest diffusion that holds a contact
proc ::lineslice::place::contacted_width {} {
    return [on_grid [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]]
}

# The highest top of a PMOS under the VDD rail. Its drain bar ends M1.c1 past the last
# contact, inside the diffusion, and must keep M1.b to the rail.
proc ::lineslice::place::pmos_ceiling {} {
    variable ::lineslice::template::height
    variable ::lineslice::template::rail_width
    return [on_grid [expr {$height - $rail_width - [rule M1.b] + [rule Cnt.c] - [rule M1.c1]}]]
}

# A device's keys, type and bulk, and each terminal that expected names: one of a list
# of nets, or for w and l a value or a {least greatest} range in um ({} for any size),
# on the grid
proc ::lineslice::place::confirm {topology placer name expected} {
    variable device_keys
    variable rails
    set cell [dict get $topology cell]
    set device [dict get $topology devices $name]
    foreach key [dict keys $device] {
        if {$key ni $device_keys} {
            error "$cell: device $name has $key, which the $placer placer does not draw"
        }
    }
    foreach key $device_keys {
        if {![dict exists $device $key]} {
            error "$cell: device $name has no $key"
        }
    }
    set type [dict get $device type]
    if {![dict exists $rails $type]} {
        error "$cell: device $name type is $type; the $placer placer draws nmos and pmos"
    }
    dict set expected bulk [dict get $rails $type]
    dict for {terminal allowed} $expected {
        set value [dict get $device $terminal]
        if {$terminal in {w l}} {
            lassign $allowed least greatest
            if {$greatest eq ""} {
                set greatest $least
            }
            # plain decimals only, since Tcl reads 0x1 as 1 and SPICE does not
            if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || $value <= 0} {
                error "$cell: device $name $terminal is '$value', not a size in um"
            }
            if {$least ne "" && ($value < $least - 1e-9 || $value > $greatest + 1e-9)} {
                lassign [lmap bound [list $least $greatest] {regsub {0$} [format %.3f $bound] {}}] least greatest
                set drawn [expr {$least == $greatest ? "$least um" : "$least to $greatest um"}]
                error "$cell: device $name $terminal is $value; the $placer placer draws $drawn"
            }
            set steps [expr {$value / $::lineslice::template::grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "$cell: device $name $terminal is $value, off the $::lineslice::template::grid um grid that the $placer placer draws on"
            }
        } elseif {$value ni $allowed} {
            error "$cell: device $name $terminal is $value; the $placer placer draws it on [join $allowed { or }]"
        }
    }
}

# The ports a placer draws, exactly: the template's and its own. Every net must be a
# plain name that no other net matches once case is folded, and not gnd, because SPICE
# reads "0" and gnd as ground, splits a name at a space and folds case.
proc ::lineslice::place::confirm_ports {topology placer ports} {
    set cell [dict get $topology cell]
    set nets [dict create]
    foreach port [dict keys [dict get $topology ports]] {
        dict set nets $port "port named '$port'"
    }
    dict for {name device} [dict get $topology devices] {
        foreach terminal {drain gate source bulk} {
            if {[dict exists $device $terminal] && ![dict exists $nets [dict get $device $terminal]]} {
                set net [dict get $device $terminal]
                dict set nets $net "device $name $terminal is '$net'"
            }
        }
    }
    set folded [dict create]
    dict for {net said} $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$cell: $said; the $placer placer draws nets named by a letter, then letters, digits and _"
        }
        set key [string tolower $net]
        if {$key eq "gnd"} {
            error "$cell: $said, which SPICE reads as ground; the $placer placer draws nets of their own"
        }
        if {[dict exists $folded $key]} {
            error "$cell: $said, which differs from [dict get $folded $key] only in case"
        }
        dict set folded $key $net
    }
    foreach port [dict keys [dict get $topology ports]] {
        if {$port ni $ports} {
            error "$cell: port $port is not one the $placer placer draws"
        }
    }
    foreach port $ports {
        if {![dict exists $topology ports $port]} {
            error "$cell: the $placer placer draws port $port, which the topology lacks"
        }
    }
}

# The pair the placer can draw: one straight gate on A, one drain on Y, sources on the rails
proc ::lineslice::place::pair_devices {topology} {
    variable rails
    set cell [dict get $topology cell]
    confirm_ports $topology pair {A Y CK1 CK2 CK3 VDD VSS}
    set by_type [dict create]
    dict for {name device} [dict get $topology devices] {
        dict lappend by_type [expr {[dict exists $device type] ? [dict get $device type] : ""}] $name
    }
    if {[dict size [dict get $topology devices]] != 2 || ![dict exists $by_type nmos] || ![dict exists $by_type pmos]} {
        error "$cell: pair placer takes exactly one NMOS and one PMOS"
    }
    set n [dict get $by_type nmos]
    set p [dict get $by_type pmos]

    # The NMOS source bar keeps M1.b under the gate pad's Metal1, and the PMOS drain bar
    # keeps it to the VDD rail.
    variable pair_nmos_bottom
    variable pair_pmos_bottom
    variable pair_pad_metal
    set inset [expr {[rule Cnt.c] - [rule M1.c1]}]
    set nmos_widest [on_grid [expr {[lindex $pair_pad_metal 0] - [rule M1.b] + $inset - $pair_nmos_bottom}]]
    set pmos_widest [on_grid [expr {[pmos_ceiling] - $pair_pmos_bottom}]]
    foreach {name widest} [list $n $nmos_widest $p $pmos_widest] {
        confirm $topology pair $name [list gate A drain Y source [dict get $rails [dict get $topology devices $name type]] \
            w [list [contacted_width] $widest] l {}]
    }
    set nmos [dict get $topology devices $n]
    set pmos [dict get $topology devices $p]
    if {[dict get $pmos l] != [dict get $nmos l]} {
        error "$cell: device $p l is [dict get $pmos l]; the pair placer draws one straight gate, at $n's [dict get $nmos l] um"
    }
    return [list $nmos $pmos]
}

# The tap slice holds ties and feedthroughs only
proc ::lineslice::place::tap_devices {topology} {
    set cell [dict get $topology cell]
    confirm_ports $topology tap {D CK1 CK2 CK3 VDD VSS}
    foreach name [dict keys [dict get $topology devices]] {
        error "$cell: device $name is not drawn; the tap placer draws no devices"
    }
}

# One NMOS under one PMOS on a straight gate. The source contacts sit on the first input
# column, the gate contact beside them in the gap between the wells, and the drains go
# up to the data track on the last column.
proc ::lineslice::place::pair {topology width} {
    variable ::lineslice::template::height
    variable ::lineslice::template::column_pitch
    variable ::lineslice::template::first_input_column
    variable ::lineslice::template::data_y
    variable ::lineslice::template::stack_gate_pitch
    variable pair_nmos_bottom
    variable pair_pmos_bottom
    variable pair_gate_y
    variable pair_pad_metal

    lassign [pair_devices $topology] nmos pmos
    set wn [dict get $nmos w]
    set wp [dict get $pmos w]
    set length [dict get $nmos l]

    set contact [rule Cnt.a]
    set half_contact [expr {$contact / 2.0}]
    set margin [rule Cnt.c]
    set poly_margin [rule Cnt.d]
    set endcap [rule Gat.c]
    set metal_end [rule M1.c1]
    set inset [expr {$margin - $metal_end}]
    set via_metal [expr {[rule V1.a] / 2.0 + [rule V1.c]}]
    # the contacts sit as far from the gate as in a stack of the shortest gates
    set gap [expr {($stack_gate_pitch - [rule Gat.a] - $contact) / 2.0}]

    set in_x [expr {$first_input_column * $column_pitch + $column_pitch / 2.0}]
    set out_x [expr {$width - $column_pitch / 2.0}]
    set source_left [expr {$in_x - 0.095}]
    set source_right [expr {$source_left + $contact}]
    set gate_left [expr {$source_right + $gap}]
    set gate_right [expr {$gate_left + $length}]
    set drain_left [expr {$gate_right + $gap}]
    set drain_right [expr {$drain_left + $contact}]
    set diff_left [expr {$source_left - $margin}]
    set diff_right [expr {$drain_right + $margin}]

    # NMOS
    set n_bottom $pair_nmos_bottom
    set n_top [expr {$n_bottom + $wn}]
    rect ndiff $diff_left $n_bottom $diff_right $n_top
    rect nmos $gate_left $n_bottom $gate_right $n_top
    rect ndc $source_left [expr {$n_bottom + $margin}] $source_right [expr {$n_top - $margin}]
    rect ndc $drain_left [expr {$n_bottom + $margin}] $drain_right [expr {$n_top - $margin}]
    rect metal1 $source_left 0 $source_right [expr {$n_top - $inset}]

    # PMOS
    set p_bottom $pair_pmos_bottom
    set p_top [expr {$p_bottom + $wp}]
    rect pdiff $diff_left $p_bottom $diff_right $p_top
    rect pmos $gate_left $p_bottom $gate_right $p_top
    rect pdc $source_left [expr {$p_bottom + $margin}] $source_right [expr {$p_top - $margin}]
    rect pdc $drain_left [expr {$p_bottom + $margin}] $drain_right [expr {$p_top - $margin}]
    rect metal1 $source_left [expr {$p_bottom + $inset}] $source_right $height
    rect metal1 $drain_left [expr {$n_bottom + $inset}] $drain_right [expr {$p_top - $inset}]

    # straight gate, contact pad to the left between the wells
    set pad_half [expr {$half_contact + $poly_margin}]
    rect poly $gate_left [expr {$n_bottom - $endcap}] $gate_right $n_bottom
    rect poly $gate_left $n_top $gate_right $p_bottom
    rect poly $gate_left $p_top $gate_right [expr {$p_top + $endcap}]
    rect poly [expr {$source_left - $poly_margin}] [expr {$pair_gate_y - $pad_half}] $gate_right [expr {$pair_gate_y + $pad_half}]
    rect pc $source_left [expr {$pair_gate_y - $half_contact}] $source_right [expr {$pair_gate_y + $half_contact}]

    # input: data track, Via2 and Via1 on the input column, Metal1 pad over the gate contact
    lassign $pair_pad_metal pad_low pad_high
    rect metal1 [expr {$source_left - $metal_end}] $pad_low [expr {$in_x + 0.15}] $pad_high
    via via1 $in_x $pair_gate_y
    rect metal2 [expr {$in_x - 0.105}] [expr {$pair_gate_y - 0.15}] [expr {$in_x + 0.105}] [expr {$data_y + 0.15}]
    via via2 $in_x $data_y
    data_track 0 [expr {$in_x + 0.15}]
    rect metal3 [expr {$in_x - 0.15}] [expr {$data_y - 0.105}] [expr {$in_x + 0.15}] [expr {$data_y + 0.105}]

    # output: drain jog to the last column, up to the data track
    rect metal1 $drain_left [expr {$pair_gate_y - 0.15}] [expr {$out_x + $via_metal}] [expr {$pair_gate_y + 0.15}]
    via via1 $out_x $pair_gate_y
    rect metal2 [expr {$out_x - 0.105}] [expr {$pair_gate_y - 0.15}] [expr {$out_x + 0.105}] [expr {$data_y + 0.15}]
    via via2 $out_x $data_y
    data_track [expr {$out_x - 0.54}] $width
    rect metal3 [expr {$out_x - 0.15}] [expr {$data_y - 0.105}] $width [expr {$data_y + 0.105}]

    set hole [ties 0.48 1.12]
    psd_band $width [list $hole]

    set half [expr {$::lineslice::template::data_width / 2.0}]
    return [dict create \
        A [list metal3 0 [expr {$data_y - $half}] 0.20 [expr {$data_y + $half}]] \
        Y [list metal3 [expr {$width - 0.20}] [expr {$data_y - $half}] $width [expr {$data_y + $half}]]]
}

# The tap slice: ties across its width, the data track and one pair of supply stacks
proc ::lineslice::place::tap {topology width} {
    variable ::lineslice::template::data_y

    data_track 0 $width
    set hole [ties 0.48 [expr {$width - 0.48}]]
    psd_band $width [list $hole]
    foreach x0 [::lineslice::template::supply_stack_offsets [dict get $topology family]] {
        supply_stacks $x0
    }

    set half [expr {$::lineslice::template::data_width / 2.0}]
    return [dict create D [list metal3 0 [expr {$data_y - $half}] $width [expr {$data_y + $half}]]]
}

# Supply stacks from the rails to Metal4 stripes, VSS and VDD in their own columns, for
# a pair that starts at x0. Each level has several cuts (four Via1 along the rail tab,
# two Via2 and two Via3 under the pad), because one cut a level put about 27 ohm in
# series with every stage the tap feeds. The rail cuts need Metal1 over them beyond the
# rail, which the caller draws (the tap slice's ties, the driver's tabs).
proc ::lineslice::place::supply_stacks {x0} {
    variable ::lineslice::template::height
    namespace upvar ::lineslice::template supply_pad_y pad_y supply_stack_x stack_x \
        supply_pad_length pad_length supply_stripe_width stripe_width \
        supply_rail_cuts_x rail_cuts supply_rail_cut_y rail_cut_y supply_pad_cuts_dx pad_cuts

    # rail vias 0.115 um in from the edge keep V1.b to the mirrored bit's, and the Metal2
    # runs on to the edge so mirrored stacks merge
    set rail_via [dict create VSS $rail_cut_y VDD [expr {$height - $rail_cut_y}]]
    set half_stripe [expr {$stripe_width / 2.0}]
    foreach net {VSS VDD} {
        set x [expr {$x0 + [dict get $stack_x $net]}]
        set y_pad [dict get $pad_y $net]
        set y_rail [dict get $rail_via $net]

        foreach cut $rail_cuts {
            via via1 [expr {$x0 + $cut}] $y_rail
        }
        set bar_left [expr {$x0 + [lindex $rail_cuts 0] - 0.105}]
        set bar_right [expr {$x0 + [lindex $rail_cuts end] + 0.105}]
        if {$net eq "VSS"} {
            rect metal2 $bar_left 0 $bar_right [expr {$y_rail + 0.15}]
            rect metal2 [expr {$x - $half_stripe}] 0 [expr {$x + $half_stripe}] [expr {$y_pad + 0.15}]
        } else {
            rect metal2 $bar_left [expr {$y_rail - 0.15}] $bar_right $height
            rect metal2 [expr {$x - $half_stripe}] [expr {$y_pad - 0.15}] [expr {$x + $half_stripe}] $height
        }

        rect metal3 [expr {$x - $pad_length / 2.0}] [expr {$y_pad - 0.105}] [expr {$x + $pad_length / 2.0}] [expr {$y_pad + 0.105}]
        foreach dx $pad_cuts {
            via via2 [expr {$x + $dx}] $y_pad
            via via3 [expr {$x + $dx}] $y_pad
        }
        rect metal4 [expr {$x - $half_stripe}] 0 [expr {$x + $half_stripe}] $height
    }
}
