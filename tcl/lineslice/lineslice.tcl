# lineslice command: dispatch to the subcommands

namespace eval ::lineslice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build]
    variable subcommands {rules gen chain char views check array row datasheet}
    variable pending_subcommands {}
    namespace eval cells {}
}

foreach part {template rules draw frame euler place place_domino place_doe place_driver netlist gen liberty char lef views array chain check probe} {
    source [file join $::lineslice::root tcl lineslice $part.tcl]
}
::lineslice::rules::load [file join $::lineslice::root tcl lineslice rules_ihp_sg13g2.tcl] \
    [file join $::lineslice::root tcl lineslice rules_corrected.tcl]
foreach topology [lsort [glob -directory [file join $::lineslice::root cells] *.tcl]] {
    source $topology
}

proc ::lineslice::fail {message} {
    return -code error -errorcode LINESLICE "lineslice: $message"
}

proc ::lineslice::parse_options {command allowed words} {
    set options [dict create]
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {![string match -* $word]} {
            fail "$command: unexpected argument '$word'"
        }
        set name [string range $word 1 end]
        if {![dict exists $allowed $name]} {
            fail "$command: unknown option '$word'; allowed: [join [lmap key [dict keys $allowed] {string cat - $key}] {, }]"
        }
        if {[dict get $allowed $name] eq "flag"} {
            dict set options $name 1
        } else {
            if {[llength $words] == 0} {
                fail "$command: option '$word' needs a value"
            }
            set words [lassign $words value]
            dict set options $name $value
        }
    }
    return $options
}

proc ::lineslice::build_path {kind name} {
    variable build
    set folder [file join $build $kind]
    file mkdir $folder
    return [file join $folder $name]
}

proc lineslice {args} {
    set subcommands $::lineslice::subcommands
    if {[llength $args] == 0} {
        ::lineslice::fail "usage: lineslice SUBCOMMAND ...; subcommands: [join $subcommands {, }]"
    }
    set args [lassign $args subcommand]
    if {$subcommand ni $subcommands} {
        ::lineslice::fail "unknown subcommand '$subcommand'; allowed: [join $subcommands {, }]"
    }
    if {$subcommand in $::lineslice::pending_subcommands} {
        ::lineslice::fail "$subcommand is not built yet"
    }
    return [::lineslice::$subcommand {*}$args]
}

# char runs in tclsh, where the job pool can wait on its ngspice runs
proc ::lineslice::char {args} {
    if {[llength $args] < 1} {
        fail "char: usage: char CELL ?-corner typ|slow|fast|all?"
    }
    set args [lassign $args cell]
    set options [parse_options "char $cell" {corner value} $args]
    set corner [expr {[dict exists $options corner] ? [dict get $options corner] : "all"}]
    if {$corner ne "all" && ![dict exists $char::corners $corner]} {
        fail "char $cell: unknown corner '$corner'; allowed: [join [dict keys $char::corners] {, }], all"
    }
    if {![file exists [file join $::lineslice::build cells $cell.tcl]]} {
        fail "char $cell: no such cell built; run gen first"
    }
    set script [file join $::lineslice::root tcl lineslice char_cli.tcl]
    if {[catch {exec tclsh $script -corner $corner $cell 2>@1} output]} {
        fail "char $cell: $output"
    }
    return $output
}

proc ::lineslice::datasheet {args} {
    if {[llength $args] != 1} {
        fail "datasheet: usage: datasheet CELL"
    }
    set script [file join $::lineslice::root scripts datasheet.tcl]
    if {[catch {exec tclsh $script [lindex $args 0] 2>@1} output]} {
        fail "datasheet: $output"
    }
    return $output
}

# rules -dump FILE writes the rules table from the kit's tech file; rules -probes DIR
# draws the study's probes (in Magic)
proc ::lineslice::rules {args} {
    set options [parse_options rules {dump value probes value tech value} $args]
    if {[dict size [dict remove $options tech]] != 1} {
        fail "rules: usage: rules -dump FILE | -probes DIR ?-tech FILE?"
    }
    if {[dict exists $options probes] && [info commands ::magic::paint] eq ""} {
        fail "rules -probes runs in Magic"
    }
    if {[dict exists $options tech]} {
        set tech [dict get $options tech]
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
    } else {
        fail "rules: PDK_ROOT is not set and no -tech was given"
    }
    set names [file join $::lineslice::root tcl lineslice rules_names.tcl]
    if {[dict exists $options dump]} {
        if {[catch {rules::write_dump $tech $names [dict get $options dump]} count]} {
            fail $count
        }
        return $count
    }
    if {[catch {probe::draw_all $tech $names [dict get $options probes]} count]} {
        fail $count
    }
    return $count
}
