# Datasheets of characterised cells beside their kit peers: tclsh scripts/datasheet.tcl ?-out DIR? ?-views DIR? ?-records DIR? CELL ?CELL ...?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice liberty.tcl]
source [file join $root tcl lineslice datasheet.tcl]

set out [file join $root doc datasheets]
set views [file join $root views]
set records [file join $root doc datasheets]
set cells {}
set words $argv
while {[llength $words]} {
    set words [lassign $words word]
    switch -glob -- $word {
        -out - -views - -records {
            if {![llength $words]} {
                puts stderr "datasheet: option '$word' needs a value"
                exit 2
            }
            set words [lassign $words [string range $word 1 end]]
        }
        -* {
            puts stderr "datasheet: unknown option '$word'; allowed: -out, -views, -records"
            exit 2
        }
        default {
            lappend cells $word
        }
    }
}
if {![llength $cells]} {
    puts stderr "datasheet: usage: tclsh scripts/datasheet.tcl ?-out DIR? ?-views DIR? ?-records DIR? CELL ?CELL ...?"
    exit 2
}
set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]

# A cell that fails leaves its datasheet as it was, and the others are still written
set failed 0
foreach cell $cells {
    if {[catch {::lineslice::datasheet::write $cell $out $views $pdk_root [file join $root cells] $records} result]} {
        puts stderr "datasheet: $cell: $result"
        set failed 1
    } else {
        puts "datasheet: wrote $result"
    }
}
exit $failed
