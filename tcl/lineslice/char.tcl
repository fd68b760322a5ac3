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
    # share of VDD within which an output counts as settled at the end of a window
    variable settled 0.02
    # print step, and the largest internal step; against 1 ps, 4 ps moved the delays of
    # row_tap_inv by at most 0.19 ps and ran 3.6 times faster (doc/spec.md)
    variable step 1p
    variable max_step 4p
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
    return $description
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
# the input switches the output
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
        foreach input $support {
            set side [lsearch -all -inline -not -exact $support $input]
            set senses {}
            set sensitising {}
            foreach state [states $side] {
                set low [evaluate $expression [dict merge $state [list $input 0]]]
                set high [evaluate $expression [dict merge $state [list $input 1]]]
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
            lappend result [dict create input $input output $output \
                sense [lindex [dict keys $senses] 0] states $sensitising]
        }
    }
    return $result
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
# one transient for the capacitance of each input with no arc, and an operating point
# for every state of the inputs that reach a device. Arcs from one input in one side state
# share their transients, with every output carrying the same load.
proc ::lineslice::char::plan {description active} {
    variable slews
    variable loads
    set runs {}
    set groups [dict create]
    foreach arc [arcs $description] {
        foreach state [dict get $arc states] {
            dict lappend groups [list [dict get $arc input] $state] $arc
        }
    }
    set timed {}
    dict for {key group} $groups {
        lassign $key input state
        foreach slew $slews {
            foreach load $loads {
                lappend runs [dict create kind arc input $input arcs $group state $state slew $slew load $load]
            }
        }
        dict set timed $input 1
    }
    foreach input [inputs $description] {
        if {![dict exists $timed $input]} {
            lappend runs [dict create kind capacitance input $input]
        }
    }
    set leaking [lmap input [inputs $description] {
        if {$input in $active} {set input} else continue
    }]
    foreach state [states $leaking] {
        lappend runs [dict create kind leakage state $state]
    }
    return $runs
}

# deck

proc ::lineslice::char::deck {description corner_name netlist active} {
    variable lead
    variable settle
    variable step
    variable max_step
    variable standard_slew
    variable standard_load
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

    set plan [plan $description $active]
    set keys {}
    set index 0
    foreach run $plan {
        set id r$index
        incr index
        set held [held $description {}]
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
            }
        }
        foreach input [inputs $description] {
            if {$input ne $moving} {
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
                if {$value} {
                    lappend terms "$vdd * i(vp_[string tolower $input])"
                }
            }
            lappend lines "op" "let ${id}_p = -([join $terms { + }])"
            lappend lines "echo \"char ${id}_p \$&${id}_p\""
            lappend keys ${id}_p
            lappend lines "destroy all"
            continue
        }

        # the input rises at t0 and falls at t1; each window ends one settle time after
        # its ramp
        set ramp [expr {$slew / 0.6}]
        set t0 $lead
        set t1 [expr {$t0 + $ramp + $settle}]
        set t2 [expr {$t1 + $ramp + $settle}]
        set pwl [format "0 0 %.4fn 0 %.4fn %g %.4fn %g %.4fn 0" $t0 [expr {$t0 + $ramp}] $vdd $t1 $vdd [expr {$t1 + $ramp}]]
        lappend lines "alter @vp_[string tolower $moving]\[pwl\] = \[ $pwl \]"
        # a little past t2, so the level at t2 lies inside the run
        lappend lines [format "tran %s %.4fn 0 %s" $step [expr {$t2 + 0.01}] $max_step]
        set half [expr {$vdd / 2.0}]
        set low [expr {$vdd * 0.2}]
        set high [expr {$vdd * 0.8}]
        set source i(vp_[string tolower $moving])
        set supply i(vs_[string tolower [power_supply $description]])
        set measures [list \
            ${id}_q1 "integ $supply from=[format %.4fn $t0] to=[format %.4fn $t1]" \
            ${id}_q2 "integ $supply from=[format %.4fn $t1] to=[format %.4fn $t2]" \
            ${id}_c1 "integ $source from=[format %.4fn $t0] to=[format %.4fn $t1]" \
            ${id}_c2 "integ $source from=[format %.4fn $t1] to=[format %.4fn $t2]"]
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
                foreach edge [list $first $second] window {1 2} direction {rise fall} {
                    lappend measures ${tag}_d$window "trig $in val=$half $direction=1 targ $output val=$half $edge=1"
                    if {$edge eq "rise"} {
                        lappend measures ${tag}_t$window "trig $output val=$low rise=1 targ $output val=$high rise=1"
                    } else {
                        lappend measures ${tag}_t$window "trig $output val=$high fall=1 targ $output val=$low fall=1"
                    }
                }
                lappend measures ${tag}_v1 "find $output at=[format %.4fn $t1]"
                lappend measures ${tag}_v2 "find $output at=[format %.4fn $t2]"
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

# Tables, capacitances and leakage of one cell and corner from the values of its run
proc ::lineslice::char::tables {description corner_name plan values} {
    variable slews
    variable loads
    variable standard_slew
    variable standard_load
    variable settled
    set cell [dict get $description cell]
    set vdd [dict get [corner $corner_name] vdd]

    # leakage, W, per state of the inputs that reach a device
    set leakage {}
    foreach run $plan id [run_ids $plan] {
        if {[dict get $run kind] eq "leakage"} {
            lappend leakage [list [dict get $run state] [dict get $values ${id}_p]]
        }
    }
    if {![llength $leakage]} {
        fail "$cell: no leakage state was simulated"
    }

    set timing {}
    set capacitance {}
    foreach run $plan id [run_ids $plan] {
        set kind [dict get $run kind]
        if {$kind eq "leakage"} {
            continue
        }
        foreach key {q1 q2 c1 c2} {
            set $key [dict get $values ${id}_$key]
        }
        if {$kind eq "capacitance"} {
            dict set capacitance [dict get $run input] [list [expr {-$c1 / $vdd}] [expr {$c2 / $vdd}]]
            continue
        }
        set input [dict get $run input]
        set slew [dict get $run slew]
        set load [dict get $run load]
        set held [held $description [dict get $run state]]

        # the supplies charge the load of every output that rises in a window
        set window_ns [expr {[lindex [run_times $slew] 1] - [lindex [run_times $slew] 0]}]
        set before [leakage_of $leakage [dict merge $held [list $input 0]]]
        set after [leakage_of $leakage [dict merge $held [list $input 1]]]
        set leak_energy [expr {($before + $after) / 2.0 * $window_ns * 1e-9}]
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

            # the output must sit on its rail at the end of each window
            foreach window {1 2} {
                set rail [expr {($positive ^ ($window == 2)) ? $vdd : 0.0}]
                set level [dict get $values ${tag}_v$window]
                if {abs($level - $rail) > $settled * $vdd} {
                    fail "$cell $corner_name: $output at [format %.3f $level] V, not settled at the end of window $window ($input, slew $slew, load $load); raise the settle time"
                }
            }

            foreach window {1 2} {
                set edge [expr {($positive ^ ($window == 2)) ? "rise" : "fall"}]
                set delay [expr {[dict get $values ${tag}_d$window] * 1e9}]
                set transition [expr {[dict get $values ${tag}_t$window] * 1e9}]
                set energy [expr {-[set q$window] * $vdd}]
                set internal [expr {$energy - $leak_energy - [dict get $rising $window] * $cv2}]
                set key [list $output $input]
                merge_point timing $key cell_$edge $slew $load $delay
                merge_point timing $key ${edge}_transition $slew $load $transition
                merge_point timing $key ${edge}_power $slew $load [expr {$internal * 1e12}]
                dict set timing $key sense [dict get $arc sense]
            }
        }
        if {$slew == $standard_slew && $load == $standard_load && ![dict exists $capacitance $input]} {
            dict set capacitance $input [list [expr {-$c1 / $vdd}] [expr {$c2 / $vdd}]]
        }
    }

    # every table full
    dict for {key groups} $timing {
        foreach table {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            foreach slew $slews {
                foreach load $loads {
                    if {![dict exists $groups $table $slew $load]} {
                        fail "$cell $corner_name: $table of [join $key { from }] has no value at slew $slew, load $load"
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
    return [dict create timing $timing capacitance $capacitance leakage $leakage]
}

proc ::lineslice::char::run_ids {plan} {
    set ids {}
    for {set index 0} {$index < [llength $plan]} {incr index} {
        lappend ids r$index
    }
    return $ids
}

# window ends of a transient, ns
proc ::lineslice::char::run_times {slew} {
    variable lead
    variable settle
    set ramp [expr {$slew / 0.6}]
    set t1 [expr {$lead + $ramp + $settle}]
    return [list $lead $t1 [expr {$t1 + $ramp + $settle}]]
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
    variable loads
    set cell [dict get $description cell]
    set area [expr {[dict get $description width] * [dict get $description height]}]
    set leakage [dict get $results leakage]
    set total 0.0
    foreach entry $leakage {
        set total [expr {$total + [lindex $entry 1]}]
    }
    set lines [list "  cell ($cell) \{" \
        "    area : [number $area];" \
        "    cell_leakage_power : [number [expr {$total / [llength $leakage] * 1e12}]];"]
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
                lappend lines "    pin ($port) \{" \
                    "      direction : input;" \
                    "      max_transition : [number $max_slew];" \
                    "      capacitance : [number [expr {($rise + $fall) / 2.0 * 1e12}]];" \
                    "      rise_capacitance : [number [expr {$rise * 1e12}]];" \
                    "      fall_capacitance : [number [expr {$fall * 1e12}]];" \
                    "    \}"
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
                    foreach table {cell_rise rise_transition cell_fall fall_transition} {
                        lappend lines {*}[table_lines $table delay_template_5x5 [dict get $groups $table]]
                    }
                    lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$input\";"
                    foreach table {rise_power fall_power} {
                        lappend lines {*}[table_lines $table energy_template_5x5 [dict get $groups $table]]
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

proc ::lineslice::char::when {state} {
    set terms {}
    dict for {name value} $state {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

proc ::lineslice::char::table_lines {name template values} {
    variable slews
    variable loads
    set rows {}
    foreach slew $slews {
        lappend rows "\"[join [lmap load $loads {number [dict get $values $slew $load]}] {, }]\""
    }
    return [list "        $name ($template) \{" \
        "          index_1 (\"[join $slews {, }]\");" \
        "          index_2 (\"[join $loads {, }]\");" \
        "          values ( \\" \
        "            [join $rows ", \\\n            "] \\" \
        "          );" \
        "        \}"]
}

proc ::lineslice::char::liberty_library {corner_name run cells} {
    variable slews
    variable loads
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
    foreach cell $cells {
        lappend lines $cell
    }
    lappend lines "\}" ""
    return [join $lines \n]
}

# job pool

# Runs ngspice in each job's folder, at most limit at a time; returns the jobs that failed
# with the reason, and an empty list when all ended well
proc ::lineslice::char::run_pool {jobs limit} {
    variable pool
    set pool [dict create queue $jobs running 0 failed {}]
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
    lassign $job name folder
    set command {cd "$1" && exec ngspice -b run.sp > run.log 2>&1}
    if {[catch {open [list | sh -c $command sh $folder] r} channel]} {
        dict lappend pool failed [list $name "could not start ngspice: $channel"]
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::lineslice::char::job_done $channel $name $folder]
    dict incr pool running
}

proc ::lineslice::char::job_done {channel name folder} {
    variable pool
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict lappend pool failed [list $name "ngspice failed ([file join $folder run.log]): [lindex [split $message \n] 0]"]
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

# Characterises cells at corners: writes build/char/CORNER/CELL/{run.sp,run.log,cell.lib}
# and then each corner's library from every cell.lib under build/char/CORNER
proc ::lineslice::char::run {cells corner_names build extracted {limit 0}} {
    foreach corner_name $corner_names {
        corner $corner_name
    }
    if {$limit <= 0} {
        set limit [processors]
    }
    set version [simulator]

    set jobs {}
    set decks {}
    foreach cell $cells {
        set description [read_description [file join $build cells $cell.tcl]]
        set netlist [file join $extracted $cell.spice]
        lassign [read_netlist $netlist $cell] order active devices
        foreach corner_name $corner_names {
            set folder [file join $build char $corner_name $cell]
            file delete -force $folder
            file mkdir $folder
            lassign [deck $description $corner_name $netlist $active] text plan keys
            write [file join $folder run.sp] $text
            write [file join $folder .spiceinit] [spiceinit]
            lappend jobs [list "$cell $corner_name" $folder [expr {[llength $plan] * ($devices + 1)}]]
            dict set decks "$cell $corner_name" [list $description $plan $keys $folder]
        }
    }

    # longest first, so the largest cell does not start last
    set jobs [lsort -integer -decreasing -index 2 $jobs]
    set errors {}
    foreach failure [run_pool $jobs [expr {min($limit, [llength $jobs])}]] {
        lassign $failure name reason
        dict set errors $name $reason
    }
    dict for {name entry} $decks {
        if {[dict exists $errors $name]} {
            continue
        }
        lassign $entry description plan keys folder
        lassign $name cell corner_name
        if {[catch {
            set values [parse_log [file join $folder run.log] $keys]
            set results [tables $description $corner_name $plan $values]
            write [file join $folder cell.lib] [liberty_cell $description $results]\n
        } message]} {
            dict set errors $name $message
        }
    }
    if {[dict size $errors]} {
        set lines [lmap {name reason} $errors {string cat "$name: " $reason}]
        fail "[dict size $errors] of [llength $jobs] runs failed\n[join $lines \n]"
    }

    set written {}
    foreach corner_name $corner_names {
        lappend written [write_library $build $corner_name $version]
    }
    return $written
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
