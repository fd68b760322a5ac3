# Datasheets: our characterised figures beside those of the nearest kit gate

# corners and the standard point are char's
source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join [file dirname [file normalize [info script]]] clock_row.tcl]

namespace eval ::lineslice::datasheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable corners {}
    dict for {name corner} $::lineslice::char::corners {
        dict set corners [dict get $corner suffix] [list \
            title "[dict get {typ Typical slow Slow fast Fast} $name] corner" \
            voltage [dict get $corner vdd] temperature [dict get $corner temp]]
    }

    # standard point, ns and pF
    variable slew $::lineslice::char::standard_slew
    variable load $::lineslice::char::standard_load

    # library attributes that must agree before two figures are set side by side
    variable shared_attributes {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }

    variable digits 4
    variable ratio_digits 3
    variable dash \u2014

    # parsed libraries by path, for one run
    variable libraries [dict create]
}

proc ::lineslice::datasheet::our_library_path {views corner} {
    return [file join $views lib lineslice_$corner.lib]
}

proc ::lineslice::datasheet::kit_library_path {pdk_root corner} {
    return [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
}

# Paths inside the repository are given from its top, so the text does not depend on the checkout
proc ::lineslice::datasheet::shown_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc ::lineslice::datasheet::library {path} {
    variable libraries
    set key [file normalize $path]
    if {![dict exists $libraries $key]} {
        dict set libraries $key [::lineslice::liberty::read $path]
    }
    return [dict get $libraries $key]
}

# The topology whose cell is CELL, from the family files in CELLS_DIR. Each file
# defines the family named by its file name, and may call procs of another file, so
# every file is read before any family runs.
proc ::lineslice::datasheet::topology {cell cells_dir} {
    set files [lsort [glob -nocomplain -directory $cells_dir *.tcl]]
    if {![llength $files]} {
        error "datasheet: no topologies in $cells_dir"
    }
    namespace eval ::lineslice::cells {}
    foreach file $files {
        set family [file rootname [file tail $file]]
        namespace eval ::lineslice::cells [list source $file]
        if {![llength [info procs ::lineslice::cells::$family]]} {
            error "datasheet: $file defines no proc ::lineslice::cells::$family"
        }
    }
    set found {}
    foreach file $files {
        set family [file rootname [file tail $file]]

        # a family with variants names the options that make CELL
        set options {}
        if {[llength [info procs ::lineslice::cells::${family}_options]]} {
            if {[catch {::lineslice::cells::${family}_options $cell} options]} {
                error "datasheet: ${family}_options from $file fails for $cell: $options"
            }
        }
        if {[catch {::lineslice::cells::$family $options} topology]} {
            error "datasheet: topology $family from $file fails: $topology"
        }
        if {[dict exists $topology cell] && [dict get $topology cell] eq $cell} {
            lappend found $topology
        }
    }
    if {![llength $found]} {
        error "datasheet: no topology in $cells_dir makes cell $cell"
    }
    if {[llength $found] > 1} {
        error "datasheet: [llength $found] topologies in $cells_dir make cell $cell"
    }
    return [lindex $found 0]
}

proc ::lineslice::datasheet::peer {topology} {
    if {![dict exists $topology peer]} {
        error "datasheet: topology of cell [dict get $topology cell] names no peer kit gate"
    }
    return [dict get $topology peer]
}

# Our pins that the peer names otherwise, as a dict of our name and the peer's
proc ::lineslice::datasheet::peer_pins {topology} {
    set cell [dict get $topology cell]
    if {![dict exists $topology peer_pins]} {
        return {}
    }
    set entries [dict get $topology peer_pins]
    if {[catch {llength $entries} count] || $count % 2} {
        error "datasheet: peer_pins of cell $cell is not a list of pairs, our pin and then the peer's: '$entries'"
    }
    set map {}
    foreach {ours theirs} $entries {
        foreach name [list $ours $theirs] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                error "datasheet: peer_pins of cell $cell: '$name' is not a pin name"
            }
        }
        if {[dict exists $map $ours]} {
            error "datasheet: peer_pins of cell $cell maps our pin $ours twice"
        }
        if {$theirs in [dict values $map]} {
            error "datasheet: peer_pins of cell $cell maps two of our pins to the peer's $theirs"
        }
        dict set map $ours $theirs
    }
    return $map
}

# The clock of a precharged cell and the level at which it precharges, from the
# topology's precharge key (!CK precharges while CK is low), or nothing for a static cell
proc ::lineslice::datasheet::precharge_clock {topology} {
    if {![dict exists $topology precharge]} {
        return {}
    }
    set text [dict get $topology precharge]
    if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $text -> negation pin]} {
        error "datasheet: precharge '$text' of cell [dict get $topology cell] is not a clock pin or its negation"
    }
    return [dict create pin $pin level [expr {$negation eq "!" ? "low" : "high"}]]
}

# Phase of an output edge of a clock arc. The arc's sense gives the clock edge that
# causes it, and the clock's precharge level names the phase.
proc ::lineslice::datasheet::phase {clock timing edge} {
    set sense [::lineslice::liberty::attribute $timing timing_sense]
    switch -- $sense {
        positive_unate {set clock_edge $edge}
        negative_unate {set clock_edge [expr {$edge eq "rise" ? "fall" : "rise"}]}
        default {
            error "datasheet: the arc from clock [dict get $clock pin] at [dict get $timing file]:[dict get $timing line] is $sense, so its edges have no phase"
        }
    }
    set to_high [expr {$clock_edge eq "rise"}]
    set precharges_high [expr {[dict get $clock level] eq "high"}]
    return [expr {$to_high == $precharges_high ? "precharge" : "evaluation"}]
}

# number formats

proc ::lineslice::datasheet::significant {value digits} {
    if {$value == 0} {
        return 0
    }
    regexp {e([-+][0-9]+)$} [format %.*e [expr {$digits - 1}] $value] -> exponent
    scan $exponent %d exponent
    set decimals [expr {max(0, $digits - 1 - $exponent)}]
    return [format %.*f $decimals $value]
}

proc ::lineslice::datasheet::figure {value} {
    variable digits
    return [significant $value $digits]
}

proc ::lineslice::datasheet::ratio {ours kit what} {
    variable ratio_digits
    if {$kit == 0} {
        error "datasheet: the kit's $what is zero, so it has no ratio"
    }
    return [significant [expr {double($ours) / $kit}] $ratio_digits]
}

# figures

# The standard slew and, unless LOAD (pF) is given, the standard load, in the library's units
proc ::lineslice::datasheet::standard_point {library {load ""}} {
    variable slew
    if {$load eq ""} {
        set load [set [namespace current]::load]
    }
    set units [::lineslice::liberty::units $library]
    return [list [expr {$slew / [dict get $units time]}] [expr {$load / [dict get $units capacitance]}]]
}

# Our tables must hold the standard point on their grid, so our figures are simulated
# ones. The kit's are interpolated, and so are ours at any other load.
proc ::lineslice::datasheet::at_standard_point {library table on_grid {load ""}} {
    lassign [standard_point $library $load] slew load
    if {$on_grid} {
        set axis 0
        foreach variable [dict get $table variables] {
            incr axis
            set point [expr {$variable in $::lineslice::liberty::load_variables ? $load : $slew}]
            set hits 0
            foreach entry [dict get $table index_$axis] {
                incr hits [expr {abs($entry - $point) <= 1e-9 * abs($point)}]
            }
            if {!$hits} {
                error "datasheet: the table at [dict get $table where] does not have $point on its $variable grid"
            }
        }
    }
    return [::lineslice::liberty::lookup $table $slew $load]
}

# Energy in fJ of one arc at the standard point, per transition averaged over both edges
# or, for an arc with tables of one edge only, per transition of that edge. The load
# draws C VDD^2 from the supply as the output rises and nothing as it falls. LOAD (pF)
# takes the place of the standard load.
proc ::lineslice::datasheet::energy {library cell output related on_grid {edges {rise fall}} {load ""}} {
    if {$load eq ""} {
        set load [set [namespace current]::load]
    }
    if {$edges ni {{rise fall} rise fall}} {
        error "datasheet: energy of edges '$edges'; allowed: {rise fall}, rise, fall"
    }
    set units [::lineslice::liberty::units $library]
    set power [::lineslice::liberty::internal_power [::lineslice::liberty::pin $cell $output] $related]
    set vdd [expr {[::lineslice::liberty::number $library nom_voltage] * [dict get $units voltage]}]
    set internal 0.0
    foreach edge $edges {
        set internal [expr {$internal + [at_standard_point $library [::lineslice::liberty::table $power ${edge}_power] $on_grid $load]}]
    }
    set picojoules [expr {$internal * [dict get $units energy] + ("rise" in $edges ? $load * $vdd ** 2 : 0.0)}]
    return [expr {$picojoules * 1e3 / [llength $edges]}]
}

# Edges of one arc of ours that have tables: both, or one alone for an output that moves
# one way only on this input. Each edge needs its delay, transition and energy.
proc ::lineslice::datasheet::arc_edges {cell output related} {
    set pin [::lineslice::liberty::pin $cell $output]
    set timing [::lineslice::liberty::timing $pin $related]
    set power [::lineslice::liberty::internal_power $pin $related]
    set edges {}
    foreach edge {rise fall} {
        set counts [list \
            [llength [::lineslice::liberty::subgroups $timing cell_$edge]] \
            [llength [::lineslice::liberty::subgroups $timing ${edge}_transition]] \
            [llength [::lineslice::liberty::subgroups $power ${edge}_power]]]
        if {$counts eq {0 0 0}} {
            continue
        }
        if {$counts ne {1 1 1}} {
            lassign $counts delays transitions energies
            error "datasheet: arc $related to $output of [::lineslice::liberty::describe $cell] has $delays cell_$edge, $transitions ${edge}_transition and $energies ${edge}_power tables, and needs one of each"
        }
        lappend edges $edge
    }
    if {![llength $edges]} {
        error "datasheet: arc $related to $output of [::lineslice::liberty::describe $cell] has no tables"
    }
    return $edges
}

# setup of data inputs to the clock

# Inputs that the topology sets up to its precharge clock ({CK {A B C D}}), or nothing
proc ::lineslice::datasheet::setup_inputs {topology clock} {
    set cell [dict get $topology cell]
    if {![dict exists $topology setup]} {
        return {}
    }
    set entries [dict get $topology setup]
    if {[catch {llength $entries} count] || $count % 2} {
        error "datasheet: setup of cell $cell is not a list of pairs, a clock and its inputs: '$entries'"
    }
    set inputs {}
    foreach {pin names} $entries {
        if {![llength $clock] || $pin ne [dict get $clock pin]} {
            error "datasheet: setup of cell $cell is to $pin, which is not its precharge clock"
        }
        if {[catch {llength $names}]} {
            error "datasheet: setup of cell $cell: '$names' is not a list of inputs"
        }
        foreach name $names {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                error "datasheet: setup of cell $cell: '$name' is not a pin name"
            }
            if {$name in $inputs} {
                error "datasheet: setup of cell $cell lists input $name twice"
            }
            lappend inputs $name
        }
    }
    if {![llength $inputs]} {
        error "datasheet: setup of cell $cell lists no inputs"
    }
    return $inputs
}

# The setup group of INPUT to the clock edge on which CLOCK starts evaluation
proc ::lineslice::datasheet::setup_group {cell input clock} {
    set pin [dict get $clock pin]
    set type [expr {[dict get $clock level] eq "low" ? "setup_rising" : "setup_falling"}]
    set found {}
    foreach timing [::lineslice::liberty::subgroups [::lineslice::liberty::pin $cell $input] timing] {
        if {[::lineslice::liberty::has_attribute $timing timing_type]
                && [::lineslice::liberty::attribute $timing timing_type] eq $type
                && [::lineslice::liberty::has_attribute $timing related_pin]
                && $pin in [split [::lineslice::liberty::attribute $timing related_pin]]} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "datasheet: pin $input of [::lineslice::liberty::describe $cell] has [llength $found] $type groups to $pin, expected one"
    }
    return [lindex $found 0]
}

# Setup in ps of a rising INPUT at the standard slew on both pins. The setup grid does
# not hold the standard slew of the input, so the value is interpolated bilinearly, and
# a point outside the table fails.
proc ::lineslice::datasheet::setup_time {library cell input clock} {
    variable slew
    set table [::lineslice::liberty::table [setup_group $cell $input $clock] rise_constraint]
    set where [dict get $table where]
    set variables [dict get $table variables]
    if {[lsort $variables] ne {constrained_pin_transition related_pin_transition}} {
        error "datasheet: the setup table at $where runs over '[join $variables {, }]', not over the slews of the input and the clock"
    }
    set units [::lineslice::liberty::units $library]
    set point [expr {$slew / [dict get $units time]}]
    lassign [::lineslice::liberty::locate [dict get $table index_1] $point [lindex $variables 0] $where] row t
    lassign [::lineslice::liberty::locate [dict get $table index_2] $point [lindex $variables 1] $where] column u
    set values [dict get $table values]
    set value 0.0
    foreach {r row_weight} [list $row [expr {1.0 - $t}] [expr {$row + 1}] $t] {
        foreach {c column_weight} [list $column [expr {1.0 - $u}] [expr {$column + 1}] $u] {
            if {$row_weight * $column_weight != 0.0} {
                set value [expr {$value + $row_weight * $column_weight * [lindex $values $r $c]}]
            }
        }
    }
    return [expr {$value * [dict get $units time] * 1e3}]
}

# Setup in ps of each of INPUTS, by input. Any other timing group in an input pin fails,
# because the datasheet would leave it out.
proc ::lineslice::datasheet::setups {library cell inputs clock} {
    foreach pin [::lineslice::liberty::subgroups $cell pin] {
        if {![::lineslice::liberty::has_attribute $pin direction] || [::lineslice::liberty::attribute $pin direction] ne "input"} {
            continue
        }
        set timings [::lineslice::liberty::subgroups $pin timing]
        foreach name [dict get $pin args] {
            set expected [expr {$name in $inputs}]
            if {[llength $timings] > $expected} {
                if {$expected} {
                    error "datasheet: pin $name of [::lineslice::liberty::describe $cell] has a timing group besides its setup, which the datasheet would leave out"
                }
                error "datasheet: pin $name of [::lineslice::liberty::describe $cell] has a timing group, but the topology lists no setup of $name and the datasheet would leave it out"
            }
        }
    }
    set found {}
    foreach input $inputs {
        dict set found $input [setup_time $library $cell $input $clock]
    }
    return $found
}

# The max_transition of the clock in ns, one for every corner
proc ::lineslice::datasheet::clock_transition {libraries cell clock} {
    set pin [dict get $clock pin]
    set values {}
    foreach library $libraries {
        set units [::lineslice::liberty::units $library]
        set group [::lineslice::liberty::pin [::lineslice::liberty::cell $library $cell] $pin]
        lappend values [expr {[::lineslice::liberty::number $group max_transition] * [dict get $units time]}] [dict get $library file]
    }
    foreach {value path} [lrange $values 2 end] {
        if {abs($value - [lindex $values 0]) > 1e-9 * abs([lindex $values 0])} {
            error "datasheet: $pin of cell $cell has max_transition [lindex $values 0] ns in [lindex $values 1] but $value ns in $path"
        }
    }
    return [lindex $values 0]
}

# Input pin and output pin of every arc of CELL, in file order
proc ::lineslice::datasheet::arcs {cell} {
    set arcs {}
    foreach output [::lineslice::liberty::pins $cell output] {
        foreach timing [::lineslice::liberty::subgroups [::lineslice::liberty::pin $cell $output] timing] {
            foreach related [split [::lineslice::liberty::attribute $timing related_pin]] {
                if {[list $related $output] ni $arcs} {
                    lappend arcs [list $related $output]
                }
            }
        }
    }
    if {![llength $arcs]} {
        error "datasheet: [::lineslice::liberty::describe $cell] has no timing arcs"
    }
    return $arcs
}

# The peer's name for our pin PIN. A pin outside the map keeps its name, which the map
# must not have given to another of ours.
proc ::lineslice::datasheet::peer_pin {pins pin kit_cell} {
    if {[dict exists $pins $pin]} {
        set theirs [dict get $pins $pin]
    } else {
        set theirs $pin
        dict for {ours mapped} $pins {
            if {$mapped eq $pin} {
                error "datasheet: our pin $pin is not in peer_pins, but the peer's $pin is mapped to our $ours"
            }
        }
    }
    if {[catch {::lineslice::liberty::pin $kit_cell $theirs}]} {
        error "datasheet: [::lineslice::liberty::describe $kit_cell] has no pin $theirs to set beside our $pin, and peer_pins of the topology maps no other to it"
    }
    return $theirs
}

# Rows of label, unit, our figure, the kit's and a dict of what the row holds, for one
# library of each. PINS maps our pin names to the peer's. CLOCK is the precharge clock,
# which has no counterpart at the peer, so the kit's figure of its rows is empty.
proc ::lineslice::datasheet::comparable {ours kit} {
    variable shared_attributes
    foreach attribute $shared_attributes {
        set mine [::lineslice::liberty::number $ours $attribute]
        set theirs [::lineslice::liberty::number $kit $attribute]
        if {$mine != $theirs} {
            error "datasheet: $attribute is $mine in [dict get $ours file] and $theirs in [dict get $kit file], so their figures cannot be compared"
        }
    }
}

proc ::lineslice::datasheet::corner_figures {ours kit cell peer {pins {}} {clock {}}} {
    comparable $ours $kit
    set our_cell [::lineslice::liberty::cell $ours $cell]
    set kit_cell [::lineslice::liberty::cell $kit $peer]
    set our_units [::lineslice::liberty::units $ours]
    set kit_units [::lineslice::liberty::units $kit]
    set rows {}

    # pin map against both cells
    dict for {mine theirs} $pins {
        if {[catch {::lineslice::liberty::pin $our_cell $mine}]} {
            error "datasheet: peer_pins maps our $mine to the peer's $theirs, but [::lineslice::liberty::describe $our_cell] has no pin $mine"
        }
        if {[catch {::lineslice::liberty::pin $kit_cell $theirs}]} {
            error "datasheet: peer_pins maps our $mine to the peer's $theirs, but [::lineslice::liberty::describe $kit_cell] has no pin $theirs"
        }
    }
    set clock_pin [expr {[llength $clock] ? [dict get $clock pin] : ""}]
    if {$clock_pin ne ""} {
        if {[dict exists $pins $clock_pin]} {
            error "datasheet: peer_pins maps the precharge clock $clock_pin, which has no counterpart at a static peer"
        }
        ::lineslice::liberty::pin $our_cell $clock_pin
    }

    # data arcs in file order, then the clock's
    set data_arcs {}
    set clock_arcs {}
    foreach arc [arcs $our_cell] {
        if {[lindex $arc 0] eq $clock_pin} {
            lappend clock_arcs $arc
        } else {
            lappend data_arcs $arc
        }
    }
    if {$clock_pin ne "" && ![llength $clock_arcs]} {
        error "datasheet: [::lineslice::liberty::describe $our_cell] is precharged by $clock_pin but has no arc from it"
    }

    # timing and energy of each arc
    set inputs {}
    foreach arc [concat $data_arcs $clock_arcs] {
        lassign $arc related output
        if {$related ni $inputs} {
            lappend inputs $related
        }
        set edges [arc_edges $our_cell $output $related]
        set our_timing [::lineslice::liberty::timing [::lineslice::liberty::pin $our_cell $output] $related]
        set compared [expr {$related ne $clock_pin}]

        # A data input may only rise in evaluation, so a one-edge arc must be timed on its rise
        if {$compared && [llength $edges] == 1} {
            set sense [::lineslice::liberty::attribute $our_timing timing_sense]
            set expected [dict get {rise positive_unate fall negative_unate} $edges]
            if {$sense ne $expected} {
                error "datasheet: arc $related to $output of [::lineslice::liberty::describe $our_cell] has [dict get {rise rising fall falling} $edges] tables only and is $sense, but a data arc of one edge must be $expected, timed on the input's rise"
            }
        }

        if {$compared} {
            set kit_related [peer_pin $pins $related $kit_cell]
            set kit_output [peer_pin $pins $output $kit_cell]
            set kit_timing [::lineslice::liberty::timing [::lineslice::liberty::pin $kit_cell $kit_output] $kit_related]

            # An output edge stands for the same input edge on both sides only if the senses agree
            set our_sense [::lineslice::liberty::attribute $our_timing timing_sense]
            set kit_sense [::lineslice::liberty::attribute $kit_timing timing_sense]
            if {$our_sense ne $kit_sense} {
                error "datasheet: arc $related to $output of [::lineslice::liberty::describe $our_cell] is $our_sense, but the peer's $kit_related to $kit_output is $kit_sense, so their edges do not match"
            }
        }
        set labelled {}
        foreach edge $edges {
            set phase [expr {$compared ? "" : " ([phase $clock $our_timing $edge])"}]
            dict set labelled $edge "$output [dict get {rise rising fall falling} $edge]$phase"
        }
        foreach {quantity kind edge} {
            delay cell_rise rise  delay cell_fall fall
            transition rise_transition rise  transition fall_transition fall
        } {
            if {$edge ni $edges} {
                continue
            }
            set mine [at_standard_point $ours [::lineslice::liberty::table $our_timing $kind] 1]
            set theirs ""
            if {$compared} {
                set theirs [expr {[at_standard_point $kit [::lineslice::liberty::table $kit_timing $kind] 0] * [dict get $kit_units time] * 1e3}]
            }
            lappend rows [list "$related to $output $quantity, [dict get $labelled $edge]" ps \
                [expr {$mine * [dict get $our_units time] * 1e3}] $theirs \
                [dict create kind $quantity edge $edge input $related output $output]]
        }
        set theirs ""
        if {$compared} {
            set theirs [energy $kit $kit_cell $kit_output $kit_related 0 $edges]
        }
        if {$edges eq "rise"} {
            set label "$related to $output energy per rising transition"
        } elseif {$edges eq "fall"} {
            set label "$related to $output energy per falling transition"
        } elseif {$compared} {
            set label "$related to $output energy per transition"
        } else {
            set label "$related to $output energy per transition (evaluation and precharge)"
        }
        lappend rows [list $label fJ [energy $ours $our_cell $output $related 1 $edges] $theirs \
            [dict create kind energy edge $edges input $related output $output]]
    }

    # input capacitance
    foreach input $inputs {
        set theirs ""
        if {$input ne $clock_pin} {
            set theirs [expr {[::lineslice::liberty::capacitance [::lineslice::liberty::pin $kit_cell [peer_pin $pins $input $kit_cell]]] * [dict get $kit_units capacitance] * 1e3}]
        }
        lappend rows [list "$input input capacitance" fF \
            [expr {[::lineslice::liberty::capacitance [::lineslice::liberty::pin $our_cell $input]] * [dict get $our_units capacitance] * 1e3}] \
            $theirs [dict create kind capacitance input $input]]
    }

    lappend rows [list leakage pW \
        [expr {[::lineslice::liberty::cell_leakage_power $our_cell] * [dict get $our_units leakage_power]}] \
        [expr {[::lineslice::liberty::cell_leakage_power $kit_cell] * [dict get $kit_units leakage_power]}] \
        [dict create kind leakage]]
    return $rows
}

# The corner a library belongs to must be the one its file is named after
proc ::lineslice::datasheet::check_corner {library corner} {
    variable corners
    foreach {attribute key} {nom_voltage voltage nom_temperature temperature} {
        set value [::lineslice::liberty::number $library $attribute]
        set expected [dict get $corners $corner $key]
        if {abs($value - $expected) > 1e-9 * max(1.0, abs($expected))} {
            error "datasheet: $attribute is $value in [dict get $library file], corner $corner needs $expected"
        }
    }
}

# Delay and transition thresholds in percent, which the text states once, so rise and
# fall and input and output must share them
proc ::lineslice::datasheet::thresholds {library} {
    set found {}
    foreach {key attributes} {
        delay {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall}
        lower {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall}
        upper {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall}
    } {
        set values [lsort -unique -real [lmap attribute $attributes {::lineslice::liberty::number $library $attribute}]]
        if {[llength $values] != 1} {
            error "datasheet: [dict get $library file] has different thresholds in [join $attributes {, }], and the datasheet states one"
        }
        dict set found $key [expr {double([lindex $values 0])}]
    }
    return $found
}

# One area for every corner
proc ::lineslice::datasheet::area {libraries cell} {
    set areas {}
    foreach library $libraries {
        lappend areas [::lineslice::liberty::area [::lineslice::liberty::cell $library $cell]] [dict get $library file]
    }
    foreach {area path} [lrange $areas 2 end] {
        if {$area != [lindex $areas 0]} {
            error "datasheet: cell $cell has area [lindex $areas 0] in [lindex $areas 1] but $area in $path"
        }
    }
    return [lindex $areas 0]
}

# document

proc ::lineslice::datasheet::percent {value} {
    return "[format %g $value]%"
}

proc ::lineslice::datasheet::row {args} {
    return "| [join [lmap cell $args {string map {| \\|} $cell}] { | }] |"
}

# A list of names in prose: A, B and C
proc ::lineslice::datasheet::names {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# One section a corner, each with its figure table
proc ::lineslice::datasheet::corner_sections {cell peer corner_rows} {
    variable corners
    set lines {}
    foreach {corner rows} $corner_rows {
        set voltage [format %.2f [dict get $corners $corner voltage]]
        lappend lines "## [dict get $corners $corner title] ($voltage V, [dict get $corners $corner temperature] C)"
        lappend lines ""
        lappend lines {*}[figure_table $cell $peer $rows]
        lappend lines ""
    }
    return $lines
}

# The libraries of each corner, ours with the run that wrote it and the kit's
proc ::lineslice::datasheet::source_table {sources} {
    set lines [list [row corner "our library" "written by" "kit library"] [row --- --- --- ---]]
    foreach {corner source} $sources {
        lassign $source our_file comment kit_file
        lappend lines [row $corner "`$our_file`" $comment "`$kit_file`"]
    }
    return $lines
}

# A figure without a counterpart at the peer shows a dash for the peer and the ratio
proc ::lineslice::datasheet::figure_table {cell peer rows} {
    variable dash
    set lines [list [row figure unit "`$cell`" "`$peer`" ratio] [row --- --- --- --- ---]]
    foreach entry $rows {
        lassign $entry label unit mine theirs
        if {$theirs eq ""} {
            lappend lines [row $label $unit [figure $mine] $dash $dash]
        } else {
            lappend lines [row $label $unit [figure $mine] [figure $theirs] [ratio $mine $theirs $label]]
        }
    }
    return $lines
}

# How a precharged cell is clocked, and what its figures assume. A cell whose data arcs
# fall only is a DOE gate, whose inputs need a setup to the clock (CHECKS holds it by
# corner and input, in ps, and the clock's max_transition in ns).
proc ::lineslice::datasheet::operation {cell clock rows thresholds {checks {}}} {
    variable corners
    variable slew
    set pin [dict get $clock pin]
    if {[dict get $clock level] eq "low"} {
        lassign {low high rises rising} precharge evaluation enters clock_edge
    } else {
        lassign {high low falls falling} precharge evaluation enters clock_edge
    }
    set inputs {}
    set outputs {}
    set data_edges {}
    foreach entry $rows {
        set about [lindex $entry 4]
        if {[dict exists $about input] && [dict get $about input] ne $pin && [dict get $about input] ni $inputs} {
            lappend inputs [dict get $about input]
        }
        if {[dict exists $about output] && [dict get $about output] ni $outputs} {
            lappend outputs [dict get $about output]
        }
        if {[dict get $about kind] eq "energy" && [dict get $about input] ne $pin && [dict get $about edge] ni $data_edges} {
            lappend data_edges [dict get $about edge]
        }
    }
    if {![llength $inputs]} {
        error "datasheet: precharged cell $cell has no data inputs besides its clock $pin"
    }
    set delayed [expr {"fall" in $data_edges}]
    if {$delayed && $data_edges ne "fall"} {
        error "datasheet: the data arcs of $cell fall only in part, so it is neither a domino nor a DOE gate"
    }
    if {!$delayed && [dict exists $checks setup]} {
        error "datasheet: $cell has a setup to $pin, but its data arcs rise as a domino gate's, whose operation states none"
    }
    set lines {}
    lappend lines "## Operation"
    lappend lines ""
    if {!$delayed} {
        lappend lines "`$cell` is a dynamic gate clocked by $pin.\
            It precharges while $pin is $precharge and evaluates while $pin is $evaluation.\
            Its data inputs ([names $inputs]) must be stable or low before $pin $enters, and while $pin is $evaluation they may only rise.\
            They are monotonic in evaluation, as in a domino pipeline, and an input that falls while $pin is $evaluation leaves [names $outputs] unchanged until the next precharge."
    } else {
        if {[llength $outputs] != 1} {
            error "datasheet: DOE gate $cell has outputs [names $outputs], and its operation is written for one"
        }
        set output [lindex $outputs 0]
        foreach key {setup clock_transition} {
            if {![dict exists $checks $key]} {
                error "datasheet: DOE gate $cell has no [dict get {setup "setup to its clock" clock_transition "max_transition on its clock"} $key] to state"
            }
        }
        set setup [dict get $checks setup]
        foreach corner [dict keys $corners] {
            foreach input $inputs {
                if {![dict exists $setup $corner $input]} {
                    error "datasheet: input $input of DOE gate $cell has no setup to $pin at corner $corner"
                }
            }
        }
        set delay [percent [dict get $thresholds delay]]
        set limit [percent [expr {100.0 * $::lineslice::char::setup_limit}]]
        lappend lines "`$cell` is a Delayed Output Evaluation (DOE) gate clocked by $pin.\
            It precharges while $pin is $precharge and evaluates when $pin $enters.\
            Its output stage opens on a delayed copy of $pin, so with every data input ([names $inputs]) low $output rises once the delayed clock arrives, and an input that rises while $pin is $evaluation makes $output fall.\
            An input that falls while $pin is $evaluation leaves $output unchanged until the next precharge.\
            The edges of $pin must take no more than [format %g [dict get $checks clock_transition]] ns\
            ([percent [dict get $thresholds lower]] to [percent [dict get $thresholds upper]], the pin's `max_transition`),\
            because with a slower edge $output pulses even when an input has been high since precharge."
        lappend lines ""
        lappend lines "An input that is high when $pin $enters must discharge the dynamic node before the delayed clock opens the output stage, or $output pulses high.\
            Each data input therefore has a setup to $pin.\
            It is the latest arrival of the input's rising edge before the $clock_edge edge of $pin, both taken at $delay, at which $output stays below $limit of VDD.\
            The table gives it at [format %g [expr {$slew * 1e3}]] ps on both the input and $pin, interpolated from the setup table in the library of each corner.\
            A negative setup means that the input may rise that long after $pin."
        lappend lines ""
        set header [list input unit]
        foreach corner [dict keys $corners] {
            lappend header [dict get $corners $corner title]
        }
        lappend lines [row {*}$header]
        lappend lines [row {*}[lrepeat [llength $header] ---]]
        foreach input [dict keys [dict get $setup [lindex [dict keys $corners] 0]]] {
            set cells [list $input ps]
            foreach corner [dict keys $corners] {
                if {![dict exists $setup $corner $input]} {
                    error "datasheet: input $input of DOE gate $cell has a setup at one corner but none at $corner"
                }
                lappend cells [figure [dict get $setup $corner $input]]
            }
            lappend lines [row {*}$cells]
        }
    }
    lappend lines ""
    lappend lines "Our figures for the data inputs are taken in evaluation, with $pin already $evaluation, while the peer's are those of a static gate.\
        $pin has no counterpart at the peer, so its rows show a dash for the peer and for the ratio."
    lappend lines ""
    return $lines
}

proc ::lineslice::datasheet::markdown {topology peer thresholds area_rows corner_rows sources {checks {}}} {
    variable corners
    variable digits
    variable ratio_digits
    variable slew
    variable load
    set cell [dict get $topology cell]
    set lines {}

    lappend lines "<!-- Generated by scripts/datasheet.tcl from the libraries listed under Sources; make datasheets overwrites any edit. -->"
    lappend lines ""
    lappend lines "# $cell"
    lappend lines ""
    set function [expr {[dict exists $topology function] && [dict get $topology function] ne "" ? " ([dict get $topology function])" : ""}]
    set intro "`$cell` is the lineslice slice of family `[dict get $topology family]`$function.\
        Its peer is `$peer`, the nearest gate of the IHP SG13G2 standard cell library."
    set pins [dict filter [peer_pins $topology] script {ours theirs} {expr {$ours ne $theirs}}]
    if {[dict size $pins]} {
        set pin_words [expr {[dict size $pins] > 1 ? "pins" : "pin"}]
        append intro " Rows use our pin names, and the peer's $pin_words [names [dict values $pins]]\
            [expr {[dict size $pins] > 1 ? "are" : "is"}] set beside our [names [dict keys $pins]]."
    }
    append intro " The tables below give our figures beside the peer's, with the ratio of ours to the kit's, for the area once and for every other figure at each corner."
    lappend lines $intro
    lappend lines ""

    set clock [precharge_clock $topology]
    if {[llength $clock]} {
        lappend lines {*}[operation $cell $clock [lindex $corner_rows 1] $thresholds $checks]
    }

    # energy rows of both edges and of one alone
    set energy_edges {}
    foreach {corner rows} $corner_rows {
        foreach entry $rows {
            set about [lindex $entry 4]
            if {[dict exists $about kind] && [dict get $about kind] eq "energy" && [dict get $about edge] ni $energy_edges} {
                lappend energy_edges [dict get $about edge]
            }
        }
    }

    lappend lines "## Definitions"
    lappend lines ""
    lappend lines "Delays, transitions and energies are taken at the standard point, an input slew of [format %.3f $slew] ns and a load of [format %.3f $load] pF on the output.\
        The point lies on the grid of our tables, so our figures are simulated ones, while the kit's are interpolated bilinearly between its grid points.\
        Delays run from [percent [dict get $thresholds delay]] of the input swing to [percent [dict get $thresholds delay]] of the output swing and transitions from [percent [dict get $thresholds lower]] to [percent [dict get $thresholds upper]], as in the kit.\
        Input capacitance is the pin's `capacitance` attribute and leakage is the cell's `cell_leakage_power`."
    lappend lines ""
    set terms "C_load is [format %.3f $load] pF and VDD is the nominal voltage of the corner's library."
    if {{rise fall} in $energy_edges} {
        lappend lines "The energy per transition is the supply energy drawn for one output transition at the standard point, averaged over the rising and the falling edge:"
        lappend lines ""
        lappend lines "    E = (rise_power + fall_power + C_load * VDD^2) / 2"
        lappend lines ""
        lappend lines "Here rise_power and fall_power are the arc's internal energies at the standard point, $terms\
            The load draws C_load * VDD^2 from the supply on the rising edge and nothing on the falling one."
    }
    if {"rise" in $energy_edges} {
        if {{rise fall} in $energy_edges} {
            lappend lines ""
            lappend lines "An arc with rising tables only, such as a data input of a domino gate, has no falling edge to average with, so its row gives the energy of one rising output transition instead:"
        } else {
            lappend lines "Every arc has rising tables only, so its row gives the supply energy of one rising output transition at the standard point:"
        }
        lappend lines ""
        lappend lines "    E_rise = rise_power + C_load * VDD^2"
        lappend lines ""
        set sentence "The peer's figure for such an arc is taken the same way from its own rise_power, although its arc has a falling edge too."
        if {{rise fall} ni $energy_edges} {
            set sentence "Here rise_power is the arc's internal energy at the standard point, $terms $sentence"
        }
        lappend lines $sentence
    }
    if {"fall" in $energy_edges} {
        if {[llength $energy_edges] > 1} {
            lappend lines ""
            lappend lines "An arc with falling tables only, such as a data input of a DOE gate, has no rising edge to average with, so its row gives the energy of one falling output transition instead:"
        } else {
            lappend lines "Every arc has falling tables only, so its row gives the supply energy of one falling output transition at the standard point:"
        }
        lappend lines ""
        lappend lines "    E_fall = fall_power"
        lappend lines ""
        set sentence "On such an arc the input rises and the output falls, and the load draws nothing from the supply as it falls, so no C_load * VDD^2 is added.\
            The peer's figure is its own fall_power for the same input rising, so the row sets the supply energy of one input rise that pulls the output low in our gate beside the same in the peer.\
            The peer's arc has a rising edge too, which is left out."
        if {{rise fall} ni $energy_edges} {
            set sentence "Here fall_power is the arc's internal energy at the standard point. $sentence"
        }
        lappend lines $sentence
    }
    lset lines end "[lindex $lines end] Figures are given to $digits significant digits and ratios to $ratio_digits."
    lappend lines ""

    lappend lines "## Area"
    lappend lines ""
    lappend lines {*}[figure_table $cell $peer $area_rows]
    lappend lines ""

    lappend lines {*}[corner_sections $cell $peer $corner_rows]

    lappend lines "## Sources"
    lappend lines ""
    lappend lines "The figures are made by `make datasheets` from the libraries below.\
        The kit's libraries are in `\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, and the run that wrote each of ours is given by its `comment` attribute."
    lappend lines ""
    lappend lines {*}[source_table $sources]
    return "[join $lines \n]\n"
}

# clock driver

# The row record that gives a driver's load, by cell
proc ::lineslice::datasheet::row_record_path {records cell} {
    return [file join $records ${cell}_row.tcl]
}

# Rows of one corner for a driver at LOAD pF: each of its arcs beside the buffer's one
# arc, its inputs beside the buffer's input, and its leakage beside that of as many
# buffers as it has arcs
proc ::lineslice::datasheet::driver_figures {ours kit cell buffer load} {
    comparable $ours $kit
    set our_cell [::lineslice::liberty::cell $ours $cell]
    set kit_cell [::lineslice::liberty::cell $kit $buffer]
    set our_units [::lineslice::liberty::units $ours]
    set kit_units [::lineslice::liberty::units $kit]
    set kit_outputs [::lineslice::liberty::pins $kit_cell output]
    set kit_inputs [::lineslice::liberty::pins $kit_cell input]
    if {[llength $kit_outputs] != 1 || [llength $kit_inputs] != 1} {
        error "datasheet: [::lineslice::liberty::describe $kit_cell] is not a buffer with one input and one output"
    }
    set kit_timing [::lineslice::liberty::timing [::lineslice::liberty::pin $kit_cell $kit_outputs] $kit_inputs]
    set kit_sense [::lineslice::liberty::attribute $kit_timing timing_sense]

    set rows {}
    set inputs {}
    set arcs [arcs $our_cell]
    foreach arc $arcs {
        lassign $arc related output
        lappend inputs $related
        set edges [arc_edges $our_cell $output $related]
        if {$edges ne {rise fall}} {
            error "datasheet: arc $related to $output of [::lineslice::liberty::describe $our_cell] has tables of one edge, and a driver's arc needs both"
        }
        set our_timing [::lineslice::liberty::timing [::lineslice::liberty::pin $our_cell $output] $related]
        set our_sense [::lineslice::liberty::attribute $our_timing timing_sense]
        if {$our_sense ne $kit_sense} {
            error "datasheet: arc $related to $output of [::lineslice::liberty::describe $our_cell] is $our_sense, but the buffer's is $kit_sense"
        }
        foreach {quantity kind edge} {
            delay cell_rise rise  delay cell_fall fall
            transition rise_transition rise  transition fall_transition fall
        } {
            set mine [at_standard_point $ours [::lineslice::liberty::table $our_timing $kind] 0 $load]
            set theirs [at_standard_point $kit [::lineslice::liberty::table $kit_timing $kind] 0 $load]
            lappend rows [list "$related to $output $quantity, $output [dict get {rise rising fall falling} $edge]" ps \
                [expr {$mine * [dict get $our_units time] * 1e3}] [expr {$theirs * [dict get $kit_units time] * 1e3}] \
                [dict create kind $quantity edge $edge input $related output $output]]
        }
        lappend rows [list "$related to $output energy per transition" fJ \
            [energy $ours $our_cell $output $related 0 {rise fall} $load] \
            [energy $kit $kit_cell $kit_outputs $kit_inputs 0 {rise fall} $load] \
            [dict create kind energy edge {rise fall} input $related output $output]]
    }
    set kit_input [expr {[::lineslice::liberty::capacitance [::lineslice::liberty::pin $kit_cell $kit_inputs]] * [dict get $kit_units capacitance] * 1e3}]
    foreach input [lsort -unique $inputs] {
        lappend rows [list "$input input capacitance" fF \
            [expr {[::lineslice::liberty::capacitance [::lineslice::liberty::pin $our_cell $input]] * [dict get $our_units capacitance] * 1e3}] \
            $kit_input [dict create kind capacitance input $input]]
    }
    lappend rows [list "leakage, whole driver" pW \
        [expr {[::lineslice::liberty::cell_leakage_power $our_cell] * [dict get $our_units leakage_power]}] \
        [expr {[llength $arcs] * [::lineslice::liberty::cell_leakage_power $kit_cell] * [dict get $kit_units leakage_power]}] \
        [dict create kind leakage]]
    return $rows
}

# The page of a driver. CHOICE is the buffer's pick from clock_row::buffer, CANDIDATES
# every buffer's row of name, area, rise and fall, RECORD the row record.
proc ::lineslice::datasheet::driver_markdown {topology record record_path choice candidates thresholds area_rows corner_rows sources} {
    variable corners
    variable digits
    variable ratio_digits
    variable slew
    set cell [dict get $topology cell]
    set buffer [dict get $choice name]
    set load [dict get $record load]
    set limit [format %g $::lineslice::clock_row::limit]
    set count [expr {[llength [dict get $topology functions]] / 2}]
    set phase_count [expr {$count <= 9 ? [lindex {zero one two three four five six seven eight nine} $count] : $count}]
    set lines {}

    lappend lines "<!-- Generated by scripts/datasheet.tcl from the libraries and the row load listed under Sources; make datasheets overwrites any edit. -->"
    lappend lines ""
    lappend lines "# $cell"
    lappend lines ""
    set functions [lmap {output input} [dict get $topology functions] {string cat "$output = $input"}]
    lappend lines "`$cell` is the lineslice clock driver ([join $functions {, }]).\
        Each phase drives its own clock track and strap along the whole row, so we give its figures at the load that one phase of the row `[dict get $record chain]` puts on it,\
        beside those of `$buffer`, a buffer of the IHP SG13G2 standard cell library, at the same load.\
        The ratio is ours over the kit's."
    lappend lines ""

    lappend lines "## Load"
    lappend lines ""
    lappend lines "We take the load of the heaviest phase, [dict get $record phase], which is [figure $load] fF.\
        A phase's load is its wiring in the extracted netlist of `[dict get $record chain]`, less the wiring inside `$cell`, which the driver's own tables already hold,\
        plus the devices of the stages on that phase.\
        Each stage adds the capacitance of its clock pin in our typical library, less the wiring of its clock stub, because the row's extraction counts that stub on the phase already."
    lappend lines ""
    lappend lines [row phase "wiring in the row (fF)" "of it in `$cell` (fF)" stages "stage devices (fF)" "load (fF)"]
    lappend lines [row --- --- --- --- --- ---]
    foreach phase $::lineslice::clock_row::phases {
        set entry [dict get $record $phase]
        lappend lines [row $phase [figure [dict get $entry wiring]] [figure [dict get $entry driver]] [dict get $entry stages] \
            [figure [dict get $entry devices]] [figure [dict get $entry load]]]
    }
    lappend lines ""

    lappend lines "## Peer"
    lappend lines ""
    set rule "The peer is the smallest of the kit's `$::lineslice::clock_row::buffer_pattern` cells whose rising and falling transitions,\
        at [format %g [expr {$slew * 1e3}]] ps on the input and [figure $load] fF on the output, both stay within $limit ps in the kit's typical library."
    if {[dict get $choice meets]} {
        append rule " That is `$buffer`."
    } else {
        append rule " None of them does at this load, so we set `$cell` beside the one whose slower edge is quickest, `$buffer`, which misses $limit ps."
    }
    lappend lines $rule
    lappend lines ""
    lappend lines [row buffer "area (um2)" "rise transition (ps)" "fall transition (ps)"]
    lappend lines [row --- --- --- ---]
    foreach candidate $candidates {
        lappend lines [row "`[dict get $candidate name]`" [figure [dict get $candidate area]] \
            [figure [dict get $candidate rise]] [figure [dict get $candidate fall]]]
    }
    lappend lines ""

    lappend lines "## Definitions"
    lappend lines ""
    lappend lines "Delays, transitions and energies are taken at an input slew of [format %.3f $slew] ns and the row's load of [format %.4f [expr {$load * 1e-3}]] pF on the output.\
        Neither our tables nor the kit's hold that load on their grid, so both are interpolated bilinearly, and a point outside a table fails.\
        Delays run from [percent [dict get $thresholds delay]] of the input swing to [percent [dict get $thresholds delay]] of the output swing and transitions from [percent [dict get $thresholds lower]] to [percent [dict get $thresholds upper]], as in the kit.\
        Input capacitance is the pin's `capacitance` attribute."
    lappend lines ""
    lappend lines "The energy per transition is the supply energy drawn for one output transition, averaged over the rising and the falling edge:"
    lappend lines ""
    lappend lines "    E = (rise_power + fall_power + C_load * VDD^2) / 2"
    lappend lines ""
    lappend lines "Here rise_power and fall_power are the arc's internal energies at that point, C_load is the row's load and VDD is the nominal voltage of the corner's library."
    lappend lines ""
    lappend lines "One `$cell` serves $phase_count phases, so its area and its leakage (`cell_leakage_power`) are set beside those of $phase_count buffers.\
        Figures are given to $digits significant digits and ratios to $ratio_digits."
    lappend lines ""

    lappend lines "## Area"
    lappend lines ""
    lappend lines {*}[figure_table $cell "$count x $buffer" $area_rows]
    lappend lines ""
    lappend lines {*}[corner_sections $cell $buffer $corner_rows]

    lappend lines "## Sources"
    lappend lines ""
    lappend lines "The figures are made by `make datasheets` from the libraries below.\
        The kit's libraries are in `\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, and the run that wrote each of ours is given by its `comment` attribute.\
        The load comes from `[shown_path $record_path]`, which `make clock-row-record` writes from [names [lmap path [dict get $record sources] {string cat "`$path`"}]],\
        and which `make clock-row` holds to what the build gives."
    lappend lines ""
    lappend lines {*}[source_table $sources]
    return "[join $lines \n]\n"
}

# The page of a driver whose load comes from RECORD_PATH
proc ::lineslice::datasheet::driver_text {topology record_path views pdk_root} {
    variable corners
    variable slew
    set cell [dict get $topology cell]
    set record [::lineslice::clock_row::read_record $record_path]
    set load [dict get $record load]
    set pf [expr {$load * 1e-3}]

    # the peer is picked once, in the typical library
    set typical [lindex [dict keys $corners] 0]
    set kit_typical [library [kit_library_path $pdk_root $typical]]
    set limit $::lineslice::clock_row::limit
    set choice [::lineslice::clock_row::buffer $kit_typical [expr {$slew * 1e3}] $load $limit]
    set by_area [lsort -real -index 0 [lmap candidate \
        [::lineslice::clock_row::candidates $kit_typical [expr {$slew * 1e3}] $load $limit] {
            list [dict get $candidate area] $candidate
        }]]
    set candidates [lmap entry $by_area {lindex $entry 1}]
    set buffer [dict get $choice name]

    set ours_all {}
    set kits_all {}
    set corner_rows {}
    set sources {}
    foreach corner [dict keys $corners] {
        set ours [library [our_library_path $views $corner]]
        set kit [library [kit_library_path $pdk_root $corner]]
        check_corner $ours $corner
        check_corner $kit $corner
        lappend ours_all $ours
        lappend kits_all $kit
        lappend corner_rows $corner [driver_figures $ours $kit $cell $buffer $pf]
        lappend sources $corner [list [shown_path [dict get $ours file]] \
            [::lineslice::liberty::attribute $ours comment] [file tail [dict get $kit file]]]
    }
    set arcs [llength [arcs [::lineslice::liberty::cell [lindex $ours_all 0] $cell]]]
    set area_rows [list [list area um2 [area $ours_all $cell] [expr {$arcs * [area $kits_all $buffer]}]]]
    set shared [lsort -unique [lmap library $ours_all {thresholds $library}]]
    if {[llength $shared] != 1} {
        error "datasheet: our libraries differ in their thresholds, and the datasheet states one set"
    }
    return [driver_markdown $topology $record $record_path $choice $candidates [lindex $shared 0] \
        $area_rows $corner_rows $sources]
}

proc ::lineslice::datasheet::save {out cell text} {
    if {![file isdirectory $out]} {
        file mkdir $out
    }
    set path [file join $out $cell.md]
    set partial $path.partial
    set channel [open $partial w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    return $path
}

# Reads every library, builds the whole text and only then writes OUT/CELL.md
proc ::lineslice::datasheet::write {cell out views pdk_root cells_dir {records ""}} {
    variable corners
    variable root
    if {$records eq ""} {
        set records [file join $root doc datasheets]
    }
    set topology [topology $cell $cells_dir]

    # a cell without a peer gate of its own is a driver, compared in its row
    set record_path [row_record_path $records $cell]
    if {![dict exists $topology peer] && [file exists $record_path]} {
        return [save $out $cell [driver_text $topology $record_path $views $pdk_root]]
    }
    set peer [peer $topology]
    set pins [peer_pins $topology]
    set clock [precharge_clock $topology]
    set setup_inputs [setup_inputs $topology $clock]

    set ours_all {}
    set checks {}
    set kits_all {}
    set corner_rows {}
    set sources {}
    foreach corner [dict keys $corners] {
        set ours [library [our_library_path $views $corner]]
        set kit [library [kit_library_path $pdk_root $corner]]
        check_corner $ours $corner
        check_corner $kit $corner
        lappend ours_all $ours
        lappend kits_all $kit
        lappend corner_rows $corner [corner_figures $ours $kit $cell $peer $pins $clock]
        if {[llength $setup_inputs]} {
            dict set checks setup $corner [setups $ours [::lineslice::liberty::cell $ours $cell] $setup_inputs $clock]
        }
        lappend sources $corner [list [shown_path [dict get $ours file]] \
            [::lineslice::liberty::attribute $ours comment] [file tail [dict get $kit file]]]
    }
    set area_rows [list [list area um2 [area $ours_all $cell] [area $kits_all $peer]]]
    if {[llength $setup_inputs]} {
        dict set checks clock_transition [clock_transition $ours_all $cell $clock]
    }
    set shared [lsort -unique [lmap library $ours_all {thresholds $library}]]
    if {[llength $shared] != 1} {
        error "datasheet: our libraries differ in their thresholds, and the datasheet states one set"
    }
    return [save $out $cell [markdown $topology $peer [lindex $shared 0] $area_rows $corner_rows $sources $checks]]
}
