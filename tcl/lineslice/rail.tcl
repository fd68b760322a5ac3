# rail: supply drop along a chain's Metal1 rails, fed by the supply stacks of its slices

source [file join [file dirname [file normalize [info script]]] template.tcl]
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval ::lineslice::rail {
    # Ohm per square and ohm per cut, target and maximum, from the SG13G2 Process
    # Specification Rev. 1.2. Metal1 takes the 0.16 um snake (SNAKEM1, section 2.13)
    # rather than RSMET1 (0.110 and 0.135), because the 0.22 um rail is a narrow line and
    # the snake reads higher. Metal2 is RSMET2 (section 2.13), the vias RVIA1 to RVIA3
    # (section 2.14).
    variable value_sets {
        typ  {metal1 0.115 metal2 0.088 via1 9.0 via2 9.0 via3 9.0}
        most {metal1 0.145 metal2 0.103 via1 20.0 via2 20.0 via3 20.0}
    }
    variable value_names {metal1 metal2 via1 via2 via3}

    # the head of a chain ends at its second tap slice
    variable tap_cell tap_end

    # 2 % of the 1.2 V supply, in V; a drop must stay below it
    variable limit 0.024

    # bench clock, ns
    variable period 1.0
    variable edge 0.02
    variable fill_cycles 4
    variable observed_cycles 8
    variable step 0.005
    # IN follows its own phase by the 100 ps evaluation delay of dom_or4_k3
    variable input_delay 0.1

    # the placer's Metal2 bar reaches this far past the centre of a rail cut
    variable bar_reach 0.15
}

proc ::lineslice::rail::fail {message} {
    return -code error -errorcode LINESLICE "rail drop: $message"
}

proc ::lineslice::rail::read_text {path what} {
    if {![file exists $path]} {
        fail "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# values

# The named set, or a dict given whole; every value must be a positive number
proc ::lineslice::rail::values {name_or_dict} {
    variable value_sets
    variable value_names
    if {[dict exists $value_sets $name_or_dict]} {
        set values [dict get $value_sets $name_or_dict]
    } elseif {[llength $name_or_dict] % 2 == 0 && [llength $name_or_dict] > 0} {
        set values $name_or_dict
    } else {
        fail "unknown value set '$name_or_dict'; known: [join [dict keys $value_sets] {, }]"
    }
    foreach name $value_names {
        if {![dict exists $values $name]} {
            fail "no value for $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value <= 0} {
            fail "value of $name is '$value', not a positive number"
        }
    }
    return $values
}

# stacks

# Supply stacks of a slice in its own coordinates, um: for each, the net, the x of its
# Via1 cuts and their y on the rail, the width of the Metal2 bar over them, the column
# and its width, the y of the pad and its cuts (Via2 under Via3) at each level. A family
# that the template gives no stacks has none.
proc ::lineslice::rail::stacks {cell} {
    variable bar_reach
    namespace upvar ::lineslice::template supply_pad_y pad_y \
        supply_stack_x stack_x supply_stripe_width column_width \
        supply_rail_cuts_x rail_cuts supply_rail_cut_y rail_cut_y supply_pad_cuts_dx pad_cuts \
        height height

    set stacks {}
    foreach x0 [::lineslice::template::supply_stack_offsets $cell] {
        foreach net {VSS VDD} {
            set cut_y [expr {$net eq "VSS" ? $rail_cut_y : $height - $rail_cut_y}]
            lappend stacks [dict create net $net cuts [lmap x $rail_cuts {expr {$x0 + $x}}] cut_y $cut_y \
                bar_width [expr {$rail_cut_y + $bar_reach}] \
                column [expr {$x0 + [dict get $stack_x $net]}] column_width $column_width \
                pad_y [dict get $pad_y $net] pad_cuts [llength $pad_cuts]]
        }
    }
    return $stacks
}

# placement and connectivity

# Slices of a tiled cell from its .mag, left to right: name, cell, left edge, width (um)
# and whether it is mirrored in x
proc ::lineslice::rail::placement {text path} {
    if {![regexp -line {^magscale 1 2$} $text]} {
        fail "$path: not a layout at magscale 1 2"
    }
    set unit 0.005
    set slices {}
    set current {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            use {
                if {[llength $words] < 3} {
                    fail "$path: unreadable line '$line'"
                }
                set current [dict create cell [lindex $words 1] name [lindex $words 2]]
            }
            transform {
                if {![dict size $current]} {
                    continue
                }
                lassign [lrange $words 1 end] a b c d e f
                if {$b != 0 || $d != 0 || $e != 1 || abs($a) != 1 || $f != 0} {
                    fail "$path: [dict get $current name] is rotated, flipped about x or moved off the row ($line), so its rails are not the row's"
                }
                dict set current mirror [expr {$a == -1}]
                dict set current offset [expr {$c * $unit}]
            }
            box {
                if {![dict size $current]} {
                    continue
                }
                if {![dict exists $current offset]} {
                    fail "$path: [dict get $current name] has no transform"
                }
                lassign [lrange $words 1 end] x1 y1 x2 y2
                set width [expr {($x2 - $x1) * $unit}]
                set offset [dict get $current offset]
                if {[dict get $current mirror]} {
                    set left [expr {$offset - $x2 * $unit}]
                } else {
                    set left [expr {$offset + $x1 * $unit}]
                }
                lappend slices [dict create name [dict get $current name] cell [dict get $current cell] \
                    left $left width $width mirror [dict get $current mirror]]
                set current {}
            }
            << {
                set current {}
            }
        }
    }
    if {![llength $slices]} {
        fail "$path: no slices placed"
    }
    return [lsort -real -command [list apply {{a b} {
        expr {[dict get $a left] < [dict get $b left] ? -1 : [dict get $a left] > [dict get $b left]}
    }}] $slices]
}

# Ports and instances of a subcircuit: {ports {..} instances {{name nets cell} ..}}
proc ::lineslice::rail::subcircuit {text cell path} {
    set ports {}
    set instances {}
    set inside 0
    set found 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            set found 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    if {!$found} {
        fail "$path holds no subcircuit $cell"
    }
    return [dict create ports $ports instances $instances]
}

# The MOS devices of a netlist's one subcircuit, as "model w l" words
proc ::lineslice::rail::devices {text} {
    set devices {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[xXmM]*} [lindex $words 0]]} {
            continue
        }
        set model [lindex $words 5]
        if {![string match sg13_* $model]} {
            continue
        }
        set w [set l ""]
        foreach word [lrange $words 6 end] {
            regexp {^w=(\S+)$} $word -> w
            regexp {^l=(\S+)$} $word -> l
        }
        lappend devices "$model $w $l"
    }
    return [lsort $devices]
}

# Centre x (um) of each labelled port of a slice's .mag
proc ::lineslice::rail::pins {text path} {
    if {![regexp -line {^magscale 1 2$} $text]} {
        fail "$path: not a layout at magscale 1 2"
    }
    set pins [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "rlabel" && [llength $words] == 8} {
            lassign [lrange $words 2 4] x1 - x2
            dict set pins [lindex $words 7] [expr {($x1 + $x2) * 0.005 / 2.0}]
        }
    }
    return $pins
}

# A slice with clock inputs PH1 to PH3 (the driver) draws each phase's current where
# that phase sits rather than at its centre. Every device reached from PHk or CKk
# through nets other than the supplies belongs to phase k, and so does a capacitor from
# one of its nets to a supply. Returns the netlist as CELL_phases, whose supplies of
# phase k are the added ports VDD_PHk and VSS_PHk, and the phases; a slice without PH
# ports gives nothing.
proc ::lineslice::rail::split_netlist {text cell path} {
    set ports [dict get [subcircuit $text $cell $path] ports]
    set phases [lsort [lmap port $ports {
        if {![regexp {^PH([0-9])$} $port -> phase]} continue
        set phase
    }]]
    if {![llength $phases]} {
        return {}
    }

    # elements and the nets they join
    set lines [split [string map [list "\n+" " "] $text] \n]
    set elements {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind in {x m}} {
            lappend elements [list $index device [lrange $words 1 4]]
        } elseif {$kind in {c r}} {
            lappend elements [list $index [expr {$kind eq "c" ? "capacitor" : "device"}] [lrange $words 1 2]]
        }
        incr index
    }

    # phase of every net, grown from PHk and CKk along devices and resistors
    set owner [dict create]
    foreach phase $phases {
        foreach net [list PH$phase CK$phase] {
            if {$net in $ports} {
                dict set owner $net $phase
            }
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach element $elements {
            lassign $element line kind nets
            if {$kind ne "device"} {
                continue
            }
            set found {}
            foreach net $nets {
                if {[dict exists $owner $net]} {
                    lappend found [dict get $owner $net]
                }
            }
            set found [lsort -unique $found]
            if {[llength $found] > 1} {
                fail "$path: [lindex [regexp -all -inline {\S+} [lindex $lines $line]] 0] joins phases [join $found { and }]"
            }
            if {![llength $found]} {
                continue
            }
            foreach net $nets {
                if {$net ni {VDD VSS} && ![dict exists $owner $net]} {
                    dict set owner $net [lindex $found 0]
                    set grown 1
                }
            }
        }
    }

    # supplies of each phase's elements renamed
    set drawn [dict create]
    foreach element $elements {
        lassign $element line kind nets
        set phase ""
        foreach net $nets {
            if {[dict exists $owner $net]} {
                set phase [dict get $owner $net]
            }
        }
        if {$phase eq "" || ![llength [lsearch -all -inline -regexp $nets {^(VDD|VSS)$}]]} {
            continue
        }
        set words [regexp -all -inline {\S+} [lindex $lines $line]]
        for {set position 1} {$position <= [llength $nets]} {incr position} {
            if {[lindex $words $position] in {VDD VSS}} {
                lset words $position [lindex $words $position]_PH$phase
            }
        }
        lset lines $line [join $words]
        if {$kind eq "device"} {
            dict set drawn $phase 1
        }
    }
    foreach phase $phases {
        if {![dict exists $drawn $phase]} {
            fail "$path: no device of phase $phase draws from a supply"
        }
    }

    set name ${cell}_phases
    set added [concat [lmap phase $phases {string cat VDD_PH $phase}] [lmap phase $phases {string cat VSS_PH $phase}]]
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set line ".subckt $name [join [concat [lrange $words 2 end] $added]]"
        } elseif {$first eq ".ends"} {
            set line ".ends $name"
        }
        lappend result $line
    }
    return [dict create cell $name phases $phases text [join $result \n]]
}

# Joins the schematic's instances to the placement, which must list the same cells in
# the same order and abut them with no gap
proc ::lineslice::rail::slices {placement instances} {
    if {[llength $placement] != [llength $instances]} {
        fail "the layout places [llength $placement] slices and the schematic holds [llength $instances]"
    }
    set slices {}
    set edge ""
    foreach placed $placement instance $instances {
        lassign $instance name nets cell
        if {[dict get $placed cell] ne $cell} {
            fail "$name is $cell in the schematic, but [dict get $placed cell] stands in its place in the layout"
        }
        if {$edge ne "" && abs([dict get $placed left] - $edge) > 1e-6} {
            fail "$name starts at [dict get $placed left] um, not at the previous slice's edge $edge um"
        }
        set edge [expr {[dict get $placed left] + [dict get $placed width]}]
        lappend slices [dict merge $placed [dict create name $name nets $nets stacks [stacks $cell] draws {}]]
    }
    return $slices
}

# network

# The resistors of both supply nets: each slice's supply on the Metal1 rail at its centre
# (and at each place where it draws apart), rail resistance between neighbouring points,
# and every stack from its rail cuts to an ideal stripe. Returns resistors
# {{name a b ohm} ..}, nodes {SLICE {centre {VDD node VSS node} PH1 {..} ..}} and
# stripes {VDD node VSS node}.
proc ::lineslice::rail::network {slices values rail_width} {
    set values [values $values]
    if {![string is double -strict $rail_width] || $rail_width <= 0} {
        fail "rail width '$rail_width' is not a positive number"
    }
    set resistors {}
    set nodes [dict create]
    set stripes [dict create VDD vdd_stripe VSS vss_stripe]

    foreach net {VDD VSS} {
        set prefix [string tolower $net]

        # points on the rail: slice centres, the places where a slice draws apart, cuts
        set points [dict create]
        foreach slice $slices {
            foreach {label x} [draw_points $slice] {
                dict set points [format %.4f $x] 1
            }
        }
        set stacks {}
        foreach slice $slices {
            set index 0
            foreach stack [dict get $slice stacks] {
                if {[dict get $stack net] ne $net} {
                    continue
                }
                set cuts {}
                foreach x [dict get $stack cuts] {
                    lappend cuts [absolute $slice $x]
                }
                set column [absolute $slice [dict get $stack column]]
                foreach x $cuts {
                    dict set points [format %.4f $x] 1
                }
                lappend stacks [dict merge $stack [dict create cuts [lsort -real $cuts] column $column \
                    id [dict get $slice name]_$index]]
                incr index
            }
        }
        if {![llength $stacks]} {
            fail "no supply stack on $net"
        }
        set positions [lsort -real [dict keys $points]]
        set rail [dict create]
        set number 0
        foreach x $positions {
            dict set rail $x ${prefix}_rail_$number
            incr number
        }
        set number 0
        foreach a [lrange $positions 0 end-1] b [lrange $positions 1 end] {
            set ohm [expr {[dict get $values metal1] * ($b - $a) / $rail_width}]
            lappend resistors [list r${prefix}_rail_$number [dict get $rail $a] [dict get $rail $b] $ohm]
            incr number
        }
        foreach slice $slices {
            foreach {label x} [draw_points $slice] {
                dict set nodes [dict get $slice name] $label $net [dict get $rail [format %.4f $x]]
            }
        }

        foreach stack $stacks {
            set id ${prefix}_[dict get $stack id]
            set cuts [dict get $stack cuts]
            set bar_width [dict get $stack bar_width]

            # Metal2 bar over the rail cuts, with the column joined at its nearest point
            set column [dict get $stack column]
            set joint [expr {min(max($column, [lindex $cuts 0]), [lindex $cuts end])}]
            set bar_points [lsort -real -unique [concat $cuts [list $joint]]]
            set bar [dict create]
            set number 0
            foreach x $bar_points {
                dict set bar [format %.4f $x] ${id}_bar_$number
                incr number
            }
            set number 0
            foreach x $cuts {
                lappend resistors [list r${id}_via1_$number [dict get $rail [format %.4f $x]] \
                    [dict get $bar [format %.4f $x]] [dict get $values via1]]
                incr number
            }
            set number 0
            foreach a [lrange $bar_points 0 end-1] b [lrange $bar_points 1 end] {
                set ohm [expr {[dict get $values metal2] * ($b - $a) / $bar_width}]
                lappend resistors [list r${id}_bar_$number \
                    [dict get $bar [format %.4f $a]] [dict get $bar [format %.4f $b]] $ohm]
                incr number
            }

            # column up to the pad, then the pad's cuts to the stripe
            set length [expr {abs([dict get $stack pad_y] - [dict get $stack cut_y])}]
            set ohm [expr {[dict get $values metal2] * $length / [dict get $stack column_width]}]
            lappend resistors [list r${id}_column [dict get $bar [format %.4f $joint]] ${id}_pad2 $ohm]
            for {set cut 0} {$cut < [dict get $stack pad_cuts]} {incr cut} {
                lappend resistors [list r${id}_via2_$cut ${id}_pad2 ${id}_pad3 [dict get $values via2]]
                lappend resistors [list r${id}_via3_$cut ${id}_pad3 [dict get $stripes $net] [dict get $values via3]]
            }
        }
    }
    return [dict create resistors $resistors nodes $nodes stripes $stripes]
}

# Label and absolute x of every place where a slice draws its supply, centre first
proc ::lineslice::rail::draw_points {slice} {
    set points [list centre [expr {[dict get $slice left] + [dict get $slice width] / 2.0}]]
    foreach {label x} [dict get $slice draws] {
        lappend points $label [absolute $slice $x]
    }
    return $points
}

proc ::lineslice::rail::absolute {slice x} {
    if {[dict get $slice mirror]} {
        return [expr {[dict get $slice left] + [dict get $slice width] - $x}]
    }
    return [expr {[dict get $slice left] + $x}]
}

# Resistance from a node to the stripe of its net, every other node floating
proc ::lineslice::rail::resistance {network net node} {
    set stripe [dict get $network stripes $net]

    # the part of the network that reaches this stripe
    set neighbours [dict create]
    foreach resistor [dict get $network resistors] {
        lassign $resistor - a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    set reached [dict create $stripe 1]
    set queue [list $stripe]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        if {![dict exists $neighbours $current]} {
            continue
        }
        foreach next [dict get $neighbours $current] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    set index [dict create]
    set elements {}
    foreach resistor [dict get $network resistors] {
        lassign $resistor - a b ohm
        if {![dict exists $reached $a]} {
            continue
        }
        lappend elements [list $a $b [expr {1.0 / $ohm}]]
        foreach end [list $a $b] {
            if {$end ne $stripe && ![dict exists $index $end]} {
                dict set index $end [dict size $index]
            }
        }
    }
    if {![dict exists $index $node]} {
        fail "no node $node reaches the $net stripe"
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach element $elements {
        lassign $element a b g
        set ia [expr {$a eq $stripe ? -1 : [dict get $index $a]}]
        set ib [expr {$b eq $stripe ? -1 : [dict get $index $b]}]
        if {$ia >= 0} {
            lset matrix $ia $ia [expr {[lindex $matrix $ia $ia] + $g}]
        }
        if {$ib >= 0} {
            lset matrix $ib $ib [expr {[lindex $matrix $ib $ib] + $g}]
        }
        if {$ia >= 0 && $ib >= 0} {
            lset matrix $ia $ib [expr {[lindex $matrix $ia $ib] - $g}]
            lset matrix $ib $ia [expr {[lindex $matrix $ib $ia] - $g}]
        }
    }
    set source [dict get $index $node]
    lset matrix $source $size 1.0
    set voltages [solve $matrix]
    return [lindex $voltages $source]
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc ::lineslice::rail::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-15} {
            fail "the network has a node with no path to its stripe"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set head [lindex $matrix $column]
        set diagonal [lindex $head $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            if {$factor == 0} {
                continue
            }
            set line [lindex $matrix $row]
            for {set k $column} {$k <= $size} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $head $k]}]
            }
            lset matrix $row $line
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# bench

# Phase of a slice's clock net (CK1 to CK3), or an error
proc ::lineslice::rail::phase_of {net what} {
    if {![regexp {^CK([123])$} $net -> phase]} {
        fail "$what runs on '$net', not on a clock phase"
    }
    return $phase
}

# The net on a slice's port, by the port order of its netlist
proc ::lineslice::rail::net_on {slice ports port} {
    set position [lsearch -exact [dict get $ports [dict get $slice cell]] $port]
    if {$position < 0} {
        fail "[dict get $slice name] ([dict get $slice cell]) has no port $port"
    }
    return [lindex [dict get $slice nets] $position]
}

# The slice that has NET on PORT
proc ::lineslice::rail::slice_with {slices ports port net} {
    foreach slice $slices {
        if {$port in [dict get $ports [dict get $slice cell]] && [net_on $slice $ports $port] eq $net} {
            return $slice
        }
    }
    fail "no slice has $net on its port $port"
}

# Times of the bench, ns: the IN pulses, the samples of OUT and the observed window
proc ::lineslice::rail::timing {input_phase output_phase} {
    variable period
    variable edge
    variable fill_cycles
    variable observed_cycles
    variable input_delay
    set cycles [expr {$fill_cycles + $observed_cycles}]

    # IN is 1 in even cycles, a pulse of its phase's width after its phase's edge
    set points [list 0 0]
    for {set cycle 0} {$cycle < $cycles} {incr cycle 2} {
        set rise [expr {$cycle * $period + ($input_phase - 1) * $period / 3.0 + $input_delay}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points $rise 0 [expr {$rise + $edge}] 1 $fall 1 [expr {$fall + $edge}] 0
    }

    # OUT just before its stage's clock starts to fall
    set samples {}
    for {set cycle $fill_cycles} {$cycle < $cycles} {incr cycle} {
        lappend samples [expr {$cycle * $period + ($output_phase - 1) * $period / 3.0 + $period / 2.0}]
    }
    return [dict create input $points samples $samples \
        from [expr {$fill_cycles * $period}] to [expr {$cycles * $period}]]
}

# Ideal stripes and the resistors of the rails and stacks
proc ::lineslice::rail::network_lines {network} {
    set lines [list "* supply stripes"]
    lappend lines "Vstripe_vdd [dict get $network stripes VDD] 0 {vdd}"
    lappend lines "Vstripe_vss [dict get $network stripes VSS] 0 0"
    lappend lines "" "* rails and stacks"
    foreach resistor [dict get $network resistors] {
        lassign $resistor name a b ohm
        lappend lines [format "%s %s %s %.9g" $name $a $b $ohm]
    }
    return $lines
}

# The ngspice deck: the slices' own netlists on the rail network, the three-phase clock
# into the chain's PH1-PH3 (or straight onto CK1-CK3 where the cell has no driver) and
# the alternating IN
proc ::lineslice::rail::deck {title header chain slices ports netlists network} {
    variable period
    variable edge
    variable step
    set lines [list "* $title" $header]
    foreach path $netlists {
        lappend lines ".include [file normalize $path]"
    }

    lappend lines "" {*}[network_lines $network]

    lappend lines "" "* slices"
    foreach slice $slices {
        set name [dict get $slice name]
        set nets {}
        foreach net [dict get $slice nets] {
            if {$net in {VDD VSS}} {
                lappend nets [dict get $network nodes $name centre $net]
            } else {
                lappend nets $net
            }
        }
        set cell [dict get $slice cell]
        if {[dict exists $slice split]} {
            set cell [dict get $slice split cell]
            foreach net {VDD VSS} {
                foreach phase [dict get $slice split phases] {
                    lappend nets [dict get $network nodes $name PH$phase $net]
                }
            }
        }
        lappend lines "$name [join $nets] $cell"
    }

    # clocks and input
    set first [slice_with $slices $ports A IN]
    set last [slice_with $slices $ports Y OUT]
    set stage_phase [phase_of [net_on $first $ports CK] "[dict get $first name], which takes IN,"]
    set input_phase [expr {($stage_phase + 1) % 3 + 1}]
    set output_phase [phase_of [net_on $last $ports CK] "[dict get $last name], which drives OUT,"]
    set timing [timing $input_phase $output_phase]
    lappend lines "" "* clock phases and IN"
    set high [expr {$period / 2.0 - $edge}]
    foreach port [dict get $chain ports] {
        if {$port in {VDD VSS IN OUT}} {
            continue
        }
        if {![regexp {^(PH|CK)([123])$} $port -> - phase]} {
            fail "the bench has no drive for port $port of [dict get $chain cell]"
        }
        set delay [expr {($phase - 1) * $period / 3.0}]
        lappend lines [format "V%s %s 0 PULSE(0 {vdd} %gn %gn %gn %gn %gn)" \
            $port $port $delay $edge $edge $high $period]
    }
    set pwl {}
    foreach {time level} [dict get $timing input] {
        lappend pwl [format %gn $time] [expr {$level ? "{vdd}" : 0}]
    }
    lappend lines "VIN IN 0 PWL([join $pwl])"

    # drops over the observed cycles
    set from [dict get $timing from]
    set to [dict get $timing to]
    lappend lines "" ".control" "set num_threads=1" [format "tran %gn %gn" $step $to]
    lappend lines [format "meas tran stripe find v(%s) at=%gn" [dict get $network stripes VDD] $from]
    lappend lines "echo \"rail stripe \$&stripe\""
    set index 0
    foreach slice $slices {
        set name [dict get $slice name]
        dict for {label supply} [dict get $network nodes $name] {
            lappend lines [format "meas tran low%d min v(%s) from=%gn to=%gn" $index [dict get $supply VDD] $from $to]
            lappend lines [format "meas tran high%d max v(%s) from=%gn to=%gn" $index [dict get $supply VSS] $from $to]
            lappend lines "echo \"rail slice $name $label \$&low$index \$&high$index\""
            incr index
        }
    }
    set index 0
    foreach time [dict get $timing samples] {
        lappend lines [format "meas tran out%d find v(OUT) at=%gn" $index $time]
        lappend lines "echo \"rail out $index \$&out$index\""
        incr index
    }
    lappend lines "echo \"rail end\"" ".endc" ".end"
    return [join $lines \n]\n
}

# results

# Stripe voltage, the lowest VDD and highest VSS at every place a slice draws from
# (points gives each slice's labels), and OUT's samples, from a log
proc ::lineslice::rail::parse_log {text points samples path} {
    set result [dict create slices [dict create] out {}]
    set ended 0
    foreach line [split $text \n] {
        if {![regexp {^rail\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 1] {
            stripe {
                lassign $words - - value
                number $value $line $path
                dict set result stripe $value
            }
            slice {
                lassign $words - - name label low high
                if {[llength $words] != 6 || ![dict exists $points $name] || $label ni [dict get $points $name]} {
                    fail "$path: unexpected line '$line'"
                }
                if {[dict exists $result slices $name $label]} {
                    fail "$path: $name $label printed twice"
                }
                number $low $line $path
                number $high $line $path
                dict set result slices $name $label [list $low $high]
            }
            out {
                lassign $words - - index value
                number $value $line $path
                dict lappend result out $value
            }
            end {
                set ended 1
            }
            default {
                fail "$path: unexpected line '$line'"
            }
        }
    }
    if {![dict exists $result stripe]} {
        fail "$path: no stripe voltage"
    }
    dict for {name labels} $points {
        foreach label $labels {
            if {![dict exists $result slices $name $label]} {
                fail "$path: no measurement of $name $label"
            }
        }
    }
    if {[llength [dict get $result out]] != $samples} {
        fail "$path: [llength [dict get $result out]] samples of OUT, expected $samples"
    }
    if {!$ended} {
        fail "$path: ngspice stopped before the end of the deck"
    }
    return $result
}

proc ::lineslice::rail::number {value line path} {
    if {![string is double -strict $value]} {
        fail "$path: '$value' is not a number in '$line'"
    }
}

# Each slice's VDD drop and VSS rise, V, in slice order, with the place each is worst:
# {slice vdd place vss place}
proc ::lineslice::rail::drops {result} {
    set stripe [dict get $result stripe]
    set drops {}
    dict for {name places} [dict get $result slices] {
        set vdd {}
        set vss {}
        dict for {label values} $places {
            lassign $values low high
            set drop [expr {$stripe - $low}]
            if {![llength $vdd] || $drop > [lindex $vdd 0]} {
                set vdd [list $drop $label]
            }
            if {![llength $vss] || $high > [lindex $vss 0]} {
                set vss [list $high $label]
            }
        }
        lappend drops [list $name {*}$vdd {*}$vss]
    }
    return $drops
}

# The greatest drop of either net among the named slices: {slice net volts place}
proc ::lineslice::rail::worst {drops {names {}}} {
    set best {}
    foreach entry $drops {
        lassign $entry name vdd vdd_place vss vss_place
        if {[llength $names] && $name ni $names} {
            continue
        }
        foreach net {VDD VSS} value [list $vdd $vss] place [list $vdd_place $vss_place] {
            if {![llength $best] || $value > [lindex $best 2]} {
                set best [list $name $net $value $place]
            }
        }
    }
    if {![llength $best]} {
        fail "no slice to judge"
    }
    return $best
}

proc ::lineslice::rail::passes {drop} {
    variable limit
    return [expr {$drop < $limit}]
}

# OUT must alternate from one observed cycle to the next and be clear of VDD/2, or the
# chain did not run and its drops mean nothing
proc ::lineslice::rail::runs {result} {
    set half [expr {[dict get $result stripe] / 2.0}]
    set previous ""
    set index 0
    foreach value [dict get $result out] {
        if {$value == $half} {
            return "OUT is at VDD/2 in observed cycle $index"
        }
        set bit [expr {$value > $half}]
        if {$previous ne "" && $bit == $previous} {
            return "OUT does not alternate: observed cycles [expr {$index - 1}] and $index both read $bit"
        }
        set previous $bit
        incr index
    }
    return ""
}

# The head of the chain: from the first slice to the second tap slice
proc ::lineslice::rail::head {slices} {
    variable tap_cell
    set names {}
    set taps 0
    foreach slice $slices {
        lappend names [dict get $slice name]
        if {[dict get $slice cell] eq $tap_cell && [incr taps] == 2} {
            return $names
        }
    }
    fail "the chain has fewer than two tap slices, so it has no head"
}

# The verdicts against the pending list. A miss whose row
# project:spec:rail_drop:CELL:FIGURE stands is listed and does not fail; an unlisted miss
# fails, and so does a listed row whose figure now passes, since the row must go.
proc ::lineslice::rail::judge {cell figures pending} {
    set listed {}
    foreach line [split $pending \n] {
        if {[regexp "^project:spec:rail_drop:${cell}:(\\S+)\\s" "$line " -> figure]} {
            lappend listed $figure
        }
    }
    set verdicts {}
    set problems {}
    foreach {figure drop} $figures {
        if {[passes $drop]} {
            lappend verdicts $figure passes
            if {$figure in $listed} {
                lappend problems "project:spec:rail_drop:$cell:$figure is listed in pending, but $figure passes; remove the row"
            }
        } elseif {$figure in $listed} {
            lappend verdicts $figure "listed miss"
        } else {
            lappend verdicts $figure miss
            lappend problems "$figure misses and has no row project:spec:rail_drop:$cell:$figure in pending"
        }
    }
    foreach figure $listed {
        if {![dict exists $verdicts $figure]} {
            lappend problems "project:spec:rail_drop:$cell:$figure is listed in pending, but the bench has no figure $figure"
        }
    }
    return [list $verdicts $problems]
}
