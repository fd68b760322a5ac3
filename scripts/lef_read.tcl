# The committed LEFs read into OpenROAD after the kit's tech LEF, with no warning allowed

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice lef.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/lef_read.tcl ?-views DIR? ?-tech FILE? ?-openroad COMMAND? ?-work DIR? ?LEF ...?"
    exit 2
}

set views [file join $root views]
set tech {}
set openroad openroad
set work [file join $root build lef_read]
set extra {}
for {set index 0} {$index < $argc} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -views - -tech - -openroad - -work {
            if {$index + 1 >= $argc} {
                usage
            }
            set [string range $word 1 end] [lindex $argv [incr index]]
        }
        default {
            if {[string match -* $word]} {
                usage
            }
            lappend extra $word
        }
    }
}

if {[catch {
    if {$tech eq ""} {
        set tech [::lineslice::lef::kit_tech_lef]
    }

    # site first, because every cell names it
    set site [file join $views lef lineslice_site.lef]
    if {![file isfile $site]} {
        error "lef-read: no site LEF $site"
    }
    set cells {}
    foreach path [lsort [glob -nocomplain -directory $views -types f */*.lef]] {
        if {[file normalize $path] ne [file normalize $site]} {
            lappend cells $path
        }
    }
    if {![llength $cells]} {
        error "lef-read: no cell LEF under $views"
    }

    set lefs [list $site {*}$cells {*}$extra]
    set problems [::lineslice::lef::read_in_openroad $tech $lefs $work $openroad]
} message]} {
    puts stderr $message
    exit 1
}

foreach problem $problems {
    puts "lef-read: $problem"
}
if {[llength $problems]} {
    puts "lef-read: FAIL, [llength $problems] problems in [llength $lefs] LEFs (log [file join $work openroad.log])"
    exit 1
}
puts "lef-read: [llength $lefs] LEFs read after [file tail $tech], no warning or error"
exit 0
