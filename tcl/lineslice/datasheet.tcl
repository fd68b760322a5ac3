# Datasheets: our characterised figures beside those of the nearest kit gate

# corners and the standard point are char's
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval ::lineslice::datasheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable corners {}
    dict for {name corner} $::lineslice::char::corners {
        dict set corners [dict get $corner suffix] [list \
            title "[dict get {typ Typical slow Slow fast Fast} $name] corner" \
            voltage [dict get $corner vdd] temperature [dict get $corner temp]]
    }

    # standard point, ns and pF
    variable slew $::lineslice::char::standard_slew
    variable load $::lineslice::char::standard_load

    # library attributes that must agree before two figures are set side by side
    variable shared_attributes {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }

    variable digits 4
    variable ratio_digits 3

    # parsed libraries by path, for one run
    variable libraries [dict create]
}

proc ::lineslice::datasheet::our_library_path {views corner} {
    return [file join $views lib lineslice_$corner.lib]
}

proc ::lineslice::datasheet::kit_library_path {pdk_root corner} {
    return [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
}

# Paths inside the repository are given from its top, so the text does not depend on the checkout
proc ::lineslice::datasheet::shown_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc ::lineslice::datasheet::library {path} {
    variable libraries
    set key [file normalize $path]
    if {![dict exists $libraries $key]} {
        dict set libraries $key [::lineslice::liberty::read $path]
    }
    return [dict get $libraries $key]
}

# The topology whose cell is CELL, from the family files in CELLS_DIR. Each file
# defines the family named by its file name.
proc ::lineslice::datasheet::topology {cell cells_dir} {
    set files [lsort [glob -nocomplain -directory $cells_dir *.tcl]]
    if {![llength $files]} {
        error "datasheet: no topologies in $cells_dir"
    }
    namespace eval ::lineslice::cells {}
    set found {}
    foreach file $files {
        set family [file rootname [file tail $file]]
        namespace eval ::lineslice::cells [list source $file]
        if {![llength [info procs ::lineslice::cells::$family]]} {
            error "datasheet: $file defines no proc ::lineslice::cells::$family"
        }
        if {[catch {::lineslice::cells::$family {}} topology]} {
            error "datasheet: topology $family from $file fails: $topology"
        }
        if {[dict exists $topology cell] && [dict get $topology cell] eq $cell} {
            lappend found $topology
        }
    }
    if {![llength $found]} {
        error "datasheet: no topology in $cells_dir makes cell $cell"
    }
    if {[llength $found] > 1} {
        error "datasheet: [llength $found] topologies in $cells_dir make cell $cell"
    }
    return [lindex $found 0]
}

proc ::lineslice::datasheet::peer {topology} {
    if {![dict exists $topology peer]} {
        error "datasheet: topology of cell [dict get $topology cell] names no peer kit gate"
    }
    return [dict get $topology peer]
}

# number formats

proc ::lineslice::datasheet::significant {value digits} {
    if {$value == 0} {
        return 0
    }
    regexp {e([-+][0-9]+)$} [format %.*e [expr {$digits - 1}] $value] -> exponent
    scan $exponent %d exponent
    set decimals [expr {max(0, $digits - 1 - $exponent)}]
    return [format %.*f $decimals $value]
}

proc ::lineslice::datasheet::figure {value} {
    variable digits
    return [significant $value $digits]
}

proc ::lineslice::datasheet::ratio {ours kit what} {
    variable ratio_digits
    if {$kit == 0} {
        error "datasheet: the kit's $what is zero, so it has no ratio"
    }
    return [significant [expr {double($ours) / $kit}] $ratio_digits]
}

# figures

proc ::lineslice::datasheet::standard_point {library} {
    variable slew
    variable load
    set units [::lineslice::liberty::units $library]
    return [list [expr {$slew / [dict get $units time]}] [expr {$load / [dict get $units capacitance]}]]
}

# Our tables must hold the standard point on their grid, so our figures are simulated
# ones. The kit's are interpolated.
proc ::lineslice::datasheet::at_standard_point {library table on_grid} {
    lassign [standard_point $library] slew load
    if {$on_grid} {
        set axis 0
        foreach variable [dict get $table variables] {
            incr axis
            set point [expr {$variable in $::lineslice::liberty::load_variables ? $load : $slew}]
            set hits 0
            foreach entry [dict get $table index_$axis] {
                incr hits [expr {abs($entry - $point) <= 1e-9 * abs($point)}]
            }
            if {!$hits} {
                error "datasheet: the table at [dict get $table where] does not have $point on its $variable grid"
            }
        }
    }
    return [::lineslice::liberty::lookup $table $slew $load]
}

# Energy in fJ per output transition of one arc at the standard point
proc ::lineslice::datasheet::energy {library cell output related on_grid} {
    variable load
    set units [::lineslice::liberty::units $library]
    set power [::lineslice::liberty::internal_power [::lineslice::liberty::pin $cell $output] $related]
    set rise [at_standard_point $library [::lineslice::liberty::table $power rise_power] $on_grid]
    set fall [at_standard_point $library [::lineslice::liberty::table $power fall_power] $on_grid]
    set vdd [expr {[::lineslice::liberty::number $library nom_voltage] * [dict get $units voltage]}]
    set picojoules [expr {(($rise + $fall) * [dict get $units energy] + $load * $vdd ** 2) / 2.0}]
    return [expr {$picojoules * 1e3}]
}

# Input pin and output pin of every arc of CELL, in file order
proc ::lineslice::datasheet::arcs {cell} {
    set arcs {}
    foreach output [::lineslice::liberty::pins $cell output] {
        foreach timing [::lineslice::liberty::subgroups [::lineslice::liberty::pin $cell $output] timing] {
            foreach related [split [::lineslice::liberty::attribute $timing related_pin]] {
                if {[list $related $output] ni $arcs} {
                    lappend arcs [list $related $output]
                }
            }
        }
    }
    if {![llength $arcs]} {
        error "datasheet: [::lineslice::liberty::describe $cell] has no timing arcs"
    }
    return $arcs
}

# Rows of label, unit, our figure and the kit's for one library of each
proc ::lineslice::datasheet::corner_figures {ours kit cell peer} {
    variable shared_attributes
    foreach attribute $shared_attributes {
        set mine [::lineslice::liberty::number $ours $attribute]
        set theirs [::lineslice::liberty::number $kit $attribute]
        if {$mine != $theirs} {
            error "datasheet: $attribute is $mine in [dict get $ours file] and $theirs in [dict get $kit file], so their figures cannot be compared"
        }
    }
    set our_cell [::lineslice::liberty::cell $ours $cell]
    set kit_cell [::lineslice::liberty::cell $kit $peer]
    set our_units [::lineslice::liberty::units $ours]
    set kit_units [::lineslice::liberty::units $kit]
    set rows {}

    # timing and energy of each arc
    set inputs {}
    foreach arc [arcs $our_cell] {
        lassign $arc related output
        if {$related ni $inputs} {
            lappend inputs $related
        }
        ::lineslice::liberty::pin $kit_cell $related
        set our_timing [::lineslice::liberty::timing [::lineslice::liberty::pin $our_cell $output] $related]
        set kit_timing [::lineslice::liberty::timing [::lineslice::liberty::pin $kit_cell $output] $related]
        foreach {kind label} [list \
            cell_rise "delay, $output rising" \
            cell_fall "delay, $output falling" \
            rise_transition "transition, $output rising" \
            fall_transition "transition, $output falling"] {
            set mine [at_standard_point $ours [::lineslice::liberty::table $our_timing $kind] 1]
            set theirs [at_standard_point $kit [::lineslice::liberty::table $kit_timing $kind] 0]
            lappend rows [list "$related to $output $label" ps \
                [expr {$mine * [dict get $our_units time] * 1e3}] \
                [expr {$theirs * [dict get $kit_units time] * 1e3}]]
        }
        lappend rows [list "$related to $output energy per transition" fJ \
            [energy $ours $our_cell $output $related 1] \
            [energy $kit $kit_cell $output $related 0]]
    }

    # input capacitance
    foreach input $inputs {
        lappend rows [list "$input input capacitance" fF \
            [expr {[::lineslice::liberty::capacitance [::lineslice::liberty::pin $our_cell $input]] * [dict get $our_units capacitance] * 1e3}] \
            [expr {[::lineslice::liberty::capacitance [::lineslice::liberty::pin $kit_cell $input]] * [dict get $kit_units capacitance] * 1e3}]]
    }

    lappend rows [list leakage pW \
        [expr {[::lineslice::liberty::cell_leakage_power $our_cell] * [dict get $our_units leakage_power]}] \
        [expr {[::lineslice::liberty::cell_leakage_power $kit_cell] * [dict get $kit_units leakage_power]}]]
    return $rows
}

# The corner a library belongs to must be the one its file is named after
proc ::lineslice::datasheet::check_corner {library corner} {
    variable corners
    foreach {attribute key} {nom_voltage voltage nom_temperature temperature} {
        set value [::lineslice::liberty::number $library $attribute]
        set expected [dict get $corners $corner $key]
        if {abs($value - $expected) > 1e-9 * max(1.0, abs($expected))} {
            error "datasheet: $attribute is $value in [dict get $library file], corner $corner needs $expected"
        }
    }
}

# Delay and transition thresholds in percent, which the text states once, so rise and
# fall and input and output must share them
proc ::lineslice::datasheet::thresholds {library} {
    set found {}
    foreach {key attributes} {
        delay {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall}
        lower {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall}
        upper {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall}
    } {
        set values [lsort -unique -real [lmap attribute $attributes {::lineslice::liberty::number $library $attribute}]]
        if {[llength $values] != 1} {
            error "datasheet: [dict get $library file] has different thresholds in [join $attributes {, }], and the datasheet states one"
        }
        dict set found $key [expr {double([lindex $values 0])}]
    }
    return $found
}

# One area for every corner
proc ::lineslice::datasheet::area {libraries cell} {
    set areas {}
    foreach library $libraries {
        lappend areas [::lineslice::liberty::area [::lineslice::liberty::cell $library $cell]] [dict get $library file]
    }
    foreach {area path} [lrange $areas 2 end] {
        if {$area != [lindex $areas 0]} {
            error "datasheet: cell $cell has area [lindex $areas 0] in [lindex $areas 1] but $area in $path"
        }
    }
    return [lindex $areas 0]
}

# document

proc ::lineslice::datasheet::percent {value} {
    return "[format %g $value]%"
}

proc ::lineslice::datasheet::row {args} {
    return "| [join [lmap cell $args {string map {| \\|} $cell}] { | }] |"
}

proc ::lineslice::datasheet::figure_table {cell peer rows} {
    set lines [list [row figure unit "`$cell`" "`$peer`" ratio] [row --- --- --- --- ---]]
    foreach entry $rows {
        lassign $entry label unit mine theirs
        lappend lines [row $label $unit [figure $mine] [figure $theirs] [ratio $mine $theirs $label]]
    }
    return $lines
}

proc ::lineslice::datasheet::markdown {topology peer thresholds area_rows corner_rows sources} {
    variable corners
    variable digits
    variable ratio_digits
    variable slew
    variable load
    set cell [dict get $topology cell]
    set lines {}

    lappend lines "<!-- Generated by scripts/datasheet.tcl from the libraries listed under Sources; make datasheets overwrites any edit. -->"
    lappend lines ""
    lappend lines "# $cell"
    lappend lines ""
    set function [expr {[dict exists $topology function] && [dict get $topology function] ne "" ? " ([dict get $topology function])" : ""}]
    lappend lines "`$cell` is the lineslice slice of family `[dict get $topology family]`$function.\
        Its peer is `$peer`, the nearest gate of the IHP SG13G2 standard cell library.\
        The tables below give our figures beside the peer's, with the ratio of ours to the kit's, for the area once and for every other figure at each corner."
    lappend lines ""

    lappend lines "## Definitions"
    lappend lines ""
    lappend lines "Delays, transitions and energies are taken at the standard point, an input slew of [format %.3f $slew] ns and a load of [format %.3f $load] pF on the output.\
        The point lies on the grid of our tables, so our figures are simulated ones, while the kit's are interpolated bilinearly between its grid points.\
        Delays run from [percent [dict get $thresholds delay]] of the input swing to [percent [dict get $thresholds delay]] of the output swing and transitions from [percent [dict get $thresholds lower]] to [percent [dict get $thresholds upper]], as in the kit.\
        Input capacitance is the pin's `capacitance` attribute and leakage is the cell's `cell_leakage_power`."
    lappend lines ""
    lappend lines "The energy per transition is the supply energy drawn for one output transition at the standard point, averaged over the rising and the falling edge:"
    lappend lines ""
    lappend lines "    E = (rise_power + fall_power + C_load * VDD^2) / 2"
    lappend lines ""
    lappend lines "Here rise_power and fall_power are the arc's internal energies at the standard point, C_load is [format %.3f $load] pF and VDD is the nominal voltage of the corner's library.\
        The load draws C_load * VDD^2 from the supply on the rising edge and nothing on the falling one.\
        Figures are given to $digits significant digits and ratios to $ratio_digits."
    lappend lines ""

    lappend lines "## Area"
    lappend lines ""
    lappend lines {*}[figure_table $cell $peer $area_rows]
    lappend lines ""

    foreach {corner rows} $corner_rows {
        set voltage [format %.2f [dict get $corners $corner voltage]]
        lappend lines "## [dict get $corners $corner title] ($voltage V, [dict get $corners $corner temperature] C)"
        lappend lines ""
        lappend lines {*}[figure_table $cell $peer $rows]
        lappend lines ""
    }

    lappend lines "## Sources"
    lappend lines ""
    lappend lines "The figures are made by `make datasheets` from the libraries below.\
        The kit's libraries are in `\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, and the run that wrote each of ours is given by its `comment` attribute."
    lappend lines ""
    lappend lines [row corner "our library" "written by" "kit library"]
    lappend lines [row --- --- --- ---]
    foreach {corner source} $sources {
        lassign $source our_file comment kit_file
        lappend lines [row $corner "`$our_file`" $comment "`$kit_file`"]
    }
    return "[join $lines \n]\n"
}

# Reads every library, builds the whole text and only then writes OUT/CELL.md
proc ::lineslice::datasheet::write {cell out views pdk_root cells_dir} {
    variable corners
    set topology [topology $cell $cells_dir]
    set peer [peer $topology]

    set ours_all {}
    set kits_all {}
    set corner_rows {}
    set sources {}
    foreach corner [dict keys $corners] {
        set ours [library [our_library_path $views $corner]]
        set kit [library [kit_library_path $pdk_root $corner]]
        check_corner $ours $corner
        check_corner $kit $corner
        lappend ours_all $ours
        lappend kits_all $kit
        lappend corner_rows $corner [corner_figures $ours $kit $cell $peer]
        lappend sources $corner [list [shown_path [dict get $ours file]] \
            [::lineslice::liberty::attribute $ours comment] [file tail [dict get $kit file]]]
    }
    set area_rows [list [list area um2 [area $ours_all $cell] [area $kits_all $peer]]]
    set shared [lsort -unique [lmap library $ours_all {thresholds $library}]]
    if {[llength $shared] != 1} {
        error "datasheet: our libraries differ in their thresholds, and the datasheet states one set"
    }
    set text [markdown $topology $peer [lindex $shared 0] $area_rows $corner_rows $sources]

    if {![file isdirectory $out]} {
        file mkdir $out
    }
    set path [file join $out $cell.md]
    set partial $path.partial
    set channel [open $partial w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    return $path
}
