# Clock-driver row: phase loads, strap RC and the driver's edges against a lumped load

source [file join [file dirname [file normalize [info script]]] template.tcl]
source [file join [file dirname [file normalize [info script]]] capsum.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval ::lineslice::clock_row {
    variable chain chain_doe4_k3_s16
    variable driver clkdrv3
    variable stage doe_nor4_k3
    variable stage_clock CK
    variable phases {CK1 CK2 CK3}
    variable inputs {CK1 PH1 CK2 PH2 CK3 PH3}
    variable bench clock_driver_row
    variable corner typ

    # ps
    variable limit 40.0

    # The bench drives PH with 20 ps ramps from rail to rail, which is 12 ps from 20% to 80%
    variable bench_slew 12.0

    # a factor of 2 between the bench and the Liberty lookup must show
    variable tolerance 0.25

    variable buffer_pattern sg13g2_buf_*
}

proc ::lineslice::clock_row::fail {message} {
    return -code error -errorcode {LINESLICE CLOCK_ROW} "clock row: $message"
}

proc ::lineslice::clock_row::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# netlists

# Lines of a SPICE netlist with continuations joined, each as {number text}
proc ::lineslice::clock_row::spice_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Capacitors of an extracted netlist as {a b fF}, net names in lower case
proc ::lineslice::clock_row::capacitors {text source} {
    set found {}
    foreach entry [spice_lines $text] {
        lassign $entry number line
        if {![string match -nocase c* $line]} {
            continue
        }
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value]} {
            fail "$source:$number: unreadable capacitor '$line'"
        }
        if {[catch {::lineslice::capsum::value $value} farads]} {
            fail "$source:$number: '$value' is not a capacitance"
        }
        lappend found [list [string tolower $a] [string tolower $b] [expr {$farads * 1e15}]]
    }
    if {![llength $found]} {
        fail "$source holds no capacitor"
    }
    return $found
}

# Wiring capacitance of NET in fF, coupling to every other net counted whole
proc ::lineslice::clock_row::wiring {capacitors net source} {
    set net [string tolower $net]
    set total 0.0
    set found 0
    foreach entry $capacitors {
        lassign $entry a b value
        if {$a eq $b} {
            continue
        }
        if {$a eq $net || $b eq $net} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} {
        fail "$source has no capacitor on net $net"
    }
    return $total
}

# Port list of subcircuit NAME in a schematic
proc ::lineslice::clock_row::ports {text name source} {
    foreach entry [spice_lines $text] {
        set words [lindex $entry 1]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    fail "$source has no subcircuit $name"
}

# Stages of the chain schematic on each phase: instances of STAGE whose clock pin is on
# the phase's net
proc ::lineslice::clock_row::stages {chain_text stage_ports source} {
    variable chain
    variable stage
    variable stage_clock
    variable phases
    set position [lsearch -exact $stage_ports $stage_clock]
    if {$position < 0} {
        fail "$stage has no pin $stage_clock"
    }
    set counts [dict create]
    foreach phase $phases {
        dict set counts $phase 0
    }
    set inside 0
    foreach entry [spice_lines $chain_text] {
        lassign $entry number words
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $chain}]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase x* $keyword] || [lindex $words end] ne $stage} {
            continue
        }
        set nets [lrange $words 1 end-1]
        if {[llength $nets] != [llength $stage_ports]} {
            fail "$source:$number: $stage takes [llength $stage_ports] nets, the instance gives [llength $nets]"
        }
        set net [lindex $nets $position]
        if {![dict exists $counts $net]} {
            fail "$source:$number: the $stage_clock of a stage is on $net, which is no phase"
        }
        dict incr counts $net
    }
    if {[tcl::mathop::+ {*}[dict values $counts]] == 0} {
        fail "$source has no $stage in $chain"
    }
    return $counts
}

# LEF

# Lines of a LEF block that opens with KEYWORD NAME and closes with END NAME
proc ::lineslice::clock_row::lef_block {text keyword name source} {
    set inside 0
    set body {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[string equal -nocase [lindex $words 0] $keyword] && [string equal -nocase [lindex $words 1] $name]
                    && [llength $words] == 2} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq "END" && [string equal -nocase [lindex $words 1] $name]} {
            return $body
        }
        lappend body $words
    }
    fail [expr {$inside ? "$source: $keyword $name has no END" : "$source has no [string tolower $keyword] $name"}]
}

# Width of MACRO in um, from its SIZE
proc ::lineslice::clock_row::macro_width {text macro source} {
    foreach words [lef_block $text MACRO $macro $source] {
        if {[lindex $words 0] eq "SIZE"} {
            if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                    || ![string is double -strict [lindex $words 1]] || [lindex $words 1] <= 0} {
                fail "$source: unreadable SIZE of macro $macro: [join $words]"
            }
            return [lindex $words 1]
        }
    }
    fail "$source gives macro $macro no SIZE"
}

# Sheet resistance in ohm of a routing layer of the technology LEF
proc ::lineslice::clock_row::sheet_resistance {text layer source} {
    foreach words [lef_block $text LAYER $layer $source] {
        if {[lrange $words 0 1] eq {RESISTANCE RPERSQ}} {
            if {[llength $words] != 4 || [lindex $words 3] ne ";"
                    || ![string is double -strict [lindex $words 2]] || [lindex $words 2] <= 0} {
                fail "$source: unreadable sheet resistance of layer $layer: [join $words]"
            }
            return [lindex $words 2]
        }
    }
    fail "$source gives layer $layer no RESISTANCE RPERSQ"
}

# loads

# Capacitance in fF that one stage's devices add to the phase: its clock pin in the
# Liberty, which holds the slice's own stub wiring too, less that wiring, because the
# chain's extraction counts the stub on the phase already
proc ::lineslice::clock_row::stage_devices {library stage_capacitors stage_source} {
    variable stage
    variable stage_clock
    set units [::lineslice::liberty::units $library]
    set cell [::lineslice::liberty::cell $library $stage]
    set pin [::lineslice::liberty::capacitance [::lineslice::liberty::pin $cell $stage_clock]]
    set pin [expr {$pin * [dict get $units capacitance] * 1e3}]
    set stub [wiring $stage_capacitors $stage_clock $stage_source]
    if {$stub >= $pin} {
        fail [format "%s of %s has %.3f fF in %s but %.3f fF of wiring alone in %s" $stage_clock $stage $pin [dict get $library file] $stub $stage_source]
    }
    return [dict create pin $pin stub $stub devices [expr {$pin - $stub}]]
}

# Each phase's capacitance in fF. Its whole is the wiring of the row and the stages'
# devices. Its load leaves out the driver's own wiring, which the driver's Liberty holds.
proc ::lineslice::clock_row::phase_loads {row_capacitors row_source driver_capacitors driver_source counts devices} {
    variable phases
    set loads [dict create]
    foreach phase $phases {
        set row [wiring $row_capacitors $phase $row_source]
        set own [wiring $driver_capacitors $phase $driver_source]
        if {$own >= $row} {
            fail [format "%s has %.3f fF in the driver alone (%s) but %.3f fF in the row (%s)" $phase $own $driver_source $row $row_source]
        }
        set stage_load [expr {[dict get $counts $phase] * $devices}]
        dict set loads $phase [dict create wiring $row driver $own stages [dict get $counts $phase] \
            devices $stage_load whole [expr {$row + $stage_load}] load [expr {$row - $own + $stage_load}]]
    }
    return $loads
}

# The phase with the largest load; the first of equal ones
proc ::lineslice::clock_row::heaviest {loads} {
    set best ""
    dict for {phase entry} $loads {
        if {$best eq "" || [dict get $entry load] > [dict get $loads $best load]} {
            set best $phase
        }
    }
    return $best
}

# strap

# Far end of an open uniform RC line after a unit step at its near end, in time over RC
proc ::lineslice::clock_row::far_end {time} {
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set n 0} {$n < 200} {incr n} {
        set k [expr {2 * $n + 1}]
        set sum [expr {$sum + 4.0 * (($n % 2) ? -1 : 1) / ($k * $pi) * exp(-$k * $k * $pi * $pi * $time / 4.0)}]
    }
    return [expr {1.0 - $sum}]
}

# Time over RC at which the far end crosses LEVEL, by bisection
proc ::lineslice::clock_row::far_end_crossing {level} {
    set low 1e-6
    set high 10.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[far_end $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The strap of one phase along the row: ohm, fF, and its own 20%-80% time in ps
proc ::lineslice::clock_row::strap {sheet length capacitance} {
    set width $::lineslice::template::strap_width
    set resistance [expr {$sheet * $length / $width}]
    set rc [expr {$resistance * $capacitance * 1e-3}]
    set edge [expr {([far_end_crossing 0.8] - [far_end_crossing 0.2]) * $rc}]
    return [dict create resistance $resistance capacitance $capacitance rc $rc edge $edge]
}

# bench figures

# The six edges of the bench at its corner, in ps, from the values.csv that signoff writes
proc ::lineslice::clock_row::bench_edges {text source} {
    variable phases
    variable corner
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$source does not start with signoff's header row,where,value,unit,netlist"
    }
    set edges [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$source: unreadable line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^clock_driver_(ck[1-3])_(rise|fall)$} $row -> phase edge] || $where ne $corner} {
            continue
        }
        if {![string is double -strict $value] || $value <= 0 || $unit ne "ps"} {
            fail "$source: $row at $where is '$value $unit', not a time in ps"
        }
        if {$netlist ne "layout"} {
            fail "$source: $row at $where was simulated on the $netlist netlist, not the extracted one"
        }
        set key [list [string toupper $phase] $edge]
        if {[dict exists $edges $key]} {
            fail "$source holds $row at $where twice"
        }
        dict set edges $key $value
    }
    foreach phase $phases {
        foreach edge {rise fall} {
            if {![dict exists $edges [list $phase $edge]]} {
                fail "$source has no [string tolower $phase] $edge at $corner"
            }
        }
    }
    return $edges
}

# Liberty lookups

# Transition in ps of OUTPUT's EDGE (rise, fall) from its one related input, at SLEW ps
# and LOAD fF
proc ::lineslice::clock_row::transition {library cell output related edge slew load} {
    set units [::lineslice::liberty::units $library]
    set timing [::lineslice::liberty::timing [::lineslice::liberty::pin $cell $output] $related]
    set table [::lineslice::liberty::table $timing ${edge}_transition]
    set value [::lineslice::liberty::lookup $table \
        [expr {$slew * 1e-3 / [dict get $units time]}] [expr {$load * 1e-3 / [dict get $units capacitance]}]]
    return [expr {$value * [dict get $units time] * 1e3}]
}

# Each bench edge against the driver's Liberty transition at the phase's load. The ratio
# is the bench's over the lookup.
proc ::lineslice::clock_row::lumped {library edges loads} {
    variable driver
    variable inputs
    variable bench_slew
    variable tolerance
    set cell [::lineslice::liberty::cell $library $driver]
    set results {}
    dict for {phase input} $inputs {
        set load [dict get $loads $phase load]
        foreach edge {rise fall} {
            set expected [transition $library $cell $phase $input $edge $bench_slew $load]
            set simulated [dict get $edges [list $phase $edge]]
            set ratio [expr {$simulated / $expected}]
            lappend results [dict create phase $phase edge $edge load $load simulated $simulated \
                liberty $expected ratio $ratio agrees [expr {abs($ratio - 1.0) <= $tolerance}]]
        }
    }
    return $results
}

# Every cell of PATTERN with its area and its rising and falling transitions at SLEW ps
# and LOAD fF, in file order. A transition on LIMIT meets it, to within rounding of the
# lookup. A buffer without one of its tables fails.
proc ::lineslice::clock_row::candidates {library slew load limit {pattern ""}} {
    variable buffer_pattern
    if {$pattern eq ""} {
        set pattern $buffer_pattern
    }
    set found {}
    foreach name [::lineslice::liberty::cells $library] {
        if {![string match $pattern $name]} {
            continue
        }
        set cell [::lineslice::liberty::cell $library $name]
        set outputs [::lineslice::liberty::pins $cell output]
        set inputs [::lineslice::liberty::pins $cell input]
        if {[llength $outputs] != 1 || [llength $inputs] != 1} {
            fail "$name in [dict get $library file] has outputs '$outputs' and inputs '$inputs', not one of each"
        }
        set rise [transition $library $cell $outputs $inputs rise $slew $load]
        set fall [transition $library $cell $outputs $inputs fall $slew $load]
        lappend found [dict create name $name area [::lineslice::liberty::area $cell] \
            input $inputs output $outputs rise $rise fall $fall worst [expr {max($rise, $fall)}] \
            meets [expr {$rise <= $limit + 1e-9 && $fall <= $limit + 1e-9}]]
    }
    if {![llength $found]} {
        fail "[dict get $library file] has no cell $pattern"
    }
    return $found
}

# The smallest buffer whose rising and falling transitions are both within LIMIT ps.
# Where none is, the one whose slower edge is quickest stands in, and its meets is 0.
# Of equal areas or edges the first in the file is kept.
proc ::lineslice::clock_row::buffer {library slew load limit {pattern ""}} {
    set best {}
    foreach candidate [candidates $library $slew $load $limit $pattern] {
        if {![llength $best]} {
            set best $candidate
        } elseif {[dict get $candidate meets] != [dict get $best meets]} {
            if {[dict get $candidate meets]} {
                set best $candidate
            }
        } elseif {[dict get $candidate meets]} {
            if {[dict get $candidate area] < [dict get $best area]} {
                set best $candidate
            }
        } elseif {[dict get $candidate worst] < [dict get $best worst]} {
            set best $candidate
        }
    }
    return $best
}

# record for the datasheet

proc ::lineslice::clock_row::record_text {loads sources} {
    variable chain
    variable driver
    set heaviest [heaviest $loads]
    set lines [list \
        "# Load of $driver in the row $chain, fF; written by make clock-row-record, edits are overwritten" \
        "" \
        "chain $chain" \
        [list sources $sources] \
        "phase $heaviest" \
        [format "load %.3f" [dict get $loads $heaviest load]]]
    foreach phase [dict keys $loads] {
        set entry [dict get $loads $phase]
        lappend lines [format "%s {wiring %.3f driver %.3f stages %d devices %.3f load %.3f}" $phase \
            [dict get $entry wiring] [dict get $entry driver] [dict get $entry stages] \
            [dict get $entry devices] [dict get $entry load]]
    }
    return "[join $lines \n]\n"
}

# A record as a dict of chain, sources, phase, load and each phase's entry. A missing,
# repeated, unknown or garbled line fails.
proc ::lineslice::clock_row::read_record {path} {
    variable phases
    set record [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            fail "$path:$number: unreadable line '$line'"
        }
        lassign $line key value
        if {$key ni [list chain sources phase load {*}$phases] || [dict exists $record $key]} {
            fail "$path:$number: unexpected or repeated key '$key'"
        }
        if {$key in $phases} {
            if {[catch {dict keys $value} keys] || [lsort $keys] ne {devices driver load stages wiring}} {
                fail "$path:$number: $key needs wiring, driver, stages, devices and load"
            }
            dict for {name figure} $value {
                if {![string is double -strict $figure] || $figure < 0} {
                    fail "$path:$number: $key $name '$figure' is not a figure"
                }
            }
        }
        dict set record $key $value
    }
    foreach key [list chain sources phase load {*}$phases] {
        if {![dict exists $record $key]} {
            fail "$path has no $key"
        }
    }
    if {![string is double -strict [dict get $record load]] || [dict get $record load] <= 0} {
        fail "$path: load '[dict get $record load]' is not a capacitance in fF"
    }
    if {[dict get $record phase] ni $phases} {
        fail "$path: phase '[dict get $record phase]' is not one of $phases"
    }
    if {abs([dict get $record [dict get $record phase] load] - [dict get $record load]) > 1e-9} {
        fail "$path: load [dict get $record load] is not the load of [dict get $record phase]"
    }
    return $record
}
