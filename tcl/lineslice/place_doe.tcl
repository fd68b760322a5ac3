# Output stage of the DOE gates, right of the domino placer's dynamic stage: feedback
# inverter, NAND2, delay pair and output inverter, each an island of its own

namespace eval ::lineslice::place {
    # bottoms of the islands' NMOS and the top of their tallest NMOS (the PMOS share the
    # domino placer's bottom and reach as high as the VDD rail allows)
    variable doe_nmos_bottom 0.45
    variable doe_feedback_bottom 0.81
    variable doe_nmos_top 1.58
    # Metal2 heights: the CK run over the stage, the delayed clock and the NAND output
    variable doe_ck_y 3.40
    variable doe_ck_drop_y 3.235
    variable doe_delayed_y 2.805
    variable doe_nand_y 1.00
}

# Islands and their devices, by diffusion nets; the NAND's NMOS are ordered so that the
# one on the dynamic node sits next to the feedback inverter, whichever end of the stack
# it takes
proc ::lineslice::place::doe_devices {topology roles} {
    set cell [dict get $topology cell]
    set devices [dict get $topology devices]
    foreach role {feedback_nmos feedback_pmos ck_inverted_nmos ck_inverted_pmos ck_delayed_nmos ck_delayed_pmos} {
        if {![dict exists $roles $role]} {
            error "$cell: the DOE stage finds no $role device"
        }
        if {[llength [dict get $roles $role]] != 1} {
            error "$cell: the DOE stage draws one $role device, not [join [dict get $roles $role] {, }]"
        }
    }
    foreach role {nand_nmos nand_pmos} {
        set names [expr {[dict exists $roles $role] ? [dict get $roles $role] : {}}]
        if {[llength $names] != 2} {
            error "$cell: the DOE stage draws two $role devices, not [expr {[llength $names] ? [join $names {, }] : "none"}]"
        }
    }
    dict for {role nets} {
        feedback_nmos {dynamic VSS} feedback_pmos {dynamic VDD}
        ck_inverted_nmos {CK VSS} ck_inverted_pmos {CK VDD}
        ck_delayed_nmos {ck_inverted VSS} ck_delayed_pmos {ck_inverted VDD}
    } {
        lassign $nets gate source
        confirm $topology domino [dict get $roles $role] [list gate $gate source $source]
    }

    # NAND: one NMOS on the dynamic node, one on the delayed clock, in series from VSS to nand
    set stack {}
    foreach name [dict get $roles nand_nmos] {
        confirm $topology domino $name {gate {dynamic ck_delayed}}
        set device [dict get $devices $name]
        set terminal [expr {[dict get $device drain] eq "nand_stack" ? "source" : "drain"}]
        set outer [dict get $device $terminal]
        if {$outer ni {VSS nand}} {
            error "$cell: device $name $terminal is $outer; the DOE stage draws the NAND stack from VSS to nand"
        }
        set gate [dict get $device gate]
        if {[dict exists $stack $gate]} {
            error "$cell: device $name gate is $gate, as is [lindex [dict get $stack $gate] 0]'s; the DOE stage draws one NAND NMOS on each input"
        }
        dict for {other_gate other} $stack {
            lassign $other other_name other_outer
            if {$other_outer eq $outer} {
                error "$cell: device $name $terminal is $outer, the end that $other_name takes; the DOE stage draws the NAND stack from VSS to nand"
            }
        }
        dict set stack $gate [list $name $outer]
    }
    set pull_ups {}
    foreach name [dict get $roles nand_pmos] {
        confirm $topology domino $name {gate {dynamic ck_delayed} source VDD}
        set gate [dict get $devices $name gate]
        if {[dict exists $pull_ups $gate]} {
            error "$cell: device $name gate is $gate, as is [dict get $pull_ups $gate]'s; the DOE stage draws one NAND PMOS on each input"
        }
        dict set pull_ups $gate $name
    }

    # widths the islands can hold
    variable doe_nmos_bottom
    variable doe_nmos_top
    set pmos_room [format %.2f [expr {[pmos_ceiling] - $::lineslice::place::domino_pmos_bottom}]]
    set nmos_room [format %.2f [expr {$doe_nmos_top - $doe_nmos_bottom}]]
    set least [contacted_width]
    set nmos [dict get $roles nand_nmos]
    # below 0.63 um the delayed clock's poly no longer overhangs the NAND's NMOS (Gat.c)
    foreach name $nmos {
        confirm $topology domino $name [list w [list 0.63 $nmos_room]]
    }
    foreach name [dict get $roles nand_pmos] {
        confirm $topology domino $name [list w $least]
    }
    # the island takes the width of the NMOS on the dynamic node
    set reference [lindex [dict get $stack dynamic] 0]
    set other [lindex [dict get $stack ck_delayed] 0]
    if {[dict get $devices $other w] != [dict get $devices $reference w]} {
        error "$cell: device $other w is [dict get $devices $other w]; the NAND's NMOS share their diffusion, so the DOE stage draws it at $reference's [dict get $devices $reference w] um"
    }
    foreach {role low high} [list feedback_nmos $least 0.30 feedback_pmos $least 0.30 \
            ck_inverted_nmos $least $nmos_room ck_inverted_pmos $least 0.30 \
            ck_delayed_nmos $least 0.60 ck_delayed_pmos 0.48 $pmos_room] {
        confirm $topology domino [dict get $roles $role] [list w [list $low $high]]
    }
    return [dict create stack $stack pull_ups $pull_ups]
}

proc ::lineslice::place::doe_stage {topology layout width context} {
    variable ::lineslice::template::height
    variable ::lineslice::template::data_y
    variable ::lineslice::template::data_width
    variable domino_pmos_bottom
    variable domino_bus_y
    variable doe_nmos_bottom
    variable doe_feedback_bottom
    variable doe_ck_y
    variable doe_ck_drop_y
    variable doe_delayed_y
    variable doe_nand_y

    set cell [dict get $topology cell]
    set devices [dict get $topology devices]
    set roles [dict get $layout roles]
    set nand [dict get $layout nand]
    set pitch $::lineslice::template::stack_gate_pitch
    set half_gate [expr {$::lineslice::place::domino_gate_length / 2.0}]
    set pb $domino_pmos_bottom
    set nb $doe_nmos_bottom
    lassign $domino_bus_y bus_low bus_high
    set half_data [expr {$data_width / 2.0}]
    dict with context {}
    set width_of [lambda_width $topology]
    set pins [dict create]

    # contacts and their margins, Via1 landings and Metal2 wires
    set contact [rule Cnt.a]
    set half_contact [expr {$contact / 2.0}]
    set margin [rule Cnt.c]
    set diffusion_end [expr {$half_contact + $margin}]
    set next_island [expr {[rule Act.b] + $diffusion_end}]
    set pad_half [expr {$half_contact + [rule Cnt.d]}]
    set metal_end [rule M1.c1]
    set metal_reach [expr {$half_contact + $metal_end}]
    set inset [expr {$margin - $metal_end}]
    set endcap [rule Gat.c]
    set poly_width [rule Gat.a]
    set via_metal [expr {[rule V1.a] / 2.0 + [rule V1.c]}]
    set via_metal_end [expr {[rule V1.a] / 2.0 + [rule V1.c1]}]
    set half_via [expr {$::lineslice::draw::via_size / 2.0}]
    set half_wire [expr {[rule M2.a] / 2.0}]
    lassign [dynamic_bus] dynamic_low dynamic_high
    set dynamic_mid [expr {($dynamic_low + $dynamic_high) / 2.0}]

    # dynamic: the gap bus rises from the bus under the strip on a Metal2 riser right of
    # the last input's pin, so the feedback inverter's Y bar can cross the gap. At 0.42 um
    # from the pin its landing keeps M2.b to the Metal2 bar with which chain ties the pin.
    set riser_x [expr {$last_pin_x + 0.42}]
    set riser_top [expr {($bus_low + $bus_high) / 2.0}]
    via_landing $riser_x $dynamic_mid
    via_landing $riser_x $riser_top
    rect metal2 [expr {$riser_x - $half_wire}] [expr {$dynamic_mid - $half_via}] [expr {$riser_x + $half_wire}] [expr {$riser_top + $half_via}]
    rect metal1 [expr {$pre_dynamic_x - $half_contact}] $bus_low [expr {$riser_x + $via_metal}] $bus_high
    net_label metal1 [expr {$pre_dynamic_x - $half_contact}] $bus_low [expr {$pre_dynamic_x + $half_contact}] $bus_high dynamic
    if {[lindex [dict get $layout path] end] eq "dynamic"} {
        set last [lindex $dynamic_x end]
        set cut [expr {$::lineslice::place::domino_strip_bottom + $margin}]
        rect metal1 [expr {$last - $half_contact}] $dynamic_low [expr {$last + $half_contact}] [expr {$cut + $contact + $metal_end}]
    }

    # feedback inverter feedback | dynamic | rail, its gate contacted under the NMOS on the
    # bus from the strip, its output up to a route to the keeper's pad; its Y bar keeps
    # M1.b to the riser's landing
    set f0 [expr {max($strip_right + $next_island, $riser_x + $via_metal + [rule M1.b] + $half_contact)}]
    set f_gate [expr {$f0 + $pitch / 2.0}]
    set f1 [expr {$f0 + $pitch}]
    set fb $doe_feedback_bottom
    set wfn [{*}$width_of [dict get $roles feedback_nmos]]
    set wfp [{*}$width_of [dict get $roles feedback_pmos]]
    island ndiff nmos $f0 1 $fb $wfn
    island pdiff pmos $f0 1 $pb $wfp
    set low_pc [expr {$f_gate - 0.12}]
    low_pad $low_pc [expr {$f_gate + $half_gate}]
    rect metal1 [expr {[lindex $dynamic_x 0] - $half_contact}] $dynamic_low [expr {$low_pc + $metal_reach}] $dynamic_high
    rect poly [expr {$f_gate - $half_gate}] [expr {$dynamic_mid - $pad_half}] [expr {$f_gate + $half_gate}] [expr {$pb + $wfp + $endcap}]
    rail_bar VSS $f1 [expr {$fb + $wfn}]
    rail_bar VDD $f1 $pb
    set route_low [expr {$keeper_pad_y - $metal_reach}]
    set route_high [expr {$keeper_pad_y + $metal_reach}]
    rect metal1 [expr {$f0 - $half_contact}] [expr {$fb + $inset}] [expr {$f0 + $half_contact}] $route_high
    rect metal1 [expr {$keeper_pad_x - $half_contact}] $route_low [expr {$f0 + $half_contact}] $route_high
    set f_right [expr {$f1 + $diffusion_end}]

    # NAND: NMOS outer | dynamic | stack | delayed clock | outer, PMOS VDD | dynamic | nand |
    # delayed clock | VDD, one contact tall; a poly bridge in the gap takes the dynamic
    # node from the feedback inverter's gate
    set n0 [expr {$f_right + $next_island}]
    set n_dynamic [expr {$n0 + $pitch / 2.0}]
    set n1 [expr {$n0 + $pitch}]
    set n_delayed [expr {$n1 + $pitch / 2.0}]
    set n2 [expr {$n1 + $pitch}]
    set stack [dict get $nand stack]
    set wnn [{*}$width_of [lindex [dict get $stack dynamic] 0]]
    set wnp [contacted_width]
    island ndiff nmos $n0 2 $nb $wnn
    island pdiff pmos $n0 2 $pb $wnp
    set n_top [expr {$nb + $wnn}]
    set bridge_low [expr {$n_top + 0.10}]
    set bridge_high [expr {$bridge_low + $poly_width}]
    rect poly [expr {$n_dynamic - $half_gate}] [expr {$nb - $endcap}] [expr {$n_dynamic + $half_gate}] [expr {$pb + $wnp + $endcap}]
    rect poly [expr {$f_gate - $half_gate}] $bridge_low [expr {$n_dynamic + $half_gate}] $bridge_high
    rail_bar VDD $n0 $pb
    rail_bar VDD $n2 $pb

    # nand joins the PMOS drain to the NMOS end that the stack gives it, in the gap
    set ends [dict create [lindex [dict get $stack dynamic] 1] $n0 [lindex [dict get $stack ck_delayed] 1] $n2]
    set nand_x [dict get $ends nand]
    set vss_x [dict get $ends VSS]
    rail_bar VSS $vss_x $n_top
    set jog_low [expr {$bridge_high + 0.02}]
    set jog_high [expr {$jog_low + [rule M1.a]}]
    rect metal1 [expr {$nand_x - $half_contact}] [expr {$nb + $inset}] [expr {$nand_x + $half_contact}] $jog_high
    rect metal1 [expr {$n1 - $half_contact}] $jog_low [expr {$n1 + $half_contact}] [expr {$pb + $margin + $contact + $metal_end}]
    rect metal1 [expr {min($nand_x, $n1) - $half_contact}] $jog_low [expr {max($nand_x, $n1) + $half_contact}] $jog_high
    via_landing $nand_x $doe_nand_y h

    # delayed clock gate: a pad above the short PMOS, clear of the VDD bar to its right
    set delayed_pad_x [expr {$n1 + 0.17}]
    set delayed_pc_y [expr {$doe_delayed_y + 0.295}]
    rect poly [expr {$n_delayed - $half_gate}] [expr {$nb - $endcap}] [expr {$n_delayed + $half_gate}] [expr {$delayed_pc_y + $pad_half}]
    rect poly [expr {$delayed_pad_x - $pad_half}] [expr {$delayed_pc_y - $pad_half}] [expr {$n_delayed + $half_gate}] [expr {$delayed_pc_y + $pad_half}]
    rect pc [expr {$delayed_pad_x - $half_contact}] [expr {$delayed_pc_y - $half_contact}] [expr {$delayed_pad_x + $half_contact}] [expr {$delayed_pc_y + $half_contact}]
    rect metal1 [expr {$delayed_pad_x - $via_metal}] [expr {$doe_delayed_y - $via_metal_end}] [expr {$delayed_pad_x + $via_metal}] [expr {$delayed_pc_y + $metal_reach}]
    via via1 $delayed_pad_x $doe_delayed_y
    via_metal2 $delayed_pad_x $doe_delayed_y h
    set n_right [expr {$n2 + $diffusion_end}]

    # delay pair, second inverter first: delayed | ck_inverted | rail
    set d0 [expr {$n_right + $next_island}]
    set d_gate [expr {$d0 + $pitch / 2.0}]
    set d1 [expr {$d0 + $pitch}]
    set wdn [{*}$width_of [dict get $roles ck_delayed_nmos]]
    set wdp [{*}$width_of [dict get $roles ck_delayed_pmos]]
    island ndiff nmos $d0 1 $nb $wdn
    island pdiff pmos $d0 1 $pb $wdp
    rect poly [expr {$d_gate - $half_gate}] [expr {$nb - $endcap}] [expr {$d_gate + $half_gate}] [expr {$pb + $wdp + $endcap}]
    rail_bar VSS $d1 [expr {$nb + $wdn}]
    rail_bar VDD $d1 $pb
    rect metal1 [expr {$d0 - $half_contact}] [expr {$nb + $inset}] [expr {$d0 + $half_contact}] [expr {$pb + $wdp - $inset}]
    via_landing $d0 $doe_delayed_y h
    rect metal2 [expr {$delayed_pad_x - $half_wire}] [expr {$doe_delayed_y - $half_wire}] [expr {$d0 + $half_wire}] [expr {$doe_delayed_y + $half_wire}]
    net_label metal1 [expr {$d0 - $half_contact}] [expr {$doe_delayed_y - 0.10}] [expr {$d0 + $half_contact}] [expr {$doe_delayed_y + 0.10}] ck_delayed
    set d_right [expr {$d1 + $diffusion_end}]

    # first inverter ck_inverted | CK | rail; its Y bar takes the second's gate pad by a
    # jog in the gap, and CK comes down from the Metal2 run onto a pad above the PMOS
    set c0 [expr {$d_right + $next_island}]
    set c_gate [expr {$c0 + $pitch / 2.0}]
    set c1 [expr {$c0 + $pitch}]
    set wcn [{*}$width_of [dict get $roles ck_inverted_nmos]]
    set wcp [{*}$width_of [dict get $roles ck_inverted_pmos]]
    island ndiff nmos $c0 1 $nb $wcn
    island pdiff pmos $c0 1 $pb $wcp
    set ck_pc_y [expr {$pb + $wcp + 0.31}]
    rect poly [expr {$c_gate - $half_gate}] [expr {$nb - $endcap}] [expr {$c_gate + $half_gate}] [expr {$ck_pc_y + $pad_half}]
    set ck_pad_x [expr {$c_gate - 0.10}]
    rect poly [expr {$ck_pad_x - $pad_half}] [expr {$ck_pc_y - $pad_half}] [expr {$c_gate + $half_gate}] [expr {$ck_pc_y + $pad_half}]
    rect pc [expr {$ck_pad_x - $half_contact}] [expr {$ck_pc_y - $half_contact}] [expr {$ck_pad_x + $half_contact}] [expr {$ck_pc_y + $half_contact}]
    rect metal1 [expr {$ck_pad_x - $via_metal}] [expr {$ck_pc_y - $metal_reach}] [expr {$ck_pad_x + $via_metal}] [expr {$doe_ck_drop_y + $via_metal_end}]
    via via1 $ck_pad_x $doe_ck_drop_y
    via_metal2 $ck_pad_x $doe_ck_drop_y v
    rail_bar VSS $c1 [expr {$nb + $wcn}]
    rail_bar VDD $c1 $pb
    # the pad's centre halfway across the gap can fall between grid points, and Magic
    # then rounds the pad and its contact apart (Cnd.d), so it is snapped to the grid
    set grid $::lineslice::template::grid
    set gap_pad_y [expr {round(($nb + $wdn + $pb) / 2.0 / $grid) * $grid}]
    set c_bar_top [expr {$pb + $wcp - $inset}]
    rect metal1 [expr {$c0 - $half_contact}] [expr {$nb + $inset}] [expr {$c0 + $half_contact}] $c_bar_top
    set inverted_pad_x [expr {$d_gate + 0.12}]
    rect poly [expr {$d_gate - $half_gate}] [expr {$gap_pad_y - $pad_half}] [expr {$inverted_pad_x + $pad_half}] [expr {$gap_pad_y + $pad_half}]
    rect pc [expr {$inverted_pad_x - $half_contact}] [expr {$gap_pad_y - $half_contact}] [expr {$inverted_pad_x + $half_contact}] [expr {$gap_pad_y + $half_contact}]
    rect metal1 [expr {$inverted_pad_x - $metal_reach}] [expr {$gap_pad_y - $metal_reach}] [expr {$c0 + $half_contact}] [expr {$gap_pad_y + $metal_reach}]
    set c_right [expr {$c1 + $diffusion_end}]

    # CK: from the stub up past the tracks, over the stage on Metal2, down onto the pad
    lassign $stub stub_left stub_low stub_right stub_high
    set stub_y [expr {($stub_low + $stub_high) / 2.0}]
    set ck_riser_x [expr {$stub_right + 0.09}]
    rect metal1 [expr {$stub_right - 0.01}] $stub_low [expr {$ck_riser_x + $via_metal}] $stub_high
    via via1 $ck_riser_x $stub_y
    via_metal2 $ck_riser_x $stub_y v
    rect metal2 [expr {$ck_riser_x - $half_wire}] [expr {$stub_y - $half_wire}] [expr {$ck_riser_x + $half_wire}] [expr {$doe_ck_y + $half_wire}]
    rect metal2 [expr {$ck_riser_x - $half_wire}] [expr {$doe_ck_y - $half_wire}] [expr {$ck_pad_x - $half_wire}] [expr {$doe_ck_y + $half_wire}]
    rect metal2 [expr {$ck_pad_x - $half_wire}] [expr {$doe_ck_drop_y - $half_wire}] [expr {$ck_pad_x + $half_wire}] [expr {$doe_ck_y + $half_wire}]

    # output inverter Y | nand | rail, PMOS Y | nand | VDD | nand | Y with a Y strap in the gap
    set o0 [expr {$c_right + $next_island}]
    set o_gate [expr {$o0 + $pitch / 2.0}]
    set o1 [expr {$o0 + $pitch}]
    set won [{*}$width_of [dict get $roles output_nmos]]
    set p_fingers [llength [dict get $roles output_pmos]]
    set wop [{*}$width_of [lindex [dict get $roles output_pmos] 0]]
    island ndiff nmos $o0 1 $nb $won
    island pdiff pmos $o0 $p_fingers $pb $wop
    set o_right [expr {$o0 + $p_fingers * $pitch}]
    set out_pad_y [expr {$nb + $won + 0.35}]
    set finger_bridge [expr {$out_pad_y + 0.35}]
    for {set i 0} {$i < $p_fingers} {incr i} {
        set x [expr {$o_gate + $i * $pitch}]
        rect poly [expr {$x - $half_gate}] [expr {$i ? $finger_bridge : $nb - $endcap}] [expr {$x + $half_gate}] [expr {$pb + $wop + $endcap}]
    }
    if {$p_fingers == 2} {
        rect poly [expr {$o_gate - $half_gate}] $finger_bridge [expr {$o_gate + $pitch + $half_gate}] [expr {$finger_bridge + $poly_width}]
        rect metal1 [expr {$o_right - $half_contact}] $bus_low [expr {$o_right + $half_contact}] [expr {$pb + $wop - $inset}]
        rect metal1 [expr {$o0 - $half_contact}] $bus_low [expr {$o_right + $half_contact}] $bus_high
    } elseif {$p_fingers != 1} {
        error "$cell: the DOE stage draws one or two output PMOS fingers"
    }
    rail_bar VSS $o1 [expr {$nb + $won}]
    rail_bar VDD $o1 $pb
    rect metal1 [expr {$o0 - $half_contact}] [expr {$nb + $inset}] [expr {$o0 + $half_contact}] [expr {$pb + $wop - $inset}]
    set out_pad_x [expr {$o_gate + 0.12}]
    rect poly [expr {$o_gate - $half_gate}] [expr {$out_pad_y - $pad_half}] [expr {$out_pad_x + $pad_half}] [expr {$out_pad_y + $pad_half}]
    rect pc [expr {$out_pad_x - $half_contact}] [expr {$out_pad_y - $half_contact}] [expr {$out_pad_x + $half_contact}] [expr {$out_pad_y + $half_contact}]
    via_landing $out_pad_x $out_pad_y
    rect metal1 [expr {$out_pad_x - $via_metal}] [expr {$nb + $won + 0.18}] [expr {$out_pad_x + $via_metal}] [expr {$out_pad_y + 0.26}]
    rect metal2 [expr {$nand_x - $half_wire}] [expr {$doe_nand_y - $half_wire}] [expr {$out_pad_x + $half_wire}] [expr {$doe_nand_y + $half_wire}]
    rect metal2 [expr {$out_pad_x - $half_wire}] [expr {$doe_nand_y - $half_wire}] [expr {$out_pad_x + $half_wire}] [expr {$out_pad_y + $half_wire}]

    # Y up to the data track at the right edge
    set stack_x [expr {$p_fingers == 2 ? $o_right : $o0}]
    set stack_low [expr {$data_y - 0.30}]
    via_landing $stack_x $stack_low
    rect metal2 [expr {$stack_x - 0.15}] [expr {$stack_low - 0.15}] [expr {$stack_x + 0.15}] [expr {$data_y + 0.15}]
    via via2 $stack_x $data_y
    rect metal3 [expr {min($stack_x - 0.15, $width - 0.72)}] [expr {$data_y - $half_data}] $width [expr {$data_y + $half_data}]
    dict set pins Y [list metal3 [expr {$width - 0.20}] [expr {$data_y - $half_data}] $width [expr {$data_y + $half_data}]]
    set out_right [expr {$o_right + $diffusion_end}]
    if {$out_right > $width - [dict get $::lineslice::template::keepout diffusion]} {
        error "$cell: the output inverter ends at [format %.3f $out_right], past the keep-out of a slice [format %.2f $width] um wide"
    }
    return $pins
}

# An island of diffusion with fingers gates, contacts at every end and between fingers,
# contacted as tall as it is; gates and bars are drawn by the caller
proc ::lineslice::place::island {diffusion device x0 fingers bottom w} {
    set pitch $::lineslice::template::stack_gate_pitch
    set half_gate [expr {$::lineslice::place::domino_gate_length / 2.0}]
    set margin [rule Cnt.c]
    set diffusion_end [expr {[rule Cnt.a] / 2.0 + $margin}]
    set right [expr {$x0 + $fingers * $pitch}]
    rect $diffusion [expr {$x0 - $diffusion_end}] $bottom [expr {$right + $diffusion_end}] [expr {$bottom + $w}]
    set contact [expr {$diffusion eq "ndiff" ? "ndc" : "pdc"}]
    for {set i 0} {$i < $fingers} {incr i} {
        set x [expr {$x0 + ($i + 0.5) * $pitch}]
        rect $device [expr {$x - $half_gate}] $bottom [expr {$x + $half_gate}] [expr {$bottom + $w}]
    }
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {$diffusion eq "ndiff" && $fingers == 2 && $i == 1} {
            continue
        }
        contact_column $contact $x [expr {$bottom + $margin}] [expr {$bottom + $w - $margin}]
    }
}

# Metal1 from a contact column to its rail, ending inside the diffusion edge as far as
# M1.c1 past the end contact allows
proc ::lineslice::place::rail_bar {rail x edge} {
    set half [expr {[rule Cnt.a] / 2.0}]
    set inset [expr {[rule Cnt.c] - [rule M1.c1]}]
    if {$rail eq "VSS"} {
        rect metal1 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$edge - $inset}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$edge + $inset}] [expr {$x + $half}] $::lineslice::template::height
    }
}

# Via1 with Metal1 V1.c around its cut and V1.c1 in y, and Metal2 M2.c1 past the cut
# along its wire, vertical (v) or horizontal (h)
proc ::lineslice::place::via_landing {x y {wire v}} {
    set cut [expr {[rule V1.a] / 2.0}]
    set across [expr {$cut + [rule V1.c]}]
    set along [expr {$cut + [rule V1.c1]}]
    rect metal1 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    via via1 $x $y
    via_metal2 $x $y $wire
}

proc ::lineslice::place::via_metal2 {x y wire} {
    set across [expr {$::lineslice::draw::via_size / 2.0}]
    set along [expr {[rule V1.a] / 2.0 + [rule M2.c1]}]
    if {$wire eq "v"} {
        rect metal2 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    } else {
        rect metal2 [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
    }
}
