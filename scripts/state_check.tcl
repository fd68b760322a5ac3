# State check of dynamic cells: the Verilog model against the extracted netlist

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice lineslice.tcl]
source [file join $root tcl lineslice state_check.tcl]

proc usage {} {
    puts stderr "usage: state_check.tcl ?-model FILE.v? ?-netlist FILE.spice? ?-corner typ|slow|fast|all? ?-work DIR? CELL ..."
    exit 2
}

set corners {typ}
set model ""
set netlist ""
set work [file join $root build state_check]
set cells {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -model - -netlist - -corner - -work {
            if {![llength $argv]} {
                puts stderr "state check: option '$word' needs a value"
                usage
            }
            set argv [lassign $argv value]
            switch -- $word {
                -model {set model $value}
                -netlist {set netlist $value}
                -work {set work $value}
                -corner {
                    set corners [expr {$value eq "all" ? {typ slow fast} : [list $value]}]
                }
            }
        }
        default {
            if {[string match -* $word]} {
                puts stderr "state check: unknown option '$word'; allowed: -model, -netlist, -corner, -work"
                usage
            }
            lappend cells $word
        }
    }
}
if {![llength $cells]} {
    usage
}
foreach corner $corners {
    if {![dict exists $::lineslice::char::corners $corner]} {
        puts stderr "state check: unknown corner '$corner'; allowed: [join [dict keys $::lineslice::char::corners] {, }], all"
        exit 2
    }
}
if {($model ne "" || $netlist ne "") && [llength $cells] != 1} {
    puts stderr "state check: -model and -netlist name the files of one cell"
    exit 2
}

set status 0
set runs 0
set agreeing 0
foreach cell $cells {
    set model_path [expr {$model ne "" ? $model : [file join $root build verilog $cell.v]}]
    set netlist_path [expr {$netlist ne "" ? $netlist : [file join $root build extracted $cell.spice]}]
    set folder [file join $work $cell]
    if {[catch {::lineslice::state_check::run $cell $corners $model_path $netlist_path $folder} result]} {
        puts "state check: $cell cannot run: [regsub {^state check: } $result {}]"
        set status 2
        incr runs [llength $corners]
        continue
    }
    lassign $result steps results
    dict for {corner outcome} $results {
        incr runs
        set differing [dict get $outcome differing]
        set samples [dict get $outcome samples]
        foreach line [::lineslice::state_check::report $cell $corner $steps $differing] {
            puts $line
        }
        if {[llength $differing]} {
            puts "state check: $cell $corner [llength $differing] of $samples samples differ"
            set status [expr {max($status, 1)}]
        } else {
            puts "state check: $cell $corner $samples samples agree"
            incr agreeing
        }
    }
}
if {$runs > 1} {
    puts "state check: $agreeing of $runs runs agree"
}
exit $status
