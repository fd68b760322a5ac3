# gen: topology to layout and schematic

namespace eval ::lineslice {
    # families whose topology exists, and those the plan names that are still to come
    variable families {inv tap_end clkdrv3 dom_or doe_nor}
    variable planned_families {dom_and2 dom_or_footless}
    variable keepers {K1 K2 K3 K4 K5}
}

proc ::lineslice::gen {args} {
    variable families
    variable planned_families
    variable keepers
    if {[llength $args] == 0} {
        fail "gen: usage: gen FAMILY ?-fanin N? ?-keeper Kn? ?-size?; families: [join $families {, }]"
    }
    set args [lassign $args family]
    if {$family in $planned_families} {
        fail "gen: family '$family' is not built yet; built: [join $families {, }]"
    }
    if {$family ni $families} {
        fail "gen: unknown family '$family'; allowed: [join $families {, }]"
    }
    set options [parse_options "gen $family" {fanin value keeper value size flag} $args]
    if {[dict exists $options fanin]} {
        set fanin [dict get $options fanin]
        if {![string is integer -strict $fanin] || $fanin < 1 || $fanin > 16} {
            fail "gen $family: fan-in '$fanin' out of range; allowed: 1 to 16"
        }
        if {$family in {inv tap_end clkdrv3}} {
            fail "gen $family: takes no -fanin"
        }
    }
    if {[dict exists $options keeper]} {
        set keeper [dict get $options keeper]
        if {$keeper ni $keepers} {
            fail "gen $family: unknown keeper '$keeper'; allowed: [join $keepers {, }]"
        }
        if {$family in {inv tap_end clkdrv3}} {
            fail "gen $family: takes no -keeper"
        }
    }
    if {[dict exists $options size]} {
        fail "gen $family: the sizing search is not built yet"
    }

    if {[catch {cells::$family $options} topology]} {
        fail "gen $family: $topology"
    }
    set pins [placed_pins $topology [draw_slice $topology]]
    if {[dict size $pins]} {
        dict set topology pins $pins
    }
    set cell [dict get $topology cell]
    netlist::write_file [build_path spice $cell.spice] [netlist::spice $topology]
    netlist::write_file [build_path cells $cell.tcl] [netlist::description $topology \
        [slice_width $topology] $template::height]
    return $cell
}

proc ::lineslice::slice_width {topology} {
    set fanin [expr {[dict exists $topology fanin] ? [dict get $topology fanin] : 0}]
    return [template::width_of [dict get $topology family] $fanin]
}

proc ::lineslice::draw_slice {topology} {
    set cell [dict get $topology cell]
    set width [slice_width $topology]
    set placer [dict get $topology placer]
    if {[info commands place::${placer}_devices] eq ""} {
        error "$cell: placer '$placer' has no check of its device list"
    }
    place::${placer}_devices $topology

    # Magic cannot unload a cell that a tiled cell of this session places, and the new
    # layout would be painted over the old one
    if {$cell in [cellname list allcells] && [llength [cellname list parents $cell]]} {
        error "$cell: [join [cellname list parents $cell] {, }] places it in this session, so it cannot be drawn again here"
    }

    # an older layout on the search path would be loaded and drawn over, and must not
    # outlive a failed run either; nor may its schematic, which arrays compare
    set magfile [build_path mag $cell.mag]
    file delete -force $magfile [file join $::lineslice::build spice $cell.spice]
    new_cell $cell

    frame::rails $width
    frame::clocks $width
    frame::wells $width
    set pins [place::[dict get $topology placer] $topology $width]
    draw::flush_hints

    label_ports $topology $width $pins
    property FIXED_BBOX "0 0 $width $template::height"
    box values 0um 0um [draw::um $width] [draw::um $template::height]

    check_drc $cell
    save_cell $cell $magfile
    return $pins
}

# Pins that the template does not place (inputs on their columns, the CK stub), kept in
# the cell's description so that arrays and rows label them where the placer put them
proc ::lineslice::placed_pins {topology pins} {
    set data [expr {[dict exists $topology ports Y] ? {A Y} : {D}}]
    set result [dict create]
    dict for {port shape} $pins {
        if {$port ni $data} {
            dict set result $port [list $shape]
        }
    }
    return $result
}

proc ::lineslice::new_cell {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        load lineslice_scratch -silent
        cellname delete $cell
    }
    load $cell -silent
}

# Supplies and clocks sit where the template puts them, the rest where the placer did
proc ::lineslice::label_ports {topology width pins} {
    set index 0
    dict for {port info} [dict get $topology ports] {
        incr index
        if {$port in {VSS VDD CK1 CK2 CK3}} {
            set shape [lindex [slice_pin_shapes $topology $port $width] 0]
        } elseif {[dict exists $pins $port]} {
            set shape [dict get $pins $port]
        } else {
            error "[dict get $topology cell]: placer gave no pin for port $port"
        }
        draw::port_label {*}$shape $port $index [dict get $info class] [dict get $info use]
    }
}

proc ::lineslice::check_drc {cell} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        set why [drc listall why]
        cellname delete $cell
        fail "gen $cell: $count Magic DRC errors, cell not saved: $why"
    }
}

# Magic 8.3.629 saves a MASKHINTS property with no value and cannot read it back, so the
# hints painted by this run are written into the saved file, and a fixed timestamp keeps
# rebuilt views equal. Reading the file back, Magic warns once per rectangle that the
# count is not divisible by four, yet keeps every rectangle (tests/magic/test_gen.tcl).
proc ::lineslice::save_cell {cell magfile} {
    cellname filepath $cell [file dirname $magfile]
    save
    fix_mag_file $magfile $::lineslice::last_hints
}

proc ::lineslice::fix_mag_file {magfile hints} {
    set channel [open $magfile r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 100.0
    foreach line $lines {
        if {[regexp {^magscale 1 2$} $line]} {
            set scale 200.0
        }
    }
    set out {}
    foreach line $lines {
        if {[regexp {^timestamp } $line]} {
            set line "timestamp 1"
        } elseif {[regexp {^string MASKHINTS_(\w+)\s*$} $line -> layer]} {
            if {![dict exists $hints $layer]} {
                error "$magfile: no mask hints kept for $layer"
            }
            set values [lmap v [dict get $hints $layer] {expr {int(round($v * $scale))}}]
            set line "string MASKHINTS_$layer [join $values]"
        }
        lappend out $line
    }
    set channel [open $magfile w]
    puts -nonewline $channel [join $out \n]
    close $channel
}
