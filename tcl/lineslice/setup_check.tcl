# setup check: a DOE input's setup to its clock, simulated, against the Liberty constraint

source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval ::lineslice::setup_check {
    variable input A
    variable clock CK
    variable output Y
    variable power VDD
    variable ground VSS

    # arrival of the input's 50 % point after the clock's, ps; ten halvings of 512 ps
    # leave 0.5 ps
    variable earliest -256.0
    variable latest 256.0
    variable steps 10

    # share of VDD that Y may reach in evaluation, in %
    variable pulse_limit 10.0

    # how far the Liberty's latest arrival may lie before the simulated one
    variable relative_tolerance 0.10
    variable absolute_tolerance 2.0

    # Liberty values in ns carry binary rounding into ps, so margins are compared to
    # 1e-6 ps to keep a value exactly on the tolerance from failing
    variable rounding 1e-6

    # ns before the clock's ramp, and of evaluation after it; steps of the transient
    variable lead 0.4
    variable evaluation 1.5
    variable step 1p
    variable max_step 1p

    # ps between the arrival asked for and the one measured on the sources
    variable arrival_rounding 0.01
}

proc ::lineslice::setup_check::fail {message} {
    return -code error -errorcode {LINESLICE SETUP} "setup check: $message"
}

# a decimal number, so that ngspice's nan or inf never passes as a measurement
proc ::lineslice::setup_check::number {value} {
    return [regexp "^$::lineslice::liberty::number_pattern\$" $value]
}

# A file name for an arrival, -12.5 ps as m12p500
proc ::lineslice::setup_check::tag {arrival} {
    return [string map {- m . p} [format %.3f $arrival]]
}

# simulation

proc ::lineslice::setup_check::deck {corner_name netlist cell arrival} {
    variable input
    variable clock
    variable output
    variable power
    variable ground
    variable lead
    variable evaluation
    variable step
    variable max_step
    set corner [::lineslice::char::corner $corner_name]
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file exists $models]} {
        fail "no kit models at $models"
    }
    lassign [::lineslice::char::read_netlist $netlist $cell] order
    foreach port [list $input $clock $output $power $ground] {
        if {$port ni $order} {
            fail "$cell: $netlist has no port $port"
        }
    }
    if {![number $arrival]} {
        fail "arrival '$arrival' is not a number"
    }

    # both ramps are equally long, so the input's starts the arrival after the clock's
    set ramp [expr {$::lineslice::char::standard_slew / 0.6}]
    set clock_start $lead
    set input_start [expr {$lead + $arrival / 1000.0}]
    set end [expr {$lead + $ramp + $evaluation}]
    if {$input_start <= 0} {
        fail "arrival $arrival ps starts the input before the run"
    }

    set lines [list "* $cell: $input rising $arrival ps after $clock at $corner_name, written by the setup check" \
        ".lib $models [dict get $corner models]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include [file normalize $netlist]" \
        "Xdut [join $order] $cell"]
    foreach port $order {
        if {$port eq $power} {
            lappend lines "V_$port $port 0 {vdd}"
        } elseif {$port eq $clock || $port eq $input} {
            set start [expr {$port eq $clock ? $clock_start : $input_start}]
            lappend lines [format "V_%s %s 0 PWL(0 0 %.6fn 0 %.6fn {vdd})" $port $port $start [expr {$start + $ramp}]]
        } elseif {$port eq $output} {
            lappend lines [format "C_%s %s 0 %gp" $port $port $::lineslice::char::standard_load]
        } else {
            lappend lines "V_$port $port 0 0"
        }
    }
    lappend lines ".control" "set num_threads=1" \
        [format "tran %s %.6fn 0 %s" $step $end $max_step] \
        [format "meas tran supply find v(%s) at=%.6fn" $power [expr {$lead / 2}]] \
        "let half = supply / 2" \
        "meas tran clock_half when v($clock)=\$&half rise=1" \
        "meas tran input_half when v($input)=\$&half rise=1" \
        [format "meas tran peak max v(%s) from=%.6fn to=%.6fn" $output $clock_start $end] \
        "let arrival_ps = (input_half - clock_half) * 1e12" \
        "let peak_pct = peak / supply * 100" \
        "echo \"char arrival_ps \$&arrival_ps\"" \
        "echo \"char peak_pct \$&peak_pct\"" \
        "echo \"char end\"" \
        "quit" ".endc" ".end" ""
    return [join $lines \n]
}

# Peak of Y, % of VDD, from a run's log; the arrival the run printed must be the one asked for
proc ::lineslice::setup_check::read_measurement {path arrival} {
    variable arrival_rounding
    if {[catch {::lineslice::char::parse_log $path {arrival_ps peak_pct}} values]} {
        fail [regsub {^lineslice char: } $values {}]
    }
    foreach key {arrival_ps peak_pct} {
        if {![number [dict get $values $key]]} {
            fail "$path: $key '[dict get $values $key]' is not a number"
        }
    }
    set measured [dict get $values arrival_ps]
    if {abs($measured - $arrival) > $arrival_rounding} {
        fail "$path: the input arrived $measured ps after the clock, not $arrival ps"
    }
    return [dict get $values peak_pct]
}

proc ::lineslice::setup_check::simulate {corner_name netlist cell folder arrival} {
    set name arrival_[tag $arrival]
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel [deck $corner_name $netlist $cell $arrival]
    close $channel
    set command {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1}
    if {[catch {exec sh -c $command sh $folder $name.sp $name.log} message]} {
        set log [file join $folder $name.log]
        if {![catch {open $log r} channel]} {
            set first [lsearch -inline -regexp [split [read $channel] \n] {[Ee]rror|not found}]
            close $channel
            if {$first ne ""} {
                set message [string trim $first]
            }
        }
        fail "ngspice failed on [file join $folder $name.sp]: [lindex [split $message \n] 0]"
    }
    return [read_measurement [file join $folder $name.log] $arrival]
}

# search

proc ::lineslice::setup_check::pulses {peak} {
    variable pulse_limit
    if {![number $peak]} {
        fail "peak of Y '$peak' is not a number"
    }
    return [expr {$peak >= $pulse_limit}]
}

# Bisects the latest arrival at which Y stays below the limit. MEASURE is a command prefix
# that takes an arrival in ps and returns the peak of Y in % of VDD. Returns the last
# arrival that held Y low and the first that let it pulse.
proc ::lineslice::setup_check::search {measure} {
    variable earliest
    variable latest
    variable steps
    set low $earliest
    set high $latest
    if {[pulses [{*}$measure $low]]} {
        fail "Y pulses even when the input arrives [format %+.1f $low] ps after the clock"
    }
    if {![pulses [{*}$measure $high]]} {
        fail "Y stays low even when the input arrives [format %+.1f $high] ps after the clock, so its limit lies beyond the search"
    }
    for {set count 0} {$count < $steps} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        if {[pulses [{*}$measure $middle]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list $low $high]
}

# Liberty

# Setup of PIN to CLOCK in ps, from the rise_constraint table of its setup_rising group at
# SLEW (ns) on both pins
proc ::lineslice::setup_check::liberty_setup {library cell pin clock slew} {
    set scale [dict get [::lineslice::liberty::units $library] time]
    set pin_group [::lineslice::liberty::pin [::lineslice::liberty::cell $library $cell] $pin]
    set found {}
    foreach group [::lineslice::liberty::subgroups $pin_group timing] {
        if {![::lineslice::liberty::has_attribute $group related_pin]
            || $clock ni [split [::lineslice::liberty::attribute $group related_pin]]} {
            continue
        }
        if {[::lineslice::liberty::has_attribute $group timing_type]
            && [::lineslice::liberty::attribute $group timing_type] eq "setup_rising"} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        fail "$cell: pin $pin has [llength $found] setup_rising groups to $clock, expected one"
    }
    set table [::lineslice::liberty::table [lindex $found 0] rise_constraint]
    set where [dict get $table where]
    set variables [dict get $table variables]
    if {[lsort $variables] ne {constrained_pin_transition related_pin_transition}} {
        fail "$cell: the setup table at $where has the variables '[join $variables {, }]', expected related_pin_transition and constrained_pin_transition"
    }

    # both pins take the same slew, so the axes' order does not matter
    set point [expr {$slew / $scale}]
    lassign [::lineslice::liberty::locate [dict get $table index_1] $point "slew ([lindex $variables 0])" $where] row t
    lassign [::lineslice::liberty::locate [dict get $table index_2] $point "slew ([lindex $variables 1])" $where] column u
    set values [dict get $table values]
    set value 0.0
    foreach {r c weight} [list \
        $row $column [expr {(1.0 - $t) * (1.0 - $u)}] \
        $row [expr {$column + 1}] [expr {(1.0 - $t) * $u}] \
        [expr {$row + 1}] $column [expr {$t * (1.0 - $u)}] \
        [expr {$row + 1}] [expr {$column + 1}] [expr {$t * $u}]] {
        if {$weight == 0.0} {
            continue
        }
        set entry [lindex $values $r $c]
        if {![number $entry]} {
            fail "$cell: the setup table at $where has no value at row [expr {$r + 1}], column [expr {$c + 1}]"
        }
        set value [expr {$value + $weight * $entry}]
    }
    return [expr {$value * $scale * 1000.0}]
}

# verdict

# MEASURED is the simulated latest arrival and SETUP the Liberty's, both in ps. HOLDS
# tells whether Y stayed low with the input at the Liberty's own latest arrival, which
# decides a value that falls inside the search's last bracket, short of PULSING.
proc ::lineslice::setup_check::compare {measured setup {holds 1} {pulsing ""}} {
    variable relative_tolerance
    variable absolute_tolerance
    variable rounding
    set arrival [expr {-$setup}]
    set margin [expr {$measured - $arrival}]
    set allowed [expr {max($relative_tolerance * abs($measured), $absolute_tolerance)}]
    if {$pulsing ne "" && $holds && $arrival >= $pulsing} {
        fail "Y stays low at the Liberty's arrival [format %+.2f $arrival] ps but pulsed at [format %+.2f $pulsing] ps, so the limit is not one arrival"
    }
    if {!$holds || ($pulsing eq "" && $margin < -$rounding)} {
        set verdict "LATER THAN SIMULATED"
    } elseif {$margin > $allowed + $rounding} {
        set verdict "TOO EARLY"
    } else {
        set verdict passes
    }
    return [dict create measured $measured setup $setup arrival $arrival margin $margin \
        allowed $allowed verdict $verdict]
}

# Search, Liberty value and verdict of one corner, on a parsed library
proc ::lineslice::setup_check::judge {library cell measure} {
    variable input
    variable clock
    lassign [search $measure] low high
    if {[catch {liberty_setup $library $cell $input $clock $::lineslice::char::standard_slew} setup]} {
        fail "$input arrives at most [format %+.1f $low] ps after $clock in simulation, but no Liberty value to compare: [regsub {^setup check: } $setup {}]"
    }
    set holds [expr {![pulses [{*}$measure [expr {-$setup}]]]}]
    return [dict merge [compare $low $setup $holds $high] [dict create pulsing $high holds $holds]]
}

proc ::lineslice::setup_check::library_path {build corner_name} {
    set suffix [dict get [::lineslice::char::corner $corner_name] suffix]
    return [file join $build lib lineslice_$suffix.lib]
}

# One corner of a cell: runs in BUILD/setup_check/CORNER/CELL and reads BUILD/lib
proc ::lineslice::setup_check::check {cell corner_name build extracted} {
    if {[catch {corner_result $cell $corner_name $build $extracted} result]} {
        fail "$cell at $corner_name: [regsub {^(setup check|lineslice char|liberty): } $result {}]"
    }
    return $result
}

proc ::lineslice::setup_check::corner_result {cell corner_name build extracted} {
    set netlist [file join $extracted $cell.spice]
    set library_file [library_path $build $corner_name]
    foreach path [list $netlist $library_file] {
        if {![file isfile $path]} {
            fail "no $path"
        }
    }
    set folder [file join $build setup_check $corner_name $cell]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [::lineslice::char::spiceinit]
    close $channel

    set measure [list ::lineslice::setup_check::simulate $corner_name $netlist $cell $folder]
    set result [judge [::lineslice::liberty::read $library_file] $cell $measure]
    return [dict merge $result [dict create library $library_file]]
}

# Exit code of a run from each corner's outcome (passes, fails or error): a corner that
# could not run outweighs one that failed, and no corner at all is no pass
proc ::lineslice::setup_check::exit_code {outcomes} {
    if {![llength $outcomes] || "error" in $outcomes} {
        return 2
    }
    if {"fails" in $outcomes} {
        return 1
    }
    return 0
}

proc ::lineslice::setup_check::report {cell corner_name result} {
    variable input
    variable clock
    variable pulse_limit
    dict with result {
        return [format "%s %s to %s at %s: Y below %g%% up to %+.1f ps (pulses at %+.1f ps), Liberty setup %.2f ps (latest arrival %+.2f ps, where Y %s), margin %+.2f ps of %.2f ps allowed: %s" \
            $cell $input $clock $corner_name $pulse_limit $measured $pulsing $setup $arrival \
            [expr {$holds ? "stays low" : "pulses"}] $margin $allowed $verdict]
    }
}
