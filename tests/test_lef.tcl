# LEF clean-up for routers and the OpenROAD read test

set lef_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $lef_tests harness.tcl]
}
source [file join $lef_tests .. tcl lineslice lef.tcl]
set lef_cases [file join $lef_tests cases lef]
set lef_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_lef_[pid]]
set lef_routing {Metal1 Metal2 Metal3}

proc lef_case {name} {
    return [::lineslice::lef::read_text [file join $::lef_cases $name]]
}

proc lef_clean {name} {
    return [::lineslice::lef::clean [lef_case $name] $::lef_routing]
}

proc lef_kit_tech {} {
    set path [::lineslice::lef::kit_tech_lef]
    if {![file isfile $path]} {
        error "the kit's tech LEF $path is missing"
    }
    return $path
}

# routing layers of a tech LEF

test "lef: routing layers of a tech LEF, in order, without masterslice or cut layers" {
    expect_equal [::lineslice::lef::routing_layers [file join $lef_cases tech.lef]] {Metal1 Metal2 Metal3}
}

test "lef: routing layers of the kit's tech LEF" {
    expect_equal [::lineslice::lef::routing_layers [lef_kit_tech]] {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
}

test "lef: a tech LEF without routing layers fails" {
    expect_error {::lineslice::lef::routing_layers [file join $lef_cases tech_no_routing.lef]} "*defines no routing layer"
}

test "lef: a missing tech LEF fails" {
    expect_error {::lineslice::lef::routing_layers [file join $lef_cases nokit_tech.lef]} "lef: no file *nokit_tech.lef"
}

# clean-up of Magic's text

test "lef: poly leaves the ports, in either order with metal, and OBS stays as written" {
    expect_equal [lef_clean poly_and_metal.lef] [lef_case poly_and_metal.clean.lef]
}

test "lef: the cleaned text is left as it is by a second pass" {
    set once [lef_clean poly_and_metal.lef]
    expect_equal [::lineslice::lef::clean $once $lef_routing] $once
}

test "lef: no port keeps a layer outside the routing layers" {
    set port 0
    foreach line [split [lef_clean poly_and_metal.lef] \n] {
        set line [string trim $line]
        if {$line eq "PORT"} {
            set port 1
        } elseif {$line eq "END"} {
            set port 0
        } elseif {$port && [regexp {^LAYER (\S+) ;$} $line -> layer] && $layer ni $lef_routing} {
            error "port keeps $layer"
        }
    }
}

test "lef: a port with poly only fails, because nothing can reach it" {
    expect_error {lef_clean poly_only.lef} "lef: pin B of case_poly has no shape on a routing layer*"
}

test "lef: NOWIREEXTENSIONATPIN is dropped" {
    expect_equal [lef_clean nowire_present.lef] [lef_case nowire_absent.lef]
}

test "lef: text without NOWIREEXTENSIONATPIN or poly passes unchanged" {
    expect_equal [lef_clean nowire_absent.lef] [lef_case nowire_absent.lef]
}

test "lef: a text cut off inside a pin fails" {
    expect_error {lef_clean garbled_truncated.lef} "lef: text ends without END LIBRARY"
}

test "lef: a RECT before any LAYER in a port fails" {
    expect_error {lef_clean garbled_rect_first.lef} "lef: line 17 not understood: RECT *"
}

test "lef: a pin closed under another name fails" {
    expect_error {lef_clean garbled_pin_end.lef} "lef: line 38 not understood: END A"
}

test "lef: a RECT with three numbers fails" {
    expect_error {lef_clean garbled_rect.lef} "lef: line 21 not understood: RECT 0.535 1.460 0.830 ;"
}

test "lef: an empty text fails" {
    expect_error {::lineslice::lef::clean "" $lef_routing} "lef: text ends without END LIBRARY"
}

test "lef: a text without a MACRO fails" {
    expect_error {::lineslice::lef::clean "VERSION 5.7 ;\nEND LIBRARY\n" $lef_routing} "lef: text holds no MACRO"
}

# OpenROAD's output

set lef_paths {/kit/tech.lef /views/error_case/error_case.lef}
set lef_output [join {
    {OpenROAD 26Q2}
    {[INFO ODB-0227] LEF file: /kit/tech.lef, created 19 layers, 70 vias}
    {[INFO ODB-0227] LEF file: /views/error_case/error_case.lef, created 1 library cells}
    {lef-read: done}
} \n]

test "lef-read: a clean output has no problem, though a file name says error" {
    expect_equal [::lineslice::lef::read_problems $lef_output $lef_paths 0] {}
}

test "lef-read: a warning is a problem, with the line that continues it" {
    set output [string map [list "lef-read: done" "\[WARNING ODB-0220\] WARNING (LEFPARS-2008): obsolete.\nSee file x.lef at line 3.\n\nlef-read: done"] $lef_output]
    expect_equal [::lineslice::lef::read_problems $output $lef_paths 0] {{[WARNING ODB-0220] WARNING (LEFPARS-2008): obsolete. See file x.lef at line 3.}}
}

test "lef-read: an error line is a problem" {
    set output "$lef_output\nError: read_lef.tcl, 2 ODB-0292"
    expect_equal [llength [::lineslice::lef::read_problems $output $lef_paths 0]] 1
}

test "lef-read: a file OpenROAD did not report is a problem" {
    set problems [::lineslice::lef::read_problems $lef_output [list {*}$lef_paths /views/other/other.lef] 0]
    expect_equal $problems {{OpenROAD did not report reading /views/other/other.lef}}
}

test "lef-read: an output without the last line is a problem" {
    set output [string map {"lef-read: done" ""} $lef_output]
    expect_equal [::lineslice::lef::read_problems $output $lef_paths 0] {{OpenROAD stopped before the end of the script}}
}

test "lef-read: a non-zero status is a problem" {
    expect_equal [::lineslice::lef::read_problems $lef_output $lef_paths 1] {{OpenROAD exited with status 1}}
}

# OpenROAD itself

test "lef-read: OpenROAD reads a clean LEF without a problem" {
    set problems [::lineslice::lef::read_in_openroad [lef_kit_tech] [list [file join $lef_cases read_clean.lef]] \
        [file join $lef_scratch clean]]
    expect_equal $problems {}
}

test "lef-read: NOWIREEXTENSIONATPIN fails the read" {
    set problems [::lineslice::lef::read_in_openroad [lef_kit_tech] \
        [list [file join $lef_cases read_clean.lef] [file join $lef_cases read_nowireextension.lef]] \
        [file join $lef_scratch nowire]]
    expect_equal [llength $problems] 1
    if {![string match "*NOWIREEXTENSIONATPIN*read_nowireextension.lef at line 4.*" [lindex $problems 0]]} {
        error "unexpected problem: [lindex $problems 0]"
    }
}

test "lef-read: a layer the kit does not have fails the read" {
    set problems [::lineslice::lef::read_in_openroad [lef_kit_tech] [list [file join $lef_cases read_undefined_layer.lef]] \
        [file join $lef_scratch layer]]
    expect_equal $problems {{[WARNING ODB-0176] error: undefined layer (Metal9) referenced}}
}

test "lef-read: a garbled LEF fails the read" {
    set problems [::lineslice::lef::read_in_openroad [lef_kit_tech] [list [file join $lef_cases garbled_rect.lef]] \
        [file join $lef_scratch garbled]]
    if {![llength [lsearch -all -glob $problems {*LEFPARS-1*}]] || ![llength [lsearch -all -glob $problems {*discarded*}]]} {
        error "the parser error was not reported: $problems"
    }
}

test "lef-read: a missing LEF fails before OpenROAD runs" {
    expect_error {::lineslice::lef::read_in_openroad [lef_kit_tech] [list [file join $lef_cases nokit.lef]] \
        [file join $lef_scratch missing]} "lef-read: no file *nokit.lef"
}

test "lef-read: an OpenROAD that does not run fails" {
    expect_error {::lineslice::lef::read_in_openroad [lef_kit_tech] [list [file join $lef_cases read_clean.lef]] \
        [file join $lef_scratch tool] [file join $lef_scratch no_openroad]} "lef-read: OpenROAD did not run*"
}

file delete -force $lef_scratch

if {!$::harness::in_runner} {
    summary
}
