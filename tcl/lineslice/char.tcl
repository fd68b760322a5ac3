# char: Liberty tables from ngspice on the netlists that signoff extract writes

namespace eval ::lineslice::char {
    variable corners {
        typ  {models mos_tt vdd 1.20 temp 25  suffix typ_1p20V_25C}
        slow {models mos_ss vdd 1.08 temp 125 suffix slow_1p08V_125C}
        fast {models mos_ff vdd 1.32 temp -40 suffix fast_1p32V_m40C}
    }

    # input slew (20 % to 80 %, ns) by output load (pF); the standard slew and load are
    # grid points, so the datasheet reads them without interpolation
    variable slews {0.010 0.040 0.100 0.250 0.600}
    variable loads {0.002 0.005 0.010 0.025 0.060}
    variable standard_slew 0.040
    variable standard_load 0.010

    # ns before the first input edge, and after each ramp until the next
    variable lead 0.1
    variable settle 1.5
    # ns per pF of load added to the settling of a dynamic cell's precharging edge
    variable precharge_settle 25.0
    # ns from the end of a dynamic cell's evaluating clock edge to the data input's edge
    variable clock_hold 0.5
    # ns over which a leakage state reached by a transient is averaged, after settling
    variable leak_average 2.0
    # A state whose power moves by more than leak_drift between the first and last
    # quarter of that window still has a node charging through a device in subthreshold
    # (the NAND stack of doe_nor4_k3, for microseconds). Its transient runs on to
    # leak_follow ns, and the mean of the last tenth is taken, which must move no more
    # than leak_drift from the tenth before it.
    variable leak_drift 0.01
    variable leak_follow 1e5
    # inputs up to which every leakage state is simulated; an array goes by bit beyond
    variable leak_inputs 8
    # slew and load at which every side state is screened before the full grid, and the
    # share of the slowest within which two states count as tied
    variable screen_points {{0.010 0.002} {0.600 0.060} {0.040 0.010}}
    variable screen_tie 0.001
    # simulated time of one ngspice process times the devices, device-ns, about 15 s
    variable part_weight 3000
    # share of VDD within which an output counts as settled at the end of a window
    variable settled 0.02
    # print step, and the largest internal step; against 1 ps, 4 ps moved the delays of
    # row_tap_inv by at most 0.19 ps and ran 3.6 times faster (doc/spec.md)
    variable step 1p
    variable max_step 4p

    # setup of a data input to the rising edge of its clock, by the input's slew and the
    # clock's. The setup of doe_nor4_k3 is nearly straight in the input's slew, so three
    # points span the grid, and convex in the clock's, so interpolation errs on the safe
    # side. The clock's axis stops at 250 ps, because from 400 ps (fast) or 600 ps (typ)
    # Y pulses above the limit however early the input rises, and the clock's
    # max_transition stops there too.
    variable setup_slews {0.010 0.100 0.600}
    variable setup_clock_slews {0.010 0.040 0.250}
    # share of VDD by which the outputs may move away from their precharged level
    variable setup_limit 0.1
    # bisection steps after the two ends, and the bracket they must leave, ns
    variable setup_steps 13
    variable setup_resolution 0.0005
    # ns by which the early end settles the input before the clock starts to rise, and
    # the late end starts it after the clock has risen
    variable setup_early 0.05
    variable setup_late 0.4
    # ns after the later ramp by which the outputs must be back at their precharged
    # level; Y of doe_nor4_k3 needs 0.6 ns at slow after the late end
    variable setup_settle 0.7
    # ns within which a logged trial must lie on the point the bisection asks for
    variable setup_agreement 0.00001
    # ns added to every setup found. The peak of Y rises steeply at the limit, and with
    # a 1 ps step instead of 4 ps the limit of doe_nor4_k3's A came up to 0.49 ps earlier.
    variable setup_guard 0.001

    # A cell of bits that share only supplies and tracks, such as a three-bit array,
    # takes its delay, transition and energy tables from its slices, once its own
    # netlist at the standard slew and load agrees with them: delays and transitions
    # within bit_timing of the slice's, energies within bit_energy of it or bit_energy_floor
    # pJ, whichever is larger. A full run of every array at 2026-12-20 found the bits
    # within 0.3 % of their slices' delays and transitions at the standard point, and
    # their energies within 2.4 % or 0.14 fJ (the middle bit of row_tap_inv_x3).
    variable bit_timing 0.01
    variable bit_energy 0.03
    variable bit_energy_floor 0.0002
}

proc ::lineslice::char::fail {message} {
    return -code error -errorcode LINESLICE "lineslice char: $message"
}

proc ::lineslice::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "unknown corner '$name'; allowed: [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# The load grid of a cell, pF: the library's, or one of the cell's own, such as the clock
# driver's, whose outputs carry a row's clock. Its own grid must hold as many points as
# the library's, rising, and the standard load, where input capacitance is taken.
proc ::lineslice::char::loads_of {description} {
    variable loads
    variable standard_load
    if {![dict exists $description loads]} {
        return $loads
    }
    set cell [dict get $description cell]
    set own [dict get $description loads]
    if {[catch {llength $own} count] || $count != [llength $loads]} {
        fail "$cell: load grid '$own' does not hold [llength $loads] loads"
    }
    set previous 0
    foreach load $own {
        if {![string is double -strict $load] || $load <= $previous} {
            fail "$cell: load grid '$own' does not rise from above 0 pF"
        }
        set previous $load
    }
    if {[lsearch -exact -real $own $standard_load] < 0} {
        fail "$cell: load grid '$own' lacks the standard load, [number $standard_load] pF"
    }
    return $own
}

# The points at which side states are screened: the library's, or the corners of a
# cell's own grid and the standard point
proc ::lineslice::char::screen_points_of {description} {
    variable screen_points
    variable slews
    variable standard_slew
    variable standard_load
    if {![dict exists $description loads]} {
        return $screen_points
    }
    set loads [loads_of $description]
    return [list [list [lindex $slews 0] [lindex $loads 0]] [list [lindex $slews end] [lindex $loads end]] \
        [list $standard_slew $standard_load]]
}

# Time that follows each edge before a window ends, ns: the library's, or a shorter one
# of a cell whose outputs settle sooner, such as the clock driver's. The outputs must
# still be within settled of their rails at the end of each window.
proc ::lineslice::char::settle_of {description} {
    variable settle
    if {![dict exists $description settle]} {
        return $settle
    }
    set own [dict get $description settle]
    if {![string is double -strict $own] || $own <= 0 || $own > $settle} {
        fail "[dict get $description cell]: settle '$own' is not a time above 0 and at most the library's $settle ns"
    }
    return $own
}

# description

proc ::lineslice::char::read_description {path} {
    if {![file exists $path]} {
        fail "no cell description $path; run gen first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set description [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            fail "$path: unreadable line '$line'"
        }
        dict set description {*}$line
    }
    foreach key {cell width height ports functions} {
        if {![dict exists $description $key]} {
            fail "$path: no $key"
        }
    }
    dict for {port info} [dict get $description ports] {
        if {![dict exists $info class] || [dict get $info class] ni {input output inout}} {
            fail "$path: port $port has no class input, output or inout"
        }
    }
    dict for {output expression} [dict get $description functions] {
        clock_of $description $output
    }
    dict for {clock constrained} [setup_of $description] {
        setup_outputs $description $clock
    }
    return $description
}

# The clocks of a dynamic cell, or nothing for a static cell. Each clock precharges its
# outputs while low, and a tiled cell has one clock a bit.
proc ::lineslice::char::precharge_of {description} {
    if {![dict exists $description precharge]} {
        return {}
    }
    set cell [dict get $description cell]
    set text [dict get $description precharge]
    if {[catch {llength $text} count] || $count == 0} {
        fail "$cell: precharge '$text' is not a list of !CLOCK terms"
    }
    set clocks {}
    foreach term $text {
        if {![regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} $term -> clock]} {
            fail "$cell: precharge '$term' is not of the form !CLOCK; char handles only cells that precharge while their clock is low"
        }
        if {$clock ni [inputs $description]} {
            fail "$cell: precharge names '$clock', which is no input"
        }
        if {$clock in $clocks} {
            fail "$cell: precharge names '$clock' twice"
        }
        lappend clocks $clock
    }
    return $clocks
}

# The precharge clock of an output, the one clock in its function's support, or nothing
# for a static cell
proc ::lineslice::char::clock_of {description output} {
    set clocks [precharge_of $description]
    if {![llength $clocks]} {
        return {}
    }
    set support [names [dict get $description functions $output]]
    set found [lmap clock $clocks {
        if {$clock in $support} {set clock} else continue
    }]
    if {[llength $found] != 1} {
        set what [expr {[llength $found] ? "the clocks [join $found {, }]" : "no precharge clock"}]
        fail "[dict get $description cell]: $output depends on $what; char times an output of a dynamic cell only with one clock"
    }
    return [lindex $found 0]
}

# The data inputs that carry a setup to the rising edge of each precharge clock, as a
# dict of clock and inputs, or nothing
proc ::lineslice::char::setup_of {description} {
    if {![dict exists $description setup]} {
        return {}
    }
    set cell [dict get $description cell]
    set text [dict get $description setup]
    if {[catch {llength $text} count] || $count == 0 || $count % 2
            || [catch {dict size $text} size] || 2 * $size != $count} {
        fail "$cell: setup '$text' is not a list of clocks, each with its inputs"
    }
    set clocks [precharge_of $description]
    set seen {}
    dict for {clock constrained} $text {
        if {$clock ni $clocks} {
            fail "$cell: setup names '$clock', which is no precharge clock"
        }
        if {[catch {llength $constrained} count] || $count == 0} {
            fail "$cell: setup of $clock names no input"
        }
        foreach input $constrained {
            if {$input ni [inputs $description] || $input in $clocks} {
                fail "$cell: setup of $clock names '$input', which is no data input"
            }
            if {$input in $seen} {
                fail "$cell: setup names '$input' twice"
            }
            lappend seen $input
        }
    }
    return $text
}

# The outputs that a setup to a clock watches, those timed against it, each with the
# level at which the clock precharges it
proc ::lineslice::char::setup_outputs {description clock} {
    set result {}
    dict for {output expression} [dict get $description functions] {
        if {[clock_of $description $output] eq $clock} {
            dict set result $output [evaluate $expression [held $description {}]]
        }
    }
    if {![dict size $result]} {
        fail "[dict get $description cell]: no output is timed against $clock, whose setup is asked for"
    }
    return $result
}

# Port order of the subcircuit and the nets that reach a device terminal
proc ::lineslice::char::read_netlist {path cell} {
    if {![file exists $path]} {
        fail "$cell: no extracted netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set ports {}
    set terminals {}
    set devices 0
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[xm]*} $first]} {
            # the four terminals of a MOS instance
            foreach net [lrange $words 1 4] {
                dict set terminals $net 1
            }
            incr devices
        }
    }
    if {![llength $ports]} {
        fail "$cell: $path holds no subcircuit $cell"
    }
    return [list $ports [dict keys $terminals] $devices]
}

# logic

proc ::lineslice::char::names {expression} {
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]]
}

proc ::lineslice::char::evaluate {expression values} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $expression] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    fail "no value for '$token' in '$expression'"
                }
                append text [dict get $values $token]
            }
            {^!$} {append text !}
            {^[&*]$} {append text &&}
            {^[|+]$} {append text ||}
            {^\^$} {append text ^}
            {^[()]$} {append text $token}
            default {
                fail "unexpected '$token' in function '$expression'"
            }
        }
    }
    if {[catch {expr $text} value]} {
        fail "function '$expression' does not evaluate: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# Every assignment of the names, as dicts, in a fixed order
proc ::lineslice::char::states {names} {
    set result {}
    set count [llength $names]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $names $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $state
    }
    return $result
}

# One arc per input and output that the function links, with the side states in which
# the input switches the output. In a dynamic cell a data input is timed in evaluation
# only, with the clock at its evaluating level, and rises once, so its arc has one edge.
proc ::lineslice::char::arcs {description} {
    set inputs [inputs $description]
    set result {}
    dict for {output expression} [dict get $description functions] {
        set support [names $expression]
        foreach name $support {
            if {$name ni $inputs} {
                fail "[dict get $description cell]: function of $output names '$name', which is no input"
            }
        }
        set clock [clock_of $description $output]
        foreach input $support {
            set side [lsearch -all -inline -not -exact $support $input]
            set fixed {}
            if {$clock ne "" && $input ne $clock} {
                set side [lsearch -all -inline -not -exact $side $clock]
                set fixed [list $clock 1]
            }
            set senses {}
            set sensitising {}
            foreach state [states $side] {
                set low [evaluate $expression [dict merge $state $fixed [list $input 0]]]
                set high [evaluate $expression [dict merge $state $fixed [list $input 1]]]
                if {$low != $high} {
                    lappend sensitising $state
                    dict set senses [expr {$high ? "positive_unate" : "negative_unate"}] 1
                }
            }
            if {![llength $sensitising]} {
                continue
            }
            if {[dict size $senses] > 1} {
                fail "[dict get $description cell]: $input to $output is not unate, which char does not handle yet"
            }
            set arc [dict create input $input output $output \
                sense [lindex [dict keys $senses] 0] states $sensitising]
            if {[llength $fixed]} {
                dict set arc clock $fixed
            }
            lappend result $arc
        }
    }
    return $result
}

# Output edges an arc times: both, or in evaluation the one that the rising input gives
proc ::lineslice::char::output_edges {arc} {
    if {![dict exists $arc clock]} {
        return {rise fall}
    }
    return [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
}

proc ::lineslice::char::ports_of {description class} {
    return [dict keys [dict filter [dict get $description ports] script {port info} {
        expr {[dict get $info class] eq $class}
    }]]
}

proc ::lineslice::char::inputs {description} {
    return [ports_of $description input]
}

proc ::lineslice::char::outputs {description} {
    return [ports_of $description output]
}

# supply ports and their use, power or ground
proc ::lineslice::char::supplies {description} {
    set result {}
    foreach port [ports_of $description inout] {
        lappend result $port [dict get $description ports $port use]
    }
    return $result
}

# every input low but those the state sets
proc ::lineslice::char::held {description state} {
    set values [dict create]
    foreach input [inputs $description] {
        dict set values $input 0
    }
    return [dict merge $values $state]
}

# plan

# The runs of one cell and corner: transients for every input, side state, slew and load,
# one transient for the capacitance of each input with no arc, the leakage states, and a
# bisection for each setup point.
# Arcs from one input in one side state share their transients, with every output
# carrying the same load. A run in evaluation carries the clock and its evaluating level.
proc ::lineslice::char::plan {description active} {
    variable slews
    set loads [loads_of $description]
    variable setup_slews
    variable setup_clock_slews
    set runs {}
    set groups [dict create]
    foreach arc [arcs $description] {
        set clock [expr {[dict exists $arc clock] ? [dict get $arc clock] : {}}]
        foreach state [dict get $arc states] {
            dict lappend groups [list [dict get $arc input] $state $clock] $arc
        }
    }
    set timed {}
    dict for {key group} $groups {
        lassign $key input state clock
        foreach slew $slews {
            foreach load $loads {
                set run [dict create kind arc input $input arcs $group state $state slew $slew load $load]
                if {[llength $clock]} {
                    dict set run clock $clock
                }
                lappend runs $run
            }
        }
        dict set timed $input 1
    }
    foreach input [inputs $description] {
        if {![dict exists $timed $input]} {
            lappend runs [dict create kind capacitance input $input]
        }
    }
    foreach run [leakage_runs $description $active] {
        lappend runs $run
    }
    if {[tiled $description]} {
        return $runs
    }
    dict for {clock constrained} [setup_of $description] {
        foreach input $constrained {
            foreach slew $setup_slews {
                foreach clock_slew $setup_clock_slews {
                    lappend runs [dict create kind setup input $input related $clock \
                        slew $slew related_slew $clock_slew]
                }
            }
        }
    }
    return $runs
}

# The setup that the table gives for a bisected one, ns
proc ::lineslice::char::guarded_setup {value} {
    variable setup_guard
    return [expr {$value + $setup_guard}]
}

# A tiled cell keeps its slices' topology, and takes their setup tables
proc ::lineslice::char::tiled {description} {
    return [dict exists $description topology instances]
}

# Whether a tiled cell is bits: every net that two of its instances share is a port that
# all of them share and that no function names, so each instance is its slice with pins
# of its own (the three-bit arrays, whose bits share only supplies and the tap tracks).
# A row whose slices drive one another, or that shares a clock among them, is not.
proc ::lineslice::char::bitwise {description} {
    if {![tiled $description]} {
        return 0
    }
    set instances [dict get $description topology instances]
    set count [dict create]
    foreach instance $instances {
        foreach net [lsort -unique [lindex $instance 2]] {
            dict incr count $net
        }
    }
    set named [dict keys [dict get $description functions]]
    foreach expression [dict values [dict get $description functions]] {
        lappend named {*}[names $expression]
    }
    dict for {net times} $count {
        if {$times > 1 && ($times < [llength $instances] || $net in $named
            || ![dict exists $description ports $net])} {
            return 0
        }
    }
    return 1
}

# The runs of a plan that a cell of bits simulates on its own netlist: every timing run
# at the standard slew and load only, and every capacitance and leakage run
proc ::lineslice::char::standard_point {plan} {
    variable standard_slew
    variable standard_load
    return [lmap run $plan {
        if {[dict get $run kind] eq "arc"
            && ([dict get $run slew] != $standard_slew || [dict get $run load] != $standard_load)} {
            continue
        }
        set run
    }]
}

# The delay, transition and energy tables of a cell of bits, each its slice's at the same
# corner under the names that the cell gives its pins, after every figure of its own
# netlist at the standard point (own, as tables gives it) agrees with the slice's there
proc ::lineslice::char::slice_timing {description corner_name results own} {
    variable standard_slew
    variable standard_load
    variable bit_timing
    variable bit_energy
    variable bit_energy_floor
    set cell [dict get $description cell]
    set timing [dict create]
    set from [dict create]
    foreach instance [dict get $description topology instances] {
        lassign $instance inst slice connections
        set key [list $slice $corner_name]
        if {![dict exists $results $key]} {
            fail "$cell $corner_name: its tables come from $slice, which is not characterised in this run"
        }
        lassign [dict get $results $key] slice_description slice_results
        if {[bitwise $slice_description]} {
            fail "$cell $corner_name: its slice $slice is itself a cell of bits, whose tables are not yet whole"
        }
        set ports [dict keys [dict get $slice_description ports]]
        if {[llength $ports] != [llength $connections]} {
            fail "$cell $corner_name: $inst connects [llength $connections] nets to the [llength $ports] ports of $slice"
        }
        set map [dict create]
        foreach port $ports net $connections {
            dict set map $port $net
        }
        dict for {arc groups} [dict get $slice_results timing] {
            lassign $arc output input
            set renamed [list [dict get $map $output] [dict get $map $input]]
            dict set timing $renamed $groups
            dict set from $renamed $slice
        }
    }

    set mine [lsort [lmap arc [dict keys $own] {join $arc " from "}]]
    set theirs [lsort [lmap arc [dict keys $timing] {join $arc " from "}]]
    if {$mine ne $theirs} {
        fail "$cell $corner_name: its own arcs {[join $mine {, }]} are not its slices' {[join $theirs {, }]}"
    }
    dict for {arc groups} $timing {
        set slice [dict get $from $arc]
        foreach field {sense edges} {
            if {[dict get $own $arc $field] ne [dict get $groups $field]} {
                fail "$cell $corner_name: [join $arc { from }] is [dict get $own $arc $field] on its own netlist and [dict get $groups $field] in $slice"
            }
        }
        foreach edge [dict get $groups edges] {
            foreach table [list cell_$edge ${edge}_transition ${edge}_power] {
                if {![dict exists $own $arc $table $standard_slew $standard_load]} {
                    fail "$cell $corner_name: $table of [join $arc { from }] has no value of its own at the standard point"
                }
                set value [dict get $own $arc $table $standard_slew $standard_load]
                set expected [dict get $groups $table $standard_slew $standard_load]
                if {[string match *_power $table]} {
                    set allowed [expr {max($bit_energy * abs($expected), $bit_energy_floor)}]
                } else {
                    set allowed [expr {$bit_timing * abs($expected)}]
                }
                if {abs($value - $expected) > $allowed} {
                    fail "$cell $corner_name: $table of [join $arc { from }] is [number $value] on its own netlist and [number $expected] in $slice at the standard point, more than [number $allowed] apart"
                }
            }
        }
    }
    return $timing
}

# The setup tables of a tiled cell, each its slice's at the same corner under the names
# the tiled cell gives its pins. The bisections of a three-bit array are most of its
# characterisation time, and bit 0 of doe_nor4_k3_x3 came within 0.2 ps of the slice.
proc ::lineslice::char::slice_setup {description corner_name results} {
    set cell [dict get $description cell]
    set wanted [setup_of $description]
    set setup [dict create]
    foreach instance [dict get $description topology instances] {
        lassign $instance inst slice connections
        set key [list $slice $corner_name]
        if {![dict exists $results $key]} {
            foreach net $connections {
                dict for {clock inputs} $wanted {
                    if {$net in $inputs} {
                        fail "$cell $corner_name: the setup of $net comes from $slice, which is not characterised in this run"
                    }
                }
            }
            continue
        }
        lassign [dict get $results $key] slice_description slice_results
        set map [dict create]
        foreach port [dict keys [dict get $slice_description ports]] net $connections {
            dict set map $port $net
        }
        dict for {input table} [dict get $slice_results setup] {
            set net [dict get $map $input]
            set clock [dict get $map [dict get $table related]]
            if {[dict exists $wanted $clock] && $net in [dict get $wanted $clock]} {
                dict set setup $net [dict replace $table related $clock]
            }
        }
    }
    dict for {clock inputs} $wanted {
        foreach input $inputs {
            if {![dict exists $setup $input] || [dict get $setup $input related] ne $clock} {
                fail "$cell $corner_name: no slice gives a setup of $input to $clock"
            }
        }
    }
    return $setup
}

# Every state of the inputs that reach a device, or, past leak_inputs of them, every
# state of one group at a time with the other groups low. A group is the inputs that
# outputs link, such as one bit of an array, and each grouped run names the groups it
# belongs to.
proc ::lineslice::char::leakage_runs {description active} {
    variable leak_inputs
    set leaking [lmap input [inputs $description] {
        if {$input in $active} {set input} else continue
    }]
    if {[llength $leaking] <= $leak_inputs} {
        return [lmap state [states $leaking] {dict create kind leakage state $state}]
    }

    set groups [input_groups $description $leaking]
    set low [dict create]
    foreach input $leaking {
        dict set low $input 0
    }
    set every {}
    for {set number 0} {$number < [llength $groups]} {incr number} {
        lappend every $number
    }
    set runs [list [dict create kind leakage state $low groups $every]]
    set number 0
    foreach group $groups {
        foreach state [lrange [states $group] 1 end] {
            lappend runs [dict create kind leakage state [dict merge $low $state] groups $number]
        }
        incr number
    }
    return $runs
}

# The inputs of a list that share an output, directly or through other inputs, as groups
# in input order; an input on no output's function is a group of its own
proc ::lineslice::char::input_groups {description inputs} {
    set group_of [dict create]
    foreach input $inputs {
        dict set group_of $input $input
    }
    dict for {output expression} [dict get $description functions] {
        set linked [lmap name [names $expression] {
            if {$name in $inputs} {set name} else continue
        }]
        if {![llength $linked]} {
            continue
        }
        set target [dict get $group_of [lindex $linked 0]]
        foreach name $linked {
            set old [dict get $group_of $name]
            dict for {input group} $group_of {
                if {$group eq $old} {
                    dict set group_of $input $target
                }
            }
        }
    }
    set groups [dict create]
    foreach input $inputs {
        dict lappend groups [dict get $group_of $input] $input
    }
    return [dict values $groups]
}

# screen

# The clock level an arc run holds, or nothing
proc ::lineslice::char::run_clock {run} {
    return [expr {[dict exists $run clock] ? [dict get $run clock] : {}}]
}

# Side states of each input of a plan, by input and clock level
proc ::lineslice::char::side_states {plan} {
    set result [dict create]
    foreach run $plan {
        if {[dict get $run kind] ne "arc"} {
            continue
        }
        set key [list [dict get $run input] [run_clock $run]]
        if {![dict exists $result $key] || [dict get $run state] ni [dict get $result $key]} {
            dict lappend result $key [dict get $run state]
        }
    }
    return $result
}

# The runs of a plan that screen side states: those of an input with several side
# states, at the screened points
proc ::lineslice::char::screen {plan {points {}}} {
    variable screen_points
    if {![llength $points]} {
        set points $screen_points
    }
    set several [dict filter [side_states $plan] script {key states} {
        expr {[llength $states] > 1}
    }]
    set result {}
    foreach run $plan {
        if {[dict get $run kind] ne "arc" || ![dict exists $several [list [dict get $run input] [run_clock $run]]]} {
            continue
        }
        foreach point $points {
            lassign $point slew load
            if {[dict get $run slew] == $slew && [dict get $run load] == $load} {
                lappend result $run
            }
        }
    }
    return $result
}

# The side states that the screen keeps for the full grid, by input and clock level: at
# every screened point, for every output, the state with the largest delay, transition
# and supply charge of each edge. States within screen_tie of the largest tie, and the
# first of them in the plan is kept. Ties come from inputs that the layout makes alike,
# such as the legs of an OR, and keeping one of them changes no table by more than the
# tie.
#
# The side states differ only in which legs of the pull-down conduct, and slew and load
# scale the delays of all of them much alike, so the slowest state at two opposite
# corners and at the standard point is the slowest between them too. The screen misses a
# state whose figure crosses the kept one's twice inside the grid, or one that is
# slowest only at a point inside it. The table then holds the next slowest state there,
# which near a crossing differs from the slowest by very little. On dom_or4_k3 the
# transition of CK falling crosses once, from all inputs high at light loads to one
# input high at heavy loads, and both states are kept. At every grid point and corner
# the two states kept gave the slowest figures of all 15 to within 0.002 %.
proc ::lineslice::char::choose {runs values} {
    variable screen_tie
    set figures [dict create]
    foreach run $runs id [run_ids $runs] {
        set key [list [dict get $run input] [run_clock $run]]
        set point [list [dict get $run slew] [dict get $run load]]
        set state [dict get $run state]
        set windows [expr {[dict exists $run clock] ? {1} : {1 2}}]
        foreach window $windows {
            dict lappend figures [list $key $point q$window] \
                [list $state [expr {-[dict get $values ${id}_q$window]}]]
        }
        set number 0
        foreach arc [dict get $run arcs] {
            set tag ${id}_a$number
            incr number
            foreach window $windows {
                foreach figure [list d$window t$window] {
                    dict lappend figures [list $key $point [dict get $arc output] $figure] \
                        [list $state [dict get $values ${tag}_$figure]]
                }
            }
        }
    }
    set kept [dict create]
    dict for {figure entries} $figures {
        set key [lindex $figure 0]
        set top [tcl::mathfunc::max {*}[lmap entry $entries {lindex $entry 1}]]
        foreach entry $entries {
            lassign $entry slowest value
            if {$value >= $top - $screen_tie * abs($top)} {
                break
            }
        }
        if {![dict exists $kept $key] || $slowest ni [dict get $kept $key]} {
            dict lappend kept $key $slowest
        }
    }
    return $kept
}

# The plan without the side states that the screen dropped
proc ::lineslice::char::narrow {plan kept} {
    return [lmap run $plan {
        if {[dict get $run kind] eq "arc"} {
            set key [list [dict get $run input] [run_clock $run]]
            if {[dict exists $kept $key] && [dict get $run state] ni [dict get $kept $key]} {
                continue
            }
        }
        set run
    }]
}

# setup

# Times of the bisection of one setup point, ns. The clock rises from clock_start, and a
# setup s puts the 50 % point of the input's rise s before the clock's. At the early end
# the input has settled before the clock starts to rise, and at the late end it starts
# once the clock has risen.
proc ::lineslice::char::setup_bracket {slew clock_slew} {
    variable lead
    variable setup_early
    variable setup_late
    variable setup_steps
    variable setup_resolution
    set ramp [expr {$slew / 0.6}]
    set clock_ramp [expr {$clock_slew / 0.6}]
    set early [expr {($ramp + $clock_ramp) / 2.0 + $setup_early}]
    set late [expr {-($ramp + $clock_ramp) / 2.0 - $setup_late}]
    if {($early - $late) / 2.0 ** $setup_steps >= $setup_resolution} {
        fail "a setup bracket of [format %.4f [expr {$early - $late}]] ns needs more than $setup_steps steps to come within $setup_resolution ns"
    }
    set clock_start [expr {$lead + $ramp + $setup_early}]
    return [dict create ramp $ramp clock_ramp $clock_ramp clock_start $clock_start \
        clock_middle [expr {$clock_start + $clock_ramp / 2.0}] early $early late $late]
}

# End of one trial, ns: the settling time after the later of the two ramps
proc ::lineslice::char::setup_stop {bracket setup} {
    variable setup_settle
    set input_end [expr {[dict get $bracket clock_middle] - $setup + [dict get $bracket ramp] / 2.0}]
    set clock_end [expr {[dict get $bracket clock_start] + [dict get $bracket clock_ramp]}]
    return [expr {max($input_end, $clock_end) + $setup_settle}]
}

proc ::lineslice::char::setup_keys {description run id} {
    variable setup_steps
    set count [dict size [setup_outputs $description [dict get $run related]]]
    set keys {}
    for {set trial 0} {$trial < $setup_steps + 2} {incr trial} {
        lappend keys ${id}_k${trial}_s
        for {set number 0} {$number < $count} {incr number} {
            lappend keys ${id}_k${trial}_peak$number ${id}_k${trial}_end$number
        }
    }
    return $keys
}

# The control lines of one setup point: the two ends of the bracket, then setup_steps
# halvings, each a transient from precharge with every other input low and the standard
# load on every output. Trial 0 is the early end and trial 1 the late one. The bracket's
# ends stay in vectors of the constant plot, which destroy all keeps.
proc ::lineslice::char::setup_lines {description corner_name run id} {
    variable setup_steps
    variable setup_limit
    variable setup_settle
    variable standard_load
    variable step
    variable max_step
    set vdd [dict get [corner $corner_name] vdd]
    set input [dict get $run input]
    set clock [dict get $run related]
    set bracket [setup_bracket [dict get $run slew] [dict get $run related_slew]]
    set outputs [setup_outputs $description $clock]
    set seconds {value {format %.9e [expr {$value * 1e-9}]}}

    set clock_start [dict get $bracket clock_start]
    set clock_end [expr {$clock_start + [dict get $bracket clock_ramp]}]
    set lines [list [format "alter @vp_%s\[pwl\] = \[ 0 0 %.6fn 0 %.6fn %g \]" \
        [string tolower $clock] $clock_start $clock_end $vdd]]
    foreach other [inputs $description] {
        if {$other ne $input && $other ne $clock} {
            lappend lines "alter @vp_[string tolower $other]\[pwl\] = \[ 0 0.0 \]"
        }
    }
    foreach output [outputs $description] {
        lappend lines "alter cl_[string tolower $output] = [format %g [expr {$standard_load * 1e-12}]]"
    }
    lappend lines "let setup_pass = [apply $seconds [dict get $bracket early]]" \
        "let setup_fail = [apply $seconds [dict get $bracket late]]"

    set start [expr {[dict get $bracket clock_middle] - [dict get $bracket ramp] / 2.0}]
    for {set trial 0} {$trial < $setup_steps + 2} {incr trial} {
        set tag ${id}_k$trial
        lappend lines "let setup_s = [lindex {setup_pass setup_fail} $trial]"
        if {$trial >= 2} {
            lset lines end "let setup_s = (setup_pass + setup_fail) / 2"
        }
        lappend lines "let input_start = [apply $seconds $start] - setup_s" \
            "let input_end = input_start + [apply $seconds [dict get $bracket ramp]]" \
            "let trial_stop = input_end + [apply $seconds $setup_settle]" \
            "if trial_stop < [apply $seconds [expr {$clock_end + $setup_settle}]]" \
            "  let trial_stop = [apply $seconds [expr {$clock_end + $setup_settle}]]" \
            "end" \
            "let trial_last = trial_stop + 1e-11" \
            "alter @vp_[string tolower $input]\[pwl\] = \[ 0 0 \$&input_start 0 \$&input_end [format %g $vdd] \]" \
            "tran $step \$&trial_last 0 $max_step"
        set number 0
        dict for {output level} $outputs {
            lappend lines "meas tran ${tag}_peak$number [expr {$level ? "min" : "max"}] v($output) from=0 to=\$&trial_stop" \
                "meas tran ${tag}_end$number find v($output) at=\$&trial_stop"
            incr number
        }
        lappend lines "echo \"char ${tag}_s \$&setup_s\""
        for {set number 0} {$number < [dict size $outputs]} {incr number} {
            lappend lines "echo \"char ${tag}_peak$number \$&${tag}_peak$number\"" \
                "echo \"char ${tag}_end$number \$&${tag}_end$number\""
        }
        lappend lines "set holds = 1"
        set number 0
        dict for {output level} $outputs {
            if {$level} {
                lappend lines "if ${tag}_peak$number <= [format %g [expr {(1.0 - $setup_limit) * $vdd}]]"
            } else {
                lappend lines "if ${tag}_peak$number >= [format %g [expr {$setup_limit * $vdd}]]"
            }
            lappend lines "  set holds = 0" "end"
            incr number
        }
        lappend lines "destroy all"
        if {$trial >= 2} {
            lappend lines "if \$holds = 1" "  let setup_pass = setup_s" "else" "  let setup_fail = setup_s" "end"
        }
    }
    return $lines
}

# The latest arrival of the input at which the outputs hold, from an early end at which
# they hold and a late end at which they do not: the bracket is halved setup_steps times
# and its early end returned, ns. MEASURE takes the trial's number and the setup, and
# returns whether the outputs held.
proc ::lineslice::char::bisect {measure early late} {
    variable setup_steps
    if {![{*}$measure 0 $early]} {
        error "the outputs pulse even with the input settled before the clock rises (setup [format %.4f $early] ns)"
    }
    if {[{*}$measure 1 $late]} {
        error "the outputs hold even with the input rising after the clock (setup [format %.4f $late] ns), so the bracket holds no limit"
    }
    set pass $early
    set fail $late
    for {set trial 2} {$trial < $setup_steps + 2} {incr trial} {
        set middle [expr {($pass + $fail) / 2.0}]
        if {[{*}$measure $trial $middle]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return $pass
}

# One logged trial of a setup point, which must lie where the bisection asks for it. Its
# outputs must be back at their precharged levels by its end, and they hold when none
# moved away from that level by setup_limit of VDD.
proc ::lineslice::char::setup_trial {id values vdd outputs trial setup} {
    variable setup_agreement
    variable setup_limit
    variable settled
    set tag ${id}_k$trial
    set logged [expr {[dict get $values ${tag}_s] * 1e9}]
    if {abs($logged - $setup) > $setup_agreement} {
        error "trial $trial ran at a setup of [format %.6f $logged] ns, where the bisection asks for [format %.6f $setup] ns"
    }
    set holds 1
    set number 0
    dict for {output level} $outputs {
        set rail [expr {$level * $vdd}]
        set end [dict get $values ${tag}_end$number]
        if {abs($end - $rail) > $settled * $vdd} {
            error "$output at [format %.3f $end] V at the end of trial $trial, not settled; raise setup_settle"
        }
        if {abs([dict get $values ${tag}_peak$number] - $rail) >= $setup_limit * $vdd} {
            set holds 0
        }
        incr number
    }
    return $holds
}

# Setup of one point from the logs, ns
proc ::lineslice::char::setup_value {description run id values vdd} {
    set bracket [setup_bracket [dict get $run slew] [dict get $run related_slew]]
    set outputs [setup_outputs $description [dict get $run related]]
    return [bisect [list ::lineslice::char::setup_trial $id $values $vdd $outputs] \
        [dict get $bracket early] [dict get $bracket late]]
}

# deck

# The deck of some runs, by default the whole plan of the cell; the runs are numbered
# from offset
proc ::lineslice::char::deck {description corner_name netlist active {runs {}} {offset 0}} {
    variable lead
    variable leak_drift
    variable leak_follow
    variable step
    variable max_step
    variable standard_slew
    variable standard_load
    variable leak_average
    set corner [corner $corner_name]
    set cell [dict get $description cell]
    set vdd [dict get $corner vdd]
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file exists $models]} {
        fail "no kit models at $models"
    }
    lassign [read_netlist $netlist $cell] order
    set ports [dict get $description ports]
    if {[lsort $order] ne [lsort [dict keys $ports]]} {
        fail "$cell: ports of $netlist ([join $order]) differ from the description ([join [dict keys $ports]])"
    }

    set lines [list "* $cell at $corner_name, written by lineslice char" \
        ".lib $models [dict get $corner models]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=$vdd" \
        ".include [file normalize $netlist]" \
        "Xdut [join $order] $cell"]
    dict for {supply use} [supplies $description] {
        lappend lines "Vs_$supply $supply 0 [expr {$use eq "power" ? "{vdd}" : 0}]"
    }
    foreach input [inputs $description] {
        lappend lines "Vp_$input $input 0 PWL(0 0 1n 0)"
    }
    foreach output [outputs $description] {
        lappend lines "Cl_$output $output 0 1f"
    }
    lappend lines ".control" "set num_threads=1"

    set plan [expr {[llength $runs] ? $runs : [plan $description $active]}]
    set clocks [precharge_of $description]
    set keys {}
    set index $offset
    foreach run $plan {
        set id r$index
        incr index
        if {[dict get $run kind] eq "setup"} {
            lappend lines {*}[setup_lines $description $corner_name $run $id]
            lappend keys {*}[setup_keys $description $run $id]
            continue
        }
        set held [held $description {}]
        set raised [expr {[dict exists $run clock] ? [dict keys [dict get $run clock]] : {}}]
        switch -- [dict get $run kind] {
            arc {
                set held [held $description [dict get $run state]]
                set moving [dict get $run input]
                set slew [dict get $run slew]
                set load [dict get $run load]
            }
            capacitance {
                set moving [dict get $run input]
                set slew $standard_slew
                set load $standard_load
            }
            leakage {
                set held [held $description [dict get $run state]]
                set moving ""
                set load 0
                set raised [lmap clock $clocks {
                    if {[dict get $held $clock]} {set clock} else continue
                }]
            }
        }
        set evaluation [expr {[llength $raised] > 0}]

        # a run in evaluation starts in precharge and raises its clocks at the lead
        foreach clock $raised {
            set times [schedule $standard_slew 1 0 0 [settle_of $description]]
            dict set held $clock 0
            set rise [dict get $times clock_rise]
            set ramp [dict get $times clock_ramp]
            set pwl [format "0 0 %.4fn 0 %.4fn %g" $rise [expr {$rise + $ramp}] $vdd]
            if {$moving ne ""} {
                set times [schedule $slew 1 [precharge_tail $description $load] [evaluation_tail $description $load] \
                    [settle_of $description]]
                set fall [dict get $times clock_fall]
                append pwl [format " %.4fn %g %.4fn 0" $fall $vdd [expr {$fall + $ramp}]]
            }
            lappend lines "alter @vp_[string tolower $clock]\[pwl\] = \[ $pwl \]"
        }
        foreach input [inputs $description] {
            if {$input ne $moving && $input ni $raised} {
                lappend lines "alter @vp_[string tolower $input]\[pwl\] = \[ 0 [expr {[dict get $held $input] * $vdd}] \]"
            }
        }
        foreach output [outputs $description] {
            lappend lines "alter cl_[string tolower $output] = [format %g [expr {$load * 1e-12}]]"
        }

        # leakage is the power of every source, inputs too, since gate current flows
        # from a high input
        if {$moving eq ""} {
            set terms [list "$vdd * i(vs_[string tolower [power_supply $description]])"]
            dict for {input value} $held {
                if {$value || $input in $raised} {
                    lappend terms "$vdd * i(vp_[string tolower $input])"
                }
            }
            if {$evaluation} {
                # An operating point may find the dynamic node low with the clock high
                # and every input low, so the state is reached by a transient from
                # precharge. The trapezoidal rule leaves its source currents ringing by
                # tens of nanoamperes, so this transient alone runs with Gear's method,
                # which gave the operating point's leakage to four digits.
                set from [expr {$rise + $ramp + [settle_of $description]}]
                set to [expr {$from + $leak_average}]
                set quarter [expr {$leak_average / 4.0}]
                set tenth [expr {$leak_follow / 10.0}]
                set power "-([join $terms { + }])"
                lappend lines "option method=gear" \
                    [format "tran %s %.4fn 0 %s" $step $to $max_step] \
                    "let ${id}_w = $power" \
                    [format "meas tran ${id}_e integ ${id}_w from=%.4fn to=%.4fn" $from $to] \
                    "let ${id}_p = ${id}_e / [format %g [expr {$leak_average * 1e-9}]]" \
                    [format "meas tran ${id}_first avg ${id}_w from=%.4fn to=%.4fn" $from [expr {$from + $quarter}]] \
                    [format "meas tran ${id}_last avg ${id}_w from=%.4fn to=%.4fn" [expr {$to - $quarter}] $to] \
                    "let ${id}_moved = abs(${id}_last - ${id}_first) / abs(${id}_last)" \
                    "if ${id}_moved > $leak_drift" \
                    [format "  tran 1n %gn 0 %gn" $leak_follow [expr {$tenth / 10.0}]] \
                    "  let ${id}_w = $power" \
                    [format "  meas tran ${id}_first avg ${id}_w from=%gn to=%gn" [expr {$leak_follow - 2 * $tenth}] [expr {$leak_follow - $tenth}]] \
                    [format "  meas tran ${id}_last avg ${id}_w from=%gn to=%gn" [expr {$leak_follow - $tenth}] $leak_follow] \
                    "  let ${id}_p = ${id}_last" \
                    "  let ${id}_moved = abs(${id}_last - ${id}_first) / abs(${id}_last)" \
                    "end" \
                    "option method=trap" \
                    "echo \"char ${id}_moved \$&${id}_moved\""
                lappend keys ${id}_moved
            } else {
                lappend lines "op" "let ${id}_p = -([join $terms { + }])"
            }
            lappend lines "echo \"char ${id}_p \$&${id}_p\""
            lappend keys ${id}_p
            lappend lines "destroy all"
            continue
        }

        # the input rises at t0 and falls at back; each window ends one settle time
        # after its ramp, a precharging one later
        if {!$evaluation} {
            set times [schedule $slew 0 [precharge_tail $description $load] 0 [settle_of $description]]
        }
        dict with times {}
        set pwl [format "0 0 %.4fn 0 %.4fn %g %.4fn %g %.4fn 0" $t0 [expr {$t0 + $ramp}] $vdd $back $vdd [expr {$back + $ramp}]]
        lappend lines "alter @vp_[string tolower $moving]\[pwl\] = \[ $pwl \]"
        # a little past the end, so the level there lies inside the run
        set returns [returns $run]
        set end [expr {$returns ? $t2 : $t1}]
        lappend lines [format "tran %s %.4fn 0 %s" $step [expr {$end + 0.01}] $max_step]
        set half [expr {$vdd / 2.0}]
        set low [expr {$vdd * 0.2}]
        set high [expr {$vdd * 0.8}]
        set source i(vp_[string tolower $moving])
        set supply i(vs_[string tolower [power_supply $description]])
        set measures [list ${id}_q1 "integ $supply from=[format %.4fn $t0] to=[format %.4fn $t1]"]
        if {!$evaluation} {
            lappend measures ${id}_q2 "integ $supply from=[format %.4fn $t1] to=[format %.4fn $t2]"
        }
        lappend measures ${id}_c1 "integ $source from=[format %.4fn $t0] to=[format %.4fn $t1]"
        if {$returns} {
            lappend measures ${id}_c2 "integ $source from=[format %.4fn $back] to=[format %.4fn $t2]"
        }
        if {[dict get $run kind] eq "arc"} {
            set in v($moving)
            set number 0
            foreach arc [dict get $run arcs] {
                set tag ${id}_a$number
                incr number
                set output v([dict get $arc output])
                if {[dict get $arc sense] eq "positive_unate"} {
                    lassign {rise fall} first second
                } else {
                    lassign {fall rise} first second
                }
                # in evaluation the output returns with the clock, which is not this arc
                set windows [expr {$evaluation ? {1} : {1 2}}]
                foreach edge [list $first $second] window {1 2} direction {rise fall} {
                    if {$window ni $windows} {
                        continue
                    }
                    lappend measures ${tag}_d$window "trig $in val=$half $direction=1 targ $output val=$half $edge=1"
                    if {$edge eq "rise"} {
                        lappend measures ${tag}_t$window "trig $output val=$low rise=1 targ $output val=$high rise=1"
                    } else {
                        lappend measures ${tag}_t$window "trig $output val=$high fall=1 targ $output val=$low fall=1"
                    }
                }
                lappend measures ${tag}_v1 "find $output at=[format %.4fn $t1]"
                if {$returns} {
                    lappend measures ${tag}_v2 "find $output at=[format %.4fn $t2]"
                }
            }
        }
        foreach {name measure} $measures {
            lappend lines "meas tran $name $measure"
        }
        foreach {name measure} $measures {
            lappend lines "echo \"char $name \$&$name\""
            lappend keys $name
        }
        lappend lines "destroy all"
    }
    lappend lines "echo \"char end\"" "quit" ".endc" ".end" ""
    return [list [join $lines \n] $plan $keys]
}

proc ::lineslice::char::power_supply {description} {
    dict for {supply use} [supplies $description] {
        if {$use eq "power"} {
            return $supply
        }
    }
    fail "[dict get $description cell]: no power port"
}

proc ::lineslice::char::spiceinit {} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103.osdi psp103_nqs.osdi} {
        set path [file join $osdi $model]
        if {![file exists $path]} {
            fail "no kit model $path"
        }
        lappend lines "osdi $path"
    }
    return [join $lines \n]\n
}

# results

# Values of the keys a run printed; a key missing, doubled or not a number fails the run
proc ::lineslice::char::parse_log {path keys} {
    if {![file exists $path]} {
        fail "no ngspice log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    set ended 0
    foreach line [split $text \n] {
        if {![regexp {^char\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "char end"} {
            set ended 1
            continue
        }
        lassign $words - key value
        if {[llength $words] != 3 || ![string is double -strict $value]} {
            fail "$path: unparsable measurement '$line'"
        }
        if {[dict exists $values $key]} {
            fail "$path: $key printed twice"
        }
        if {$key ni $keys} {
            fail "$path: unexpected measurement $key"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "$path: no measurement $key"
        }
    }
    if {!$ended} {
        fail "$path: ngspice stopped before the end of the deck"
    }
    return $values
}

# Tables, capacitances, leakage and setup of one cell and corner from the values of its run
proc ::lineslice::char::tables {description corner_name plan values} {
    variable leak_drift
    variable slews
    set loads [loads_of $description]
    variable setup_slews
    variable setup_clock_slews
    variable standard_slew
    variable standard_load
    variable settled
    set cell [dict get $description cell]
    set vdd [dict get [corner $corner_name] vdd]

    # leakage, W, per state of the inputs that reach a device
    set leakage {}
    foreach run $plan id [run_ids $plan] {
        if {[dict get $run kind] eq "leakage"} {
            if {[dict exists $values ${id}_moved] && [dict get $values ${id}_moved] > $leak_drift} {
                fail "$cell $corner_name: leakage of [when [dict get $run state]] still moves by [format %.3g [expr {[dict get $values ${id}_moved] * 100}]] % at the end of its run"
            }
            set entry [list [dict get $run state] [dict get $values ${id}_p]]
            if {[dict exists $run groups]} {
                lappend entry [dict get $run groups]
            }
            lappend leakage $entry
        }
    }
    if {![llength $leakage]} {
        fail "$cell: no leakage state was simulated"
    }

    set timing {}
    set capacitance {}
    foreach run $plan id [run_ids $plan] {
        set kind [dict get $run kind]
        if {$kind in {leakage setup}} {
            continue
        }
        set evaluation [dict exists $run clock]
        set returns [returns $run]
        foreach key [expr {$evaluation ? {q1 c1 c2} : {q1 q2 c1 c2}}] {
            if {$key ne "c2" || $returns} {
                set $key [dict get $values ${id}_$key]
            }
        }
        if {$kind eq "capacitance"} {
            dict set capacitance [dict get $run input] [list [expr {-$c1 / $vdd}] [expr {$c2 / $vdd}]]
            continue
        }
        set input [dict get $run input]
        set slew [dict get $run slew]
        set load [dict get $run load]
        set held [held $description [dict get $run state]]
        set precharged $held
        if {$evaluation} {
            set held [dict merge $held [dict get $run clock]]
        }

        # the supplies charge the load of every output that rises in a window
        set times [schedule $slew $evaluation [precharge_tail $description $load] [evaluation_tail $description $load] \
            [settle_of $description]]
        set before [leakage_of $leakage [dict merge $held [list $input 0]]]
        set after [leakage_of $leakage [dict merge $held [list $input 1]]]
        set window_ns [expr {[dict get $times t1] - [dict get $times t0]}]
        set leak_energy1 [expr {($before + $after) / 2.0 * $window_ns * 1e-9}]
        set window_ns [expr {[dict get $times t2] - [dict get $times t1]}]
        set leak_energy2 [expr {($before + $after) / 2.0 * $window_ns * 1e-9}]
        set rising {1 0 2 0}
        dict for {output expression} [dict get $description functions] {
            set low [evaluate $expression [dict merge $held [list $input 0]]]
            set high [evaluate $expression [dict merge $held [list $input 1]]]
            if {$high > $low} {
                dict incr rising 1
            } elseif {$low > $high} {
                dict incr rising 2
            }
        }
        set cv2 [expr {$load * 1e-12 * $vdd * $vdd}]

        set number 0
        foreach arc [dict get $run arcs] {
            set tag ${id}_a$number
            incr number
            set output [dict get $arc output]
            set positive [expr {[dict get $arc sense] eq "positive_unate"}]

            # the output must sit on its rail at the end of each window, in evaluation
            # back at its precharged level after the second
            set windows [expr {$evaluation ? {1} : {1 2}}]
            foreach window [expr {$returns ? {1 2} : {1}}] {
                set rail [expr {($positive ^ ($window == 2)) ? $vdd : 0.0}]
                if {$evaluation && $window == 2} {
                    set rail [expr {[evaluate [dict get $description functions $output] \
                        [dict merge $precharged [list $input 0]]] * $vdd}]
                }
                set level [dict get $values ${tag}_v$window]
                if {abs($level - $rail) > $settled * $vdd} {
                    fail "$cell $corner_name: $output at [format %.3f $level] V, not settled at the end of window $window ($input, slew $slew, load $load); raise the settle time"
                }
            }

            foreach window $windows {
                set edge [expr {($positive ^ ($window == 2)) ? "rise" : "fall"}]
                set delay [expr {[dict get $values ${tag}_d$window] * 1e9}]
                set transition [expr {[dict get $values ${tag}_t$window] * 1e9}]
                set energy [expr {-[set q$window] * $vdd}]
                set internal [expr {$energy - [set leak_energy$window] - [dict get $rising $window] * $cv2}]
                set key [list $output $input]
                merge_point timing $key cell_$edge $slew $load $delay
                merge_point timing $key ${edge}_transition $slew $load $transition
                merge_point timing $key ${edge}_power $slew $load [expr {$internal * 1e12}]
                dict set timing $key sense [dict get $arc sense]
                dict set timing $key edges [output_edges $arc]
            }
        }
        if {$slew == $standard_slew && $load == $standard_load && ![dict exists $capacitance $input]} {
            dict set capacitance $input [list [expr {-$c1 / $vdd}] [expr {$c2 / $vdd}]]
        }
    }

    # every table full, or for a cell of bits, which takes its slices' tables, every
    # value at the standard point (slice_timing)
    dict for {key groups} [expr {[bitwise $description] ? {} : $timing}] {
        foreach edge [dict get $groups edges] {
            foreach table [list cell_$edge ${edge}_transition ${edge}_power] {
                foreach slew $slews {
                    foreach load $loads {
                        if {![dict exists $groups $table $slew $load]} {
                            fail "$cell $corner_name: $table of [join $key { from }] has no value at slew $slew, load $load"
                        }
                    }
                }
            }
        }
    }
    foreach input [inputs $description] {
        if {![dict exists $capacitance $input]} {
            fail "$cell $corner_name: no capacitance for $input"
        }
    }

    # setup, ns, by input, its slew and the clock's
    set setup {}
    foreach run $plan id [run_ids $plan] {
        if {[dict get $run kind] ne "setup"} {
            continue
        }
        set input [dict get $run input]
        set slew [dict get $run slew]
        set clock_slew [dict get $run related_slew]
        if {[catch {setup_value $description $run $id $values $vdd} value]} {
            fail "$cell $corner_name: setup of $input to [dict get $run related], slews $slew and $clock_slew: $value"
        }
        dict set setup $input related [dict get $run related]
        dict set setup $input values $slew $clock_slew [guarded_setup $value]
    }
    dict for {clock constrained} [expr {[tiled $description] ? {} : [setup_of $description]}] {
        foreach input $constrained {
            foreach slew $setup_slews {
                foreach clock_slew $setup_clock_slews {
                    if {![dict exists $setup $input values $slew $clock_slew]} {
                        fail "$cell $corner_name: setup of $input to $clock has no value at slews $slew and $clock_slew"
                    }
                }
            }
        }
    }
    return [dict create timing $timing capacitance $capacitance leakage $leakage setup $setup]
}

proc ::lineslice::char::run_ids {plan} {
    set ids {}
    for {set index 0} {$index < [llength $plan]} {incr index} {
        lappend ids r$index
    }
    return $ids
}

# Times of a transient, ns: the input rises at t0 and falls at back, and the windows end
# at t1 and t2, the second one tail later. In evaluation the clock rises first and falls
# at t1, and the input falls once the clock is low again.
proc ::lineslice::char::schedule {slew {evaluation 0} {tail 0} {first_tail 0} {settle_time {}}} {
    variable lead
    variable settle
    variable clock_hold
    variable standard_slew
    set after [expr {$settle_time eq "" ? $settle : $settle_time}]
    set ramp [expr {$slew / 0.6}]
    if {!$evaluation} {
        set t1 [expr {$lead + $ramp + $after}]
        return [dict create t0 $lead t1 $t1 back $t1 t2 [expr {$t1 + $ramp + $after + $tail}] ramp $ramp]
    }
    set clock_ramp [expr {$standard_slew / 0.6}]
    set t0 [expr {$lead + $clock_ramp + $clock_hold + $first_tail}]
    set t1 [expr {$t0 + $ramp + $after + $first_tail}]
    set back [expr {$t1 + $clock_ramp}]
    return [dict create t0 $t0 t1 $t1 back $back t2 [expr {$back + $ramp + $after + $tail}] ramp $ramp \
        clock_rise $lead clock_fall $t1 clock_ramp $clock_ramp]
}

# A data run in evaluation ends with its first window but at the standard point, where
# the input's fall capacitance is taken on its return. The clock's runs see the outputs
# precharge again in every side state.
proc ::lineslice::char::returns {run} {
    variable standard_slew
    variable standard_load
    if {![dict exists $run clock]} {
        return 1
    }
    return [expr {[dict get $run slew] == $standard_slew && [dict get $run load] == $standard_load}]
}

# Time added to the settling of the edge on which a dynamic cell precharges, ns. Its
# high-skew output stage pulls down slowly, so at the slow corner and 60 fF the outputs
# of row_tap_dom need 2.4 ns to come within 2 % of their rails.
proc ::lineslice::char::precharge_tail {description load} {
    variable precharge_settle
    if {![llength [precharge_of $description]]} {
        return 0
    }
    return [expr {$precharge_settle * $load}]
}

# Time added to the hold after the clock's evaluating edge and to the first window of a
# data run in evaluation, ns, where a precharged output falls on a rising input. Such
# an output has just risen on the clock, and the NAND of a DOE gate pulls its output up
# through one narrow PMOS, so it is given as long as a precharge.
proc ::lineslice::char::evaluation_tail {description load} {
    variable falls_in_evaluation
    set cell [dict get $description cell]
    if {![info exists falls_in_evaluation] || ![dict exists $falls_in_evaluation $cell]} {
        set falls 0
        foreach arc [arcs $description] {
            if {[dict exists $arc clock] && [dict get $arc sense] eq "negative_unate"} {
                set falls 1
            }
        }
        dict set falls_in_evaluation $cell $falls
    }
    return [expr {[dict get $falls_in_evaluation $cell] ? [precharge_tail $description $load] : 0}]
}

# Several side states give the slowest delay and transition and the largest energy
proc ::lineslice::char::merge_point {tablesVar key table slew load value} {
    upvar 1 $tablesVar tables
    if {[dict exists $tables $key $table $slew $load]} {
        set value [expr {max($value, [dict get $tables $key $table $slew $load])}]
    }
    dict set tables $key $table $slew $load $value
}

proc ::lineslice::char::leakage_of {leakage state} {
    foreach entry $leakage {
        lassign $entry known power
        set match 1
        dict for {name value} $known {
            if {[dict exists $state $name] ? [dict get $state $name] != $value : $value != 0} {
                set match 0
                break
            }
        }
        if {$match} {
            return $power
        }
    }
    fail "no leakage state matches [list $state]"
}

# Liberty

proc ::lineslice::char::number {value} {
    return [format %.6g $value]
}

proc ::lineslice::char::liberty_cell {description results} {
    variable slews
    set loads [loads_of $description]
    variable setup_clock_slews
    set cell [dict get $description cell]
    set area [expr {[dict get $description width] * [dict get $description height]}]
    set leakage [dict get $results leakage]
    set lines [list "  cell ($cell) \{" \
        "    area : [number $area];" \
        "    cell_leakage_power : [number [expr {[leakage_mean $leakage] * 1e12}]];"]
    if {[llength $leakage] > 1} {
        foreach entry $leakage {
            lassign $entry state power
            lappend lines "    leakage_power () \{" \
                "      value : [number [expr {$power * 1e12}]];" \
                "      when : \"[when $state]\";" \
                "    \}"
        }
    }
    set max_slew [lindex $slews end]
    set max_load [lindex $loads end]
    dict for {port info} [dict get $description ports] {
        switch -- [dict get $info class] {
            input {
                lassign [dict get $results capacitance $port] rise fall
                set slowest $max_slew
                if {[dict exists [setup_of $description] $port]} {
                    set slowest [lindex $setup_clock_slews end]
                }
                lappend lines "    pin ($port) \{" \
                    "      direction : input;" \
                    "      max_transition : [number $slowest];" \
                    "      capacitance : [number [expr {($rise + $fall) / 2.0 * 1e12}]];" \
                    "      rise_capacitance : [number [expr {$rise * 1e12}]];" \
                    "      fall_capacitance : [number [expr {$fall * 1e12}]];"
                if {[dict exists $results setup $port]} {
                    lappend lines {*}[setup_group_lines [dict get $results setup $port]]
                }
                lappend lines "    \}"
            }
            output {
                lappend lines "    pin ($port) \{" \
                    "      direction : output;" \
                    "      function : \"[dict get $description functions $port]\";" \
                    "      max_capacitance : [number $max_load];"
                dict for {key groups} [dict get $results timing] {
                    lassign $key output input
                    if {$output ne $port} {
                        continue
                    }
                    lappend lines "      timing () \{" \
                        "        related_pin : \"$input\";" \
                        "        timing_sense : [dict get $groups sense];" \
                        "        timing_type : combinational;"
                    set edges [dict get $groups edges]
                    foreach edge $edges {
                        foreach table [list cell_$edge ${edge}_transition] {
                            lappend lines {*}[table_lines $table delay_template_5x5 [dict get $groups $table] $slews $loads]
                        }
                    }
                    lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$input\";"
                    foreach edge $edges {
                        lappend lines {*}[table_lines ${edge}_power energy_template_5x5 [dict get $groups ${edge}_power] $slews $loads]
                    }
                    lappend lines "      \}"
                }
                lappend lines "    \}"
            }
        }
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Mean leakage over every state of the inputs. States taken by group add up as the bits
# of an array do: the all-low state, plus for each group its mean less the all-low state.
proc ::lineslice::char::leakage_mean {leakage} {
    set total 0.0
    foreach entry $leakage {
        set total [expr {$total + [lindex $entry 1]}]
    }
    if {[llength [lindex $leakage 0]] < 3} {
        return [expr {$total / [llength $leakage]}]
    }
    set sums [dict create]
    foreach entry $leakage {
        lassign $entry state power groups
        if {[tcl::mathop::+ {*}[dict values $state]] == 0} {
            set low $power
        }
        foreach group $groups {
            dict lappend sums $group $power
        }
    }
    if {![info exists low]} {
        fail "no leakage state has every group low"
    }
    set mean $low
    dict for {group powers} $sums {
        set mean [expr {$mean + [tcl::mathop::+ {*}$powers] / [llength $powers] - $low}]
    }
    return $mean
}

proc ::lineslice::char::when {state} {
    set terms {}
    dict for {name value} $state {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# A table by slew and load, or by the two indices given
proc ::lineslice::char::table_lines {name template values {first {}} {second {}}} {
    variable slews
    variable loads
    if {![llength $first]} {
        set first $slews
        set second $loads
    }
    set rows {}
    foreach row $first {
        lappend rows "\"[join [lmap column $second {number [dict get $values $row $column]}] {, }]\""
    }
    return [list "        $name ($template) \{" \
        "          index_1 (\"[join $first {, }]\");" \
        "          index_2 (\"[join $second {, }]\");" \
        "          values ( \\" \
        "            [join $rows ", \\\n            "] \\" \
        "          );" \
        "        \}"]
}

# The setup of an input to the rising edge of its clock, by the input's slew and the
# clock's
proc ::lineslice::char::setup_group_lines {setup} {
    variable setup_slews
    variable setup_clock_slews
    return [list "      timing () \{" \
        "        related_pin : \"[dict get $setup related]\";" \
        "        timing_type : setup_rising;" \
        {*}[table_lines rise_constraint [setup_template] [dict get $setup values] $setup_slews $setup_clock_slews] \
        "      \}"]
}

proc ::lineslice::char::setup_template {} {
    variable setup_slews
    variable setup_clock_slews
    return setup_template_[llength $setup_slews]x[llength $setup_clock_slews]
}

proc ::lineslice::char::liberty_library {corner_name run cells} {
    variable slews
    variable loads
    variable setup_slews
    variable setup_clock_slews
    set corner [corner $corner_name]
    set name lineslice_[dict get $corner suffix]
    set lines [list "/* $name, written by lineslice char */" "library ($name) \{" \
        "  comment : \"$run\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.005;" \
        "  default_input_pin_cap : 0.005;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [number [lindex $slews end]];" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $corner temp];" \
        "  nom_voltage : [format %.2f [dict get $corner vdd]];" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [dict get $corner temp];" \
        "    voltage : [format %.2f [dict get $corner vdd]];" \
        "  \}" \
        "  default_operating_conditions : $name;"]
    foreach {kind template} {lu_table_template delay_template_5x5 power_lut_template energy_template_5x5} {
        lappend lines "  $kind ($template) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[join $slews {, }]\");" \
            "    index_2 (\"[join $loads {, }]\");" \
            "  \}"
    }
    # only a library that holds a setup names its template
    set constraint [setup_template]
    if {[lsearch -glob $cells "*($constraint)*"] >= 0} {
        lappend lines "  lu_table_template ($constraint) \{" \
            "    variable_1 : constrained_pin_transition;" \
            "    variable_2 : related_pin_transition;" \
            "    index_1 (\"[join $setup_slews {, }]\");" \
            "    index_2 (\"[join $setup_clock_slews {, }]\");" \
            "  \}"
    }
    foreach cell $cells {
        lappend lines $cell
    }
    lappend lines "\}" ""
    return [join $lines \n]
}

# job pool

# Runs ngspice on each job's deck in its folder, at most limit at a time, and returns the
# jobs that failed with the reason, or an empty list. A job is its name, folder, weight
# and deck, and may add a command that, once its run has ended well, returns further
# jobs; the queue stays heaviest first.
proc ::lineslice::char::run_pool {jobs limit} {
    variable pool
    set pool [dict create queue [lsort -real -decreasing -index 2 $jobs] running 0 failed {}]
    while {[dict get $pool running] < $limit && [llength [dict get $pool queue]]} {
        start_next
    }
    while {[dict get $pool running] > 0} {
        vwait ::lineslice::char::wake
    }
    return [dict get $pool failed]
}

proc ::lineslice::char::start_next {} {
    variable pool
    set queue [dict get $pool queue]
    if {![llength $queue]} {
        return
    }
    set queue [lassign $queue job]
    dict set pool queue $queue
    lassign $job name folder - deck
    set log [file rootname $deck].log
    set command {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1}
    if {[catch {open [list | sh -c $command sh $folder $deck $log] r} channel]} {
        dict lappend pool failed [list $name "could not start ngspice: $channel"]
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::lineslice::char::job_done $channel $job]
    dict incr pool running
}

proc ::lineslice::char::job_done {channel job} {
    variable pool
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    lassign $job name folder - deck then
    if {[catch {close $channel} message]} {
        set log [file join $folder [file rootname $deck].log]
        dict lappend pool failed [list $name "ngspice failed ($log): [lindex [split $message \n] 0]"]
    } elseif {[llength $then]} {
        if {[catch {uplevel #0 $then} more]} {
            dict lappend pool failed [list $name $more]
        } elseif {[llength $more]} {
            dict set pool queue [lsort -real -decreasing -index 2 [concat [dict get $pool queue] $more]]
        }
    }
    dict incr pool running -1
    start_next
    set ::lineslice::char::wake 1
}

proc ::lineslice::char::processors {} {
    if {[info exists ::env(LINESLICE_JOBS)] && [string is integer -strict $::env(LINESLICE_JOBS)]} {
        return [expr {max(1, $::env(LINESLICE_JOBS))}]
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

proc ::lineslice::char::simulator {} {
    if {[catch {exec ngspice --version} text] && ![regexp {ngspice-\d+} $text]} {
        fail "ngspice does not run: $text"
    }
    if {![regexp {ngspice-[0-9.]+} $text version]} {
        fail "cannot read the ngspice version from '$text'"
    }
    return $version
}

# top level

# Characterises cells at corners: writes the decks and logs of each cell and corner in
# build/char/CORNER/CELL (screen1.sp and on where side states are screened, then run1.sp
# and on) and its cell.lib, and then each corner's library from every cell.lib there
proc ::lineslice::char::run {cells corner_names build extracted {limit 0}} {
    variable decks
    foreach corner_name $corner_names {
        corner $corner_name
    }
    if {$limit <= 0} {
        set limit [processors]
    }
    set version [simulator]

    set jobs {}
    set decks [dict create]
    foreach cell $cells {
        set description [read_description [file join $build cells $cell.tcl]]
        set netlist [file join $extracted $cell.spice]
        lassign [read_netlist $netlist $cell] order active devices
        foreach corner_name $corner_names {
            set name "$cell $corner_name"
            set folder [file join $build char $corner_name $cell]
            file delete -force $folder
            file mkdir $folder
            write [file join $folder .spiceinit] [spiceinit]
            set plan [plan $description $active]
            set runs [screen $plan [screen_points_of $description]]
            if {[bitwise $description]} {
                set plan [standard_point $plan]
                set runs {}
            }
            dict set decks $name [dict create description $description netlist $netlist \
                active $active devices $devices folder $folder plan $plan]
            if {[llength $runs]} {
                lappend jobs {*}[part_jobs $name screen $runs]
            } else {
                lappend jobs {*}[part_jobs $name run $plan]
            }
        }
    }

    set errors {}
    foreach failure [run_pool $jobs $limit] {
        lassign $failure name reason
        dict set errors $name $reason
    }
    set all [dict create]
    dict for {name entry} $decks {
        if {[dict exists $errors $name]} {
            continue
        }
        lassign $name cell corner_name
        if {[catch {
            if {![dict exists $entry run]} {
                fail "$name: no run followed the screen"
            }
            set description [dict get $entry description]
            set values [read_logs [dict get $entry folder] [dict get $entry run logs]]
            dict set all $name [list $description [tables $description $corner_name [dict get $entry plan] $values]]
        } message]} {
            dict set errors $name $message
        }
    }
    dict for {name entry} $all {
        lassign $name cell corner_name
        lassign $entry description results
        if {[catch {
            if {[tiled $description]} {
                dict set results setup [slice_setup $description $corner_name $all]
            }
            if {[bitwise $description]} {
                dict set results timing [slice_timing $description $corner_name $all [dict get $results timing]]
            }
            write [file join [dict get $decks $name folder] cell.lib] [liberty_cell $description $results]\n
        } message]} {
            dict set errors $name $message
        }
    }
    if {[dict size $errors]} {
        set lines [lmap {name reason} $errors {string cat "$name: " $reason}]
        fail "[dict size $errors] of [dict size $decks] runs failed\n[join $lines \n]"
    }

    set written {}
    foreach corner_name $corner_names {
        lappend written [write_library $build $corner_name $version]
    }
    return $written
}

# Writes the decks of a stage, screen or run, of one cell and corner, and returns their
# jobs. Runs are split into decks of at most part_weight device-nanoseconds, so a large
# cell spreads over the processors. A screen's last deck to end starts the run.
proc ::lineslice::char::part_jobs {name stage runs} {
    variable decks
    variable part_weight
    set entry [dict get $decks $name]
    set description [dict get $entry description]
    set folder [dict get $entry folder]
    set devices [dict get $entry devices]
    set then [expr {$stage eq "screen" ? [list ::lineslice::char::after_screen $name] : {}}]

    set parts {}
    set start 0
    set weight 0.0
    for {set index 0} {$index < [llength $runs]} {incr index} {
        set more [expr {[run_length $description [lindex $runs $index]] * ($devices + 1)}]
        if {$index > $start && $weight + $more > $part_weight} {
            lappend parts [list $start [expr {$index - 1}] $weight]
            set start $index
            set weight 0.0
        }
        set weight [expr {$weight + $more}]
    }
    lappend parts [list $start [expr {[llength $runs] - 1}] $weight]

    set jobs {}
    set logs {}
    set number 0
    foreach part $parts {
        lassign $part first last weight
        incr number
        lassign [deck $description [lindex $name 1] [dict get $entry netlist] [dict get $entry active] \
            [lrange $runs $first $last] $first] text - keys
        write [file join $folder $stage$number.sp] $text
        lappend logs $stage$number.log $keys
        lappend jobs [list $name $folder $weight $stage$number.sp $then]
    }
    dict set decks $name $stage [dict create runs $runs logs $logs waiting [llength $parts]]
    return $jobs
}

# Once every screen deck of a cell and corner has ended, narrows its plan to the side
# states that the screen kept and returns the jobs of the run
proc ::lineslice::char::after_screen {name} {
    variable decks
    set waiting [expr {[dict get $decks $name screen waiting] - 1}]
    dict set decks $name screen waiting $waiting
    if {$waiting > 0} {
        return {}
    }
    set entry [dict get $decks $name]
    set values [read_logs [dict get $entry folder] [dict get $entry screen logs]]
    set plan [narrow [dict get $entry plan] [choose [dict get $entry screen runs] $values]]
    dict set decks $name plan $plan
    return [part_jobs $name run $plan]
}

# Values of the logs of one stage, each with its keys
proc ::lineslice::char::read_logs {folder logs} {
    set values [dict create]
    foreach {log keys} $logs {
        set values [dict merge $values [parse_log [file join $folder $log] $keys]]
    }
    return $values
}

# Simulated time of a run, ns, which with the device count sets its share of a deck
proc ::lineslice::char::run_length {description run} {
    variable standard_slew
    variable standard_load
    variable lead
    variable leak_average
    variable setup_steps
    switch -- [dict get $run kind] {
        leakage {
            if {[llength [lmap clock [precharge_of $description] {
                if {[dict get $run state $clock]} {set clock} else continue
            }]]} {
                return [expr {$lead + $standard_slew / 0.6 + [settle_of $description] + $leak_average}]
            }
            return 0.1
        }
        capacitance {
            return [dict get [schedule $standard_slew 0 [precharge_tail $description $standard_load] 0 [settle_of $description]] t2]
        }
        setup {
            set bracket [setup_bracket [dict get $run slew] [dict get $run related_slew]]
            set middle [expr {([dict get $bracket early] + [dict get $bracket late]) / 2.0}]
            return [expr {($setup_steps + 2) * [setup_stop $bracket $middle]}]
        }
    }
    set load [dict get $run load]
    set times [schedule [dict get $run slew] [dict exists $run clock] [precharge_tail $description $load] \
        [evaluation_tail $description $load] [settle_of $description]]
    return [dict get $times [expr {[returns $run] ? "t2" : "t1"}]]
}

proc ::lineslice::char::write_library {build corner_name version} {
    set corner [corner $corner_name]
    set groups {}
    foreach path [lsort [glob -nocomplain -directory [file join $build char $corner_name] */cell.lib]] {
        set channel [open $path r]
        lappend groups [string trimright [read $channel]]
        close $channel
    }
    if {![llength $groups]} {
        fail "no characterised cell at corner $corner_name"
    }
    set run [format "lineslice char on the netlists of signoff extract, %s, %s at %.2f V and %s C" \
        $version [dict get $corner models] [dict get $corner vdd] [dict get $corner temp]]
    set path [file join $build lib lineslice_[dict get $corner suffix].lib]
    write $path [liberty_library $corner_name $run $groups]
    return $path
}

proc ::lineslice::char::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
