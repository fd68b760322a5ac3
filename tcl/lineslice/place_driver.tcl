# Placer of the three-phase clock driver. Each phase sits around its PH pin: half of the
# output inverter's fingers on the left, the input inverter with a pair of supply stacks
# over it, and the other half of the output fingers on the right. The input inverter's
# drains join on a Metal1 bar in the gap between the wells, which feeds the poly bars of
# both output halves from their inner ends.

namespace eval ::lineslice::place {
    variable driver_gate_length 0.13
    variable driver_phases {1 2 3}

    # PMOS rows start at the NWell's margin, as in the other placers, and NMOS rows where
    # their drain bars keep M1.b to the VSS rail; the input gates join on a poly bar
    variable driver_pmos_bottom 2.20
    variable driver_input_bar 0.20

    # the left ties' ends, and the room that a tie between two phases takes: its width
    # and its distance from the diffusion on either side
    variable driver_left_tie {0.48 1.11}
    variable driver_tie_width 0.36
    variable driver_tie_space 0.40
}

# Heights of the driver, um: rows, the input gate pads, the bar that carries the
# inverted phase, the rail tabs under the stacks' Via1 cuts and the limits they set
proc ::lineslice::place::driver_heights {} {
    variable driver_pmos_bottom
    variable driver_input_bar
    variable ::lineslice::template::rail_width
    variable ::lineslice::template::nwell_bottom
    variable ::lineslice::template::height
    variable ::lineslice::template::supply_rail_cut_y
    variable ::lineslice::draw::via_size
    set half_contact [expr {[rule Cnt.a] / 2.0}]
    set pad_half [expr {$half_contact + [rule Cnt.d]}]
    set inset [expr {[rule Cnt.c] - [rule M1.c1]}]
    set metal_space [rule M1.b]

    set nmos_bottom [on_grid [expr {$rail_width + $metal_space - $inset}]]
    set pmos_bottom $driver_pmos_bottom
    # the bar keeps M1.b under the PMOS source bars and its poly pads Gat.d under the PMOS
    set bar_y [on_grid [expr {min($pmos_bottom + $inset - $metal_space - $half_contact,
        $pmos_bottom - [rule Gat.d] - $pad_half)}]]
    # the input pads keep Gat.b under the bar's poly pads
    set input_y [on_grid [expr {$bar_y - 2 * $pad_half - [rule Gat.b]}]]
    set input_bar_half [expr {$driver_input_bar / 2.0}]
    set tab_top [expr {$supply_rail_cut_y + $via_size / 2.0 + [rule V1.c]}]
    # the output NMOS keeps NW.d to the NWell and Gat.d under the bar's poly
    set output_nmos_top [on_grid [expr {min($nwell_bottom - [rule NW.d], $bar_y - $pad_half - [rule Gat.d])}]]
    return [dict create nmos_bottom $nmos_bottom pmos_bottom $pmos_bottom bar_y $bar_y \
        input_y $input_y input_bar_half $input_bar_half tab_top $tab_top \
        input_nmos_top [on_grid [expr {$input_y - $input_bar_half - [rule Gat.d]}]] \
        input_drain_low [expr {$tab_top + $metal_space + [rule M1.c1]}] \
        input_drain_high [expr {$height - $tab_top - $metal_space - [rule M1.c1]}] \
        output_nmos_top $output_nmos_top pmos_top [pmos_ceiling]]
}

# Height of the Via1 on each phase's output drains, um: on the strap for CK2 and CK3, and
# for CK1 just above the drain bar's end
proc ::lineslice::place::driver_via_heights {} {
    variable driver_phases
    variable ::lineslice::template::strap_y
    set heights [driver_heights]
    set result [dict create]
    foreach phase $driver_phases strap $strap_y {
        set lowest [expr {[dict get $heights nmos_bottom] + [rule Cnt.c] - [rule M1.c1] + [rule V1.a] / 2.0 + [rule M2.c1]}]
        dict set result $phase [expr {max($strap, $lowest)}]
    }
    return $result
}

# Width limits of each part, um, {least greatest}
proc ::lineslice::place::driver_widths {} {
    set heights [driver_heights]
    set least [contacted_width]
    set bottom [dict get $heights nmos_bottom]
    set pmos [on_grid [expr {[dict get $heights pmos_top] - [dict get $heights pmos_bottom]}]]
    # an input NMOS drain needs one contact above the rail tab, and an output NMOS drain
    # one beside its Via1
    set input_least [on_grid [expr {[dict get $heights input_drain_low] + [rule Cnt.a] + [rule Cnt.c] - $bottom}]]
    set output_least $least
    set half_via [expr {$::lineslice::draw::via_size / 2.0}]
    dict for {phase via_y} [driver_via_heights] {
        if {$via_y - $half_via - ($bottom + [rule Cnt.c]) < [rule Cnt.a] - 1e-9} {
            set output_least [expr {max($output_least, [on_grid [expr {$via_y + $half_via + [rule Cnt.a] + [rule Cnt.c] - $bottom}]])}]
        }
    }
    return [dict create \
        input_nmos [list [expr {max($least, $input_least)}] [on_grid [expr {[dict get $heights input_nmos_top] - $bottom}]]] \
        input_pmos [list $least $pmos] \
        output_nmos [list $output_least [on_grid [expr {[dict get $heights output_nmos_top] - $bottom}]]] \
        output_pmos [list $least $pmos]]
}

# The device list the driver placer draws: for each phase an input inverter from PHk to
# phk_inverted and an output inverter from there to CKk, each finger a device. Returns
# each phase's fingers by part, in list order.
proc ::lineslice::place::driver_devices {topology} {
    variable driver_gate_length
    variable driver_phases
    set cell [dict get $topology cell]
    set devices [dict get $topology devices]
    confirm_ports $topology driver {D PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS}
    foreach {port class} {D input PH1 input PH2 input PH3 input CK1 output CK2 output CK3 output} {
        if {[dict get $topology ports $port class] ne $class} {
            error "$cell: port $port is [dict get $topology ports $port class]; the driver placer draws it as an $class"
        }
    }

    # places by type and drain: the inverted phase is an input finger's drain, the clock
    # an output finger's
    set parts [dict create]
    dict for {name device} $devices {
        confirm $topology driver $name [list l $driver_gate_length]
        set type [dict get $device type]
        set drain [dict get $device drain]
        set place ""
        foreach phase $driver_phases {
            if {$drain eq "ph${phase}_inverted"} {
                set place [list $phase input_$type]
            } elseif {$drain eq "CK$phase"} {
                set place [list $phase output_$type]
            }
        }
        if {$place eq ""} {
            error "$cell: the driver placer has no place for device $name ($type, drain $drain)"
        }
        dict lappend parts $place $name
    }

    # every terminal first, so that a refusal names the device; then the finger counts
    set widths [driver_widths]
    set rails {nmos VSS pmos VDD}
    set result [dict create]
    foreach phase $driver_phases {
        foreach {part gate} [list output ph${phase}_inverted input PH$phase] {
            foreach type {nmos pmos} {
                set key [list $phase ${part}_$type]
                if {![dict exists $parts $key]} {
                    error "$cell: the driver placer finds no $part $type of phase $phase"
                }
                set names [dict get $parts $key]
                set first [lindex $names 0]
                foreach name $names {
                    confirm $topology driver $name [list gate $gate source [dict get $rails $type] \
                        w [dict get $widths ${part}_$type]]
                    if {[dict get $devices $name w] != [dict get $devices $first w]} {
                        error "$cell: device $name w is [dict get $devices $name w]; the driver placer draws the phase $phase $part $type fingers at $first's [dict get $devices $first w] um"
                    }
                }
                dict set result $phase ${part}_$type $names
            }
        }
    }
    foreach phase $driver_phases {
        foreach part {input output} {
            set nmos_count [llength [dict get $result $phase ${part}_nmos]]
            set pmos_count [llength [dict get $result $phase ${part}_pmos]]
            if {$nmos_count != $pmos_count} {
                error "$cell: phase $phase has $nmos_count $part NMOS and $pmos_count $part PMOS fingers; the driver placer draws them in pairs on straight gates"
            }
        }
        if {[llength [dict get $result $phase output_nmos]] < 2} {
            error "$cell: phase $phase has one output finger; the driver placer draws the output inverter in two halves"
        }
    }
    driver_floorplan $topology $result
    return $result
}

# x positions of the driver, um, from the template's stack columns and the finger counts:
# for each phase its pin, the contact columns of its three islands and the ends of its
# output bars, and the ties. Refuses fingers that do not fit.
proc ::lineslice::place::driver_floorplan {topology parts} {
    variable driver_phases
    variable driver_left_tie
    variable driver_tie_width
    variable driver_tie_space
    variable ::lineslice::template::column_pitch
    variable ::lineslice::template::stack_gate_pitch
    variable ::lineslice::template::pin_width
    variable ::lineslice::template::keepout
    set cell [dict get $topology cell]
    set width [::lineslice::slice_width $topology]
    set pitch $stack_gate_pitch
    set half_contact [expr {[rule Cnt.a] / 2.0}]
    set diffusion_end [expr {$half_contact + [rule Cnt.c]}]
    set pad_half [expr {$half_contact + [rule Cnt.d]}]
    set metal_reach [expr {$half_contact + [rule M1.c1]}]
    set metal_space [rule M1.b]
    set poly_gap [rule Gat.d]
    # Metal1 pad of a Via1 in its narrow direction, and of a gate pad with a Via1
    set via_metal [expr {[rule V1.a] / 2.0 + [rule V1.c]}]
    set pad_metal [expr {max(ceil(sqrt([rule M1.d]) / $::lineslice::template::grid - 1e-6) * $::lineslice::template::grid,
        [rule V1.a] + 2 * [rule V1.c1]) / 2.0}]

    # the pin keeps M2.b to the last left drain's stub and M1.b between their Via1 pads
    set pin_gap [on_grid [expr {max($via_metal + [rule M2.b] + $pin_width / 2.0, $via_metal + $metal_space + $pad_metal)}]]
    # the left bar's contact keeps M1.b to the last drain bar and its Via1 pad, its poly
    # pad Gat.d to the diffusion
    set left_contact [on_grid [expr {max($via_metal + $metal_space + $metal_reach, $diffusion_end + $poly_gap + $pad_half)}]]
    set input_start [on_grid [expr {max($pad_metal + $metal_space + $half_contact, $pad_half + $poly_gap + $diffusion_end)}]]
    set right_contact [on_grid [expr {$diffusion_end + $poly_gap + $pad_half}]]

    set stacks [::lineslice::template::supply_stack_offsets [dict get $topology family]]
    if {[llength $stacks] != [llength $driver_phases]} {
        error "$cell: the template gives [llength $stacks] supply stack pairs; the driver placer draws one over each of [llength $driver_phases] phases"
    }
    set plan [dict create phases {} ties {}]
    set left_limit [expr {[lindex $driver_left_tie 1] + $driver_tie_space}]
    set previous_right {}
    foreach phase $driver_phases x0 $stacks {
        # the pin two columns right of the stack pair's edge, clear of its Metal2 bar
        set pin_x [expr {$x0 + 2.5 * $column_pitch}]
        set fingers [llength [dict get $parts $phase output_nmos]]
        set left_count [expr {$fingers / 2}]
        set right_count [expr {$fingers - $left_count}]
        set input_count [llength [dict get $parts $phase input_nmos]]

        set left_last [expr {$pin_x - $pin_gap}]
        set left_first [expr {$left_last - $left_count * $pitch}]
        set input_first [expr {$pin_x + $input_start}]
        set input_last [expr {$input_first + $input_count * $pitch}]
        # the right bar's contact sits as far from both islands
        set right_first [expr {$input_last + 2 * $right_contact}]
        set right_last [expr {$right_first + $right_count * $pitch}]
        set left_edge [expr {$left_first - $diffusion_end}]
        set right_edge [expr {$right_last + $diffusion_end}]

        if {$previous_right eq ""} {
            if {$left_edge < $left_limit - 1e-9} {
                error "$cell: the $left_count left output fingers of phase $phase reach x = [format %.3f $left_edge], within [format %.2f $driver_tie_space] um of the left ties; the driver placer has no room for so many fingers"
            }
        } else {
            set room [expr {$left_edge - $previous_right}]
            if {$room < 2 * $driver_tie_space + $driver_tie_width - 1e-9} {
                error "$cell: phase [expr {$phase - 1}] and phase $phase leave [format %.3f $room] um between their diffusions for a tie, less than [format %.2f [expr {2 * $driver_tie_space + $driver_tie_width}]] um; the driver placer has no room for so many fingers"
            }
            # the tie widens into the room, up to the left ties' width
            set tie_width [expr {min($room - 2 * $driver_tie_space, [lindex $driver_left_tie 1] - [lindex $driver_left_tie 0])}]
            set tie_left [on_grid [expr {($previous_right + $left_edge - $tie_width) / 2.0}]]
            dict lappend plan ties [list $tie_left [on_grid [expr {$tie_left + $tie_width}]]]
        }
        dict lappend plan phases [dict create phase $phase x0 $x0 pin_x $pin_x \
            left_first $left_first left_count $left_count \
            input_first $input_first input_count $input_count \
            right_first $right_first right_count $right_count \
            left_contact [expr {$left_last + $left_contact}] right_contact [expr {$input_last + $right_contact}]]
        set previous_right $right_edge
    }
    set limit [expr {$width - [dict get $keepout diffusion]}]
    if {$previous_right > $limit + 1e-9} {
        error "$cell: the right output fingers of phase [lindex $driver_phases end] reach x = [format %.3f $previous_right], past the keep-out of a slice [format %.2f $width] um wide; the driver placer has no room for so many fingers"
    }
    return $plan
}

# Draws the driver and returns its PH pins and the data track
proc ::lineslice::place::driver {topology width} {
    variable ::lineslice::template::height
    variable ::lineslice::template::data_y
    variable ::lineslice::template::data_width
    variable ::lineslice::template::pin_width
    variable ::lineslice::template::pin_end_inset
    variable ::lineslice::template::strap_y
    variable ::lineslice::template::supply_rail_cuts_x
    variable ::lineslice::draw::via_size
    variable driver_left_tie
    variable driver_gate_length

    set parts [driver_devices $topology]
    set plan [driver_floorplan $topology $parts]
    set devices [dict get $topology devices]
    set heights [driver_heights]
    dict with heights {}
    set pitch $::lineslice::template::stack_gate_pitch
    set half_gate [expr {$driver_gate_length / 2.0}]
    set half_contact [expr {[rule Cnt.a] / 2.0}]
    set margin [rule Cnt.c]
    set pad_half [expr {$half_contact + [rule Cnt.d]}]
    set metal_end [rule M1.c1]
    set metal_reach [expr {$half_contact + $metal_end}]
    set inset [expr {$margin - $metal_end}]
    set via_metal [expr {[rule V1.a] / 2.0 + [rule V1.c]}]
    set landing_end [expr {[rule V1.a] / 2.0 + [rule M2.c1]}]
    set stub_least [expr {[rule M2.d] / (2 * $via_metal)}]
    set half_pin [expr {$pin_width / 2.0}]
    set half_data [expr {$data_width / 2.0}]
    set middle [expr {($nmos_bottom + $pmos_top) / 2.0}]
    set via_heights [driver_via_heights]
    set pins [dict create]

    data_track 0 $width

    foreach entry [dict get $plan phases] {
        dict with entry {}
        set strap [lindex $strap_y [expr {$phase - 1}]]
        set input_n [dict get $devices [lindex [dict get $parts $phase input_nmos] 0]]
        set input_p [dict get $devices [lindex [dict get $parts $phase input_pmos] 0]]
        set output_n [dict get $devices [lindex [dict get $parts $phase output_nmos] 0]]
        set output_p [dict get $devices [lindex [dict get $parts $phase output_pmos] 0]]

        # output halves: sources on the rails, each drain a bar from NMOS to PMOS with a
        # Via1 and a short Metal2 stub to a Via2 on the phase's own strap. No stub crosses
        # another phase's strap: CK2 and CK3 take their Via1 on the strap, and CK1, whose
        # strap lies under the VSS rail's margin, just above the drain bar's end, where the
        # NMOS drain contacts leave room for it.
        set n_top [expr {$nmos_bottom + [dict get $output_n w]}]
        set p_top [expr {$pmos_bottom + [dict get $output_p w]}]
        set via_y [dict get $via_heights $phase]
        set clear_low [expr {$via_y - $via_size / 2.0}]
        set clear_high [expr {$via_y + $via_size / 2.0}]
        set drains [dict create \
            ndc [outside [expr {$nmos_bottom + $margin}] [expr {$n_top - $margin}] $clear_low $clear_high] \
            pdc [outside [expr {$pmos_bottom + $margin}] [expr {$p_top - $margin}] $clear_low $clear_high]]
        foreach {first count} [list $left_first $left_count $right_first $right_count] {
            driver_island $first $count $nmos_bottom $n_top $pmos_bottom $p_top $drains
            for {set k 0} {$k <= $count} {incr k} {
                set x [expr {$first + $k * $pitch}]
                if {$k % 2} {
                    rect metal1 [expr {$x - $half_contact}] [expr {$nmos_bottom + $inset}] [expr {$x + $half_contact}] [expr {$p_top - $inset}]
                    rect metal1 [expr {$x - $via_metal}] [expr {$via_y - $landing_end}] [expr {$x + $via_metal}] [expr {$via_y + $landing_end}]
                    via via1 $x $via_y
                    set low [expr {min($via_y, $strap) - $landing_end}]
                    set high [expr {max($via_y, $strap) + $landing_end}]
                    if {$high - $low < $stub_least} {
                        if {$strap < $middle} {
                            set high [expr {$low + $stub_least}]
                        } else {
                            set low [expr {$high - $stub_least}]
                        }
                    }
                    rect metal2 [expr {$x - $via_metal}] [on_grid_down $low] [expr {$x + $via_metal}] [on_grid_up $high]
                    via via2 $x $strap
                    rect metal3 [expr {$x - $landing_end}] [expr {$strap - $via_metal}] [expr {$x + $landing_end}] [expr {$strap + $via_metal}]
                } else {
                    rect metal1 [expr {$x - $half_contact}] 0 [expr {$x + $half_contact}] [expr {$n_top - $inset}]
                    rect metal1 [expr {$x - $half_contact}] [expr {$pmos_bottom + $inset}] [expr {$x + $half_contact}] $height
                }
            }
        }

        # output gates: a poly bar at the bar's height from each half's far gate to its
        # contact at the inner end
        set left_far [expr {$left_first + $pitch / 2.0 - $half_gate}]
        rect poly $left_far [expr {$bar_y - $pad_half}] [expr {$left_contact + $pad_half}] [expr {$bar_y + $pad_half}]
        set right_far [expr {$right_first + ($right_count - 0.5) * $pitch + $half_gate}]
        rect poly [expr {$right_contact - $pad_half}] [expr {$bar_y - $pad_half}] $right_far [expr {$bar_y + $pad_half}]
        foreach x [list $left_contact $right_contact] {
            rect pc [expr {$x - $half_contact}] [expr {$bar_y - $half_contact}] [expr {$x + $half_contact}] [expr {$bar_y + $half_contact}]
        }

        # input inverter: drains up to the bar, which runs from one contact to the other
        set n_top [expr {$nmos_bottom + [dict get $input_n w]}]
        set p_top [expr {$pmos_bottom + [dict get $input_p w]}]
        driver_island $input_first $input_count $nmos_bottom $n_top $pmos_bottom $p_top [dict create \
            ndc [list [expr {max($nmos_bottom + $margin, $input_drain_low)}] [expr {$n_top - $margin}]] \
            pdc [list [expr {$pmos_bottom + $margin}] [expr {min($p_top - $margin, $input_drain_high)}]]]
        for {set k 0} {$k <= $input_count} {incr k} {
            set x [expr {$input_first + $k * $pitch}]
            if {$k % 2} {
                set top [contact_top [expr {$pmos_bottom + $margin}] [expr {min($p_top - $margin, $input_drain_high)}]]
                set bottom [expr {$input_drain_low - $metal_end}]
                rect metal1 [expr {$x - $half_contact}] $bottom [expr {$x + $half_contact}] [expr {$top + $metal_end}]
            } else {
                set top [contact_top [expr {$nmos_bottom + $margin}] [expr {$n_top - $margin}]]
                rect metal1 [expr {$x - $half_contact}] 0 [expr {$x + $half_contact}] [expr {$top + $metal_end}]
                rect metal1 [expr {$x - $half_contact}] [expr {$pmos_bottom + $inset}] [expr {$x + $half_contact}] $height
            }
        }
        rect metal1 [expr {$left_contact - $metal_reach}] [expr {$bar_y - $half_contact}] [expr {$right_contact + $metal_reach}] [expr {$bar_y + $half_contact}]

        # input gates: a bar at the pad's height from the pad on the pin column
        set input_last_gate [expr {$input_first + ($input_count - 0.5) * $pitch + $half_gate}]
        rect poly $pin_x [expr {$input_y - $input_bar_half}] $input_last_gate [expr {$input_y + $input_bar_half}]
        pad_contact $pin_x $input_y
        via via1 $pin_x $input_y
        set pin_top [expr {$input_y + $landing_end}]
        rect metal2 [expr {$pin_x - $half_pin}] $pin_end_inset [expr {$pin_x + $half_pin}] $pin_top
        dict set pins PH$phase [list metal2 [expr {$pin_x - $half_pin}] $pin_end_inset [expr {$pin_x + $half_pin}] $pin_top]

        # supply stacks over the input inverter, on tabs of the rails that also take the
        # pin's end on the VSS side
        supply_stacks $x0
        set cut_right [expr {$x0 + [lindex $supply_rail_cuts_x end] + $landing_end}]
        set cut_left [expr {$x0 + [lindex $supply_rail_cuts_x 0] - $landing_end}]
        rect metal1 [expr {$pin_x - 0.15}] 0 $cut_right $tab_top
        rect metal1 $cut_left [expr {$height - $tab_top}] $cut_right $height
    }

    # ties at the left edge and between the phases
    set holes [list [ties {*}$driver_left_tie]]
    foreach tie [dict get $plan ties] {
        lappend holes [ties {*}$tie]
    }
    psd_band $width $holes

    dict set pins D [list metal3 0 [expr {$data_y - $half_data}] $width [expr {$data_y + $half_data}]]
    return $pins
}

# One island of count straight gates from the contact column at x first: NMOS and PMOS
# diffusion, gates and contacts. The drain contacts stay inside the ranges that drains
# gives for ndc and pdc, {low high ...}, by default the whole diffusion.
proc ::lineslice::place::driver_island {first count n_bottom n_top p_bottom p_top {drains {}}} {
    variable driver_gate_length
    set pitch $::lineslice::template::stack_gate_pitch
    set half_gate [expr {$driver_gate_length / 2.0}]
    set margin [rule Cnt.c]
    set diffusion_end [expr {[rule Cnt.a] / 2.0 + $margin}]
    set endcap [rule Gat.c]
    set last [expr {$first + $count * $pitch}]
    rect ndiff [expr {$first - $diffusion_end}] $n_bottom [expr {$last + $diffusion_end}] $n_top
    rect pdiff [expr {$first - $diffusion_end}] $p_bottom [expr {$last + $diffusion_end}] $p_top
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$first + ($k + 0.5) * $pitch}]
        rect nmos [expr {$x - $half_gate}] $n_bottom [expr {$x + $half_gate}] $n_top
        rect pmos [expr {$x - $half_gate}] $p_bottom [expr {$x + $half_gate}] $p_top
        rect poly [expr {$x - $half_gate}] [expr {$n_bottom - $endcap}] [expr {$x + $half_gate}] $n_bottom
        rect poly [expr {$x - $half_gate}] $n_top [expr {$x + $half_gate}] $p_bottom
        rect poly [expr {$x - $half_gate}] $p_top [expr {$x + $half_gate}] [expr {$p_top + $endcap}]
    }
    set whole [dict create ndc [list [expr {$n_bottom + $margin}] [expr {$n_top - $margin}]] \
        pdc [list [expr {$p_bottom + $margin}] [expr {$p_top - $margin}]]]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$first + $k * $pitch}]
        foreach type {ndc pdc} {
            if {$k % 2 && [dict exists $drains $type]} {
                set drawn 0
                foreach {low high} [dict get $drains $type] {
                    if {$high - $low >= [rule Cnt.a] - 1e-9} {
                        contact_column $type $x $low $high
                        set drawn 1
                    }
                }
                if {!$drawn} {
                    error "no room for a drain contact of $type at x = [format %.3f $x]"
                }
            } else {
                contact_column $type $x {*}[dict get $whole $type]
            }
        }
    }
}

# The parts of the range from y1 to y2 below low and above high, {low high ...}
proc ::lineslice::place::outside {y1 y2 low high} {
    return [list $y1 [expr {min($y2, $low)}] [expr {max($y1, $high)}] $y2]
}

# Top of the last contact that contact_column puts between y1 and y2
proc ::lineslice::place::contact_top {y1 y2} {
    set contact [rule Cnt.a]
    set space [rule Cnt.b]
    set count [expr {int(floor(($y2 - $y1 + $space) / ($contact + $space) + 1e-9))}]
    return [expr {$y1 + $count * $contact + ($count - 1) * $space}]
}

proc ::lineslice::place::on_grid_down {value} {
    set grid $::lineslice::template::grid
    return [expr {floor($value / $grid + 1e-9) * $grid}]
}

proc ::lineslice::place::on_grid_up {value} {
    set grid $::lineslice::template::grid
    return [expr {ceil($value / $grid - 1e-9) * $grid}]
}
