# Template check

set check_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $check_tests harness.tcl]
}
source [file join $check_tests .. tcl lineslice check.tcl]
set check_cases [file join $check_tests cases check]

# A case folder holds only the files it changes; the rest come from the base cases.
proc case_paths {folder cell} {
    set paths {}
    foreach kind {mag lef} {
        set path [file join $::check_cases $folder $cell.$kind]
        if {![file exists $path]} {
            set path [file join $::check_cases $cell.$kind]
        }
        lappend paths $path
    }
    return $paths
}

proc case_failures {folder {cell test_slice}} {
    return [::lineslice::check_files {*}[case_paths $folder $cell]]
}

proc expect_failures {failures count pattern} {
    if {[llength $failures] != $count} {
        error "expected $count failures matching '$pattern', got [llength $failures]: [join $failures {; }]"
    }
    foreach failure $failures {
        if {![string match $pattern $failure]} {
            error "failure '$failure' does not match '$pattern'"
        }
    }
    return
}

proc expect_failure_among {failures pattern} {
    if {[lsearch -glob $failures $pattern] < 0} {
        error "no failure matches '$pattern' among: [join $failures {; }]"
    }
    return
}

# built cells and the synthetic slice
foreach cell {inv_1 tap_end clkdrv3 dom_or4_k3 test_slice inv_1_x3 tap_end_x3 clkdrv3_x3 row_tap_inv row_tap_inv_x3 row_tap_clkdrv3 row_tap_dom} {
    test "$cell passes" {
        expect_equal [case_failures . $cell] {}
    }
}

# input pins
test "input pin ending 0.105 um above the bottom edge passes" {
    set channel [open [lindex [case_paths . test_slice] 0]]
    set text [read $channel]
    close $channel
    expect_equal [regexp -line {^rect 316 21 356 400$} $text] 1
    expect_equal [case_failures .] {}
}

test "input pin ending 0.100 um above the bottom edge fails" {
    expect_failures [case_failures pin_end_0p100] 1 "input pins: pin B Metal2 ends 0.100 above the bottom edge*"
}

test "input pin without a Metal1 tab fails" {
    expect_failures [case_failures pin_without_tab] 1 "input pins: no Metal1 tab from VSS under the end of pin B*"
}

test "input pin off the column grid fails" {
    expect_failures [case_failures pin_off_column] 1 "input pins: pin B at 1.600 0.105 1.800 2.000 is not centred on a column*"
}

# diffusion keep-out, with a nearer and a farther shape in either order
foreach {folder edge} {diffusion_0p115 left diffusion_0p115_swapped left diffusion_0p115_right right} {
    test "diffusion 0.115 um from the $edge edge fails ($folder)" {
        expect_failures [case_failures $folder] 1 "keep-outs: diffusion at * is 0.115 from the $edge edge*"
    }
}
foreach folder {diffusion_0p120 diffusion_0p120_swapped diffusion_0p120_right} {
    test "diffusion 0.120 um from an edge passes ($folder)" {
        expect_equal [case_failures $folder] {}
    }
}

test "width a grid step past a whole column count fails" {
    expect_failures [case_failures width_off_column] 1 "size: width 2.885 is not a whole number of 0.48 um columns"
}

# pSD vertical edges near the left and right edges
foreach {folder position edge} {psd_0p305 0.305 left psd_0p305_swapped 0.305 left psd_0p305_right 2.575 right} {
    test "pSD edge 0.305 um from the $edge edge fails ($folder)" {
        expect_failures [case_failures $folder] 1 "implants: pSD edge at x = $position is 0.305 from the $edge edge*"
    }
}
foreach folder {psd_0p310 psd_0p310_swapped psd_0p310_right} {
    test "pSD edge 0.310 um from an edge passes ($folder)" {
        expect_equal [case_failures $folder] {}
    }
}

test "VSS rail a grid step short of the right edge fails" {
    expect_failures [case_failures rail_short_vss] 1 "rails: VSS Metal1 does not cover 0.000 0.000 2.880 0.220"
}

test "VDD rail a grid step short of the left edge fails" {
    expect_failures [case_failures rail_short_vdd] 1 "rails: VDD Metal1 does not cover 0.000 3.560 2.880 3.780"
}

# unreadable and inconsistent files
test "missing .mag fails" {
    set leffile [lindex [case_paths . test_slice] 1]
    expect_failures [::lineslice::check_files [file join $check_cases missing.mag] $leffile] 1 "mag: cannot read *missing.mag"
}

test "missing LEF fails" {
    set magfile [lindex [case_paths . test_slice] 0]
    expect_failures [::lineslice::check_files $magfile [file join $check_cases missing.lef]] 1 "lef: cannot read *missing.lef"
}

test "garbled .mag line fails" {
    expect_failures [case_failures garbled_mag] 1 "mag: test_slice.mag line 32 not understood: rect 0 300 40"
}

test "garbled LEF line fails" {
    expect_failures [case_failures garbled_lef] 1 "lef: test_slice.lef line 67 not understood: RECT 0.000 0.000 2.880 ;"
}

test "LEF SIZE that differs from the layout fails" {
    expect_failures [case_failures lef_size] 1 "lef: SIZE 2.880 BY 3.785 differs from the layout, 2.880 BY 3.780"
}

test "array whose middle bit is not mirrored fails" {
    set failures [case_failures array_without_mx inv_1_x3]
    expect_failure_among $failures "bits: bit 1 (inv_1_1) is not placed MX"
    expect_failure_among $failures "bit 1: rails: no VSS port label on Metal1 inside 0.000 0.000 2.880 0.220"
    expect_failure_among $failures "bit 1: wells: NWell at 0.000 0.000 2.880 1.890 reaches below y = 1.890"
    expect_equal [lsearch -glob $failures "bit 0:*"] -1
    expect_equal [lsearch -glob $failures "bit 2:*"] -1
}

# the check command against a build folder of its own
set check_saved_root $::lineslice::root
set channel [file tempfile check_root]
close $channel
file delete $check_root
file mkdir [file join $check_root build mag] [file join $check_root build lef]

test "check reports a passing cell with its item count" {
    lassign [case_paths . test_slice] magfile leffile
    file copy -force $magfile [file join $check_root build mag]
    file copy -force $leffile [file join $check_root build lef]
    set ::lineslice::root $check_root
    expect_equal [string match "test_slice: template check passed (* items)" [::lineslice::check test_slice]] 1
}

test "check fails a cell with one failure in one line" {
    file copy -force [lindex [case_paths pin_end_0p100 test_slice] 0] [file join $check_root build mag]
    set ::lineslice::root $check_root
    expect_error {::lineslice::check test_slice} "lineslice: check test_slice: 1 failure"
}

test "check needs exactly one cell" {
    expect_error {::lineslice::check} "lineslice: check: usage*"
}

set ::lineslice::root $check_saved_root
file delete -force $check_root

test "check_cli exits non-zero for a missing cell" {
    set cli [file join $check_tests .. tcl lineslice check_cli.tcl]
    expect_equal [catch {exec [info nameofexecutable] $cli no_such_cell} output] 1
    expect_equal [string match "*no_such_cell: mag: cannot read*" $output] 1
    expect_equal [string match "*lineslice: check no_such_cell: 2 failures*" $output] 1
}

test "check_cli without a cell prints its usage" {
    set cli [file join $check_tests .. tcl lineslice check_cli.tcl]
    expect_equal [catch {exec [info nameofexecutable] $cli} output] 1
    expect_equal [string match "usage:*" $output] 1
}

# tap slice supply stacks
# phase select stub of a dynamic slice; dom_or4_k3's stub is exactly one landing tall
test "a CK stub a grid step short of the landing's top fails under every track" {
    expect_failures [case_failures phase_stub_0p005_low dom_or4_k3] 3 "phase select: CK Metal1 does not cover a Via1 landing under CK*"
}

test "a CK stub starting a grid step past the CK1 landing fails under CK1 alone" {
    expect_failures [case_failures phase_stub_short_of_ck1 dom_or4_k3] 1 "phase select: CK Metal1 does not cover a Via1 landing under CK1 at 0.135 1.535 0.345 1.825"
}

test "a CK label on Metal2 finds no stub" {
    expect_failure_among [case_failures phase_label_on_metal2 dom_or4_k3] "phase select: CK Metal1 does not cover a Via1 landing under CK3*"
}

test "a CK label in a row reaching into the slice before it fails" {
    expect_failure_among [case_failures phase_label_across_slices row_tap_dom] "phase select: CK label at 3.500 1.535 5.370 1.825 lies across a slice edge"
}

test "a clock stub on an empty track of the tap slice fails" {
    expect_failure_among [case_failures tap_clock_on_empty_track tap_end] "empty tracks: Metal3 at 0.500 0.735 1.200 0.945 *"
}

test "a tap slice without its VSS Metal4 stripe fails" {
    expect_failures [case_failures tap_without_stripe tap_end] 1 "supply stacks: VSS Metal4 stripe does not cover*"
}

# the clock driver: its stack pairs over the phases, and the tracks it drives
test "a driver without phase 2's VSS Metal4 stripe fails" {
    expect_failures [case_failures driver_without_stripe clkdrv3] 1 "supply stacks: VSS Metal4 stripe does not cover 23.925 0.000 24.555 3.780"
}

test "the driver's layout under a name the template does not list fails on every pad and every track" {
    set failures [case_failures driver_renamed nokit_driver]
    expect_equal [llength [lsearch -all -glob $failures "empty tracks: Metal3 at * is within 0.100 of the empty track at y = 0.840"]] 21
    expect_equal [llength [lsearch -all -glob $failures "empty tracks: Metal3 at * is within 0.100 of the empty track at y = 2.520"]] 21
    foreach clock {CK1 CK2 CK3} {
        expect_failure_among $failures "clock directions: PIN $clock DIRECTION is OUTPUT, expected INPUT"
    }
    expect_equal [llength $failures] 45
}

test "a driver whose CK2 is an input, or whose CK1 has no direction, fails" {
    expect_failures [case_failures driver_ck2_input clkdrv3] 1 "clock directions: PIN CK2 DIRECTION is INPUT, expected OUTPUT"
    expect_failures [case_failures driver_ck1_no_direction clkdrv3] 1 "clock directions: PIN CK1 DIRECTION is missing, expected OUTPUT"
}

test "a row that places the driver with CK3 as an input fails" {
    expect_failures [case_failures row_driver_ck3_input row_tap_clkdrv3] 1 "clock directions: PIN CK3 DIRECTION is INPUT, expected OUTPUT"
}

test "an inverter that drives CK1 fails" {
    expect_failures [case_failures inv_ck1_output inv_1] 1 "clock directions: PIN CK1 DIRECTION is OUTPUT, expected INPUT"
}

rename case_paths {}
rename case_failures {}
rename expect_failures {}
rename expect_failure_among {}

if {!$::harness::in_runner} {
    summary
}
