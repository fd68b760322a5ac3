# Second simulation of the leakage of dom_or4_k3_x3, typ: full input states with every bit away from all low
#
# Run from the project root after make char, with tclsh. char takes the array's leakage
# one bit at a time and adds the bits up; here twelve states drawn with seed 1 are
# simulated whole and compared with that sum from the typ Liberty.

source tcl/lineslice/char.tcl

set cell dom_or4_k3_x3
set netlist build/extracted/$cell.spice
set description [::lineslice::char::read_description build/cells/$cell.tcl]
lassign [::lineslice::char::read_netlist $netlist $cell] order active
set leaking [lmap input [::lineslice::char::inputs $description] {
    if {$input in $active} {set input} else continue
}]
set groups [::lineslice::char::input_groups $description $leaking]

# twelve states, each bit in one of its 31 states other than all low
expr {srand(1)}
set runs {}
for {set count 0} {$count < 12} {incr count} {
    set state [dict create]
    foreach group $groups {
        set code [expr {1 + int(rand() * 31)}]
        foreach input $group {
            dict set state $input [expr {$code & 1}]
            set code [expr {$code >> 1}]
        }
    }
    set full [dict create]
    foreach input $leaking {
        dict set full $input [dict get $state $input]
    }
    lappend runs [dict create kind leakage state $full]
}

set folder build/char/leakage_cross
file mkdir $folder
lassign [::lineslice::char::deck $description typ $netlist $active $runs] text - keys
::lineslice::char::write $folder/run.sp $text
::lineslice::char::write $folder/.spiceinit [::lineslice::char::spiceinit]
exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder
set values [::lineslice::char::parse_log $folder/run.log $keys]

# leakage of each state in the typ Liberty, pW
set channel [open build/lib/lineslice_typ_1p20V_25C.lib]
set library [read $channel]
close $channel
set start [string first "cell ($cell)" $library]
set block [string range $library $start [string first "pin (" $library $start]]
set liberty [dict create]
foreach {- value when} [regexp -all -inline {value : ([0-9.e+-]+);\s*when : "([^"]+)"} $block] {
    dict set liberty $when $value
}
set low [dict create]
foreach input $leaking {
    dict set low $input 0
}
set base [dict get $liberty [::lineslice::char::when $low]]

set worst 0.0
foreach run $runs id [::lineslice::char::run_ids $runs] {
    set state [dict get $run state]
    set sum $base
    foreach group $groups {
        set part $low
        foreach input $group {
            dict set part $input [dict get $state $input]
        }
        set sum [expr {$sum + [dict get $liberty [::lineslice::char::when $part]] - $base}]
    }
    set simulated [expr {[dict get $values ${id}_p] * 1e12}]
    set error [expr {($sum - $simulated) / $simulated * 100}]
    set worst [expr {max($worst, abs($error))}]
    puts [format "%s: simulated %.2f pW, sum of its bits %.2f pW, %+.4f %%" \
        [::lineslice::char::when $state] $simulated $sum $error]
}
puts [format "largest difference %.4f %%" $worst]
