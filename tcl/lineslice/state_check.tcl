# state check: a dynamic cell's Verilog model against its extracted netlist, step by step

namespace eval ::lineslice::state_check {
    # ns a step lasts, and before its end at which the outputs are sampled; the domino
    # precharge edge takes about 300 ps into the load at typ
    variable step 1.0
    variable sample_before 0.05
    # share of VDD within which a sampled output must sit at a rail
    variable settled 0.10
}

proc ::lineslice::state_check::fail {message} {
    return -code error -errorcode LINESLICE "state check: $message"
}

# cells

# One group a held node: its clock and the cell inputs of its pull-down
proc ::lineslice::state_check::groups {topology} {
    set cell [dict get $topology cell]
    set inputs [dict keys [dict filter [dict get $topology ports] script {port info} {
        expr {[dict get $info class] eq "input"}
    }]]
    set states [dict get [::lineslice::netlist::state_model $topology] states]
    if {![dict size $states]} {
        fail "$cell holds no dynamic node, so there is nothing to check"
    }
    set groups {}
    set used {}
    dict for {node info} $states {
        set clock [dict get $info clock]
        if {$clock ni $inputs} {
            fail "$cell: the clock of $node is '$clock', not an input of the cell"
        }
        set data {}
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $info discharge]] {
            if {$name in $inputs && $name ni $data} {
                lappend data $name
            }
        }
        if {![llength $data]} {
            fail "$cell: no input of the cell discharges $node"
        }
        foreach name [list $clock {*}$data] {
            if {$name in $used} {
                fail "$cell: $name drives more than one dynamic node, which the sequence does not cover"
            }
            lappend used $name
        }
        lappend groups [list $clock $data]
    }
    set counts [lsort -unique [lmap group $groups {llength [lindex $group 1]}]]
    if {[llength $counts] != 1} {
        fail "$cell: its dynamic nodes have different fan-ins, which the sequence does not cover"
    }
    return $groups
}

# sequence

# Steps of the check, each with a label and the level of every clock and data input.
# Every group runs the same pattern, and a step moves either the clocks or data inputs,
# never both. The first group names the steps.
proc ::lineslice::state_check::sequence {groups} {
    lassign [lindex $groups 0] clock data
    set all {}
    for {set index 0} {$index < [llength $data]} {incr index} {
        lappend all $index
    }
    set names [join $data {, }]

    # the pattern over one group: clock level and the indices of the high inputs
    set pattern [list \
        [list "precharge, inputs low" 0 {}] \
        [list "$clock rises, inputs low" 1 {}]]
    foreach input $data index $all {
        lappend pattern \
            [list "$input rises while $clock is high" 1 [list $index]] \
            [list "$input falls while $clock is high" 1 {}] \
            [list "$clock falls" 0 {}] \
            [list "$clock rises, inputs low" 1 {}]
    }
    lappend pattern \
        [list "$names rise while $clock is high" 1 $all] \
        [list "$clock falls, inputs high" 0 $all] \
        [list "$names fall while $clock is low" 0 {}] \
        [list "$clock rises, inputs low" 1 {}] \
        [list "$clock falls" 0 {}]
    # an input set a whole step before the clock rises, as a DOE gate needs
    foreach input $data index $all {
        lappend pattern \
            [list "$input rises while $clock is low" 0 [list $index]] \
            [list "$clock rises, $input high" 1 [list $index]] \
            [list "$clock falls, $input high" 0 [list $index]] \
            [list "$input falls while $clock is low" 0 {}]
    }
    lappend pattern [list "$clock rises, inputs low" 1 {}]

    set steps {}
    foreach entry $pattern {
        lassign $entry label level high
        set values [dict create]
        foreach group $groups {
            lassign $group group_clock group_data
            dict set values $group_clock $level
            foreach input $group_data index $all {
                dict set values $input [expr {$index in $high}]
            }
        }
        lappend steps [dict create label $label values $values]
    }
    return $steps
}

# ns at which a step's edges cross half the swing, and at which it is sampled, to the
# picosecond the bench keeps
proc ::lineslice::state_check::edge_time {index} {
    variable step
    return [format %.3f [expr {$index * $step + [ramp] / 2.0}]]
}

proc ::lineslice::state_check::sample_time {index} {
    variable step
    variable sample_before
    return [format %.3f [expr {($index + 1) * $step - $sample_before}]]
}

# full swing of an input edge, ns, a straight ramp as in char
proc ::lineslice::state_check::ramp {} {
    return [expr {$::lineslice::char::standard_slew / 0.6}]
}

# Verilog side

proc ::lineslice::state_check::testbench {topology steps} {
    set cell [dict get $topology cell]
    set inputs {}
    set outputs {}
    dict for {port info} [dict get $topology ports] {
        switch -- [dict get $info class] {
            input {lappend inputs $port}
            output {lappend outputs $port}
        }
    }
    set lines [list "// $cell state check bench, written by lineslice state_check" \
        "`timescale 1ns/1ps" "" "module state_check_bench;"]
    foreach input $inputs {
        lappend lines "    reg $input;"
    }
    foreach output $outputs {
        lappend lines "    wire $output;"
    }
    set connections [lmap port [concat $inputs $outputs] {string cat .$port ($port)}]
    lappend lines "" "    $cell dut ([join $connections {, }]);" "" "    initial begin"

    # Inputs stay x until the first edge, so every process waits on them by then.
    set now 0.0
    for {set index 0} {$index < [llength $steps]} {incr index} {
        set values [dict get [lindex $steps $index] values]
        set at [edge_time $index]
        lappend lines [format "        #%.3f;" [expr {$at - $now}]]
        foreach input $inputs {
            set value [expr {[dict exists $values $input] ? [dict get $values $input] : 0}]
            lappend lines "        $input = 1'b$value;"
        }
        set now $at
        set at [sample_time $index]
        lappend lines [format "        #%.3f;" [expr {$at - $now}]]
        foreach output $outputs {
            lappend lines "        \$display(\"sample $index $output %b\", $output);"
        }
        set now $at
    }
    lappend lines "        \$display(\"sample end\");" "        \$finish;" "    end" "endmodule" ""
    return [join $lines \n]
}

# Levels the bench printed, {step output} to 0, 1, x or z. A line that names no expected
# sample, a doubled or garbled line, a missing sample or a missing end fails.
proc ::lineslice::state_check::parse_model {text count outputs} {
    return [parse_samples $text $count $outputs "model's simulation" {^sample (\d+) (\S+) ([01xXzZ])$} \
        {string tolower}]
}

# Voltages ngspice printed, {step output} to volts, under the same rules
proc ::lineslice::state_check::parse_netlist {text count outputs} {
    return [parse_samples $text $count $outputs "netlist's simulation" {^sample\s+(\d+)\s+(\S+)\s+(\S+)$} \
        {::lineslice::state_check::volts}]
}

proc ::lineslice::state_check::volts {value} {
    if {![string is double -strict $value]} {
        error "not a voltage"
    }
    return $value
}

# The lines 'sample INDEX OUTPUT VALUE' of a simulation's output up to 'sample end',
# each matched by pattern and its value read by the command prefix convert
proc ::lineslice::state_check::parse_samples {text count outputs source pattern convert} {
    set found [dict create]
    set ended 0
    foreach line [split $text \n] {
        if {![regexp {^sample\M} $line]} {
            continue
        }
        set trimmed [string trim $line]
        if {$trimmed eq "sample end"} {
            set ended 1
            continue
        }
        if {![regexp $pattern $trimmed -> index output value] || [catch {{*}$convert $value} value]} {
            fail "unreadable line of the $source: '$line'"
        }
        check_sample $index $output $count $outputs $found $source
        dict set found [list [scan $index %d] $output] $value
    }
    if {!$ended} {
        fail "the $source stopped before its last sample"
    }
    missing_samples $found $count $outputs $source
    return $found
}

proc ::lineslice::state_check::check_sample {index output count outputs found source} {
    set index [scan $index %d]
    if {$index >= $count || $output ni $outputs} {
        fail "the $source printed a sample $index of $output, which the sequence does not hold"
    }
    if {[dict exists $found [list $index $output]]} {
        fail "the $source printed sample $index of $output twice"
    }
}

proc ::lineslice::state_check::missing_samples {found count outputs source} {
    for {set index 0} {$index < $count} {incr index} {
        foreach output $outputs {
            if {![dict exists $found [list $index $output]]} {
                fail "the $source has no sample $index of $output"
            }
        }
    }
}

# netlist side

proc ::lineslice::state_check::deck {topology corner_name netlist steps} {
    variable step
    set cell [dict get $topology cell]
    set corner [::lineslice::char::corner $corner_name]
    set vdd [dict get $corner vdd]
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file exists $models]} {
        fail "no kit models at $models"
    }
    lassign [::lineslice::char::read_netlist $netlist $cell] order
    set ports [dict get $topology ports]
    if {[lsort $order] ne [lsort [dict keys $ports]]} {
        fail "$cell: ports of $netlist ([join $order]) differ from the topology's ([join [dict keys $ports]])"
    }

    set lines [list "* $cell state check at $corner_name, written by lineslice state_check" \
        ".lib $models [dict get $corner models]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=$vdd" \
        ".include [file normalize $netlist]" \
        "Xdut [join $order] $cell"]
    set outputs {}
    set ramp [ramp]
    dict for {port info} $ports {
        switch -- [dict get $info class] {
            inout {
                lappend lines "Vs_$port $port 0 [expr {[dict get $info use] eq "power" ? "{vdd}" : 0}]"
            }
            output {
                lappend outputs $port
                lappend lines "Cl_$port $port 0 [format %gf [expr {$::lineslice::char::standard_load * 1000}]]"
            }
            input {
                set level 0
                set points [list 0 0]
                for {set index 0} {$index < [llength $steps]} {incr index} {
                    set values [dict get [lindex $steps $index] values]
                    set next [expr {[dict exists $values $port] ? [dict get $values $port] : 0}]
                    if {$next != $level} {
                        set start [expr {$index * $step}]
                        lappend points [format %.4fn $start] [expr {$level * $vdd}] \
                            [format %.4fn [expr {$start + $ramp}]] [expr {$next * $vdd}]
                        set level $next
                    }
                }
                lappend lines "Vp_$port $port 0 PWL([join $points])"
            }
        }
    }

    set end [expr {[llength $steps] * $step}]
    lappend lines ".control" "set num_threads=1" \
        [format "tran %s %.4fn 0 %s" $::lineslice::char::step $end $::lineslice::char::max_step]
    set echoes {}
    for {set index 0} {$index < [llength $steps]} {incr index} {
        foreach output $outputs {
            set name s${index}_[string tolower $output]
            lappend lines [format "meas tran %s find v(%s) at=%.4fn" $name $output [sample_time $index]]
            lappend echoes "echo \"sample $index $output \$&$name\""
        }
    }
    lappend lines {*}$echoes "echo \"sample end\"" "quit" ".endc" ".end" ""
    return [join $lines \n]
}

# comparison

# Samples where the netlist's output is not the model's level, or sits away from both
# rails, in step order: {index output level volts}. The two must hold the same samples.
proc ::lineslice::state_check::compare {levels voltages vdd} {
    variable settled
    if {[lsort [dict keys $levels]] ne [lsort [dict keys $voltages]]} {
        fail "the model's simulation holds [dict size $levels] samples and the netlist's [dict size $voltages], not the same ones"
    }
    set margin [expr {$settled * $vdd}]
    set differing {}
    foreach key [lsort -integer -index 0 [dict keys $levels]] {
        set level [dict get $levels $key]
        set volts [dict get $voltages $key]
        set read [expr {$volts > $vdd / 2.0 ? 1 : 0}]
        set at_rail [expr {$volts < $margin || $volts > $vdd - $margin}]
        if {$level ne $read || !$at_rail} {
            lappend differing [list {*}$key $level $volts]
        }
    }
    return $differing
}

# running

proc ::lineslice::state_check::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::lineslice::state_check::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::lineslice::state_check::execute {folder log args} {
    set command {cd "$1" && shift && exec "$@" > "$0" 2>&1}
    if {[catch {exec sh -c $command $log $folder {*}$args} message]} {
        set tail [lrange [split [string trim [read_text [file join $folder $log]]] \n] end-4 end]
        fail "[lindex $args 0] failed in $folder: [join $tail {; }]"
    }
    return [read_text [file join $folder $log]]
}

# Simulates the model once and the netlist at each corner, and returns the steps and a
# dict of corner to {samples N differing {...}}. Anything that keeps it from running fails.
proc ::lineslice::state_check::run {cell corner_names model netlist folder} {
    foreach tool {iverilog vvp ngspice} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the path"
        }
    }
    foreach path [list $model $netlist] {
        if {![file exists $path]} {
            fail "$cell: no file $path"
        }
    }
    set topology [::lineslice::topology_of $cell]
    set steps [sequence [groups $topology]]
    set outputs [dict keys [dict filter [dict get $topology ports] script {port info} {
        expr {[dict get $info class] eq "output"}
    }]]
    file delete -force $folder
    file mkdir $folder

    write [file join $folder bench.v] [testbench $topology $steps]
    execute $folder iverilog.log iverilog -g2005 -o bench.vvp bench.v [file normalize $model]
    set levels [parse_model [execute $folder vvp.log vvp -n bench.vvp] [llength $steps] $outputs]

    set results [dict create]
    foreach corner_name $corner_names {
        set vdd [dict get [::lineslice::char::corner $corner_name] vdd]
        set run [file join $folder $corner_name]
        file mkdir $run
        write [file join $run check.sp] [deck $topology $corner_name $netlist $steps]
        write [file join $run .spiceinit] [::lineslice::char::spiceinit]
        set voltages [parse_netlist [execute $run check.log ngspice -b check.sp] [llength $steps] $outputs]
        set differing [compare $levels $voltages $vdd]
        dict set results $corner_name [dict create samples [dict size $levels] differing $differing]
    }
    return [list $steps $results]
}

# One line a differing sample
proc ::lineslice::state_check::report {cell corner_name steps differing} {
    variable settled
    set vdd [dict get [::lineslice::char::corner $corner_name] vdd]
    set lines {}
    foreach sample $differing {
        lassign $sample index output level volts
        set read [expr {$volts > $vdd / 2.0 ? 1 : 0}]
        set line [format "state check: %s %s differs at %.3f ns, step %d (%s): model %s=%s, netlist %s=%s (%.3f V" \
            $cell $corner_name [sample_time $index] $index [dict get [lindex $steps $index] label] \
            $output $level $output $read $volts]
        if {$volts >= $settled * $vdd && $volts <= (1 - $settled) * $vdd} {
            append line ", not settled"
        }
        lappend lines "$line)"
    }
    return $lines
}
