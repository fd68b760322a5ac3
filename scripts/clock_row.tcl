# Clock-driver row: the bench's edges against a lumped lookup, and the strap's RC at the far end

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice clock_row.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set chain $::lineslice::clock_row::chain
set stage $::lineslice::clock_row::stage
set driver $::lineslice::clock_row::driver
set paths [dict create \
    values build/signoff/chains/spec/values.csv \
    row build/extracted/$chain.spice \
    stage build/extracted/$stage.spice \
    driver build/extracted/$driver.spice \
    schematic build/spice/$chain.spice \
    stage-schematic build/spice/$stage.spice \
    lef build/lef/$chain.lef \
    tech-lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
    library views/lib/lineslice_typ_1p20V_25C.lib \
    record doc/datasheets/${driver}_row.tcl]
set write 0

set words $argv
while {[llength $words]} {
    set words [lassign $words word]
    set key [string range $word 1 end]
    if {$word eq "-write"} {
        set write 1
    } elseif {[string index $word 0] eq "-" && [dict exists $paths $key]} {
        if {![llength $words]} {
            puts stderr "clock row: option '$word' needs a value"
            exit 2
        }
        set words [lassign $words value]
        dict set paths $key $value
    } else {
        puts stderr "clock row: unknown option '$word'; allowed: -write, [join [lmap key [dict keys $paths] {string cat - $key}] {, }]"
        exit 2
    }
}

# relative paths are the project's
proc project_path {path} {
    return [file join $::root $path]
}

proc text_of {key} {
    return [::lineslice::clock_row::read_text [project_path [dict get $::paths $key]]]
}

if {[catch {
    set edges [::lineslice::clock_row::bench_edges [text_of values] [dict get $paths values]]
    set row [::lineslice::clock_row::capacitors [text_of row] [dict get $paths row]]
    set stage_caps [::lineslice::clock_row::capacitors [text_of stage] [dict get $paths stage]]
    set driver_caps [::lineslice::clock_row::capacitors [text_of driver] [dict get $paths driver]]
    set stage_ports [::lineslice::clock_row::ports [text_of stage-schematic] $stage [dict get $paths stage-schematic]]
    set counts [::lineslice::clock_row::stages [text_of schematic] $stage_ports [dict get $paths schematic]]
    set length [::lineslice::clock_row::macro_width [text_of lef] $chain [dict get $paths lef]]
    set layer [string totitle $::lineslice::template::strap_layer]
    set sheet [::lineslice::clock_row::sheet_resistance [text_of tech-lef] $layer [dict get $paths tech-lef]]
    set library [::lineslice::liberty::read [project_path [dict get $paths library]]]
    set stage_load [::lineslice::clock_row::stage_devices $library $stage_caps [dict get $paths stage]]
    set loads [::lineslice::clock_row::phase_loads $row [dict get $paths row] $driver_caps [dict get $paths driver] \
        $counts [dict get $stage_load devices]]
    set checks [::lineslice::clock_row::lumped $library $edges $loads]
    set record [::lineslice::clock_row::record_text $loads \
        [lmap key {row driver stage library} {dict get $paths $key}]]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "clock row: %s, %.2f um long, %s %.3f ohm/sq, %s of %s adds %.3f fF of devices to its phase (%.3f fF at %s less %.3f fF of stub)" \
    $chain $length $layer $sheet $stage [file tail [dict get $paths library]] [dict get $stage_load devices] \
    [dict get $stage_load pin] $::lineslice::clock_row::stage_clock [dict get $stage_load stub]]
set limit $::lineslice::clock_row::limit
set status 0
foreach phase [dict keys $loads] {
    set entry [dict get $loads $phase]
    set line [::lineslice::clock_row::strap $sheet $length [dict get $entry whole]]
    puts [format "%s: wiring %.3f fF, %.3f fF of it in %s; %d stages, %.3f fF; whole %.3f fF, load of %s %.3f fF" \
        $phase [dict get $entry wiring] [dict get $entry driver] $driver [dict get $entry stages] \
        [dict get $entry devices] [dict get $entry whole] $driver [dict get $entry load]]
    puts [format "%s strap: %.1f ohm, RC %.2f ps, far end 20%%-80%% %.2f ps after a step" \
        $phase [dict get $line resistance] [dict get $line rc] [dict get $line edge]]
    foreach check $checks {
        if {[dict get $check phase] ne $phase} {
            continue
        }
        set simulated [dict get $check simulated]
        set quadrature [expr {hypot($simulated, [dict get $line edge])}]
        set linear [expr {$simulated + [dict get $line edge]}]
        set verdict [expr {[dict get $check agrees] ? "agrees" : "DIFFERS"}]
        if {![dict get $check agrees]} {
            set status 1
        }
        puts [format "%s %s: bench %.2f ps; far end %.2f ps in quadrature (%s), %.2f ps added linearly; %s Liberty %.2f ps, ratio %.3f: %s" \
            $phase [dict get $check edge] $simulated $quadrature \
            [expr {$quadrature <= $limit ? "within [format %g $limit] ps" : "past [format %g $limit] ps"}] $linear \
            $driver [dict get $check liberty] [dict get $check ratio] $verdict]
    }
}

# the datasheet's load must be the one this run gives
set record_path [project_path [dict get $paths record]]
if {$write} {
    file mkdir [file dirname $record_path]
    set channel [open $record_path w]
    puts -nonewline $channel $record
    close $channel
    puts "clock row: wrote [dict get $paths record]"
} elseif {[catch {::lineslice::clock_row::read_text $record_path} committed] || $committed ne $record} {
    puts stderr "clock row: [dict get $paths record] is not what this run gives: run make clock-row-record"
    set status 1
}
exit $status
