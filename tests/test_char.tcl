# Characteriser: logic, logs, tables and a failing ngspice run

set char_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $char_tests harness.tcl]
}
source [file join $char_tests .. tcl lineslice char.tcl]
set char_cases [file join $char_tests cases char]
set char_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_char_[pid]]

proc char_inverter {} {
    return [::lineslice::char::read_description [file join $::char_cases inv_1.tcl]]
}

# logic

test "an inverter has one negative arc and no side state" {
    set arcs [::lineslice::char::arcs [char_inverter]]
    expect_equal [llength $arcs] 1
    set arc [lindex $arcs 0]
    expect_equal [dict get $arc input] A
    expect_equal [dict get $arc output] Y
    expect_equal [dict get $arc sense] negative_unate
    expect_equal [dict get $arc states] [list {}]
}

test "two inverters in a row read as a positive arc" {
    set description [char_inverter]
    dict set description functions {N1 !A Y A}
    set arcs [::lineslice::char::arcs $description]
    expect_equal [lmap arc $arcs {dict get $arc sense}] {negative_unate positive_unate}
}

test "an AND input is sensitised only with the other input high" {
    set description [char_inverter]
    dict set description functions {Y A&CK1}
    set arcs [::lineslice::char::arcs $description]
    expect_equal [llength $arcs] 2
    expect_equal [dict get [lindex $arcs 0] states] [list {CK1 1}]
    expect_equal [dict get [lindex $arcs 1] states] [list {A 1}]
}

test "an XOR is refused as not unate" {
    set description [char_inverter]
    dict set description functions {Y A^CK1}
    expect_error {::lineslice::char::arcs $description} "*A to Y is not unate*"
}

test "a function naming no input fails" {
    set description [char_inverter]
    dict set description functions {Y !B}
    expect_error {::lineslice::char::arcs $description} "*function of Y names 'B', which is no input"
    dict set description functions {Y A%CK1}
    expect_error {::lineslice::char::arcs $description} "*unexpected '%'*"
}

test "the slowest side state is kept in either order" {
    set tables {}
    ::lineslice::char::merge_point tables {Y A} cell_rise 0.04 0.01 0.050
    ::lineslice::char::merge_point tables {Y A} cell_rise 0.04 0.01 0.060
    ::lineslice::char::merge_point tables {Y A} cell_fall 0.04 0.01 0.060
    ::lineslice::char::merge_point tables {Y A} cell_fall 0.04 0.01 0.050
    expect_equal [dict get $tables {Y A} cell_rise 0.04 0.01] 0.06
    expect_equal [dict get $tables {Y A} cell_fall 0.04 0.01] 0.06
}

# descriptions and netlists

test "a garbled or incomplete description fails" {
    expect_error {::lineslice::char::read_description [file join $char_cases garbled_description.tcl]} "*unreadable line 'this line is not a pair of words'"
    expect_error {::lineslice::char::read_description [file join $char_cases no_functions.tcl]} "*no_functions.tcl: no functions"
    expect_error {::lineslice::char::read_description [file join $char_cases nokit.tcl]} "*no cell description*"
}

test "the netlist gives port order, device nets and count" {
    lassign [::lineslice::char::read_netlist [file join $char_cases inv_1.spice] inv_1] ports nets devices
    expect_equal $ports {A Y CK1 CK2 CK3 VDD VSS}
    expect_equal [lsort $nets] {A VDD VSS Y}
    expect_equal $devices 2
    expect_error {::lineslice::char::read_netlist [file join $char_cases inv_1.spice] inv_2} "*holds no subcircuit inv_2"
}

# logs

test "a complete log gives every value" {
    set values [::lineslice::char::parse_log [file join $char_cases good.txt] {r0_d1 r0_t1 r0_p}]
    expect_equal [dict get $values r0_t1] 2.1E-11
}

test "a garbled measurement fails the run" {
    expect_error {::lineslice::char::parse_log [file join $char_cases garbled.txt] {r0_d1 r0_t1 r0_p}} "*unparsable measurement 'char r0_t1 2.1.1E-11'"
}

test "a failed measure, a missing, a doubled or an unexpected key fails" {
    expect_error {::lineslice::char::parse_log [file join $char_cases failed_measure.txt] {r0_d1 r0_t1 r0_p}} "*unparsable measurement 'char r0_t1 '"
    expect_error {::lineslice::char::parse_log [file join $char_cases missing.txt] {r0_d1 r0_t1 r0_p}} "*no measurement r0_t1"
    expect_error {::lineslice::char::parse_log [file join $char_cases doubled.txt] {r0_d1 r0_t1 r0_p}} "*r0_t1 printed twice"
    expect_error {::lineslice::char::parse_log [file join $char_cases unexpected.txt] {r0_d1 r0_t1 r0_p}} "*unexpected measurement r9_q1"
}

test "a log that stops before the end or does not exist fails" {
    expect_error {::lineslice::char::parse_log [file join $char_cases unended.txt] {r0_d1 r0_t1 r0_p}} "*stopped before the end of the deck"
    expect_error {::lineslice::char::parse_log [file join $char_cases nokit.txt] {r0_d1}} "*no ngspice log*"
}

# tables

# One grid point of the inverter at typ: the input rises in window 1 (Y falls) and falls
# in window 2 (Y rises). Window 2 draws 20 fC from VDD, 24 fJ, of which the 10 fF load
# takes C VDD^2 = 14.4 fJ; leakage of 50 pW over the 1.5667 ns window is 0.08 aJ, so
# rise_power is 9.59992 fJ.
proc char_point {v1 v2} {
    set saved [list $::lineslice::char::slews $::lineslice::char::loads]
    set ::lineslice::char::slews {0.040}
    set ::lineslice::char::loads {0.010}
    set description [char_inverter]
    dict set description ports [dict filter [dict get $description ports] key A Y VDD VSS]
    set plan [::lineslice::char::plan $description {A VDD VSS Y}]
    set values [dict create r0_q1 -2e-15 r0_q2 -20e-15 r0_c1 -4.8e-15 r0_c2 4.8e-15 \
        r0_a0_d1 50e-12 r0_a0_t1 30e-12 r0_a0_d2 55e-12 r0_a0_t2 40e-12 \
        r0_a0_v1 $v1 r0_a0_v2 $v2 r1_p 40e-12 r2_p 60e-12]
    set code [catch {::lineslice::char::tables $description typ $plan $values} result]
    lassign $saved ::lineslice::char::slews ::lineslice::char::loads
    if {$code} {
        error $result
    }
    return $result
}

test "internal energy of a rising output leaves out the load's C VDD^2" {
    set tables [char_point 0.0 1.2]
    set rise [dict get $tables timing {Y A} rise_power 0.040 0.010]
    if {abs($rise - 0.00959992) > 1e-7} {
        error "rise_power $rise pJ, expected 0.00959992"
    }
    # window 1: 2 fC, 2.4 fJ, no output rises
    set fall [dict get $tables timing {Y A} fall_power 0.040 0.010]
    if {abs($fall - 0.00239992) > 1e-7} {
        error "fall_power $fall pJ, expected 0.00239992"
    }
    expect_equal [dict get $tables timing {Y A} cell_fall 0.040 0.010] 0.05
    expect_equal [dict get $tables timing {Y A} rise_transition 0.040 0.010] 0.04
    # 4.8 fC over 1.2 V
    expect_equal [format %.3g [lindex [dict get $tables capacitance A] 0]] 4e-15
}

test "an output 1.9 % of VDD off its rail has settled, 2.1 % has not" {
    char_point 0.0228 1.1772
    expect_error {char_point 0.0252 1.2} "*Y at 0.025 V, not settled at the end of window 1*"
    expect_error {char_point 0.0 1.1748} "*Y at 1.175 V, not settled at the end of window 2*"
}

test "leakage counts the source of a high input" {
    set description [char_inverter]
    lassign [::lineslice::char::deck $description typ [file join $char_cases inv_1.spice] {A VDD VSS Y}] text
    expect_equal [string match "*let r*_p = -(1.20 * i(vs_vdd) + 1.20 * i(vp_a))*" $text] 1
    expect_equal [string match "*let r*_p = -(1.20 * i(vs_vdd))*" $text] 1
}

test "leakage of each state and its mean go to Liberty" {
    set tables [char_point 0.0 1.2]
    expect_equal [dict get $tables leakage] [list [list {A 0} 40e-12] [list {A 1} 60e-12]]
    set description [char_inverter]
    dict set description ports {A {class input use signal} Y {class output use signal}}
    set text [::lineslice::char::liberty_cell $description [dict merge $tables {timing {}}]]
    expect_equal [string match "*cell_leakage_power : 50;*" $text] 1
    expect_equal [string match "*when : \"!A\";*" $text] 1
}

# a run that ngspice cannot finish

test "a failed ngspice run fails the cell and names it" {
    file delete -force $char_scratch
    file mkdir [file join $char_scratch cells]
    file copy [file join $char_cases inv_1.tcl] [file join $char_scratch cells inv_1.tcl]
    expect_error {::lineslice::char::run {inv_1} {typ} $char_scratch [file join $char_cases broken] 1} \
        "*1 of 1 runs failed*inv_1 typ: *"
    expect_equal [file exists [file join $char_scratch lib lineslice_typ_1p20V_25C.lib]] 0
    file delete -force $char_scratch
}

test "an unknown corner fails before anything runs" {
    expect_error {::lineslice::char::run {inv_1} {hot} $char_scratch $char_cases 1} "*unknown corner 'hot'*"
    expect_equal [file exists $char_scratch] 0
}
