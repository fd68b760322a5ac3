# Cases of tests/cases/gen against the planted faults, the case loader, and sizing records

set gen_case_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $gen_case_tests harness.tcl]
}
source [file join $gen_case_tests .. tcl lineslice lineslice.tcl]
source [file join $gen_case_tests gen_case.tcl]

# The devices of a family's topology with the patch applied to a copy of cells/, built
# in an interpreter of its own so that the project's procs stay as they are
proc patched_devices {patch family options} {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_patch_[pid]]
    file delete -force $work
    file mkdir $work
    file copy [file join $::lineslice::root cells] $work
    exec patch -s -p1 -d $work -i $patch
    set child [interp create]
    try {
        $child eval [list namespace eval ::lineslice::cells {}]
        foreach file {dom_or doe_nor} {
            $child eval [list source [file join $work cells $file.tcl]]
        }
        return [dict get [$child eval [list ::lineslice::cells::$family $options]] devices]
    } finally {
        interp delete $child
        file delete -force $work
    }
}

proc device_lists_equal {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {name device} $first {
        set other [dict get $second $name]
        if {[lsort [dict keys $device]] ne [lsort [dict keys $other]]} {
            return 0
        }
        dict for {key value} $device {
            if {[dict get $other $key] ne $value} {
                return 0
            }
        }
    }
    return 1
}

set fault_cases {}
foreach path [::gen_case::paths] {
    set case [::gen_case::read $path]
    if {![dict exists $case fault]} {
        continue
    }
    set fault [dict get $case fault]
    dict set fault_cases $fault $path
    test "gen case [file tail $path] has the devices of the planted fault $fault" {
        set patch [file join $::lineslice::root tests faults $fault.patch]
        set family [dict get $case family]
        set patched [patched_devices $patch $family [::gen_case::options $family]]
        expect_equal [device_lists_equal [dict get [::gen_case::topology $path] devices] $patched] 1
    }
}

test "every planted fault has a gen case" {
    foreach patch [glob -directory [file join $::lineslice::root tests faults] *.patch] {
        set fault [file rootname [file tail $patch]]
        if {![dict exists $fault_cases $fault]} {
            error "no gen case for the planted fault $fault"
        }
    }
}

test "a fault case that differs from its patch is told apart" {
    set path [dict get $fault_cases keeper_feedback_cut]
    set patched [patched_devices [file join $::lineslice::root tests faults keeper_feedback_cut.patch] dom_or [::gen_case::options dom_or]]
    set topology [::gen_case::topology $path]
    dict set topology devices MKEEP gate Y
    expect_equal [device_lists_equal [dict get $topology devices] $patched] 0
    expect_equal [device_lists_equal $patched [dict get $topology devices]] 0
}

foreach {file message} {
    unknown_key.tcl "unknown_key.tcl: unknown key 'expect'"
    both_outcomes.tcl "both_outcomes.tcl: needs exactly one of refused and drawn"
    odd_list.tcl "odd_list.tcl: not a list of keys and values"
} {
    test "gen case loader refuses $file" {
        expect_error {::gen_case::read [file join $gen_case_tests cases gen_garbled $file]} $message
    }
}

test "gen case loader refuses a change to a device the family lacks" {
    expect_error {::gen_case::topology [file join $gen_case_tests cases gen_garbled no_such_device.tcl]} \
        "no_such_device.tcl: no device MKEEPER in dom_or"
}

test "gen case loader refuses a missing case" {
    expect_error {::gen_case::read [file join $gen_case_tests cases gen nokit_case.tcl]} "couldn't open*"
}

test "a global variable named sizing does not take the sizing record's value" {
    set ::sizing {foot {w 9.99 fingers 1}}
    try {
        set topology [::lineslice::cells::dom_or [::gen_case::options dom_or]]
    } finally {
        unset ::sizing
    }
    expect_equal [dict get $topology devices MFOOT3 w] 0.74
}

test "a sizing record that sets no sizing is refused" {
    expect_error {::lineslice::cells::sizing_of dom_or4_k3 [file join $gen_case_tests cases sizing no_sizing.tcl]} \
        "dom_or4_k3: sizing record */no_sizing.tcl sets no sizing"
}
