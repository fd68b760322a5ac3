# chain: a pipeline of one dynamic slice, placed by abutment behind the clock driver

namespace eval ::lineslice {
    variable chain_styles {dom dom_or doe doe_nor}
    variable chain_phases 3
    variable chain_default_stages 10
}

proc ::lineslice::chain {args} {
    set request [chain_request $args]
    set slices [chain_slices $request]
    set plan [chain_plan $request $slices]
    chain_draw $plan
    return [dict get $plan cell]
}

# Options to {style family slice cell fanin keeper stages}, refused in one line
proc ::lineslice::chain_request {words} {
    variable chain_styles
    variable chain_phases
    variable chain_default_stages
    variable keepers
    set usage "chain: usage: chain -style [join [dict keys $chain_styles] |] -fanin N -stages S -phases $chain_phases ?-keeper Kn?"
    set options [parse_options chain {style value fanin value stages value phases value keeper value} $words]
    foreach key {style fanin stages phases} {
        if {![dict exists $options $key]} {
            fail "$usage; -$key is missing"
        }
    }

    set style [dict get $options style]
    if {![dict exists $chain_styles $style]} {
        fail "chain: unknown style '$style'; allowed: [join [dict keys $chain_styles] {, }]"
    }
    set fanin [dict get $options fanin]
    if {![regexp {^[1-9][0-9]*$} $fanin] || $fanin > 16} {
        fail "chain: fan-in '$fanin' out of range; allowed: 1 to 16"
    }
    set stages [dict get $options stages]
    if {![regexp {^[1-9][0-9]*$} $stages]} {
        fail "chain: stages '$stages' out of range; allowed: 1 or more"
    }
    set phases [dict get $options phases]
    if {$phases ne $chain_phases} {
        fail "chain: phases '$phases' not drawn; the template has $chain_phases clock tracks, so allowed: $chain_phases"
    }
    set keeper [expr {[dict exists $options keeper] ? [dict get $options keeper] : "K3"}]
    if {$keeper ni $keepers} {
        fail "chain: unknown keeper '$keeper'; allowed: [join $keepers {, }]"
    }

    set family [dict get $chain_styles $style]
    set rung [string tolower $keeper]
    set cell chain_$style${fanin}_$rung
    if {$stages != $chain_default_stages} {
        append cell _s$stages
    }
    return [dict create style $style family $family slice $family${fanin}_$rung cell $cell \
        fanin $fanin keeper $keeper stages $stages]
}

# The topologies of the slices a chain places, each built from the device list its
# topology gives now
proc ::lineslice::chain_slices {request} {
    set command "chain [dict get $request cell]"
    set cells [list tap_end clkdrv3 [dict get $request slice]]
    foreach cell $cells {
        foreach {kind extension} {mag mag spice spice cells tcl} {
            if {![file exists [file join $::lineslice::build $kind $cell.$extension]]} {
                fail "$command: $cell is not built; run gen first"
            }
        }
    }
    set slices [dict create]
    foreach cell $cells {
        if {[catch {topology_of $cell} topology]} {
            fail "$command: [regsub {^lineslice: } $topology {}]"
        }
        confirm_placed $command $cell $topology
        dict set slices $cell $topology
    }
    return $slices
}

# The placement list: every slice with its position and nets, the phase-select and tie
# vias, the tie bars, and the labels. Nothing here needs Magic.
proc ::lineslice::chain_plan {request slices} {
    variable chain_phases
    set name [dict get $request cell]
    set stages [dict get $request stages]
    set slice [dict get $request slice]
    set command "chain $name"
    foreach cell [list tap_end clkdrv3 $slice] {
        if {![dict exists $slices $cell]} {
            fail "$command: no topology of $cell"
        }
    }

    # order: taps at both ends and after every third stage, one stage more as load
    set order [list [list tap tap_end 0] [list driver clkdrv3 0]]
    for {set stage 1} {$stage <= $stages + 1} {incr stage} {
        lappend order [list stage $slice $stage]
        if {$stage <= $stages && $stage % $template::tap_every == 0} {
            lappend order [list tap tap_end 0]
        }
    }
    lappend order [list tap tap_end 0]

    set height $template::height
    set half_data [expr {$template::data_width / 2.0}]
    set data_low [expr {$template::data_y - $half_data}]
    set data_high [expr {$template::data_y + $half_data}]
    set via_half [expr {$draw::via_size / 2.0}]
    set bar_reach [expr {[rule V1.a] / 2.0 + [rule M2.c1]}]

    set x [chain_um 0]
    set net IN
    set placements {}
    set instances {}
    set entries {}
    set vias {}
    set shapes {}
    set nets {}
    set phases {}
    set out_end {}
    foreach item $order {
        lassign $item role cell stage
        set topology [dict get $slices $cell]
        set width [cell_width $topology]
        set inst X[llength $instances]
        set ports [dict get $topology ports]
        set phase 0
        set out ""
        set ties {}

        if {$role eq "stage"} {
            foreach port {A Y CK} {
                if {![dict exists $ports $port]} {
                    fail "$command: $cell has no port $port; a chain stage takes A, gives Y and is clocked by CK"
                }
            }
            set phase [expr {$stage % $chain_phases + 1}]
            dict set phases $stage $phase
            set out [expr {$stage == $stages ? "OUT" : "N$stage"}]
        } elseif {![dict exists $ports D] || [dict exists $ports Y]} {
            fail "$command: $cell carries no data track through, as D"
        }

        # nets by port, in the slice's own port order
        set connections {}
        dict for {port info} $ports {
            if {$port in {CK1 CK2 CK3 VDD VSS}} {
                lappend connections $port
            } elseif {$role ne "stage" && $port eq "D"} {
                lappend connections $net
            } elseif {$role eq "driver" && $port in {PH1 PH2 PH3}} {
                lappend connections $port
            } elseif {$role eq "stage" && $port eq "A"} {
                lappend connections $net
            } elseif {$role eq "stage" && $port eq "Y"} {
                lappend connections $out
            } elseif {$role eq "stage" && $port eq "CK"} {
                lappend connections CK$phase
            } elseif {$role eq "stage" && [dict get $info class] eq "input" && [dict get $info use] eq "signal"} {
                lappend connections VSS
                lappend ties $port
            } else {
                fail "$command: $cell has port $port, which a chain does not join"
            }
        }
        if {$role eq "driver"} {
            foreach port {PH1 PH2 PH3} {
                if {![dict exists $ports $port]} {
                    fail "$command: $cell has no port $port"
                }
            }
        }
        lappend placements [list $cell $x 0 R0]
        lappend instances [list $inst $cell $connections]

        if {$role eq "stage"} {
            # phase select: one Via1 where the CK stub passes under its track
            set track_x [expr {$x + [lindex $template::track_x [expr {$phase - 1}]]}]
            set stub [chain_pin $command $topology CK metal1]
            lassign $template::via1_landing landing_x landing_y
            set landing [list [expr {$track_x - $x - $landing_x / 2.0}] [expr {$template::phase_stub_y - $landing_y / 2.0}] \
                [expr {$track_x - $x + $landing_x / 2.0}] [expr {$template::phase_stub_y + $landing_y / 2.0}]]
            if {![chain_covers [lrange $stub 1 end] $landing]} {
                fail "$command: the CK stub of $cell does not pass under CK$phase at y = $template::phase_stub_y"
            }
            lappend vias [list phase $stage CK$phase [chain_um $track_x] [chain_um $template::phase_stub_y]]

            # Ties: one Via1 at the foot of each unused pin, on its rail tab. The pin is
            # only as wide as the cut and may not reach lower (M2.b to a flipped row), so
            # the cut's end enclosure (M2.c1) has to come from the side. A Metal2 bar
            # across the tied pins gives it, and reaches that far past the outer ones.
            set columns {}
            set bottom ""
            foreach port $ties {
                lassign [chain_pin $command $topology $port metal2] layer x1 y1 x2 y2
                if {$y1 < $template::pin_end_inset - 1e-9} {
                    fail "$command: pin $port of $cell ends [format %.3f $y1] um above the bottom edge, below the template's $template::pin_end_inset"
                }
                if {$bottom ne "" && abs($y1 - $bottom) > 1e-9} {
                    fail "$command: the unused pins of $cell end at different heights, so one bar cannot tie them"
                }
                set bottom $y1
                set column [expr {($x1 + $x2) / 2.0}]
                lappend columns $column
                lappend vias [list tie $stage $port [chain_um [expr {$x + $column}]] [chain_um [expr {$y1 + $via_half}]]]
            }
            if {[llength $columns]} {
                set bar [list [expr {[tcl::mathfunc::min {*}$columns] - $bar_reach}] $bottom \
                    [expr {[tcl::mathfunc::max {*}$columns] + $bar_reach}] [expr {$bottom + 2 * $via_half}]]
                if {[dict exists $topology pins]} {
                    dict for {port pin_shapes} [dict get $topology pins] {
                        foreach shape $pin_shapes {
                            if {$port ni $ties && [lindex $shape 0] eq "metal2" && [chain_overlaps [lrange $shape 1 end] $bar]} {
                                fail "$command: pin $port of $cell lies under the bar that ties [join $ties {, }]"
                            }
                        }
                    }
                }
                lassign $bar x1 y1 x2 y2
                lappend shapes [chain_shape metal2 [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2]
            }

            set right_edge [expr {$x + $width}]
            if {$out eq "OUT"} {
                set out_end [chain_shape metal3 [expr {$right_edge - 0.20}] $data_low $right_edge $data_high]
            } else {
                lappend nets [list $out {*}[chain_shape metal3 [expr {$right_edge - 0.20}] $data_low $right_edge $data_high]]
            }
            set net $out
        }

        lappend entries [dict create role $role instance $inst cell $cell x $x width $width \
            stage $stage phase $phase ties $ties]
        set x [chain_um [expr {$x + $width}]]
    }
    set total $x
    foreach via $vias {
        lassign $via kind stage via_net vx vy
        lappend shapes [chain_shape via1 [expr {$vx - $via_half}] [expr {$vy - $via_half}] [expr {$vx + $via_half}] [expr {$vy + $via_half}]]
    }

    # ports in schematic order, labelled on the first tap, the driver's inputs and the
    # end of the last measured stage
    set driver [dict get $slices clkdrv3]
    set driver_x [lindex [lsearch -index 0 -inline $placements clkdrv3] 1]
    set tap [dict get $slices tap_end]
    set tap_width [cell_width $tap]
    set ports [dict create IN {class input use signal} OUT {class output use signal}]
    set labels [list [list IN {*}[chain_shape metal3 0 $data_low 0.20 $data_high]] [list OUT {*}$out_end]]
    foreach port {PH1 PH2 PH3} {
        set info [dict get $driver ports $port]
        dict set ports $port [dict create class [dict get $info class] use [dict get $info use]]
        if {![dict exists $driver pins $port]} {
            fail "$command: clkdrv3 has no pin shape of $port"
        }
        foreach shape [dict get $driver pins $port] {
            lassign $shape layer x1 y1 x2 y2
            lappend labels [list $port {*}[chain_shape $layer [expr {$driver_x + $x1}] $y1 [expr {$driver_x + $x2}] $y2]]
        }
    }
    dict set ports VDD {class inout use power}
    dict set ports VSS {class inout use ground}
    foreach port {VDD VSS} {
        foreach shape [slice_pin_shapes $tap $port $tap_width] {
            lappend labels [list $port {*}[chain_shape {*}$shape]]
        }
    }
    # inner nets named for the benches that probe them
    foreach port {CK1 CK2 CK3} {
        foreach shape [slice_pin_shapes $tap $port $tap_width] {
            lappend nets [list $port {*}[chain_shape {*}$shape]]
        }
    }

    set pins [dict create]
    foreach label $labels {
        lassign $label port layer x1 y1 x2 y2
        dict lappend pins $port [list $layer $x1 $y1 $x2 $y2]
    }
    set topology [dict create cell $name family chain \
        style [dict get $request style] fanin [dict get $request fanin] keeper [dict get $request keeper] \
        stages $stages load [expr {$stages + 1}] slice $slice phases $phases \
        ports $ports devices {} function {} instances $instances width $total height $height pins $pins]
    return [dict create cell $name width $total height $height placements $placements \
        instances $instances ports $ports labels $labels nets $nets shapes $shapes vias $vias \
        entries $entries topology $topology]
}

proc ::lineslice::chain_um {value} {
    return [format %.3f $value]
}

proc ::lineslice::chain_shape {layer x1 y1 x2 y2} {
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {chain_um $value}]]
}

# The one shape of a slice's pin on the layer the chain expects
proc ::lineslice::chain_pin {command topology port layer} {
    set cell [dict get $topology cell]
    if {![dict exists $topology pins $port]} {
        fail "$command: $cell has no pin shape of $port"
    }
    set shapes [dict get $topology pins $port]
    if {[llength $shapes] != 1 || [lindex $shapes 0 0] ne $layer} {
        fail "$command: pin $port of $cell is not one $layer shape"
    }
    return [lindex $shapes 0]
}

proc ::lineslice::chain_covers {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    set e 1e-9
    return [expr {$ox1 <= $ix1 + $e && $oy1 <= $iy1 + $e && $ox2 >= $ix2 - $e && $oy2 >= $iy2 - $e}]
}

proc ::lineslice::chain_overlaps {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Layout, schematic and description. Older files of the name go first, so a refused
# chain leaves none behind.
proc ::lineslice::chain_draw {plan} {
    variable arrays
    set name [dict get $plan cell]
    file delete -force [build_path mag $name.mag] [build_path spice $name.spice] [build_path cells $name.tcl]
    if {[dict exists $arrays $name]} {
        dict unset arrays $name
    }
    draw_tiled $name [dict get $plan placements] [dict get $plan ports] [dict get $plan labels] \
        [dict get $plan width] [dict get $plan height] [dict get $plan shapes] [dict get $plan nets]
    netlist::write_file [build_path spice $name.spice] \
        [tiled_schematic $name [dict get $plan ports] [dict get $plan instances]]
    netlist::write_file [build_path cells $name.tcl] [chain_description $plan]
    dict set arrays $name [dict get $plan topology]
    return $name
}

proc ::lineslice::chain_description {plan} {
    set name [dict get $plan cell]
    set lines [list "# $name description, written by lineslice from its placement" \
        [list cell $name] [list width [dict get $plan width]] [list height [dict get $plan height]] \
        [list ports [dict get $plan ports]] [list functions {}] \
        [list pins [dict get $plan topology pins]] [list topology [dict get $plan topology]]]
    return [join $lines \n]\n
}

# Structural Verilog, one instance a slice with named ports, as in the schematic; the
# slices' own models hold the logic. slices gives each slice's topology by cell.
proc ::lineslice::chain_verilog {topology slices} {
    set cell [dict get $topology cell]
    set guard LINESLICE_[string toupper $cell]_V
    set signals {}
    set declarations {}
    dict for {port info} [dict get $topology ports] {
        if {[dict get $info use] in {power ground}} {
            continue
        }
        lappend signals $port
        lappend declarations "    [dict get $info class] $port;"
    }

    set wires {}
    set lines {}
    foreach instance [dict get $topology instances] {
        lassign $instance inst slice connections
        if {![dict exists $slices $slice]} {
            error "$cell: no topology of $slice"
        }
        set bindings {}
        foreach {port info} [dict get $slices $slice ports] net $connections {
            if {[dict get $info use] in {power ground}} {
                continue
            }
            if {$net eq "VSS"} {
                set net 1'b0
            } elseif {$net ni $signals && $net ni $wires} {
                lappend wires $net
            }
            lappend bindings ".$port\($net\)"
        }
        lappend lines "    $slice $inst ([join $bindings {, }]);"
    }

    set text [list "// $cell structural model, written by lineslice from its placement" \
        "`timescale 1ns/1ps" "" "`ifndef $guard" "`define $guard" \
        "module $cell ([join $signals {, }]);" {*}$declarations \
        {*}[lmap wire $wires {string cat "    wire " $wire ";"}] "" {*}$lines "endmodule" "`endif" ""]
    return [join $text \n]
}

# The topologies of the slices that a tiled cell places, by cell
proc ::lineslice::tiled_slices {topology} {
    set slices [dict create]
    foreach instance [dict get $topology instances] {
        set slice [lindex $instance 1]
        if {![dict exists $slices $slice]} {
            dict set slices $slice [topology_of $slice]
        }
    }
    return $slices
}
