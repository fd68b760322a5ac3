# Probes of the rules study, drawn in Magic: each statement at its value and one grid
# step below, each probe a cell of its own placed in one top cell

namespace eval ::lineslice::probe {
    namespace path {::lineslice::draw}
    variable grid 0.005
    variable spacing_between 20.0
    variable box_margin 9.5
    variable row_width 400.0
    variable top lineslice_probes

    # contact and via types
    variable cuts {
        ndc pdc nsc psc pc ndic pdic sdic hvndc hvpdc hvnsc hvpsc ptapc ntapc hvptapc hvntapc
        via1 via2 via3 via4 via5 via6 mimcc varc pbc nec gec hvnec sealc
    }
    # cuts that Magic's GDS output writes as whole squares, read from the tech file
    variable squares {}
    # what each cut joins, below and above, and how far the probe grows each past it
    variable cut_layers {
        ndc {ndiff metal1} pdc {pdiff metal1} nsc {nsd metal1} psc {psd metal1}
        pc {poly metal1} ndic {ndiode metal1} pdic {pdiode metal1}
        hvndc {hvndiff metal1} hvpdc {hvpdiff metal1} hvnsc {hvnsd metal1} hvpsc {hvpsd metal1}
        via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}
        via5 {metal5 metal6} via6 {metal6 metal7}
    }
    variable cut_margin {via5 {0.6 0.6} via6 {0.2 0.2} psc {0.2 0.1} hvpsc {0.2 0.1}}
    # a tap drawn for another rule gets its contact, since Magic wants one within 6 um
    variable tap_contact {psd psc nsd nsc hvpsd hvpsc hvnsd hvnsc}
    # diffusion of each transistor, and the types that must sit in an N-well
    variable fet_diffusion {nfet ndiff pfet pdiff hvnfet hvndiff hvpfet hvpdiff}
    variable fet_length {nfet 0.3 pfet 0.3 hvnfet 0.45 hvpfet 0.4}
    variable in_nwell {pdiff pdc pfet nsd nsc pdiode pdic hvpdiff hvpdc hvpfet hvnsd hvnsc}
    variable n_side {ndiff ndc nfet ndiode ndic hvndiff hvndc hvnfet}
    variable p_side {pdiff pdc pfet pdiode pdic hvpdiff hvpdc hvpfet}

    # the study's output
    variable probes {}
    variable unprobed {}
    variable types {}
    variable aliases {}
}

# Type names and aliases of the main tech file: every name to its type, every alias to
# its words
proc ::lineslice::probe::read_types {main} {
    variable types
    variable aliases
    set types [dict create]
    set aliases [dict create]
    foreach entry [::lineslice::rules::tech_sections $main] {
        lassign $entry - section words
        if {$section eq "types" && [llength $words] == 2} {
            set names [split [lindex $words 1] ,]
            foreach name $names {
                dict set types $name [lindex $names 0]
            }
        } elseif {$section eq "aliases" && [llength $words] == 2} {
            dict set aliases [lindex $words 0] [split [lindex $words 1] ,]
        }
    }
    if {![dict size $types] || ![dict size $aliases]} {
        error "probe: $main has no types or no aliases section"
    }
    canonical_tables
    read_squares $main
}

# The types of every GDS layer that the first cifoutput style fills with squares
proc ::lineslice::probe::read_squares {main} {
    variable squares
    variable types
    variable aliases
    set squares {}
    set styles 0
    set found 0
    set layer_types {}
    foreach entry [::lineslice::rules::tech_sections $main] {
        lassign $entry - section words
        if {$section ne "cifoutput"} {
            continue
        }
        set keyword [lindex $words 0]
        if {$keyword eq "style"} {
            incr styles
        } elseif {$styles == 1 && $keyword eq "layer"} {
            # a layer may start from a temporary CIF layer rather than from types
            set layer_types {}
            foreach word [split [lindex $words 2] ,] {
                set bare [string trimleft [regsub {/[a-z0-9]+$} [string map {( "" ) ""} $word] {}] *]
                if {[dict exists $types $bare] || [dict exists $aliases $bare]} {
                    lappend layer_types {*}[expand $word]
                }
            }
        } elseif {$styles == 1 && $keyword in {squares squares-grid}} {
            set found 1
            foreach type $layer_types {
                if {$type ni $squares} {
                    lappend squares $type
                }
            }
        }
    }
    if {!$found} {
        error "probe: the tech file's GDS output style fills no layer with squares"
    }
}

# The tables above in the tech file's own type names
proc ::lineslice::probe::canonical_tables {} {
    variable types
    foreach name {cuts in_nwell n_side p_side} {
        variable $name
        set $name [lmap type [set $name] {dict get $types $type}]
    }
    foreach name {cut_layers fet_diffusion cut_margin fet_length tap_contact} {
        variable $name
        set table {}
        dict for {key value} [set $name] {
            dict set table [dict get $types $key] [lmap type $value {
                expr {[dict exists $types $type] ? [dict get $types $type] : $type}
            }]
        }
        set $name $table
    }
}

# The types a layer argument of a statement names, in order
proc ::lineslice::probe::expand {argument} {
    variable types
    variable aliases
    set argument [regsub {/[a-z0-9]+$} $argument {}]
    set argument [string map {( "" ) ""} $argument]
    set result {}
    foreach word [split $argument ,] {
        set word [string trimleft $word *]
        if {$word eq ""} {
            continue
        }
        if {[dict exists $aliases $word]} {
            set found [concat {*}[lmap part [dict get $aliases $word] {expand $part}]]
        } elseif {[dict exists $types $word]} {
            set found [list [dict get $types $word]]
        } else {
            error "probe: layer '$word' is neither a type nor an alias of the tech file"
        }
        foreach type $found {
            if {$type ni $result} {
                lappend result $type
            }
        }
    }
    return $result
}

proc ::lineslice::probe::refuse {message} {
    return -code error -errorcode {LINESLICE PROBE} $message
}

proc ::lineslice::probe::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ::lineslice::probe::snap_up {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# The greatest width and area the table holds for a type, so that a shape drawn for
# another rule keeps clear of both
proc ::lineslice::probe::least_width {type} {
    set least 0.0
    foreach entry $::lineslice::rules::statements {
        if {[dict get $entry status] ne "kept" || [dict get $entry kind] ne "width"
            || [dict get $entry options] ne ""} {
            continue
        }
        if {$type in [expand [lindex [dict get $entry layers] 0]]} {
            set least [expr {max($least, [dict get $entry value])}]
        }
    }
    return $least
}

proc ::lineslice::probe::least_area {type} {
    set least 0.0
    foreach entry $::lineslice::rules::statements {
        if {[dict get $entry status] ne "kept" || [dict get $entry kind] ne "area"} {
            continue
        }
        if {$type in [expand [lindex [dict get $entry layers] 0]]} {
            set least [expr {max($least, [dict get $entry value])}]
        }
    }
    return $least
}

# A plain shape of a type: half again its least width across, and long enough for its
# least area and for a run along a neighbour
proc ::lineslice::probe::plain_size {type} {
    variable cuts
    if {$type in $cuts} {
        set size [least_width $type]
        return [list $size $size]
    }
    set least 0.3
    if {[dict exists $::lineslice::probe::tap_contact $type]} {
        set least 0.5
    } elseif {$type eq [dict get $::lineslice::probe::types nwell]} {
        set least 1.5
    }
    set width [snap_up [expr {max($least, 1.5 * [least_width $type])}]]
    if {[dict exists $::lineslice::probe::fet_length $type]} {
        set width [dict get $::lineslice::probe::fet_length $type]
    }
    set length [snap_up [expr {max(1.0, 1.5 * [least_width $type], 1.2 * [least_area $type] / $width)}]]
    return [list $width $length]
}

# Shapes of a probe are {type x1 y1 x2 y2}; each cut, transistor and well-bound type
# gets the layers it needs around it, unless the probe draws them itself
proc ::lineslice::probe::context {shapes skip} {
    variable cuts
    variable cut_layers
    variable cut_margin
    variable fet_diffusion
    variable in_nwell
    variable n_side
    variable p_side
    variable tap_contact
    set below {}
    set above {}

    # taps without a contact get one in their middle
    set extra {}
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2
        if {![dict exists $tap_contact $type] || [lsearch -index 0 $shapes [dict get $tap_contact $type]] >= 0} {
            continue
        }
        set size [least_width [dict get $tap_contact $type]]
        set room [expr {$size + 0.14}]
        if {$x2 - $x1 < $room - 1e-9 || $y2 - $y1 < $room - 1e-9} {
            continue
        }
        set cx [snap [expr {($x1 + $x2 - $size) / 2.0}]]
        set cy [snap [expr {($y1 + $y2 - $size) / 2.0}]]
        lappend extra [list [dict get $tap_contact $type] $cx $cy [expr {$cx + $size}] [expr {$cy + $size}]]
    }

    # the layers a cut joins, around every cut of its type at once; a tap contact
    # gets only its metal, since the tap is there already
    set cut_boxes [dict create]
    foreach shape $extra {
        lassign $shape type x1 y1 x2 y2
        lassign [dict get $cut_layers $type] lower upper
        if {"upper" ni $skip} {
            lappend above [list $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]]
        }
    }
    foreach shape $shapes {
        set type [lindex $shape 0]
        if {$type in $cuts && [dict exists $cut_layers $type]} {
            dict lappend cut_boxes $type $shape
        }
    }
    dict for {type group} $cut_boxes {
        lassign [bbox $group] x1 y1 x2 y2
        lassign [dict get $cut_layers $type] lower upper
        lassign {0.1 0.1} low high
        if {[dict exists $cut_margin $type]} {
            lassign [dict get $cut_margin $type] low high
        }
        if {"lower" ni $skip} {
            lappend below [list $lower [expr {$x1 - $low}] [expr {$y1 - $low}] [expr {$x2 + $low}] [expr {$y2 + $low}]]
        }
        if {"upper" ni $skip} {
            lappend above [list $upper [expr {$x1 - $high}] [expr {$y1 - $high}] [expr {$x2 + $high}] [expr {$y2 + $high}]]
        }
    }
    set shapes [concat $shapes $extra]
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2
        if {[dict exists $fet_diffusion $type]} {
            if {"poly" ni $skip} {
                lappend below [list poly $x1 [expr {$y1 - 0.3}] $x2 $y1]
                lappend below [list poly $x1 $y2 $x2 [expr {$y2 + 0.3}]]
            }
            if {"diffusion" ni $skip} {
                set diffusion [dict get $fet_diffusion $type]
                lappend below [list $diffusion [expr {$x1 - 0.5}] $y1 $x1 $y2]
                lappend below [list $diffusion $x2 $y1 [expr {$x2 + 0.5}] $y2]
            }
        }
    }

    # separate N-wells get a tie each and one strap, so the deck sees one potential
    set nwell [dict get $::lineslice::probe::types nwell]
    set separate [lsearch -all -inline -index 0 $shapes $nwell]
    if {[llength $separate] > 1} {
        set centres {}
        foreach well $separate {
            lassign $well - x1 y1 x2 y2
            set cx [snap [expr {($x1 + $x2) / 2.0}]]
            set cy [snap [expr {($y1 + $y2) / 2.0}]]
            lappend below [list nsd [expr {$cx - 0.25}] [expr {$cy - 0.25}] [expr {$cx + 0.25}] [expr {$cy + 0.25}]]
            lappend above [list nsc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]]
            lappend centres $cx $cy
        }
        lassign [lsort -real [lmap {cx cy} $centres {set cx}]] left
        set right [lindex [lsort -real [lmap {cx cy} $centres {set cx}]] end]
        set cy [lindex $centres 1]
        lappend above [list metal1 [expr {$left - 0.18}] [expr {$cy - 0.18}] [expr {$right + 0.18}] [expr {$cy + 0.18}]]
    }

    # N-well around the well-bound shapes, with an N tie when it holds P diffusion, and a
    # substrate tie beside N diffusion, because the deck's latch-up rules want both
    set all [concat $below $shapes]
    set wells {}
    set ties {}
    set bound [lsearch -all -inline -index 0 -regexp $all "^([join $in_nwell |])\$"]
    if {[llength $bound] && "nwell" ni $skip} {
        lassign [bbox $bound] x1 y1 x2 y2
        if {[llength [lsearch -all -inline -index 0 -regexp $bound "^([join $p_side |])\$"]]} {
            set tie_x [expr {$x2 + 1.5}]
            lappend ties [list nsd $tie_x $y1 [expr {$tie_x + 0.5}] [expr {$y1 + 0.5}]]
            lappend ties [list nsc [expr {$tie_x + 0.17}] [expr {$y1 + 0.17}] [expr {$tie_x + 0.33}] [expr {$y1 + 0.33}]]
            lappend ties [list metal1 [expr {$tie_x + 0.07}] [expr {$y1 + 0.07}] [expr {$tie_x + 0.43}] [expr {$y1 + 0.43}]]
            set x2 [expr {$tie_x + 0.5}]
        }
        lappend wells [list nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]]
    }
    set nside [lsearch -all -inline -index 0 -regexp $all "^([join $n_side |])\$"]
    if {[llength $nside]} {
        lassign [bbox $all] x1 y1
        set tie_x [expr {$x1 - 3.0}]
        lappend ties [list psd $tie_x $y1 [expr {$tie_x + 0.5}] [expr {$y1 + 0.5}]]
        lappend ties [list psc [expr {$tie_x + 0.17}] [expr {$y1 + 0.17}] [expr {$tie_x + 0.33}] [expr {$y1 + 0.33}]]
        lappend ties [list metal1 [expr {$tie_x + 0.07}] [expr {$y1 + 0.07}] [expr {$tie_x + 0.43}] [expr {$y1 + 0.43}]]
    }
    return [concat $wells $below $ties $above $shapes]
}

proc ::lineslice::probe::bbox {shapes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach shape $shapes {
        lassign $shape - a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# The shapes of one probe at distance d, or an error whose message says why the
# statement has no probe
proc ::lineslice::probe::shapes {entry d} {
    variable cuts
    set kind [dict get $entry kind]
    set layers [dict get $entry layers]
    set first [lindex [expand [lindex $layers 0]] 0]
    set second [expr {[llength $layers] > 1 ? [lindex [expand [lindex $layers 1]] 0] : ""}]
    set options [dict get $entry options]
    set skip {}

    switch -- $kind {
        width {
            lassign [plain_size $first] across length
            if {$first in $cuts} {
                set shapes [list [list $first 0 0 $d $d]]
            } else {
                set length [snap_up [expr {max($length, 1.2 * [least_area $first] / $d, 4 * $d)}]]
                set shapes [list [list $first 0 0 $d $length]]
            }
        }
        spacing {
            if {[gate_spacing $first $second]} {
                return [contact_to_gate $first $d]
            }
            lassign [plain_size $first] w1 h1
            lassign [plain_size $second] w2 h2
            set shapes [list [list $first 0 0 $w1 $h1] \
                [list $second [expr {$w1 + $d}] 0 [expr {$w1 + $d + $w2}] $h2]]
        }
        widespacing {
            set wide [snap_up [dict get $entry wide]]
            set run [expr {[dict exists $entry runlength] ? [dict get $entry runlength] : 0.0}]
            set length [snap_up [expr {max(2.0, $run + 1.0)}]]
            lassign [plain_size $second] w2
            set shapes [list [list $first 0 0 $wide $length] \
                [list $second [expr {$wide + $d}] 0 [expr {$wide + $d + $w2}] $length]]
        }
        area {
            # the least grid rectangle at or over the area, and for the probe below it
            # the same rectangle one grid step shorter
            lassign [plain_size $first] across
            set across [expr {max($across, [least_width $first])}]
            lassign [area_sides [dict get $entry value] $across] w h
            if {$d < [dict get $entry value]} {
                set h [expr {$h - $::lineslice::probe::grid}]
            }
            set shapes [list [list $first 0 0 $w $h]]
        }
        surround {
            # the inner shape, the outer one past it by d on the left and well past it
            # elsewhere; directional rules want d on two opposite sides only
            lassign [plain_size $first] w1 h1
            set wide [expr {max(0.3, [least_width $second])}]
            set inner [list [list $first 0 0 $w1 $h1]]
            if {"directional" in $options} {
                # a column of three cuts, so the outer layer keeps its least area with
                # nothing past the cuts at either end
                if {$first in $cuts} {
                    set pitch [expr {$h1 + 0.3}]
                    set inner [lmap row {0 1 2} {list $first 0 [expr {$row * $pitch}] $w1 [expr {$row * $pitch + $h1}]}]
                    set h1 [expr {2 * $pitch + $h1}]
                }
                set side [all_round [dict get $entry layers]]
                set outer [list $second [expr {-$d}] [expr {-$side}] [expr {$w1 + $d}] [expr {$h1 + $side}]]
            } else {
                set outer [list $second [expr {-$d}] [expr {-$wide}] [expr {$w1 + $wide}] [expr {$h1 + $wide}]]
            }
            set shapes [concat [list $outer] $inner]
            set skip [surround_skip $first $second]
        }
        overhang {
            # a transistor whose diffusion or poly runs d past it
            set fet $second
            if {![dict exists $::lineslice::probe::fet_diffusion $fet]} {
                refuse "the probe draws overhangs past transistors only, and $fet is not one"
            }
            set width 1.0
            set length [dict get $::lineslice::probe::fet_length $fet]
            set shapes [list [list $fet 0 0 $length $width]]
            if {$first eq [dict get $::lineslice::probe::types poly]} {
                lappend shapes [list $first 0 [expr {-$d}] $length 0] [list $first 0 $width $length [expr {$width + $d}]]
                set skip poly
            } else {
                lappend shapes [list $first [expr {-$d}] 0 0 $width] [list $first $length 0 [expr {$length + $d}] $width]
                set skip diffusion
            }
        }
        extend {
            # the first type runs d out of the second
            lassign [plain_size $second] w2 h2
            set shapes [list [list $second 0 0 $w2 $h2] [list $first $w2 0 [expr {$w2 + $d}] $h2]]
        }
        default {
            refuse "the probe draws no $kind statement"
        }
    }
    return [context $shapes $skip]
}

# A diffusion contact spaced from poly: the poly is the gate of a transistor in the
# contact's own diffusion, as in a source or drain
proc ::lineslice::probe::gate_spacing {first second} {
    variable cut_layers
    variable fet_diffusion
    variable types
    if {![dict exists $cut_layers $first]} {
        return 0
    }
    set lower [lindex [dict get $cut_layers $first] 0]
    return [expr {$lower in [dict values $fet_diffusion]
        && ($second eq [dict get $types poly] || [dict exists $fet_diffusion $second])}]
}

proc ::lineslice::probe::contact_to_gate {contact d} {
    variable cut_layers
    variable fet_diffusion
    variable fet_length
    set diffusion [lindex [dict get $cut_layers $contact] 0]
    set fet [lindex [dict keys $fet_diffusion] [lsearch -exact [dict values $fet_diffusion] $diffusion]]
    set size [least_width $contact]
    set gate_left [expr {$size + $d}]
    set gate_right [expr {$gate_left + [dict get $fet_length $fet]}]
    set shapes [list \
        [list $diffusion -0.3 0 [expr {$gate_right + 0.5}] 1.0] \
        [list $fet $gate_left 0 $gate_right 1.0] \
        [list $contact 0 0.42 $size [expr {0.42 + $size}]]]
    return [context $shapes {lower diffusion}]
}

# The surround that the same layers need on every side, beside a directional one
proc ::lineslice::probe::all_round {layers} {
    set least 0.0
    foreach entry $::lineslice::rules::statements {
        if {[dict get $entry status] eq "kept" && [dict get $entry kind] eq "surround"
            && [dict get $entry layers] eq $layers && "directional" ni [dict get $entry options]} {
            set least [expr {max($least, [dict get $entry value])}]
        }
    }
    return $least
}

# A surround probe draws the outer layer itself
proc ::lineslice::probe::surround_skip {inner outer} {
    variable cut_layers
    if {[dict exists $cut_layers $inner]} {
        lassign [dict get $cut_layers $inner] lower upper
        if {$outer eq $lower} {
            return lower
        }
        if {$outer eq $upper} {
            return upper
        }
    }
    if {$outer eq [dict get $::lineslice::probe::types nwell]} {
        return nwell
    }
    return {}
}

# Sides on the grid whose product is the least at or above the area, neither side
# narrower than across
proc ::lineslice::probe::area_sides {area across} {
    variable grid
    set best {}
    for {set step 0} {$step < 400} {incr step} {
        set w [expr {$across + $step * $grid}]
        set h [snap_up [expr {$area / $w}]]
        if {$h < $across} {
            break
        }
        set product [expr {$w * $h}]
        if {$best eq "" || $product < [lindex $best 2] - 1e-9} {
            set best [list $w $h $product]
        }
        if {abs($product - $area) < 1e-9} {
            break
        }
    }
    if {$best eq ""} {
        set best [list $across $across]
    }
    return [lrange $best 0 1]
}

# Why a statement has no probe, or none below its rule
proc ::lineslice::probe::unprobed_reason {entry} {
    if {[dict get $entry status] ne "kept"} {
        return [dict get $entry reason]
    }
    if {"angles" in [dict get $entry options]} {
        return "a width of shapes drawn at 45 degrees, where the probes are drawn manhattan"
    }
    set rules [deck_rules $entry]
    if {![llength $rules]} {
        set reasons [lmap deck [dict get $entry deck] {dict get $deck reason}]
        if {![llength [dict get $entry names]]} {
            return "the message names no rule"
        }
        return "the message names no deck rule ([join $reasons {; }])"
    }
    return ""
}

proc ::lineslice::probe::deck_rules {entry} {
    set rules {}
    foreach deck [dict get $entry deck] {
        if {[dict get $deck deck] ne ""} {
            lappend rules [dict get $deck deck]
        }
    }
    return $rules
}

proc ::lineslice::probe::deck_offset {entry} {
    foreach deck [dict get $entry deck] {
        if {[dict get $deck deck] ne ""} {
            return [dict get $deck offset]
        }
    }
    return 0.0
}

# Magic's message of a statement as a pattern of what its DRC reports
proc ::lineslice::probe::message_pattern {message} {
    set pattern [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $message]
    return [string map {%d * %a *} $pattern]
}

# Paint one probe in a cell of its own and run Magic's DRC on it
proc ::lineslice::probe::draw_probe {cell shapes} {
    cellname create $cell
    load $cell
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2
        rect $type $x1 $y1 $x2 $y2
    }
    # Magic lists only the errors inside the box, and an error can lie just past a shape
    lassign [bbox $shapes] x1 y1 x2 y2
    box values [um [expr {$x1 - 2.0}]] [um [expr {$y1 - 2.0}]] [um [expr {$x2 + 2.0}]] [um [expr {$y2 + 2.0}]]
    drc check
    drc catchup
    set messages {}
    foreach {why boxes} [drc listall why] {
        if {$why ni $messages} {
            lappend messages $why
        }
    }
    return $messages
}

proc ::lineslice::probe::draw_all {main names_path folder} {
    variable probes
    variable unprobed
    variable top
    variable grid
    variable cuts
    variable squares
    variable spacing_between
    variable box_margin
    variable row_width

    read_types $main
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.mag *.gds] {
        file delete $old
    }
    drc style drc(full)
    set probes {}
    set unprobed {}

    # every level of every statement: the rule, one step below, and where the study
    # corrected the value, the corrected value and one step below it
    set jobs {}
    set index -1
    foreach entry $::lineslice::rules::statements {
        incr index
        set reason [unprobed_reason $entry]
        if {$reason ne ""} {
            lappend unprobed [dict create statement $index line [dict get $entry line] kind [dict get $entry kind] \
                names [dict get $entry names] rules [deck_rules $entry] message [dict get $entry message] reason $reason]
            continue
        }
        set value [dict get $entry value]
        set first [lindex [expand [lindex [dict get $entry layers] 0]] 0]
        set step $grid
        if {[dict get $entry kind] eq "area"} {
            # an area probe is one grid step short on one side
            lassign [plain_size $first] across
            lassign [area_sides $value [expr {max($across, [least_width $first])}]] w h
            set step [expr {$value - $w * ($h - $grid)}]
        }
        lappend jobs [list $index at $value $value]
        if {[dict get $entry kind] eq "width" && $first in $squares} {
            lappend unprobed [dict create statement $index line [dict get $entry line] kind [dict get $entry kind] \
                names [dict get $entry names] rules [deck_rules $entry] level below message [dict get $entry message] \
                reason "Magic's GDS output fills every $first area with whole cuts only, so a smaller one holds no cut for the deck to flag"]
        } else {
            lappend jobs [list $index below $value [expr {$value - $step}]]
        }
        set rule [lindex [deck_rules $entry] 0]
        if {[dict exists $::lineslice::rules::corrections $rule]} {
            set corrected [expr {[dict get $::lineslice::rules::corrections $rule value] - [deck_offset $entry]}]
            lappend jobs [list $index corrected_at $corrected $corrected]
            lappend jobs [list $index corrected_below $corrected [expr {$corrected - $step}]]
        }
    }

    # probes in rows along x, each with room around it
    cellname create $top
    set x 0.0
    set y 0.0
    set row_height 0.0
    set id 0
    foreach job $jobs {
        lassign $job index level value drawn
        set entry [lindex $::lineslice::rules::statements $index]
        if {[catch {shapes $entry $drawn} shapes options]} {
            if {[dict get $options -errorcode] ne {LINESLICE PROBE}} {
                return -options $options $shapes
            }
            lappend unprobed [dict create statement $index line [dict get $entry line] kind [dict get $entry kind] \
                names [dict get $entry names] rules [deck_rules $entry] level $level message [dict get $entry message] reason $shapes]
            continue
        }
        incr id
        set cell [format "probe_%04d" $id]
        lassign [bbox $shapes] x1 y1 x2 y2
        set shapes [lmap shape $shapes {
            lassign $shape type a b c d
            list $type [snap [expr {$a - $x1}]] [snap [expr {$b - $y1}]] [snap [expr {$c - $x1}]] [snap [expr {$d - $y1}]]
        }]
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        set magic [draw_probe $cell $shapes]
        if {$x > 0 && $x + $width > $row_width} {
            set x 0.0
            set y [expr {$y + $row_height + $spacing_between}]
            set row_height 0.0
        }
        load $top
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $cell
        select clear
        set box [list [expr {$x - $box_margin}] [expr {$y - $box_margin}] \
            [expr {$x + $width + $box_margin}] [expr {$y + $height + $box_margin}]]
        set pattern [message_pattern [dict get $entry message]]
        set own [expr {[llength [lsearch -all -glob $magic $pattern]] > 0}]
        lappend probes [dict create id $id cell $cell statement $index line [dict get $entry line] \
            kind [dict get $entry kind] layers [dict get $entry layers] rules [deck_rules $entry] \
            value $value offset [deck_offset $entry] level $level drawn [format %.4f $drawn] \
            box [lmap v $box {format %.3f $v}] message [dict get $entry message] magic $magic magic_own $own]
        set x [expr {$x + $width + $spacing_between}]
        set row_height [expr {max($row_height, $height)}]
    }

    load $top
    select top cell
    gds write [file join $folder probes.gds]

    set channel [open [file join $folder probes.tcl] w]
    puts $channel "# Probes of the rules study, written by lineslice rules -probes"
    puts $channel "set probes \{"
    foreach probe $probes {
        puts $channel "    [list $probe]"
    }
    puts $channel "\}"
    puts $channel "set unprobed \{"
    foreach entry $unprobed {
        puts $channel "    [list $entry]"
    }
    puts $channel "\}"
    close $channel
    return [llength $probes]
}
