# views: LEF, Verilog and the committed copies

# Test builds set LINESLICE_VIEWS to a folder under build/, so the committed views stay
# untouched and sign-off can compare the two.
namespace eval ::lineslice {
    variable views [file join $root views]
    if {[info exists ::env(LINESLICE_VIEWS)] && $::env(LINESLICE_VIEWS) ne ""} {
        set views [file normalize $::env(LINESLICE_VIEWS)]
    }
}

proc ::lineslice::views {args} {
    if {[llength $args] != 1} {
        fail "views: usage: views CELL"
    }
    set cell [lindex $args 0]
    set magfile [build_path mag $cell.mag]
    set spicefile [build_path spice $cell.spice]
    foreach path [list $magfile $spicefile] {
        if {![file exists $path]} {
            fail "views $cell: $path missing; run gen first"
        }
    }
    set topology [topology_of $cell]

    open_cell $cell
    set leffile [build_path lef $cell.lef]
    write_lef $cell $leffile
    set vfile [build_path verilog $cell.v]
    if {[dict get $topology family] eq "chain"} {
        netlist::write_file $vfile [chain_verilog $topology [tiled_slices $topology]]
    } else {
        netlist::write_file $vfile [netlist::verilog $topology [specify_delays $topology]]
    }

    set folder [file join $::lineslice::views $cell]
    file mkdir $folder
    foreach path [list $magfile $spicefile $leffile $vfile] {
        file copy -force $path [file join $folder [file tail $path]]
    }
    set site [build_path lef lineslice_site.lef]
    write_site_lef $site
    file mkdir [file join $::lineslice::views lef]
    file copy -force $site [file join $::lineslice::views lef lineslice_site.lef]
    file mkdir [file join $::lineslice::views lib]
    foreach corner [dict keys $char::corners] {
        set library [liberty_path $corner]
        file copy -force $library [file join $::lineslice::views lib [file tail $library]]
    }
    return $folder
}

proc ::lineslice::liberty_path {corner} {
    set path [build_path lib lineslice_[dict get $char::corners $corner suffix].lib]
    if {![file exists $path]} {
        fail "no Liberty file $path; run char first"
    }
    return $path
}

# Delays of each arc at the standard slew and load, from the typ Liberty. Only the
# timing groups of outputs are arcs, so a setup in an input's pin adds no path.
proc ::lineslice::specify_delays {topology {path ""}} {
    if {$path eq ""} {
        set path [liberty_path typ]
    }
    set library [liberty::read $path]
    set group [liberty::cell $library [dict get $topology cell]]
    set arcs {}
    foreach output [liberty::pins $group output] {
        set pin [liberty::pin $group $output]
        foreach timing [liberty::subgroups $pin timing] {
            set input [liberty::attribute $timing related_pin]
            set values {}
            foreach kind {cell_rise cell_fall} {
                if {[llength [liberty::subgroups $timing $kind]]} {
                    dict set values $kind [format %.4f [liberty::lookup [liberty::table $timing $kind] \
                        $char::standard_slew $char::standard_load]]
                }
            }
            if {![dict size $values]} {
                fail "views: $input to $output of [dict get $topology cell] has no cell_rise or cell_fall table"
            }

            # An arc timed one way only, such as a domino data input, gives its delay both
            # ways, because the model never takes the other edge from that input.
            if {[dict exists $values cell_rise]} {
                set rise [dict get $values cell_rise]
            } else {
                set rise [dict get $values cell_fall]
            }
            if {[dict exists $values cell_fall]} {
                set fall [dict get $values cell_fall]
            } else {
                set fall $rise
            }
            lappend arcs [list $input $output $rise $fall]
        }
    }
    return $arcs
}

proc ::lineslice::open_cell {cell} {
    addpath [file dirname [build_path mag $cell.mag]]
    load $cell -silent
    select top cell
    if {[cellname list window] ne $cell} {
        fail "could not load cell '$cell'"
    }
}

# Cell name to topology, for library cells and for arrays built from them
proc ::lineslice::topology_of {cell} {
    variable families
    variable arrays
    if {[dict exists $arrays $cell]} {
        return [dict get $arrays $cell]
    }
    foreach family $families {
        set options {}
        if {[info procs cells::${family}_options] ne ""} {
            set options [cells::${family}_options $cell]
        }
        set topology [cells::$family $options]
        if {[dict get $topology cell] eq $cell} {
            set path [file join $::lineslice::build cells $cell.tcl]
            if {[file exists $path]} {
                set description [char::read_description $path]
                if {[dict exists $description pins]} {
                    dict set topology pins [dict get $description pins]
                }
            }
            return $topology
        }
    }
    set path [file join $::lineslice::build cells $cell.tcl]
    if {[file exists $path]} {
        set description [char::read_description $path]
        if {[dict exists $description topology]} {
            dict set arrays $cell [dict get $description topology]
            return [dict get $arrays $cell]
        }
    }
    fail "no topology makes cell '$cell'"
}

proc ::lineslice::write_lef {cell leffile} {
    property LEFclass BLOCK
    property LEFsite [dict get $template::site name]
    property LEFsymmetry X
    lef write $leffile
    if {[catch {
        set routing [lef::routing_layers [lef::kit_tech_lef]]
        set text [lef::clean [lef::read_text $leffile] $routing]
    } message]} {
        file delete $leffile
        fail "views $cell: $message"
    }
    set text "# $cell abstract, written by lineslice views from its layout\n$text"
    netlist::write_file $leffile [add_track_obstructions $cell $text]
}

# The empty Metal3 tracks between the clock straps are blocked for routers in every
# slice, so no signal runs between two phases.
proc ::lineslice::add_track_obstructions {cell text} {
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set rows [expr {int(round(($y2 - $y1) / $template::height))}]
    set half [expr {$template::strap_width / 2.0}]
    set rects {}
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$y1 + $row * $template::height}]
        foreach y $template::empty_track_y {
            # odd bits of an array are mirrored
            set local [expr {$row % 2 ? $template::height - $y : $y}]
            set yc [expr {$base + $local}]
            lappend rects [format "        RECT %.3f %.3f %.3f %.3f ;" $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]]
        }
    }
    set block [join [list "      LAYER Metal3 ;" {*}$rects] \n]
    if {[regexp -line {^  OBS$} $text]} {
        regsub -line {^  OBS$} $text "  OBS\n$block" text
    } else {
        regsub -line "^END $cell$" $text "  OBS\n$block\n  END\nEND $cell" text
    }
    return $text
}

proc ::lineslice::write_site_lef {path} {
    set site $template::site
    set text [join [list \
        "# lineslice site, written by lineslice views from tcl/lineslice/template.tcl" \
        "VERSION 5.8 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "" \
        "SITE [dict get $site name]" \
        "  CLASS [dict get $site class] ;" \
        "  SYMMETRY [dict get $site symmetry] ;" \
        "  SIZE [format %.2f [dict get $site width]] BY [format %.2f [dict get $site height]] ;" \
        "END [dict get $site name]" \
        "" \
        "END LIBRARY" ""] \n]
    netlist::write_file $path $text
}
