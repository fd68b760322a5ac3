# Setup check: bisection, Liberty setup value, verdict and unreadable inputs, without ngspice

set setup_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $setup_tests harness.tcl]
}
source [file join $setup_tests .. tcl lineslice setup_check.tcl]
set setup_cases [file join $setup_tests cases setup]
set setup_script [file join $setup_tests .. scripts setup_check.tcl]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# fake measurements: Y peaks at HIGH % past the limit and at LOW % up to it
set setup_calls {}
proc setup_step {limit low high arrival} {
    lappend ::setup_calls $arrival
    if {$arrival > $limit} {
        return $high
    }
    return $low
}

proc setup_text {name} {
    set channel [open [file join $::setup_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# the test library with the setup of A at 40 ps on both pins set to VALUE ns
proc setup_library {value} {
    set text [setup_text lineslice_typ_1p20V_25C.lib]
    if {[string first -0.0290 $text] != [string last -0.0290 $text]} {
        error "the test library holds its standard setup value more than once"
    }
    return [::lineslice::liberty::parse [string map [list -0.0290 $value] $text] test.lib]
}

proc setup_verdict {limit value} {
    set result [::lineslice::setup_check::judge [setup_library $value] doe_nor4_k3 \
        [list setup_step $limit 0.5 100.0]]
    return [dict get $result verdict]
}

# search

test "the search takes twelve runs and ends 0.5 ps wide around the limit" {
    set ::setup_calls {}
    set bounds [::lineslice::setup_check::search [list setup_step 29.3 0.6 100.0]]
    expect_equal $bounds {29.0 29.5}
    expect_equal [llength $::setup_calls] 12
    expect_equal [lrange $::setup_calls 0 2] {-256.0 256.0 0.0}
}

test "a peak of exactly 10 % of VDD is a pulse, 9.99 % is not" {
    expect_equal [::lineslice::setup_check::pulses 10.0] 1
    expect_equal [::lineslice::setup_check::pulses 9.99] 0
    expect_equal [::lineslice::setup_check::search [list setup_step -10.0 9.99 10.0]] {-10.0 -9.5}
}

test "an arrival just past the limit pulses, so the limit is the last arrival held low" {
    expect_equal [::lineslice::setup_check::search [list setup_step -100.0 0.5 10.0]] {-100.0 -99.5}
    expect_equal [::lineslice::setup_check::search [list setup_step -100.01 0.5 10.0]] {-100.5 -100.0}
}

test "Y pulsing at the earliest arrival, or low at the latest, leaves the search undecided" {
    expect_error {::lineslice::setup_check::search [list setup_step -300.0 0.5 100.0]} "*Y pulses even when the input arrives -256.0 ps*"
    expect_error {::lineslice::setup_check::search [list setup_step 300.0 0.5 100.0]} "*Y stays low even when the input arrives +256.0 ps*beyond the search*"
}

test "a garbled or missing peak from the measurement fails the search" {
    expect_error {::lineslice::setup_check::search [list setup_step 29.3 0.5 9.58.1]} "*peak of Y '9.58.1' is not a number*"
    expect_error {::lineslice::setup_check::search [list setup_step 29.3 0.5 nan]} "*peak of Y 'nan' is not a number*"
    expect_error {::lineslice::setup_check::search [list setup_step 29.3 {} 100.0]} "*peak of Y '' is not a number*"
}

# ngspice logs

test "a run's log gives the peak of Y" {
    expect_equal [::lineslice::setup_check::read_measurement [file join $setup_cases good.txt] 29.0] 9.58911
}

test "a garbled ngspice measurement fails" {
    expect_error {::lineslice::setup_check::read_measurement [file join $setup_cases garbled.txt] 29.0} "*unparsable measurement 'char peak_pct 9.589.11'*"
    expect_error {::lineslice::setup_check::read_measurement [file join $setup_cases nan.txt] 29.0} "*peak_pct 'nan' is not a number*"
    expect_error {::lineslice::setup_check::read_measurement [file join $setup_cases failed_measure.txt] 29.0} "*unparsable measurement 'char arrival_ps '*"
}

test "a missing measurement, an unended run or a missing log fails" {
    expect_error {::lineslice::setup_check::read_measurement [file join $setup_cases missing_peak.txt] 29.0} "*no measurement peak_pct*"
    expect_error {::lineslice::setup_check::read_measurement [file join $setup_cases unended.txt] 29.0} "*stopped before the end of the deck*"
    expect_error {::lineslice::setup_check::read_measurement [file join $setup_cases absent.txt] 29.0} "*no ngspice log*"
}

test "a run whose input arrived elsewhere than asked fails" {
    expect_error {::lineslice::setup_check::read_measurement [file join $setup_cases wrong_arrival.txt] 29.0} "*arrived 33.4 ps after the clock, not 29.0 ps*"
}

# Liberty

test "the setup of A at 40 ps on both pins is read from the grid, in ps" {
    set library [::lineslice::liberty::read [file join $setup_cases lineslice_typ_1p20V_25C.lib]]
    expect_equal [::lineslice::setup_check::liberty_setup $library doe_nor4_k3 A CK 0.040] -29.0
}

# (-30 * 4 - 21 * 2 - 24 * 2 - 12) / 9 ps, with 40 ps a third of the way from 10 to 100 ps
test "a grid without 40 ps is interpolated, whatever the order of its axes and its time unit" {
    set library [::lineslice::liberty::read [file join $setup_cases interpolated.lib]]
    set setup [::lineslice::setup_check::liberty_setup $library doe_nor4_k3 A CK 0.040]
    expect_equal [expr {abs($setup - (-222.0 / 9.0)) < 1e-9}] 1
}

test "a table that does not reach 40 ps fails rather than extrapolating" {
    set library [::lineslice::liberty::read [file join $setup_cases narrow.lib]]
    expect_error {::lineslice::setup_check::liberty_setup $library doe_nor4_k3 A CK 0.040} "*0.04 is outside the table*"
}

test "a missing setup group fails, and says what was simulated" {
    set library [::lineslice::liberty::read [file join $setup_cases hold_only.lib]]
    expect_error {::lineslice::setup_check::liberty_setup $library doe_nor4_k3 A CK 0.040} "*pin A has 0 setup_rising groups to CK, expected one*"
    expect_error {::lineslice::setup_check::judge $library doe_nor4_k3 [list setup_step 29.3 0.5 100.0]} "*A arrives at most +29.0 ps after CK in simulation, but no Liberty value*0 setup_rising groups*"
}

test "a missing cell or pin in the Liberty fails" {
    set library [::lineslice::liberty::read [file join $setup_cases lineslice_typ_1p20V_25C.lib]]
    expect_error {::lineslice::setup_check::liberty_setup $library doe_nor8_k3 A CK 0.040} "*has no cell doe_nor8_k3*"
    expect_error {::lineslice::setup_check::liberty_setup $library doe_nor4_k3 E CK 0.040} "*has no pin E*"
}

# verdict

# 10 % of 10 ps is 1 ps, so the 2 ps bind
test "small setup: 1 and 2 ps inside pass, just beyond 2 ps or later than simulated fails" {
    expect_equal [setup_verdict -10.0 0.011] passes
    expect_equal [setup_verdict -10.0 0.012] passes
    expect_equal [setup_verdict -10.0 0.01201] "TOO EARLY"
    expect_equal [setup_verdict -10.0 0.010] passes
    expect_equal [setup_verdict -10.0 0.00999] "LATER THAN SIMULATED"
}

# 10 % of 100 ps is 10 ps, so the 10 % bind
test "large setup: 2 and 10 ps inside pass, just beyond 10 ps or later than simulated fails" {
    expect_equal [setup_verdict -100.0 0.102] passes
    expect_equal [setup_verdict -100.0 0.110] passes
    expect_equal [setup_verdict -100.0 0.11001] "TOO EARLY"
    expect_equal [setup_verdict -100.0 0.09999] "LATER THAN SIMULATED"
}

test "a negative setup, an input allowed after the clock, is judged the same way" {
    expect_equal [setup_verdict 29.3 -0.0290] passes
    expect_equal [setup_verdict 29.3 -0.0261] passes
    expect_equal [setup_verdict 29.3 -0.02609] "TOO EARLY"
    expect_equal [setup_verdict 29.3 -0.02931] "LATER THAN SIMULATED"
}

test "a Liberty arrival inside the last bracket is decided by a run at that arrival" {
    expect_equal [setup_verdict 29.3 -0.02920] passes
    expect_equal [setup_verdict 29.3 -0.02930] passes
    expect_equal [setup_verdict 29.3 -0.02940] "LATER THAN SIMULATED"
}

test "a Liberty arrival past the first pulsing one that still holds Y low fails as undecided" {
    expect_error {::lineslice::setup_check::compare 29.0 -29.7 1 29.5} "*Y stays low at the Liberty's arrival +29.70 ps but pulsed at +29.50 ps*"
}

test "the margin and the tolerance are reported in ps" {
    set result [::lineslice::setup_check::compare -100.0 104.0]
    expect_equal [dict get $result arrival] -104.0
    expect_equal [dict get $result margin] 4.0
    expect_equal [dict get $result allowed] 10.0
}

test "a corner that cannot run outweighs a failed one, in either order" {
    expect_equal [::lineslice::setup_check::exit_code {passes passes passes}] 0
    expect_equal [::lineslice::setup_check::exit_code {passes fails passes}] 1
    expect_equal [::lineslice::setup_check::exit_code {fails error passes}] 2
    expect_equal [::lineslice::setup_check::exit_code {error fails passes}] 2
    expect_equal [::lineslice::setup_check::exit_code {}] 2
}

# deck

test "the deck ramps A the arrival after CK, holds the other inputs low and loads Y" {
    set text [::lineslice::setup_check::deck slow [file join $setup_cases doe_nor4_k3.spice] doe_nor4_k3 -12.5]
    expect_equal [regexp -line {^\.lib \S+cornerMOSlv\.lib mos_ss$} $text] 1
    expect_equal [regexp -line {^\.temp 125$} $text] 1
    expect_equal [regexp -line {^\.param vdd=1\.08$} $text] 1
    expect_equal [regexp -line {^Xdut A B C D CK Y CK1 CK2 CK3 VDD VSS doe_nor4_k3$} $text] 1
    expect_equal [regexp -line {^V_CK CK 0 PWL\(0 0 0\.400000n 0 0\.466667n \{vdd\}\)$} $text] 1
    expect_equal [regexp -line {^V_A A 0 PWL\(0 0 0\.387500n 0 0\.454167n \{vdd\}\)$} $text] 1
    expect_equal [regexp -line {^C_Y Y 0 0\.01p$} $text] 1
    foreach port {B C D CK1 CK2 CK3 VSS} {
        expect_equal [regexp -line "^V_$port $port 0 0\$" $text] 1
    }
    expect_equal [regexp -line {^set num_threads=1$} $text] 1
}

test "a netlist without the cell or its ports fails" {
    expect_error {::lineslice::setup_check::deck typ [file join $setup_cases doe_nor4_k3.spice] doe_nor8_k3 0.0} "*holds no subcircuit doe_nor8_k3*"
    expect_error {::lineslice::setup_check::deck typ [file join $setup_cases absent.spice] doe_nor4_k3 0.0} "*no extracted netlist*"
}

# command line

proc setup_run {args} {
    set code [catch {exec [info nameofexecutable] $::setup_script {*}$args 2>@1} output]
    return [list [expr {$code ? [lindex $::errorCode 2] : 0}] $output]
}

test "a missing Liberty stops the check before any simulation, with exit 2" {
    lassign [setup_run -corner slow -build $setup_cases -extracted $setup_cases doe_nor4_k3] code output
    expect_equal $code 2
    expect_equal [string match "*doe_nor4_k3 at slow: no *lineslice_slow_1p08V_125C.lib*" $output] 1
}

test "an unknown corner or option, or no cell, exits 2" {
    expect_equal [lindex [setup_run -corner nokit doe_nor4_k3] 0] 2
    expect_equal [lindex [setup_run -seed 1 doe_nor4_k3] 0] 2
    expect_equal [lindex [setup_run -corner typ] 0] 2
}

if {!$::harness::in_runner} {
    summary
}
