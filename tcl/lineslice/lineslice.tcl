# lineslice command: dispatch to the subcommands

namespace eval ::lineslice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build]
    variable subcommands {rules gen chain char views check array row datasheet}
    variable pending_subcommands {rules chain}
    namespace eval cells {}
}

foreach part {template draw frame euler place place_domino place_doe netlist gen liberty char views array check} {
    source [file join $::lineslice::root tcl lineslice $part.tcl]
}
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
