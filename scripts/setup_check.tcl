# Setup of a DOE cell's input A to CK: simulated limit against the Liberty at each corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice setup_check.tcl]

proc usage {} {
    puts stderr "usage: setup_check.tcl ?-corner typ|slow|fast|all? ?-build DIR? ?-extracted DIR? CELL"
    exit 2
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set corners {typ slow fast}
set build [file join $root build]
set extracted ""
set cells {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -corner {
            if {![llength $argv]} {
                usage
            }
            set argv [lassign $argv value]
            if {$value eq "all"} {
                set corners {typ slow fast}
            } elseif {[dict exists $::lineslice::char::corners $value]} {
                set corners [list $value]
            } else {
                puts stderr "setup check: unknown corner '$value'; allowed: typ, slow, fast, all"
                exit 2
            }
        }
        -build - -extracted {
            if {![llength $argv]} {
                usage
            }
            set argv [lassign $argv value]
            set [string range $word 1 end] $value
        }
        default {
            if {[string match -* $word]} {
                puts stderr "setup check: unknown option '$word'"
                usage
            }
            lappend cells $word
        }
    }
}
if {[llength $cells] != 1} {
    usage
}
set cell [lindex $cells 0]
if {$extracted eq ""} {
    set extracted [file join $build extracted]
}

set outcomes {}
foreach corner_name $corners {
    if {[catch {::lineslice::setup_check::check $cell $corner_name $build $extracted} result]} {
        puts stderr $result
        lappend outcomes error
        continue
    }
    puts [::lineslice::setup_check::report $cell $corner_name $result]
    lappend outcomes [expr {[dict get $result verdict] eq "passes" ? "passes" : "fails"}]
}
exit [::lineslice::setup_check::exit_code $outcomes]
