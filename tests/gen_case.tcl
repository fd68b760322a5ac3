# Cases of tests/cases/gen: a slice's topology with devices or ports changed, and what
# the placer must do with it (refuse it with a message, or draw it)

namespace eval ::gen_case {
    variable keys {family fault changes add remove add_ports remove_ports refused drawn}
}

proc ::gen_case::read {path} {
    variable keys
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set text [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        error "[file tail $path]: not a list of keys and values"
    }
    foreach key [dict keys $text] {
        if {$key ni $keys} {
            error "[file tail $path]: unknown key '$key'"
        }
    }
    if {![dict exists $text family]} {
        error "[file tail $path]: no family"
    }
    if {[dict exists $text refused] == [dict exists $text drawn]} {
        error "[file tail $path]: needs exactly one of refused and drawn"
    }
    return $text
}

# The options of a family's case: fan-in 4, K3 and the committed sizing records
proc ::gen_case::options {family} {
    set sizing [file join $::lineslice::root sizing]
    switch -- $family {
        dom_or {
            return [list fanin 4 keeper K3 sizing [file join $sizing dom_or4_k3.tcl]]
        }
        doe_nor {
            return [list fanin 4 keeper K3 stage_sizing [file join $sizing dom_or4_k3.tcl] \
                sizing [file join $sizing doe_nor4_k3.tcl]]
        }
    }
    return {}
}

# The case's topology, named after the case file
proc ::gen_case::topology {path} {
    set case [read $path]
    set family [dict get $case family]
    set options [options $family]
    set topology [::lineslice::cells::$family $options]
    dict set topology cell [file rootname [file tail $path]]

    if {[dict exists $case changes]} {
        foreach {device key value} [dict get $case changes] {
            if {![dict exists $topology devices $device]} {
                error "[file tail $path]: no device $device in $family"
            }
            dict set topology devices $device $key $value
        }
    }
    if {[dict exists $case remove]} {
        foreach device [dict get $case remove] {
            if {![dict exists $topology devices $device]} {
                error "[file tail $path]: no device $device in $family"
            }
            dict unset topology devices $device
        }
    }
    if {[dict exists $case remove_ports]} {
        foreach port [dict get $case remove_ports] {
            dict unset topology ports $port
        }
    }
    if {[dict exists $case add]} {
        dict for {device info} [dict get $case add] {
            dict set topology devices $device $info
        }
    }
    if {[dict exists $case add_ports]} {
        dict for {port info} [dict get $case add_ports] {
            dict set topology ports $port $info
        }
    }
    return $topology
}

proc ::gen_case::paths {} {
    return [lsort [glob -directory [file join $::lineslice::root tests cases gen] *.tcl]]
}
