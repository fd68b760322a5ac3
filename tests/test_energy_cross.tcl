# Energy cross-check script, on written simulator outputs and the test library

set energy_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $energy_tests harness.tcl]
}
set energy_script [file join $energy_tests .. scripts energy_cross.tcl]
set energy_cases [file join $energy_tests cases energy_cross]
set energy_library [file join $energy_tests cases liberty views lib lineslice_typ_1p20V_25C.lib]

proc energy_run {sim} {
    set command [list [info nameofexecutable] $::energy_script \
        -sim [file join $::energy_cases $sim] -library $::energy_library]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

# the test library gives (2.0 + 2.0 + 10 fF * 1.2^2) / 2 = 9.2 fJ
test "a second simulation that matches the datasheet agrees" {
    lassign [energy_run agrees.txt] code output
    expect_equal $code 0
    expect_equal [string match "*datasheet 9.2000 fJ, second simulation 9.2000 fJ*agrees" $output] 1
}

test "a doubled energy differs" {
    lassign [energy_run doubled.txt] code output
    expect_equal $code 1
    expect_equal [string match "*DIFFERS*" $output] 1
}

test "2.9 % apart agrees, 3.1 % apart differs on either side" {
    expect_equal [lindex [energy_run low_2p9.txt] 0] 0
    expect_equal [lindex [energy_run low_3p1.txt] 0] 1
    expect_equal [lindex [energy_run high_3p1.txt] 0] 1
}

test "a missing, garbled or unreadable figure fails" {
    lassign [energy_run other_corner.txt] code output
    expect_equal $code 1
    expect_equal [string match "*has no e_transition_fj of inv_energy at typ*" $output] 1
    lassign [energy_run garbled.txt] code output
    expect_equal $code 1
    expect_equal [string match "*'9.2.1' is not a positive number*" $output] 1
    lassign [energy_run nokit.txt] code output
    expect_equal $code 1
    expect_equal [string match "*cannot read*" $output] 1
}
