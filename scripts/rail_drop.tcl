# Rail drop between tap slices of a chain, on its slices' extracted netlists

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice rail.tcl]

proc usage {} {
    puts stderr "usage: rail_drop.tcl ?-build DIR? ?-extracted DIR? ?-work DIR? ?-header FILE? ?-netlist FILE? ?-pending FILE? ?-figures-only? CELL"
    exit 2
}

proc stop {message} {
    puts stderr $message
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set build [file join $root build]
set options [dict create extracted "" work "" header "" netlist "" pending ""]
set figures_only 0
set cells {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -build - -extracted - -work - -header - -netlist - -pending {
            if {![llength $argv]} {
                usage
            }
            set argv [lassign $argv value]
            if {$word eq "-build"} {
                set build $value
            } else {
                dict set options [string range $word 1 end] $value
            }
        }
        -figures-only {
            set figures_only 1
        }
        default {
            if {[string match -* $word]} {
                puts stderr "rail drop: unknown option '$word'"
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
set extracted [dict get $options extracted]
if {$extracted eq ""} {
    set extracted [file join $build extracted]
}
set work [dict get $options work]
if {$work eq ""} {
    set work [file join $build rail_drop $cell]
}

if {[catch {
    # placement, connectivity and the slices' own netlists
    set mag [file join $build mag $cell.mag]
    set schematic [file join $build spice $cell.spice]
    set placement [::lineslice::rail::placement [::lineslice::rail::read_text $mag layout] $mag]
    set chain [::lineslice::rail::subcircuit [::lineslice::rail::read_text $schematic schematic] $cell $schematic]
    dict set chain cell $cell
    set slices [::lineslice::rail::slices $placement [dict get $chain instances]]

    file mkdir $work
    set ports [dict create]
    set splits [dict create]
    set netlists {}
    set devices {}
    set placed {}
    foreach slice $slices {
        set slice_cell [dict get $slice cell]
        set path [file join $extracted $slice_cell.spice]
        set text [::lineslice::rail::read_text $path "extracted netlist of $slice_cell"]
        if {![dict exists $ports $slice_cell]} {
            dict set ports $slice_cell [dict get [::lineslice::rail::subcircuit $text $slice_cell $path] ports]
            lappend netlists $path

            # the driver's phases draw at their own PH pins
            set split [::lineslice::rail::split_netlist $text $slice_cell $path]
            if {[dict size $split]} {
                set slice_mag [file join $build mag $slice_cell.mag]
                set pins [::lineslice::rail::pins [::lineslice::rail::read_text $slice_mag layout] $slice_mag]
                set draws {}
                foreach phase [dict get $split phases] {
                    if {![dict exists $pins PH$phase]} {
                        error "rail drop: $slice_mag has no label PH$phase"
                    }
                    lappend draws PH$phase [dict get $pins PH$phase]
                }
                dict set split draws $draws
                set split_path [file join $work [dict get $split cell].spice]
                set channel [open $split_path w]
                puts $channel [dict get $split text]
                close $channel
                lappend netlists $split_path
                dict set splits $slice_cell $split
            }
        }
        if {[llength [dict get $ports $slice_cell]] != [llength [dict get $slice nets]]} {
            error "rail drop: [dict get $slice name] joins [llength [dict get $slice nets]] nets, but $path has [llength [dict get $ports $slice_cell]] ports"
        }
        if {[dict exists $splits $slice_cell]} {
            set split [dict get $splits $slice_cell]
            dict set slice draws [dict get $split draws]
            dict set slice split [dict create cell [dict get $split cell] phases [dict get $split phases]]
        }
        lappend placed $slice
        lappend devices {*}[::lineslice::rail::devices $text]
    }
    set slices $placed

    # the chain's own extraction must hold exactly the devices of its slices
    if {[dict get $options netlist] ne ""} {
        set whole [::lineslice::rail::devices [::lineslice::rail::read_text [dict get $options netlist] "netlist of $cell"]]
        if {$whole ne [lsort $devices]} {
            error "rail drop: the devices of [dict get $options netlist] differ from those of the slices' netlists in $extracted"
        }
    }

    set header [dict get $options header]
    if {$header eq ""} {
        set corner [::lineslice::char::corner typ]
        set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
        if {![file exists $models]} {
            error "rail drop: no kit models at $models"
        }
        set header_lines [list ".lib $models [dict get $corner models]" ".temp [dict get $corner temp]" \
            ".param vdd=[dict get $corner vdd]"]
    } else {
        ::lineslice::rail::read_text $header "bench header"
        set header_lines [list ".include [file normalize $header]"]
    }

    set head [::lineslice::rail::head $slices]
    set rail_width $::lineslice::template::rail_width

    # one run with typical resistances, one with every resistance at its most
    set spiceinit [::lineslice::char::spiceinit]
    set jobs {}
    set networks [dict create]
    foreach set_name {typ most} {
        set network [::lineslice::rail::network $slices $set_name $rail_width]
        dict set networks $set_name $network
        set folder [file join $work $set_name]
        file mkdir $folder
        set channel [open [file join $folder .spiceinit] w]
        puts -nonewline $channel $spiceinit
        close $channel
        set channel [open [file join $folder rail.sp] w]
        puts -nonewline $channel [::lineslice::rail::deck "rail drop of $cell, $set_name resistances" \
            [join $header_lines \n] $chain $slices $ports $netlists $network]
        close $channel
        lappend jobs [list $set_name $folder 1 rail.sp]
    }
    ::lineslice::char::simulator
    set failed [::lineslice::char::run_pool $jobs 2]
    if {[llength $failed]} {
        error "rail drop: [join [lmap job $failed {join $job {: }}] {; }]"
    }

    set points [dict create]
    foreach slice $slices {
        dict set points [dict get $slice name] [dict keys [::lineslice::rail::draw_points $slice]]
    }
    set results [dict create]
    foreach set_name {typ most} {
        set log [file join $work $set_name rail.log]
        set result [::lineslice::rail::parse_log [::lineslice::rail::read_text $log "ngspice log"] $points \
            $::lineslice::rail::observed_cycles $log]
        set problem [::lineslice::rail::runs $result]
        if {$problem ne ""} {
            error "rail drop: $cell with $set_name resistances: $problem"
        }
        dict set results $set_name [::lineslice::rail::drops $result]
    }
} message]} {
    stop $message
}

proc place {name label} {
    return [expr {$label eq "centre" ? $name : "$name $label"}]
}

# table of every slice, at its worst place
set values_typ [::lineslice::rail::values typ]
set values_most [::lineslice::rail::values most]
puts "rail drop of $cell at typ, 1 GHz, over $::lineslice::rail::observed_cycles observed cycles"
puts [format "resistances, typ and most: Metal1 %.3f and %.3f ohm/sq, Metal2 %.3f and %.3f ohm/sq, Via1 to Via3 %.0f and %.0f ohm/cut" \
    [dict get $values_typ metal1] [dict get $values_most metal1] [dict get $values_typ metal2] \
    [dict get $values_most metal2] [dict get $values_typ via1] [dict get $values_most via1]]
puts [format "%-8s %-12s %8s %8s %9s %9s %9s %9s  %s" slice cell "R VDD" "R VSS" "VDD typ" "VSS typ" "VDD most" "VSS most" "worst at"]
puts [format "%-8s %-12s %8s %8s %9s %9s %9s %9s" "" "" "ohm typ" "ohm typ" mV mV mV mV]
set network [dict get $networks typ]
foreach slice $slices entry_typ [dict get $results typ] entry_most [dict get $results most] {
    set name [dict get $slice name]
    set row [list $name [dict get $slice cell]]
    foreach net {VDD VSS} {
        lappend row [::lineslice::rail::resistance $network $net [dict get $network nodes $name centre $net]]
    }
    set places {}
    foreach entry [list $entry_typ $entry_most] {
        lassign $entry - vdd vdd_place vss vss_place
        lappend row [expr {$vdd * 1e3}] [expr {$vss * 1e3}]
        lappend places $vdd_place $vss_place
    }
    set places [lsearch -all -inline -not -exact [lsort -unique $places] centre]
    puts [format "%-8s %-12s %8.2f %8.2f %9.2f %9.2f %9.2f %9.2f  %s" {*}$row [join $places {, }]]
}

# the two figures, against the pending list when one is given
lassign [::lineslice::rail::worst [dict get $results typ]] name net drop label
set rows [list [list rail_drop_mv [place $name $label] $net $drop "every slice, typ resistances"]]
lassign [::lineslice::rail::worst [dict get $results most] $head] name net drop label
lappend rows [list rail_drop_head_most_mv [place $name $label] $net $drop \
    "head ([lindex $head 0] to [lindex $head end]), most resistances"]
set figures {}
foreach row $rows {
    lassign $row figure where net drop about
    puts [format "%s = %.3f" $figure [expr {$drop * 1e3}]]
    lappend figures $figure $drop
}
if {$figures_only} {
    exit 0
}
set pending ""
if {[dict get $options pending] ne ""} {
    if {[catch {::lineslice::rail::read_text [dict get $options pending] "pending list"} pending]} {
        stop $pending
    }
}
lassign [::lineslice::rail::judge $cell $figures $pending] verdicts problems
foreach row $rows {
    lassign $row figure where net drop about
    puts [format "%s %s: worst %s at %s, %.3f mV against below %.1f mV" [dict get $verdicts $figure] $about $net $where \
        [expr {$drop * 1e3}] [expr {$::lineslice::rail::limit * 1e3}]]
}
foreach problem $problems {
    puts "rail drop: $problem"
}
exit [expr {[llength $problems] > 0}]
