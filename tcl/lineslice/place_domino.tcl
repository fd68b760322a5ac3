# Placer of the footed domino gates: one NMOS strip (foot fingers, then the pull-down,
# each part ordered by Euler path), the precharge and keeper PMOS above the strip, and
# the output inverter at its right end

namespace eval ::lineslice::place {
    # the leftmost first gate, clear of the ties
    variable domino_first_gate 1.84
    variable domino_max_fanin 5
    variable domino_max_foot 3
    variable domino_gate_length 0.13

    # heights: dynamic bus under the strip's drains, foot bus over its sources, input pads
    # above that, and the gap bus under the PMOS
    variable domino_strip_bottom 0.47
    variable domino_strip_top 1.21
    variable domino_pad_y 1.52
    variable domino_bus_y {1.86 2.02}
    variable domino_pmos_bottom 2.20
    variable domino_output_bottom 0.81
    variable domino_tab_top 0.31
}

proc ::lineslice::place::domino_devices {topology} {
    variable domino_max_fanin
    variable domino_max_foot
    variable domino_strip_bottom
    variable domino_strip_top
    variable domino_gate_length
    set cell [dict get $topology cell]
    set fanin [dict get $topology fanin]
    if {$fanin < 2 || $fanin > $domino_max_fanin} {
        error "$cell: the domino placer routes 2 to $domino_max_fanin inputs so far"
    }
    set doe [expr {[dict get $topology family] eq "doe_nor"}]
    set devices [dict get $topology devices]

    # data inputs are the signal inputs; the placer draws their pins, CK's stub and Y
    set inputs {}
    dict for {port info} [dict get $topology ports] {
        if {[dict get $info class] eq "input" && [dict get $info use] eq "signal"} {
            lappend inputs $port
        }
    }
    set own_nets {CK Y CK1 CK2 CK3 VDD VSS dynamic foot}
    if {$doe} {
        lappend own_nets feedback ck_inverted ck_delayed nand nand_stack
    }
    foreach input $inputs {
        if {[string tolower $input] in [string tolower $own_nets]} {
            error "$cell: port $input is a data input; the domino placer draws $input as a net of its own"
        }
    }
    confirm_ports $topology domino [concat $inputs {CK Y CK1 CK2 CK3 VDD VSS}]
    if {[llength $inputs] != $fanin} {
        error "$cell: the domino placer draws $fanin data inputs, not [llength $inputs]"
    }

    # roles by type and drain, so a fault that moves a gate keeps its device
    set roles [dict create]
    dict for {name device} $devices {
        confirm $topology domino $name [list l $domino_gate_length]
        set type [dict get $device type]
        set drain [dict get $device drain]
        set role ""
        if {$type eq "nmos" && $drain eq "foot"} {
            set role foot
        } elseif {$type eq "nmos" && $drain eq "dynamic"} {
            set role pulldown
        } elseif {$type eq "pmos" && $drain eq "dynamic"} {
            set role [expr {[dict get $device gate] eq "CK" ? "precharge" : "keeper"}]
        } elseif {$drain eq "Y"} {
            set role output_$type
        } elseif {$doe && $drain in {feedback ck_inverted ck_delayed}} {
            set role ${drain}_$type
        } elseif {$doe && $type eq "nmos" && "nand_stack" in [list $drain [dict get $device source]]} {
            set role nand_nmos
        } elseif {$doe && $type eq "pmos" && $drain eq "nand"} {
            set role nand_pmos
        } else {
            error "$cell: the domino placer has no place for device $name ($type, drain $drain)"
        }
        dict lappend roles $role $name
    }
    foreach role {foot pulldown precharge keeper output_nmos output_pmos} {
        if {![dict exists $roles $role]} {
            error "$cell: the domino placer finds no $role device"
        }
    }
    foreach role {precharge keeper output_nmos} {
        if {[llength [dict get $roles $role]] != 1} {
            error "$cell: the domino placer draws one $role finger, not [join [dict get $roles $role] {, }]"
        }
    }
    if {[llength [dict get $roles output_pmos]] > 2} {
        error "$cell: the domino placer draws one or two output_pmos fingers"
    }
    if {[llength [dict get $roles foot]] > $domino_max_foot} {
        error "$cell: the domino placer draws 1 to $domino_max_foot foot fingers, not [join [dict get $roles foot] {, }]"
    }

    # the nets each role's device is drawn on, past its drain
    set output_gate [expr {$doe ? "nand" : "dynamic"}]
    foreach {role expected} [list \
            foot {source VSS} pulldown {source foot} precharge {source VDD} keeper {source VDD} \
            output_nmos [list source VSS gate $output_gate] output_pmos [list source VDD gate $output_gate]] {
        foreach name [dict get $roles $role] {
            confirm $topology domino $name $expected
        }
    }

    # one pull-down an input, the first input A, which comes down from the data track
    set seen [dict create]
    foreach name [dict get $roles pulldown] {
        set gate [dict get $devices $name gate]
        if {$gate ni $inputs} {
            error "$cell: device $name gate is $gate; the domino placer draws a pull-down on a data input"
        }
        if {[dict exists $seen $gate]} {
            error "$cell: device $name gate is $gate, which drives [dict get $seen $gate] already; the domino placer draws one pull-down an input"
        }
        dict set seen $gate $name
    }
    foreach input $inputs {
        if {![dict exists $seen $input]} {
            error "$cell: port $input drives no pull-down device; the domino placer draws one for each data input"
        }
    }
    if {"A" ni $inputs} {
        error "$cell: the domino placer takes the first input on the data track, as A, and finds no port A"
    }

    # The keeper's gate is Y, the feedback inverter's output in a DOE gate, or a net that
    # no other terminal and no port shares (the planted fault), which gets a pad alone.
    set keeper [dict get $roles keeper]
    set keeper_gate [dict get $devices $keeper gate]
    set uses 0
    dict for {name device} $devices {
        foreach terminal {drain gate source bulk} {
            incr uses [expr {[dict get $device $terminal] eq $keeper_gate}]
        }
    }
    set own [expr {$uses == 1 && ![dict exists $topology ports $keeper_gate]}]
    if {$doe && $keeper_gate ne "feedback"} {
        error "$cell: device $keeper gate is $keeper_gate; the domino placer draws it on feedback"
    } elseif {!$doe && $keeper_gate ne "Y" && !$own} {
        error "$cell: device $keeper gate is $keeper_gate; the domino placer draws it on Y or on a net of its own"
    }

    set nand {}
    if {$doe} {
        set nand [doe_devices $topology $roles]
    }

    # widths: the strip holds the foot and the pull-down, the islands the rest
    set room [format %.2f [expr {$domino_strip_top - $domino_strip_bottom}]]
    foreach name [concat [dict get $roles foot] [dict get $roles pulldown]] {
        confirm $topology domino $name [list w $room]
    }
    # A keeper pad that Y does not reach, and the DOE stage's output inverter, leave less
    # room for Metal1 (M1.b).
    set least [contacted_width]
    confirm $topology domino [dict get $roles precharge] [list w $least]
    confirm $topology domino $keeper [list w [list $least [expr {$keeper_gate eq "Y" ? 0.60 : 0.45}]]]
    confirm $topology domino [dict get $roles output_nmos] [list w [list $least [expr {$doe ? 0.62 : 0.69}]]]
    set output_p [lindex [dict get $roles output_pmos] 0]
    set tallest [on_grid [expr {[pmos_ceiling] - $::lineslice::place::domino_pmos_bottom}]]
    foreach name [dict get $roles output_pmos] {
        confirm $topology domino $name [list w [list [expr {$doe ? 0.315 : $least}] $tallest]]
        if {[dict get $devices $name w] != [dict get $devices $output_p w]} {
            error "$cell: device $name w is [dict get $devices $name w]; the domino placer draws the output PMOS fingers at $output_p's [dict get $devices $output_p w] um"
        }
    }

    # the foot fingers from the end that leaves the foot net next to the pull-down
    set foot_edges [lmap name [dict get $roles foot] {list $name foot VSS}]
    set pulldown_edges [lmap name [dict get $roles pulldown] {list $name dynamic foot}]
    set fingers [llength [dict get $roles foot]]
    set foot_path [lindex [::lineslice::euler::paths $foot_edges -start [expr {$fingers % 2 ? "VSS" : "foot"}]] 0]
    set pulldown_path [::lineslice::euler::paths $pulldown_edges -start foot]
    if {[llength $pulldown_path] != 1 || [lindex $foot_path end] ne "foot"} {
        error "$cell: the NMOS strip has no single path from VSS through the foot"
    }

    # Every pull-down joins the same two nets, so any order of them is a path. A's goes
    # first, because A comes down from the data track at the left.
    set order {}
    foreach {net device} [lrange [lindex $pulldown_path 0] 0 end-1] {
        if {$device ne [dict get $seen A]} {
            lappend order $device
        }
    }
    set walk [list foot]
    foreach device [concat [list [dict get $seen A]] $order] {
        lappend walk $device [expr {[lindex $walk end] eq "foot" ? "dynamic" : "foot"}]
    }
    set path [concat [lrange $foot_path 0 end-1] $walk]

    # foot fingers all on CK, or all on the first input (the planted fault), by a poly bridge
    set first_foot [lindex [dict get $roles foot] 0]
    foreach name [dict get $roles foot] {
        confirm $topology domino $name [list gate [list CK A]]
        if {[dict get $devices $name gate] ne [dict get $devices $first_foot gate]} {
            error "$cell: device $name gate is [dict get $devices $name gate]; the domino placer draws every foot finger on $first_foot's [dict get $devices $first_foot gate]"
        }
    }
    return [dict create path $path roles $roles fingers $fingers nand $nand]
}

proc ::lineslice::place::lambda_width {topology} {
    return [list apply {{devices name} {dict get $devices $name w}} [dict get $topology devices]]
}

proc ::lineslice::place::domino {topology width} {
    variable ::lineslice::template::height
    variable ::lineslice::template::column_pitch
    variable ::lineslice::template::data_y
    variable ::lineslice::template::data_width
    variable ::lineslice::template::pin_width
    variable ::lineslice::template::pin_end_inset
    variable ::lineslice::template::phase_stub_y
    variable ::lineslice::template::via1_landing
    variable ::lineslice::template::keepout
    variable domino_first_gate
    variable domino_strip_bottom
    variable domino_strip_top
    variable domino_pad_y
    variable domino_bus_y
    variable domino_pmos_bottom
    variable domino_output_bottom
    variable domino_tab_top
    variable domino_gate_length

    set layout [domino_devices $topology]
    set path [dict get $layout path]
    set roles [dict get $layout roles]
    set fingers [dict get $layout fingers]
    set devices [dict get $topology devices]
    set cell [dict get $topology cell]
    set pitch $::lineslice::template::stack_gate_pitch
    set half_gate [expr {$domino_gate_length / 2.0}]
    set nb $domino_strip_bottom
    set nt $domino_strip_top
    set pb $domino_pmos_bottom
    lassign $domino_bus_y bus_low bus_high
    set bus_mid [expr {($bus_low + $bus_high) / 2.0}]
    set half_data [expr {$data_width / 2.0}]
    set half_pin [expr {$pin_width / 2.0}]
    set pins [dict create]

    # Contacts and their margins. A Metal1 bar ends M1.c1 past its last contact, which
    # leaves it inset from the diffusion edge.
    set contact [rule Cnt.a]
    set half_contact [expr {$contact / 2.0}]
    set cut_pitch [expr {$contact + [rule Cnt.b]}]
    set margin [rule Cnt.c]
    set diffusion_end [expr {$half_contact + $margin}]
    set pad_half [expr {$half_contact + [rule Cnt.d]}]
    set metal_end [rule M1.c1]
    set metal_reach [expr {$half_contact + $metal_end}]
    set inset [expr {$margin - $metal_end}]
    set metal_space [rule M1.b]
    set landing_end [expr {[rule V1.a] / 2.0 + [rule M2.c1]}]
    set endcap [rule Gat.c]
    set poly_width [rule Gat.a]
    set diffusion_space [rule Act.b]

    # The first input gate sits 0.12 um left of a column, so the offsets of the inputs
    # after it fall by 0.06 um a gate. The offset must stay small enough that the pad on
    # the pin column keeps Gat.b to the next gate, which holds for five inputs.
    set need [expr {$domino_first_gate + 0.12 + $fingers * $pitch}]
    set column [expr {int(ceil($need / $column_pitch - 0.5 - 1e-9))}]
    set x0 [expr {($column + 0.5) * $column_pitch - 0.12 - $fingers * $pitch}]
    set pin_offset [on_grid [expr {$pitch - $half_gate - [rule Gat.b] - $pad_half}]]

    # NMOS strip: contact k sits half a pitch left of gate k
    set gates [expr {([llength $path] - 1) / 2}]
    set contact_x {}
    for {set k 0} {$k <= $gates} {incr k} {
        lappend contact_x [expr {$x0 - $pitch / 2.0 + $k * $pitch}]
    }
    set strip_left [expr {[lindex $contact_x 0] - $diffusion_end}]
    set strip_right [expr {[lindex $contact_x end] + $diffusion_end}]
    rect ndiff $strip_left $nb $strip_right $nt
    for {set k 0} {$k < $gates} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        rect nmos [expr {$x - $half_gate}] $nb [expr {$x + $half_gate}] $nt
    }

    # diffusion contacts: drains low onto the dynamic bus, sources of the pull-down high
    # onto the foot bus, VSS down to the rail, in full only at the strip's left end
    set low_cut [expr {$nb + $margin}]
    set high_cut [expr {$nt - $margin - $contact}]
    lassign [dynamic_bus] dynamic_low dynamic_high
    set dynamic_x {}
    set foot_x {}
    for {set k 0} {$k <= $gates} {incr k} {
        set net [lindex $path [expr {2 * $k}]]
        set x [lindex $contact_x $k]
        switch -- $net {
            VSS {
                set cuts [expr {$k == 0 ? [list $low_cut [expr {$low_cut + $cut_pitch}]] : [list $low_cut]}]
                foreach y $cuts {
                    rect ndc [expr {$x - $half_contact}] $y [expr {$x + $half_contact}] [expr {$y + $contact}]
                }
                rect metal1 [expr {$x - $half_contact}] 0 [expr {$x + $half_contact}] [expr {[lindex $cuts end] + $contact + $metal_end}]
            }
            dynamic {
                rect ndc [expr {$x - $half_contact}] $low_cut [expr {$x + $half_contact}] [expr {$low_cut + $contact}]
                rect metal1 [expr {$x - $half_contact}] $dynamic_low [expr {$x + $half_contact}] [expr {$low_cut + $contact + $metal_end}]
                lappend dynamic_x $x
            }
            foot {
                rect ndc [expr {$x - $half_contact}] $high_cut [expr {$x + $half_contact}] [expr {$high_cut + $contact}]
                rect metal1 [expr {$x - $half_contact}] [expr {$high_cut - $metal_end}] [expr {$x + $half_contact}] [expr {$high_cut + $contact + $metal_end}]
                lappend foot_x $x
            }
            default {
                error "$cell: the NMOS strip has a contact on net $net"
            }
        }
    }
    set foot_top [expr {$nt - $inset}]
    rect metal1 [expr {[lindex $foot_x 0] - $half_contact}] [expr {$foot_top - [rule M1.a]}] [expr {[lindex $foot_x end] + $half_contact}] $foot_top

    # gates of the pull-down: a pad on the pin column, one Via1 on the pad
    set poly_bottom [expr {$nb - $endcap}]
    set input_index 0
    for {set k $fingers} {$k < $gates} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set gate [dict get $devices [lindex $path [expr {2 * $k + 1}]] gate]
        set column [expr {round(($x - $column_pitch / 2.0) / $column_pitch)}]
        set pin_x [expr {($column + 0.5) * $column_pitch}]
        if {abs($pin_x - $x) > $pin_offset + 1e-9} {
            error "$cell: gate $gate at $x is [format %.3f [expr {$pin_x - $x}]] um from its pin column"
        }
        rect poly [expr {$x - $half_gate}] $poly_bottom [expr {$x + $half_gate}] [expr {$domino_pad_y + $pad_half}]
        pad_contact $pin_x $domino_pad_y
        via via1 $pin_x $domino_pad_y
        if {$input_index == 0} {
            # A comes down from the data track
            rect metal2 [expr {$pin_x - $half_pin}] [expr {$domino_pad_y - $landing_end}] [expr {$pin_x + $half_pin}] [expr {$data_y + 0.15}]
            via via2 $pin_x $data_y
            rect metal3 0 [expr {$data_y - $half_data}] [expr {$pin_x + 0.15}] [expr {$data_y + $half_data}]
            dict set pins A [list metal3 0 [expr {$data_y - $half_data}] 0.20 [expr {$data_y + $half_data}]]
        } else {
            # the pin ends inside the bottom edge, over a tab of the VSS rail
            set pin_top [expr {$domino_pad_y + $landing_end}]
            rect metal2 [expr {$pin_x - $half_pin}] $pin_end_inset [expr {$pin_x + $half_pin}] $pin_top
            rect metal1 [expr {$pin_x - 0.15}] 0 [expr {$pin_x + 0.15}] $domino_tab_top
            dict set pins $gate [list metal2 [expr {$pin_x - $half_pin}] $pin_end_inset [expr {$pin_x + $half_pin}] $pin_top]
        }
        incr input_index
        set last_pin_x $pin_x
    }

    # Foot gates: on CK their poly runs up into the jog that carries CK to the stub. Tied
    # to the first input, a poly bridge Gat.d under the strip joins them to its gate.
    set jog_low [expr {$nt + 0.36}]
    set foot_gate [dict get $devices [lindex $path 1] gate]
    set last_foot [expr {$x0 + ($fingers - 1) * $pitch}]
    if {$foot_gate eq "CK"} {
        for {set k 0} {$k < $fingers} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            rect poly [expr {$x - $half_gate}] $poly_bottom [expr {$x + $half_gate}] $jog_low
        }
        set jog_right [expr {$last_foot + $half_gate}]
    } else {
        set bridge_low [expr {$nb - [rule Gat.d] - $poly_width}]
        for {set k 0} {$k < $fingers} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            rect poly [expr {$x - $half_gate}] $bridge_low [expr {$x + $half_gate}] [expr {$nt + $endcap}]
        }
        rect poly [expr {$x0 - $half_gate}] $bridge_low [expr {$x0 + $fingers * $pitch + $half_gate}] [expr {$bridge_low + $poly_width}]
        set jog_right [expr {$x0 + $half_gate}]
    }

    # CK: stub under the three tracks, to a pad on the jog left of the strip
    set ck_x [expr {$strip_left - 0.06}]
    set ck_y [expr {$jog_low + $pad_half}]
    set stub_right [expr {$strip_left + 0.09}]
    rect poly [expr {$ck_x - $pad_half}] $jog_low [expr {$ck_x + $pad_half}] [expr {$ck_y + $pad_half}]
    rect poly $ck_x $jog_low $jog_right [expr {$jog_low + $poly_width}]
    rect pc [expr {$ck_x - $half_contact}] [expr {$ck_y - $half_contact}] [expr {$ck_x + $half_contact}] [expr {$ck_y + $half_contact}]
    set stub_half [expr {[lindex $via1_landing 1] / 2.0}]
    set stub [list [dict get $keepout metal1] [expr {$phase_stub_y - $stub_half}] $stub_right [expr {$phase_stub_y + $stub_half}]]
    rect metal1 {*}$stub
    dict set pins CK [list metal1 {*}$stub]

    # precharge VDD | CK | dynamic over the first foot gate, one contact tall, its poly
    # straight down to the jog
    set p_top [expr {$pb + [contacted_width]}]
    set vdd_x [lindex $contact_x 0]
    set pre_dynamic_x [lindex $contact_x 1]
    rect pdiff [expr {$vdd_x - $diffusion_end}] $pb [expr {$pre_dynamic_x + $diffusion_end}] $p_top
    rect pmos [expr {$x0 - $half_gate}] $pb [expr {$x0 + $half_gate}] $p_top
    rect poly [expr {$x0 - $half_gate}] $jog_low [expr {$x0 + $half_gate}] [expr {$p_top + $endcap}]

    # keeper VDD | gate | dynamic on an island of its own, its gate pad above it, M1.b
    # right of its VDD bar
    set keeper_vdd [expr {$pre_dynamic_x + 2 * $diffusion_end + $diffusion_space}]
    set keeper_x [expr {$keeper_vdd + $pitch / 2.0}]
    set keeper_dynamic [expr {$keeper_vdd + $pitch}]
    set keeper_device [dict get $roles keeper]
    set keeper_top [expr {$pb + [dict get $devices $keeper_device w]}]
    rect pdiff [expr {$keeper_vdd - $diffusion_end}] $pb [expr {$keeper_dynamic + $diffusion_end}] $keeper_top
    rect pmos [expr {$keeper_x - $half_gate}] $pb [expr {$keeper_x + $half_gate}] $keeper_top
    set cut [expr {$pb + $margin}]
    foreach x [list $vdd_x $pre_dynamic_x $keeper_vdd $keeper_dynamic] {
        rect pdc [expr {$x - $half_contact}] $cut [expr {$x + $half_contact}] [expr {$cut + $contact}]
    }
    foreach x [list $vdd_x $keeper_vdd] {
        rect metal1 [expr {$x - $half_contact}] [expr {$pb + $inset}] [expr {$x + $half_contact}] $height
    }
    foreach x [list $pre_dynamic_x $keeper_dynamic] {
        rect metal1 [expr {$x - $half_contact}] $bus_low [expr {$x + $half_contact}] [expr {$cut + $contact + $metal_end}]
    }
    set keeper_pad_x [expr {$keeper_vdd + 2 * $half_contact + $metal_space}]
    set keeper_pad_y [expr {$keeper_top + 0.29}]
    rect poly [expr {$keeper_x - $half_gate}] [expr {$pb - $endcap}] [expr {$keeper_x + $half_gate}] [expr {$keeper_pad_y + $pad_half}]
    rect poly [expr {$keeper_pad_x - $pad_half}] [expr {$keeper_pad_y - $pad_half}] [expr {$keeper_pad_x + $pad_half}] [expr {$keeper_pad_y + $pad_half}]
    rect pc [expr {$keeper_pad_x - $half_contact}] [expr {$keeper_pad_y - $half_contact}] [expr {$keeper_pad_x + $half_contact}] [expr {$keeper_pad_y + $half_contact}]
    set keeper_on_y [expr {[dict get $devices $keeper_device gate] eq "Y"}]
    if {!$keeper_on_y} {
        # a gate on a net of its own keeps a pad tall enough for M1.d
        rect metal1 [expr {$keeper_pad_x - $half_contact}] [expr {$keeper_pad_y - $metal_reach}] [expr {$keeper_pad_x + $half_contact}] [expr {$keeper_pad_y + 0.44}]
    }

    if {[dict get $topology family] eq "doe_nor"} {
        set pins [dict merge $pins [doe_stage $topology $layout $width [dict create \
            strip_right $strip_right last_pin_x $last_pin_x dynamic_x $dynamic_x \
            pre_dynamic_x $pre_dynamic_x keeper_pad_x $keeper_pad_x keeper_pad_y $keeper_pad_y \
            stub $stub]]]
    } else {
        # output inverter Y | gate | rail, past the strip and the last input's pad: a contact
        # under its NMOS takes the dynamic bus, a pad on a jog left of its Y bar the gap bus
        set out_y [expr {max($strip_right + $diffusion_space + 0.05 + $diffusion_end, $last_pin_x + 0.87)}]
        set out_gate [expr {$out_y + $pitch / 2.0}]
        set out_rail [expr {$out_y + $pitch}]
        set wn [dict get $devices [dict get $roles output_nmos] w]
        set p_fingers [llength [dict get $roles output_pmos]]
        set wp [dict get $devices [lindex [dict get $roles output_pmos] 0] w]
        set ob $domino_output_bottom
        rect ndiff [expr {$out_y - $diffusion_end}] $ob [expr {$out_rail + $diffusion_end}] [expr {$ob + $wn}]
        rect nmos [expr {$out_gate - $half_gate}] $ob [expr {$out_gate + $half_gate}] [expr {$ob + $wn}]
        contact_column ndc $out_y [expr {$ob + $margin}] [expr {$ob + $wn - $margin}]
        contact_column ndc $out_rail [expr {$ob + $margin}] [expr {$ob + $wn - $margin}]
        # The Y bar runs up to the route at the keeper pad's height even where the output
        # PMOS is shorter than that, or a narrow output stage would leave Y open.
        set y_bar_top [expr {max($pb + $wp - $inset, $keeper_pad_y + $metal_reach)}]
        rect metal1 [expr {$out_y - $half_contact}] [expr {$ob + $inset}] [expr {$out_y + $half_contact}] $y_bar_top
        rect metal1 [expr {$out_rail - $half_contact}] 0 [expr {$out_rail + $half_contact}] [expr {$ob + $wn - $inset}]
        rect poly [expr {$out_gate - $half_gate}] [expr {$ob - 0.23}] [expr {$out_gate + $half_gate}] [expr {$pb + $wp + $endcap}]

        # PMOS Y | gate | VDD, and with a second finger | gate | Y, whose Y joins the first
        # by a strap in the gap
        set p_right [expr {$out_y + $p_fingers * $pitch}]
        rect pdiff [expr {$out_y - $diffusion_end}] $pb [expr {$p_right + $diffusion_end}] [expr {$pb + $wp}]
        for {set i 0} {$i < $p_fingers} {incr i} {
            set x [expr {$out_gate + $i * $pitch}]
            rect pmos [expr {$x - $half_gate}] $pb [expr {$x + $half_gate}] [expr {$pb + $wp}]
            rect poly [expr {$x - $half_gate}] [expr {$bus_mid - $pad_half}] [expr {$x + $half_gate}] [expr {$pb + $wp + $endcap}]
        }
        for {set i 0} {$i <= $p_fingers} {incr i} {
            contact_column pdc [expr {$out_y + $i * $pitch}] [expr {$pb + $margin}] [expr {$pb + $wp - $margin}]
        }
        rect metal1 [expr {$out_rail - $half_contact}] [expr {$pb + $inset}] [expr {$out_rail + $half_contact}] $height
        if {$p_fingers == 2} {
            rect metal1 [expr {$p_right - $half_contact}] $bus_low [expr {$p_right + $half_contact}] [expr {$pb + $wp - $inset}]
            rect metal1 [expr {$out_y - $half_contact}] $bus_low [expr {$p_right + $half_contact}] $bus_high
        }
        set out_right [expr {$p_right + $diffusion_end}]
        set low_pc [expr {$out_gate - 0.12}]
        low_pad $low_pc [expr {$out_gate + $half_gate}]
        set out_pad_x [expr {$out_y - $half_contact - $metal_space - $metal_reach}]
        rect poly [expr {$out_pad_x - $pad_half}] [expr {$bus_mid - $pad_half}] [expr {$out_gate + ($p_fingers - 1) * $pitch + $half_gate}] [expr {$bus_mid + $pad_half}]
        rect pc [expr {$out_pad_x - $half_contact}] [expr {$bus_mid - $half_contact}] [expr {$out_pad_x + $half_contact}] [expr {$bus_mid + $half_contact}]
        rect metal1 [expr {$out_pad_x - $metal_reach}] [expr {$bus_mid - $half_contact}] [expr {$out_pad_x + $metal_reach}] [expr {$bus_mid + $half_contact}]

        # dynamic buses: under the strip to the inverter's low contact, and in the gap from
        # the precharge drain to its pad; the label lets benches probe the node
        rect metal1 [expr {[lindex $dynamic_x 0] - $half_contact}] $dynamic_low [expr {$low_pc + $metal_reach}] $dynamic_high
        if {[lindex $path end] eq "dynamic"} {
            # an odd fan-in ends the strip on a drain, whose bar the bus takes in
            rect metal1 [expr {[lindex $dynamic_x end] - $half_contact}] $dynamic_low [expr {[lindex $dynamic_x end] + $half_contact}] [expr {$low_cut + $contact + $metal_end}]
        }
        rect metal1 [expr {$low_pc - $metal_reach}] $dynamic_low [expr {$low_pc + $metal_reach}] $dynamic_high
        rect metal1 [expr {$pre_dynamic_x - $half_contact}] $bus_low [expr {$out_pad_x + $metal_reach}] $bus_high
        net_label metal1 [expr {$pre_dynamic_x - $half_contact}] $bus_low [expr {$pre_dynamic_x + $half_contact}] $bus_high dynamic

        # Y: route from the Y bar to the keeper pad, and a stack up to the data track
        set y_low [expr {$keeper_pad_y - $metal_reach}]
        set y_high [expr {$keeper_pad_y + $metal_reach}]
        set stack_x [expr {$out_y - 0.50}]
        set route_left [expr {$keeper_on_y ? $keeper_pad_x - $half_contact : $stack_x - 0.15}]
        rect metal1 $route_left $y_low [expr {$out_y + $half_contact}] $y_high
        set y_mid [expr {($y_low + $y_high) / 2.0}]
        via via1 $stack_x $y_mid
        set stack_low [expr {min($y_mid, $data_y) - 0.15}]
        set stack_high [expr {max(max($y_mid, $data_y) + 0.15, $stack_low + 0.50)}]
        rect metal2 [expr {$stack_x - 0.15}] $stack_low [expr {$stack_x + 0.15}] $stack_high
        via via2 $stack_x $data_y
        rect metal3 [expr {$stack_x - 0.15}] [expr {$data_y - $half_data}] $width [expr {$data_y + $half_data}]
        dict set pins Y [list metal3 [expr {$width - 0.20}] [expr {$data_y - $half_data}] $width [expr {$data_y + $half_data}]]
        if {$out_right > $width - [dict get $keepout diffusion]} {
            error "$cell: the output inverter ends at [format %.3f $out_right], past the keep-out of a slice [format %.2f $width] um wide"
        }

    }

    # ties and the pSD band
    set hole [ties 0.48 1.12]
    psd_band $width [list $hole]
    return $pins
}

# The Metal1 bus under the strip that joins its drains, level with the bottom ends of
# their bars
proc ::lineslice::place::dynamic_bus {} {
    variable domino_strip_bottom
    set low [expr {$domino_strip_bottom + [rule Cnt.c] - [rule M1.c1]}]
    return [list $low [expr {$low + [rule M1.a]}]]
}

# A gate contact on the dynamic bus: its poly pad reaches right to the gate at x_right
proc ::lineslice::place::low_pad {x x_right} {
    lassign [dynamic_bus] low high
    set half_contact [expr {[rule Cnt.a] / 2.0}]
    set poly_margin [rule Cnt.d]
    set y [expr {($low + $high) / 2.0}]
    rect poly [expr {$x - $half_contact - $poly_margin}] [expr {$y - $half_contact - $poly_margin}] $x_right [expr {$y + $half_contact + $poly_margin}]
    rect pc [expr {$x - $half_contact}] [expr {$y - $half_contact}] [expr {$x + $half_contact}] [expr {$y + $half_contact}]
}

# Poly pad with its contact, and a Metal1 pad that holds M1.d on its own and lands a Via1
proc ::lineslice::place::pad_contact {x y} {
    set grid $::lineslice::template::grid
    set half_contact [expr {[rule Cnt.a] / 2.0}]
    set poly [expr {$half_contact + [rule Cnt.d]}]
    set side [expr {ceil(sqrt([rule M1.d]) / $grid - 1e-6) * $grid}]
    set metal [expr {max($side, [rule V1.a] + 2 * [rule V1.c1]) / 2.0}]
    rect poly [expr {$x - $poly}] [expr {$y - $poly}] [expr {$x + $poly}] [expr {$y + $poly}]
    rect pc [expr {$x - $half_contact}] [expr {$y - $half_contact}] [expr {$x + $half_contact}] [expr {$y + $half_contact}]
    rect metal1 [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
}

# As many contacts as fit between y1 and y2 at Cnt.b, and the Metal1 over them
proc ::lineslice::place::contact_column {type x y1 y2} {
    set contact [rule Cnt.a]
    set space [rule Cnt.b]
    set count [expr {int(floor(($y2 - $y1 + $space) / ($contact + $space) + 1e-9))}]
    if {$count < 1} {
        error "no room for a $type contact between $y1 and $y2"
    }
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y1 + $i * ($contact + $space)}]
        rect $type [expr {$x - $contact / 2.0}] $y [expr {$x + $contact / 2.0}] [expr {$y + $contact}]
    }
}
