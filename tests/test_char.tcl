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

# dynamic cells

proc char_domino {} {
    return [::lineslice::char::read_description [file join $::char_cases dom_or4_k3.tcl]]
}

# the runs of a deck, one block each, split where the deck destroys its vectors
proc char_blocks {text} {
    set blocks {}
    set block {}
    foreach line [split $text \n] {
        if {$line eq "destroy all"} {
            lappend blocks $block
            set block {}
        } else {
            lappend block $line
        }
    }
    return $blocks
}

# corner times of a PWL alter line, ns, and its levels
proc char_pwl {block source} {
    foreach line $block {
        if {[regexp "^alter @vp_$source\\\[pwl\\\] = \\\[ (.*) \\\]$" $line -> points]} {
            return [string map {n {}} $points]
        }
    }
    error "no PWL for $source"
}

test "a precharge cell times its clock both ways and its data inputs rising in evaluation" {
    set arcs [::lineslice::char::arcs [char_domino]]
    expect_equal [lmap arc $arcs {dict get $arc input}] {A B C CK D}
    foreach arc $arcs {
        expect_equal [dict get $arc sense] positive_unate
        if {[dict get $arc input] eq "CK"} {
            expect_equal [llength [dict get $arc states]] 15
            expect_equal [dict exists $arc clock] 0
            expect_equal [::lineslice::char::output_edges $arc] {rise fall}
        } else {
            expect_equal [llength [dict get $arc states]] 1
            expect_equal [dict get $arc clock] {CK 1}
            expect_equal [::lineslice::char::output_edges $arc] rise
        }
    }
    expect_equal [dict get [lindex $arcs 0] states] [list {B 0 C 0 D 0}]
}

test "a precharge cell plans every clock side state, data runs in evaluation and 32 leakage states" {
    set plan [::lineslice::char::plan [char_domino] {A B C D CK Y VDD VSS dynamic foot}]
    set counts {}
    foreach run $plan {
        set kind [dict get $run kind]
        if {$kind eq "leakage"} {
            dict incr counts leakage
            continue
        }
        set input [dict get $run input]
        dict incr counts $kind/$input
        if {$kind eq "arc"} {
            expect_equal [dict exists $run clock] [expr {$input ne "CK"}]
        }
    }
    expect_equal $counts {arc/A 25 arc/B 25 arc/C 25 arc/CK 375 arc/D 25 capacitance/CK1 1 capacitance/CK2 1 capacitance/CK3 1 leakage 32}
}

test "a data input rises while the clock is high and falls once it is low again" {
    lassign [::lineslice::char::deck [char_domino] typ [file join $char_cases dom_or4_k3.spice] {A B C D CK Y VDD VSS}] text plan
    set block [lindex [char_blocks $text] 0]
    expect_equal [dict get [lindex $plan 0] input] A
    # slew 10 ps: ramp 16.7 ps
    lassign [char_pwl $block ck] - - rise_start - rise_end high fall_start - fall_end low
    lassign [char_pwl $block a] - - t0 - t0_end - back - back_end -
    expect_equal [list $rise_start $rise_end $high $low] {0.1000 0.1667 1.2 0}
    if {!($t0 > $rise_end && $t0_end < $fall_start && $back >= $fall_end)} {
        error "clock $rise_start-$rise_end up, $fall_start-$fall_end down; A $t0-$t0_end up, $back-$back_end down"
    }
    foreach source {b c d} {
        expect_equal [char_pwl $block $source] {0 0.0}
    }
    expect_equal [llength [lsearch -all -regexp $block {^meas tran r0_a0_[dt]1 }]] 2
    expect_equal [llength [lsearch -all -regexp $block {^meas tran r0_a0_[dt]2 }]] 0
    expect_equal [llength [lsearch -all -regexp $block {^meas tran r0_q2 }]] 0
}

test "a clock run starts in precharge and holds its side state" {
    lassign [::lineslice::char::deck [char_domino] typ [file join $char_cases dom_or4_k3.spice] {A B C D CK Y VDD VSS}] text plan
    set index [lsearch -exact [lmap run $plan {expr {[dict exists $run input] ? [dict get $run input] : ""}}] CK]
    set run [lindex $plan $index]
    expect_equal [dict get $run state] {A 0 B 0 C 0 D 1}
    set block [lindex [char_blocks $text] $index]
    expect_equal [lrange [char_pwl $block ck] 0 3] {0 0 0.1000 0}
    expect_equal [char_pwl $block d] {0 1.2}
    expect_equal [char_pwl $block a] {0 0.0}
    expect_equal [llength [lsearch -all -regexp $block "^meas tran r${index}_a0_\[dt\]\[12\] "]] 4
}

test "a leakage state with the clock high is reached from precharge, one with it low is an operating point" {
    lassign [::lineslice::char::deck [char_domino] typ [file join $char_cases dom_or4_k3.spice] {A B C D CK Y VDD VSS}] text plan
    set blocks [char_blocks $text]
    set seen {}
    foreach run $plan block $blocks {
        if {[dict get $run kind] ne "leakage"} {
            continue
        }
        set high [dict get $run state CK]
        set transient [expr {[lsearch -regexp $block {^option method=gear$}] >= 0 && [lsearch -regexp $block {^tran }] >= 0}]
        set operating [expr {[lsearch -exact $block op] >= 0}]
        expect_equal [list $high $transient $operating] [list $high $high [expr {!$high}]]
        if {$high} {
            expect_equal [lrange [char_pwl $block ck] 0 5] {0 0 0.1000 0 0.1667 1.2}
            expect_equal [llength [lsearch -all -regexp $block {^let r\d+_w = -\(.*i\(vp_ck\)\)$}]] 1
        }
        dict incr seen $high
    }
    expect_equal $seen {0 16 1 16}
}

test "a precharge line that names no input, is not !CLOCK or is garbled fails" {
    expect_error {::lineslice::char::read_description [file join $char_cases precharge_output.tcl]} "*precharge names 'Y', which is no input"
    expect_error {::lineslice::char::read_description [file join $char_cases precharge_garbled.tcl]} "*unreadable line 'precharge ! CK'"
    set description [char_domino]
    dict set description precharge !CK9
    expect_error {::lineslice::char::arcs $description} "*precharge names 'CK9', which is no input"
    dict set description precharge CK
    expect_error {::lineslice::char::arcs $description} "*precharge 'CK' is not of the form !CLOCK*"
    dict unset description precharge
    expect_equal [::lineslice::char::precharge_of $description] {}
}

# A domino OR2 at one grid point. CK sees three side states; A and B one each, in
# evaluation. Delays in ps by state, so each test can reorder them.
proc char_domino_point {ck_delays {v2 0.0}} {
    set saved [list $::lineslice::char::slews $::lineslice::char::loads]
    set ::lineslice::char::slews {0.040}
    set ::lineslice::char::loads {0.010}
    set description [dict create cell dom_or2 width 3.84 height 3.78 \
        ports {A {class input use signal} B {class input use signal} CK {class input use clock} Y {class output use signal} VDD {class inout use power} VSS {class inout use ground}} \
        functions {Y CK&(A|B)} precharge !CK]
    set plan [::lineslice::char::plan $description {A B CK VDD VSS Y}]
    set values {}
    set ck 0
    foreach run $plan id [::lineslice::char::run_ids $plan] {
        switch -- [dict get $run kind] {
            leakage {
                dict set values ${id}_p [expr {[dict get $run state CK] ? 150e-12 : 50e-12}]
            }
            arc {
                dict set values ${id}_q1 -10e-15
                dict set values ${id}_c1 -2.4e-15
                dict set values ${id}_c2 2.4e-15
                dict set values ${id}_a0_v1 1.2
                if {[dict exists $run clock]} {
                    dict set values ${id}_a0_d1 90e-12
                    dict set values ${id}_a0_t1 30e-12
                    dict set values ${id}_a0_v2 $v2
                } else {
                    lassign [lindex $ck_delays $ck] rise fall
                    incr ck
                    dict set values ${id}_q2 -30e-15
                    dict set values ${id}_a0_d1 [expr {$rise * 1e-12}]
                    dict set values ${id}_a0_t1 40e-12
                    dict set values ${id}_a0_d2 [expr {$fall * 1e-12}]
                    dict set values ${id}_a0_t2 50e-12
                    dict set values ${id}_a0_v2 0.0
                }
            }
        }
    }
    set code [catch {
        set tables [::lineslice::char::tables $description typ $plan $values]
        list $tables [::lineslice::char::liberty_cell $description $tables]
    } result]
    lassign $saved ::lineslice::char::slews ::lineslice::char::loads
    if {$code} {
        error $result
    }
    return $result
}

test "a data input of a precharge cell gets rise tables only, its clock both" {
    lassign [char_domino_point {{100 200} {100 200} {100 200}}] tables text
    set timing [dict get $tables timing]
    expect_equal [dict get $timing {Y A} edges] rise
    expect_equal [dict exists $timing {Y A} cell_fall] 0
    expect_equal [dict get $timing {Y A} cell_rise 0.040 0.010] 0.09
    expect_equal [dict get $timing {Y CK} edges] {rise fall}
    set arc_a [string range $text [string first {related_pin : "A"} $text] [string first {related_pin : "B"} $text]]
    expect_equal [regexp -all {cell_rise|rise_transition|rise_power} $arc_a] 3
    expect_equal [regexp -all {cell_fall|fall_transition|fall_power} $arc_a] 0
    set arc_ck [string range $text [string first {related_pin : "CK"} $text] end]
    expect_equal [regexp -all {cell_fall|fall_transition|fall_power} $arc_ck] 3
}

test "the clock keeps its slowest side state in either order" {
    lassign [char_domino_point {{120 200} {100 260} {110 230}}] tables
    expect_equal [format %.6g [dict get $tables timing {Y CK} cell_rise 0.040 0.010]] 0.12
    expect_equal [format %.6g [dict get $tables timing {Y CK} cell_fall 0.040 0.010]] 0.26
    lassign [char_domino_point {{100 260} {120 200} {110 230}}] tables
    expect_equal [format %.6g [dict get $tables timing {Y CK} cell_rise 0.040 0.010]] 0.12
    expect_equal [format %.6g [dict get $tables timing {Y CK} cell_fall 0.040 0.010]] 0.26
}

# A rises in evaluation: 10 fC, 12 fJ from VDD, less C VDD^2 = 14.4 fJ for the rising
# output and the clock-high leakage, 150 pW over the 1.5667 ns window (0.235 aJ), gives
# -2.400235 fJ. The clock-low leakage would give -2.400078 fJ.
test "the internal energy of a data input is taken in evaluation, with the clock-high leakage" {
    lassign [char_domino_point {{100 200} {100 200} {100 200}}] tables
    set rise [dict get $tables timing {Y A} rise_power 0.040 0.010]
    if {abs($rise - (-0.002400235)) > 1e-9} {
        error "rise_power $rise pJ, expected -0.002400235"
    }
    expect_equal [format %.3g [lindex [dict get $tables capacitance A] 1]] 2e-15
}

test "a data run must end precharged: 1.9 % of VDD passes, 2.1 % fails" {
    char_domino_point {{100 200} {100 200} {100 200}} 0.0228
    expect_error {char_domino_point {{100 200} {100 200} {100 200}} 0.0252} "*Y at 0.025 V, not settled at the end of window 2 (A, slew 0.040, load 0.010)*"
}

# tiled dynamic cells

proc char_case {name} {
    return [::lineslice::char::read_description [file join $::char_cases $name.tcl]]
}

test "each bit of an array is timed against its own clock" {
    set description [char_case dom_or2_x2]
    expect_equal [::lineslice::char::precharge_of $description] {CK_0 CK_1}
    expect_equal [::lineslice::char::clock_of $description Y1] CK_1
    set arcs [::lineslice::char::arcs $description]
    expect_equal [lmap arc $arcs {dict get $arc input}] {A0 B0 CK_0 A1 B1 CK_1}
    foreach arc $arcs {
        set bit [string index [dict get $arc output] end]
        if {[string match CK_* [dict get $arc input]]} {
            expect_equal [dict get $arc states] [list "A$bit 0 B$bit 1" "A$bit 1 B$bit 0" "A$bit 1 B$bit 1"]
            expect_equal [dict exists $arc clock] 0
        } else {
            expect_equal [dict get $arc clock] [list CK_$bit 1]
            expect_equal [llength [dict get $arc states]] 1
        }
    }
}

test "a one-term precharge list is the same as a bare precharge line" {
    set description [char_domino]
    set bare [::lineslice::char::arcs $description]
    dict set description precharge [list !CK]
    expect_equal [::lineslice::char::arcs $description] $bare
}

test "an output negative in the precharged function falls in evaluation and rises on precharge" {
    set arcs [::lineslice::char::arcs [char_case dom_or2_row]]
    set out [lmap arc $arcs {
        if {[dict get $arc output] eq "OUT"} {set arc} else continue
    }]
    expect_equal [lmap arc $out {dict get $arc input}] {B CK IN}
    foreach arc $out {
        expect_equal [dict get $arc sense] negative_unate
    }
    expect_equal [::lineslice::char::output_edges [lindex $out 0]] fall
    expect_equal [::lineslice::char::output_edges [lindex $out 1]] {rise fall}
    expect_equal [dict get [lindex $out 2] clock] {CK 1}
}

test "a precharge line that char cannot time fails rather than reading as static" {
    expect_error {char_case precharge_expression} "*precharge '&' is not of the form !CLOCK*"
    expect_error {char_case precharge_two_clocks} "*Y depends on the clocks CK_0, CK_1*"
    expect_error {char_case precharge_static_output} "*Z depends on no precharge clock*"
    set description [char_case dom_or2_x2]
    dict set description precharge {!CK_0 !CK_0}
    expect_error {::lineslice::char::arcs $description} "*precharge names 'CK_0' twice"
    dict set description precharge {}
    expect_error {::lineslice::char::arcs $description} "*precharge '' is not a list of !CLOCK terms"
    dict set description precharge "\{!CK_0"
    expect_error {::lineslice::char::arcs $description} "*is not a list of !CLOCK terms"
}

test "a data run of one bit raises only that bit's clock" {
    set description [char_case dom_or2_x2]
    lassign [::lineslice::char::deck $description typ [file join $char_cases dom_or2_x2.spice] {A0 B0 CK_0 A1 B1 CK_1 VDD VSS}] text plan
    set index [lsearch -exact [lmap run $plan {expr {[dict exists $run input] ? [dict get $run input] : ""}}] A1]
    set block [lindex [char_blocks $text] $index]
    expect_equal [lrange [char_pwl $block ck_1] 0 5] {0 0 0.1000 0 0.1667 1.2}
    expect_equal [char_pwl $block ck_0] {0 0.0}
    expect_equal [char_pwl $block b0] {0 0.0}
}

test "a leakage state with both clocks high raises both from precharge and counts their sources" {
    set description [char_case dom_or2_x2]
    set saved $::lineslice::char::leak_inputs
    set ::lineslice::char::leak_inputs 6
    set code [catch {::lineslice::char::deck $description typ [file join $char_cases dom_or2_x2.spice] {A0 B0 CK_0 A1 B1 CK_1 VDD VSS}} result]
    set ::lineslice::char::leak_inputs $saved
    if {$code} {
        error $result
    }
    lassign $result text plan
    set index [lsearch -exact $plan {kind leakage state {A0 0 B0 0 CK_0 1 A1 0 B1 0 CK_1 1}}]
    set block [lindex [char_blocks $text] $index]
    expect_equal [lrange [char_pwl $block ck_0] 0 5] {0 0 0.1000 0 0.1667 1.2}
    expect_equal [lrange [char_pwl $block ck_1] 0 5] {0 0 0.1000 0 0.1667 1.2}
    expect_equal [llength [lsearch -all -regexp $block {^let r\d+_w = .*i\(vp_ck_0\) \+ 1.20 \* i\(vp_ck_1\)\)$}]] 1
}

# leakage states

test "eight leaking inputs take every state, nine go by group" {
    set description [char_case dom_or2_x2]
    set active {A0 B0 CK_0 A1 B1 CK_1}
    set saved $::lineslice::char::leak_inputs
    set ::lineslice::char::leak_inputs 6
    set every [::lineslice::char::leakage_runs $description $active]
    set ::lineslice::char::leak_inputs 5
    set grouped [::lineslice::char::leakage_runs $description $active]
    set ::lineslice::char::leak_inputs $saved
    expect_equal [llength $every] 64
    expect_equal [dict exists [lindex $every 0] groups] 0
    # all low, then seven more states of each bit
    expect_equal [llength $grouped] 15
    expect_equal [lindex $grouped 0] {kind leakage state {A0 0 B0 0 CK_0 0 A1 0 B1 0 CK_1 0} groups {0 1}}
    expect_equal [lindex $grouped 1] {kind leakage state {A0 0 B0 0 CK_0 1 A1 0 B1 0 CK_1 0} groups 0}
    expect_equal [lindex $grouped end] {kind leakage state {A0 0 B0 0 CK_0 0 A1 1 B1 1 CK_1 1} groups 1}
}

test "the array's leakage is the all-low state plus each bit's mean above it" {
    set description [char_case dom_or4_k3_x3]
    # the clock tracks reach no device
    set active [lsearch -all -inline -not -regexp [::lineslice::char::inputs $description] {^CK[123]$}]
    set runs [::lineslice::char::leakage_runs $description $active]
    expect_equal [llength $runs] 94
    expect_equal [::lineslice::char::input_groups $description $active] {{A0 B0 C0 D0 CK_0} {A1 B1 C1 D1 CK_1} {A2 B2 C2 D2 CK_2}}

    # bit 0: 10 pW all low, 14 pW in its other state; bit 1: 10 and 20 pW. The mean of
    # the four states of two independent bits is 10 + (12 - 10) + (15 - 10) = 17 pW.
    set leakage [list {{A 0 B 0} 10e-12 {0 1}} {{A 1 B 0} 14e-12 0} {{A 0 B 1} 20e-12 1}]
    expect_equal [format %.6g [::lineslice::char::leakage_mean $leakage]] 1.7e-11
    expect_equal [format %.6g [::lineslice::char::leakage_mean [lreverse $leakage]]] 1.7e-11
    expect_equal [format %.6g [::lineslice::char::leakage_mean {{{A 0} 10e-12} {{A 1} 14e-12}}]] 1.2e-11
    expect_error {::lineslice::char::leakage_mean [lrange $leakage 1 end]} "*no leakage state has every group low"
}

# screen

# a screen of three side states of CK at one point, with the delays of CK rising in ps
proc char_screen {rise_delays} {
    set runs {}
    set values {}
    foreach state {{A 0 B 1} {A 1 B 0} {A 1 B 1}} rise $rise_delays id {r0 r1 r2} {
        lappend runs [dict create kind arc input CK state $state slew 0.040 load 0.010 \
            arcs {{input CK output Y sense positive_unate}}]
        dict set values ${id}_q1 -10e-15
        dict set values ${id}_q2 -20e-15
        dict set values ${id}_a0_d1 [expr {$rise * 1e-12}]
        dict set values ${id}_a0_t1 30e-12
        dict set values ${id}_a0_d2 200e-12
        dict set values ${id}_a0_t2 50e-12
    }
    return [::lineslice::char::choose $runs $values]
}

test "the screen keeps the slowest side state in either order" {
    # the other figures tie, so the first state stands for them
    expect_equal [char_screen {100 120 110}] {{CK {}} {{A 0 B 1} {A 1 B 0}}}
    expect_equal [char_screen {120 100 110}] {{CK {}} {{A 0 B 1}}}
    expect_equal [char_screen {100 110 120}] {{CK {}} {{A 0 B 1} {A 1 B 1}}}
}

test "of side states that tie, the screen keeps the first" {
    expect_equal [char_screen {100 100 100}] {{CK {}} {{A 0 B 1}}}
    expect_equal [char_screen {90 120 120}] {{CK {}} {{A 0 B 1} {A 1 B 0}}}
}

test "the screen keeps a state that is slowest at one screened point only" {
    set runs {}
    set values {}
    set index 0
    foreach state {{A 0 B 1} {A 1 B 1}} delays {{100 200} {150 180}} {
        foreach point {{0.010 0.002} {0.600 0.060}} delay $delays {
            lassign $point slew load
            lappend runs [dict create kind arc input CK state $state slew $slew load $load \
                arcs {{input CK output Y sense positive_unate}}]
            foreach {key value} [list q1 -10e-15 q2 -20e-15 a0_d1 [expr {$delay * 1e-12}] a0_t1 30e-12 a0_d2 200e-12 a0_t2 50e-12] {
                dict set values r${index}_$key $value
            }
            incr index
        }
    }
    expect_equal [::lineslice::char::choose $runs $values] {{CK {}} {{A 0 B 1} {A 1 B 1}}}
}

test "every side state is screened at the two corners and the standard point, and only there" {
    set plan [::lineslice::char::plan [char_domino] {A B C D CK Y VDD VSS}]
    set screen [::lineslice::char::screen $plan]
    expect_equal [llength $screen] 45
    set points {}
    foreach run $screen {
        expect_equal [dict get $run input] CK
        dict incr points "[dict get $run slew] [dict get $run load]"
    }
    expect_equal $points {{0.010 0.002} 15 {0.040 0.010} 15 {0.600 0.060} 15}
    expect_equal [::lineslice::char::screen [::lineslice::char::plan [char_inverter] {A VDD VSS Y}]] {}
}

test "the narrowed plan keeps every grid point of the kept side states and drops the others" {
    set plan [::lineslice::char::plan [char_domino] {A B C D CK Y VDD VSS}]
    set narrow [::lineslice::char::narrow $plan {{CK {}} {{A 1 B 0 C 0 D 0} {A 1 B 1 C 1 D 1}}}]
    set counts {}
    foreach run $narrow {
        if {[dict get $run kind] eq "arc"} {
            dict incr counts [dict get $run input]
        }
    }
    expect_equal $counts {A 25 B 25 C 25 CK 50 D 25}
    expect_equal [expr {[llength $plan] - [llength $narrow]}] 325
}

# settling and run lengths

test "a dynamic cell's precharging edge settles 25 ps longer per fF of load, a static cell's does not" {
    set static [::lineslice::char::schedule 0.040 0 [::lineslice::char::precharge_tail [char_inverter] 0.060]]
    set dynamic [::lineslice::char::schedule 0.040 0 [::lineslice::char::precharge_tail [char_domino] 0.060]]
    expect_equal [format %.4f [expr {[dict get $dynamic t2] - [dict get $static t2]}]] 1.5000
    expect_equal [dict get $dynamic t1] [dict get $static t1]
    set evaluation [::lineslice::char::schedule 0.040 1 [::lineslice::char::precharge_tail [char_domino] 0.002]]
    expect_equal [format %.4f [expr {[dict get $evaluation t2] - [dict get $evaluation back]}]] 1.6167
}

test "a data run returns to precharge at the standard point only" {
    lassign [::lineslice::char::deck [char_domino] typ [file join $char_cases dom_or4_k3.spice] {A B C D CK Y VDD VSS}] text plan
    set blocks [char_blocks $text]
    foreach run $plan block $blocks id [::lineslice::char::run_ids $plan] {
        if {[dict get $run kind] ne "arc" || [dict get $run input] ne "A"} {
            continue
        }
        set standard [expr {[dict get $run slew] == 0.040 && [dict get $run load] == 0.010}]
        expect_equal [::lineslice::char::returns $run] $standard
        expect_equal [llength [lsearch -all -regexp $block "^meas tran ${id}_(c2|a0_v2) "]] [expr {2 * $standard}]
        # the transient ends 10 ps past t1 or t2
        set times [::lineslice::char::schedule [dict get $run slew] 1 [::lineslice::char::precharge_tail [char_domino] [dict get $run load]]]
        set end [dict get $times [expr {$standard ? "t2" : "t1"}]]
        expect_equal [llength [lsearch -all -exact $block [format "tran 1p %.4fn 0 4p" [expr {$end + 0.01}]]]] 1
    }
}

# job pool

test "a job's follow-up runs once it has ended well, and a failing follow-up fails the job" {
    file delete -force $char_scratch
    foreach name {first second} {
        file mkdir [file join $char_scratch $name]
        file copy [file join $char_cases tiny.sp] [file join $char_scratch $name tiny.sp]
    }
    set ::char_followed {}
    proc char_follow {} {
        lappend ::char_followed second
        return [list [list second [file join $::char_scratch second] 1 tiny.sp]]
    }
    expect_equal [::lineslice::char::run_pool [list [list first [file join $char_scratch first] 1 tiny.sp char_follow]] 2] {}
    expect_equal $::char_followed second
    expect_equal [file exists [file join $char_scratch second tiny.log]] 1
    set failures [::lineslice::char::run_pool [list [list first [file join $char_scratch first] 1 tiny.sp {error "no run followed"}]] 2]
    expect_equal $failures {{first {no run followed}}}
    file delete -force $char_scratch
}

test "a state 0.09 % slower than the first ties with it, one 0.11 % slower does not" {
    expect_equal [char_screen {100 100.09 90}] {{CK {}} {{A 0 B 1}}}
    expect_equal [char_screen {100 100.11 90}] {{CK {}} {{A 0 B 1} {A 1 B 0}}}
}

test "a plan split into decks numbers its runs as the whole deck does" {
    file delete -force $char_scratch
    file mkdir $char_scratch
    set description [char_domino]
    set active {A B C D CK Y VDD VSS}
    set netlist [file join $char_cases dom_or4_k3.spice]
    set plan [::lineslice::char::plan $description $active]
    set ::lineslice::char::decks [dict create {dom_or4_k3 typ} [dict create description $description \
        netlist $netlist active $active devices 12 folder $char_scratch plan $plan]]
    set saved $::lineslice::char::part_weight
    set ::lineslice::char::part_weight 2000
    set code [catch {::lineslice::char::part_jobs {dom_or4_k3 typ} run $plan} jobs]
    set ::lineslice::char::part_weight $saved
    if {$code} {
        error $jobs
    }
    lassign [::lineslice::char::deck $description typ $netlist $active] - - whole
    set keys {}
    foreach {log part} [dict get $::lineslice::char::decks {dom_or4_k3 typ} run logs] {
        lappend keys {*}$part
    }
    expect_equal $keys $whole
    expect_equal [lmap job $jobs {lindex $job 3}] [lmap number [lsearch -all $jobs *] {string cat run [incr number] .sp}]
    foreach job $jobs {
        if {[lindex $job 2] > 2000} {
            error "[lindex $job 3] weighs [lindex $job 2] device-ns"
        }
    }
    expect_equal [llength [glob -directory $char_scratch run*.sp]] [llength $jobs]
    file delete -force $char_scratch
}

# DOE cells and setup

test "a DOE gate times its clock both ways and each data input falling Y in evaluation" {
    set arcs [::lineslice::char::arcs [char_case doe_nor4_k3]]
    expect_equal [lmap arc $arcs {dict get $arc input}] {A B C CK D}
    foreach arc $arcs {
        if {[dict get $arc input] eq "CK"} {
            expect_equal [dict get $arc sense] positive_unate
            expect_equal [dict get $arc states] [list {A 0 B 0 C 0 D 0}]
            expect_equal [dict exists $arc clock] 0
            expect_equal [::lineslice::char::output_edges $arc] {rise fall}
        } else {
            expect_equal [dict get $arc sense] negative_unate
            expect_equal [llength [dict get $arc states]] 1
            expect_equal [dict get $arc clock] {CK 1}
            expect_equal [::lineslice::char::output_edges $arc] fall
        }
    }
    expect_equal [dict get [lindex $arcs 0] states] [list {B 0 C 0 D 0}]
}

test "a DOE gate plans its arcs, 32 leakage states and nine setup points an input" {
    set plan [::lineslice::char::plan [char_case doe_nor4_k3] {A B C D CK Y VDD VSS}]
    set counts {}
    set points {}
    foreach run $plan {
        set kind [dict get $run kind]
        if {$kind eq "leakage"} {
            dict incr counts leakage
            continue
        }
        dict incr counts $kind/[dict get $run input]
        if {$kind eq "setup"} {
            expect_equal [dict get $run related] CK
            dict incr points "[dict get $run slew] [dict get $run related_slew]"
        }
    }
    expect_equal $counts {arc/A 25 arc/B 25 arc/C 25 arc/CK 25 arc/D 25 capacitance/CK1 1 capacitance/CK2 1 capacitance/CK3 1 leakage 32 setup/A 9 setup/B 9 setup/C 9 setup/D 9}
    expect_equal [lsort [dict keys $points]] {{0.010 0.010} {0.010 0.040} {0.010 0.250} {0.100 0.010} {0.100 0.040} {0.100 0.250} {0.600 0.010} {0.600 0.040} {0.600 0.250}}
    foreach count [dict values $points] {
        expect_equal $count 4
    }
    expect_equal [::lineslice::char::screen $plan] {}
    expect_equal [lsearch -exact [lmap run [::lineslice::char::plan [char_domino] {A B C D CK Y VDD VSS}] {dict get $run kind}] setup] -1
}

test "a setup line that names no precharge clock, no data input or one twice fails" {
    set description [char_case doe_nor4_k3]
    foreach {setup message} {
        {CK1 {A B}} "*setup names 'CK1', which is no precharge clock"
        {CK {A Y}} "*setup of CK names 'Y', which is no data input"
        {CK {A CK}} "*setup of CK names 'CK', which is no data input"
        {CK {A A}} "*setup names 'A' twice"
        {CK {}} "*setup of CK names no input"
        {CK} "*setup 'CK' is not a list of clocks, each with its inputs"
        {CK A CK B} "*setup 'CK A CK B' is not a list of clocks, each with its inputs"
        "CK \{A" "*is not a list of clocks, each with its inputs"
    } {
        dict set description setup $setup
        expect_error {::lineslice::char::setup_of $description} $message
    }
    dict set description setup {CK {A B C D}}
    expect_equal [::lineslice::char::setup_outputs $description CK] {Y 0}
    dict set description functions {Y {!(CK & !A)}}
    expect_equal [::lineslice::char::setup_outputs $description CK] {Y 1}
    dict set description precharge {!CK !CK1}
    dict set description setup {CK1 {A}}
    expect_error {::lineslice::char::setup_outputs $description CK1} "*no output is timed against CK1, whose setup is asked for"
}

# a fake measurement that holds from a limit on, ns, and the trials it was asked for
proc char_bisect {limit early late} {
    set ::char_trials {}
    proc char_holds {limit trial setup} {
        lappend ::char_trials $trial
        return [expr {$setup >= $limit}]
    }
    return [::lineslice::char::bisect [list char_holds $limit] $early $late]
}

test "the bisection ends within 0.5 ps after the limit, with a limit just inside either end" {
    foreach limit {-0.0293 0.5579 -0.4979 0.0} {
        set setup [char_bisect $limit 0.558 -0.498]
        if {$setup < $limit || $setup - $limit >= 0.0005} {
            error "limit $limit ns gave a setup of $setup ns"
        }
    }
    expect_equal $::char_trials {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}
}

test "a limit just outside the bracket fails at the end it passes" {
    expect_error {char_bisect 0.5581 0.558 -0.498} "*the outputs pulse even with the input settled before the clock rises*"
    expect_error {char_bisect -0.4981 0.558 -0.498} "*the outputs hold even with the input rising after the clock*"
    expect_equal [char_bisect 0.558 0.558 -0.498] 0.558
}

test "every bracket of the grid comes within 0.5 ps in its steps" {
    foreach slew $::lineslice::char::setup_slews {
        foreach clock_slew $::lineslice::char::setup_clock_slews {
            set bracket [::lineslice::char::setup_bracket $slew $clock_slew]
            set width [expr {[dict get $bracket early] - [dict get $bracket late]}]
            if {$width / 2 ** $::lineslice::char::setup_steps >= 0.0005} {
                error "slews $slew and $clock_slew leave [expr {$width / 2 ** $::lineslice::char::setup_steps}] ns"
            }
        }
    }
    set saved $::lineslice::char::setup_steps
    set ::lineslice::char::setup_steps 11
    set code [catch {::lineslice::char::setup_bracket 0.600 0.250} message]
    set ::lineslice::char::setup_steps $saved
    expect_equal $code 1
    expect_equal [string match "*needs more than 11 steps to come within 0.0005 ns" $message] 1
}

# The values a setup deck prints, from a peak that crosses 10 % of 1.2 V at LIMIT ns,
# with the bisection's own choice of each trial
proc char_setup_values {id limit {peak_at_limit 0.13} {end 1e-6}} {
    set values {}
    set ::char_logged {}
    proc char_log {id limit peak_at_limit end trial setup} {
        upvar #0 char_logged values
        dict set values ${id}_k${trial}_s [expr {$setup * 1e-9}]
        dict set values ${id}_k${trial}_peak0 [expr {$setup >= $limit ? 0.007 : $peak_at_limit}]
        dict set values ${id}_k${trial}_end0 $end
        return [expr {$setup >= $limit}]
    }
    set bracket [::lineslice::char::setup_bracket 0.100 0.040]
    ::lineslice::char::bisect [list char_log $id $limit $peak_at_limit $end] [dict get $bracket early] [dict get $bracket late]
    return $::char_logged
}

test "a setup is read back from its log by the same bisection" {
    set description [char_case doe_nor4_k3]
    set run {kind setup input A related CK slew 0.100 related_slew 0.040}
    set values [char_setup_values r7 -0.00275]
    set setup [::lineslice::char::setup_value $description $run r7 $values 1.2]
    if {$setup < -0.00275 || $setup + 0.00275 >= 0.0005} {
        error "setup $setup ns"
    }
    expect_equal [llength [dict keys $values]] [llength [::lineslice::char::setup_keys $description $run r7]]
}

test "a peak of 9.9 % of VDD holds and one of 10.1 % does not, on either of two outputs" {
    expect_equal [::lineslice::char::setup_trial r0 {r0_k2_s 1e-11 r0_k2_peak0 0.1188 r0_k2_end0 0.0} 1.2 {Y 0} 2 0.01] 1
    expect_equal [::lineslice::char::setup_trial r0 {r0_k2_s 1e-11 r0_k2_peak0 0.1212 r0_k2_end0 0.0} 1.2 {Y 0} 2 0.01] 0
    foreach {first second holds} {0.1188 0.1212 0 0.1212 0.1188 0 0.1188 0.1188 1} {
        set values [list r0_k2_s 1e-11 r0_k2_peak0 $first r0_k2_end0 0.0 r0_k2_peak1 $second r0_k2_end1 0.0]
        expect_equal [::lineslice::char::setup_trial r0 $values 1.2 {Y 0 Z 0} 2 0.01] $holds
    }
}

test "an output high in precharge holds with a dip of 9.9 % of VDD and not with 10.1 %" {
    expect_equal [::lineslice::char::setup_trial r0 {r0_k2_s 1e-11 r0_k2_peak0 1.0812 r0_k2_end0 1.2} 1.2 {OUT 1} 2 0.01] 1
    expect_equal [::lineslice::char::setup_trial r0 {r0_k2_s 1e-11 r0_k2_peak0 1.0788 r0_k2_end0 1.2} 1.2 {OUT 1} 2 0.01] 0
    expect_equal [::lineslice::char::setup_trial r0 {r0_k2_s 1e-11 r0_k2_peak0 1.2 r0_k2_end0 1.1772} 1.2 {OUT 1} 2 0.01] 1
    expect_error {::lineslice::char::setup_trial r0 {r0_k2_s 1e-11 r0_k2_peak0 1.2 r0_k2_end0 1.1748} 1.2 {OUT 1} 2 0.01} \
        "*OUT at 1.175 V at the end of trial 2, not settled; raise setup_settle"
    set description [char_case doe_nor4_k3]
    dict set description functions {Y {!(CK & !(A|B|C|D))}}
    lassign [::lineslice::char::deck $description typ [file join $char_cases doe_nor4_k3.spice] {} \
        [list {kind setup input A related CK slew 0.010 related_slew 0.010}]] text
    set lines [split $text \n]
    expect_equal [llength [lsearch -all -regexp $lines {^meas tran r0_k\d+_peak0 min v\(Y\) }]] 15
    expect_equal [llength [lsearch -all -exact $lines "if r0_k3_peak0 <= 1.08"]] 1
}

test "a trial whose output has not come back low by its end fails" {
    set description [char_case doe_nor4_k3]
    set run {kind setup input A related CK slew 0.100 related_slew 0.040}
    ::lineslice::char::setup_value $description $run r7 [char_setup_values r7 -0.00275 1.2 0.0228] 1.2
    expect_error {::lineslice::char::setup_value $description $run r7 [char_setup_values r7 -0.00275 1.2 0.0252] 1.2} \
        "*Y at 0.025 V at the end of trial 0, not settled; raise setup_settle"
}

test "a trial logged away from the point the bisection asks for fails" {
    set description [char_case doe_nor4_k3]
    set run {kind setup input A related CK slew 0.100 related_slew 0.040}
    set values [char_setup_values r7 -0.00275]
    dict set values r7_k5_s [expr {[dict get $values r7_k5_s] + 1e-13}]
    expect_error {::lineslice::char::setup_value $description $run r7 $values 1.2} "*trial 5 ran at a setup of *, where the bisection asks for *"
}

test "a garbled or missing setup measurement fails the run" {
    expect_error {::lineslice::char::parse_log [file join $char_cases setup_garbled.txt] {r0_k0_s r0_k0_peak0 r0_k0_end0}} \
        "*unparsable measurement 'char r0_k0_peak0 0.1.2'"
    set keys [::lineslice::char::setup_keys [char_case doe_nor4_k3] {kind setup input A related CK slew 0.010 related_slew 0.010} r0]
    expect_equal [llength $keys] 45
    expect_error {::lineslice::char::parse_log [file join $char_cases setup_garbled.txt] $keys} "*unparsable measurement*"
}

test "a setup deck raises the clock once, moves the input in 15 transients and halves from the third" {
    lassign [::lineslice::char::deck [char_case doe_nor4_k3] typ [file join $char_cases doe_nor4_k3.spice] {A B C D CK Y VDD VSS} \
        [list {kind setup input B related CK slew 0.100 related_slew 0.040}] 3] text plan keys
    set lines [split $text \n]
    expect_equal [llength [lsearch -all -regexp $lines {^alter @vp_ck\[pwl\]}]] 1
    expect_equal [lsearch -all -inline -regexp $lines {^alter @vp_ck\[pwl\]}] {{alter @vp_ck[pwl] = [ 0 0 0.316667n 0 0.383333n 1.2 ]}}
    foreach source {a c d} {
        expect_equal [llength [lsearch -all -exact $lines "alter @vp_$source\[pwl\] = \[ 0 0.0 \]"]] 1
    }
    expect_equal [llength [lsearch -all -regexp $lines {^alter @vp_b\[pwl\] = \[ 0 0 \$&input_start 0 \$&input_end 1.2 \]$}]] 15
    expect_equal [llength [lsearch -all -regexp $lines {^tran 1p \$&trial_last 0 4p$}]] 15
    expect_equal [llength [lsearch -all -exact $lines "let setup_s = (setup_pass + setup_fail) / 2"]] 13
    expect_equal [llength [lsearch -all -exact $lines "  let setup_pass = setup_s"]] 13
    expect_equal [llength [lsearch -all -exact $lines "if r3_k14_peak0 >= 0.12"]] 1
    expect_equal [lrange $keys 0 2] {r3_k0_s r3_k0_peak0 r3_k0_end0}
    expect_equal [llength $keys] 45
}

test "ngspice bisects a made-up gate to its setup within 0.5 ps" {
    file delete -force $char_scratch
    file mkdir $char_scratch
    set description [char_case setup_ramp]
    set run {kind setup input A related CK slew 0.100 related_slew 0.100}
    lassign [::lineslice::char::deck $description typ [file join $char_cases setup_ramp.spice] {} [list $run]] text - keys
    ::lineslice::char::write [file join $char_scratch .spiceinit] [::lineslice::char::spiceinit]
    ::lineslice::char::write [file join $char_scratch setup.sp] $text
    set failures [::lineslice::char::run_pool [list [list setup $char_scratch 1 setup.sp]] 1]
    expect_equal $failures {}
    set values [::lineslice::char::parse_log [file join $char_scratch setup.log] $keys]
    set setup [::lineslice::char::setup_value $description $run r0 $values 1.2]
    file delete -force $char_scratch
    # (1 - sqrt(0.4)) of the 166.67 ps ramp
    set exact [expr {(1 - sqrt(0.4)) * 0.1 / 0.6}]
    if {$setup < $exact - 0.0001 || $setup - $exact >= 0.0005} {
        error "setup $setup ns, expected $exact"
    }
}

# Setup tables of A at one corner, and what the library makes of them
proc char_doe_results {} {
    set values {}
    set number 0
    foreach slew $::lineslice::char::setup_slews {
        foreach clock_slew $::lineslice::char::setup_clock_slews {
            dict set values $slew $clock_slew [expr {-0.03 + 0.001 * [incr number]}]
        }
    }
    return [dict create leakage {{{A 0} 4e-10}} timing {} \
        capacitance {A {1.6e-15 1.7e-15} B {1.6e-15 1.7e-15} C {1.6e-15 1.7e-15} D {1.6e-15 1.7e-15} CK {7e-15 6.7e-15} CK1 {1e-16 1e-16} CK2 {1e-16 1e-16} CK3 {1e-16 1e-16}} \
        setup [dict create A [dict create related CK values $values]]]
}

test "a setup is a setup_rising group of its input, and the clock's max_transition ends with its table" {
    set description [char_case doe_nor4_k3]
    set text [::lineslice::char::liberty_cell $description [char_doe_results]]
    set lines [split $text \n]
    set start [lsearch -exact $lines "    pin (A) \{"]
    expect_equal [lrange $lines $start+6 $start+18] [list \
        "      timing () \{" \
        "        related_pin : \"CK\";" \
        "        timing_type : setup_rising;" \
        "        rise_constraint (setup_template_3x3) \{" \
        "          index_1 (\"0.010, 0.100, 0.600\");" \
        "          index_2 (\"0.010, 0.040, 0.250\");" \
        "          values ( \\" \
        "            \"-0.029, -0.028, -0.027\", \\" \
        "            \"-0.026, -0.025, -0.024\", \\" \
        "            \"-0.023, -0.022, -0.021\" \\" \
        "          );" \
        "        \}" \
        "      \}"]
    expect_equal [lindex $lines $start+19] "    \}"
    expect_equal [regexp -all {timing_type : setup_rising} $text] 1
    set clock [lsearch -exact $lines "    pin (CK) \{"]
    expect_equal [lindex $lines $clock+2] "      max_transition : 0.25;"
    expect_equal [lindex $lines $start+2] "      max_transition : 0.6;"
    expect_equal [regexp {clock : } $text] 0
}

test "the library names the constraint template only when a cell holds a setup" {
    set doe [::lineslice::char::liberty_cell [char_case doe_nor4_k3] [char_doe_results]]
    set plain [::lineslice::char::liberty_library typ run {{  cell (inv_1) {}}}]
    expect_equal [string match "*setup_template*" $plain] 0
    set library [::lineslice::char::liberty_library typ run [list "  cell (inv_1) \{\}" $doe]]
    expect_equal [regexp -all {lu_table_template \(setup_template_3x3\)} $library] 1
    expect_equal [string match "*variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1 (\"0.010, 0.100, 0.600\");\n    index_2 (\"0.010, 0.040, 0.250\");*" $library] 1
    expect_equal [string length $library] [string length [::lineslice::char::liberty_library typ run [list "  cell (inv_1) \{\}" $doe]]]
}

# leakage that settles late

test "a leakage state whose power moves over its window is followed on" {
    lassign [::lineslice::char::deck [char_case doe_nor4_k3] typ [file join $char_cases doe_nor4_k3.spice] {A B C D CK Y VDD VSS} \
        [list {kind leakage state {A 0 B 0 C 0 D 1 CK 1}}]] text - keys
    set lines [split $text \n]
    expect_equal $keys {r0_moved r0_p}
    set at [lsearch -exact $lines "if r0_moved > 0.01"]
    expect_equal [lindex $lines $at+1] "  tran 1n 100000n 0 1000n"
    expect_equal [lindex $lines $at+6] "  let r0_moved = abs(r0_last - r0_first) / abs(r0_last)"
    expect_equal [lsearch -exact $lines "option method=trap"] [expr {$at + 8}]
    expect_equal [lindex $lines [lsearch -regexp $lines {^meas tran r0_first }]] "meas tran r0_first avg r0_w from=1.6667n to=2.1667n"
}

test "leakage that moves by 0.9 % at the end of its run passes, by 1.1 % fails" {
    set description [dict create cell held width 1 height 1 functions {} \
        ports {A {class input use signal} VDD {class inout use power} VSS {class inout use ground}}]
    set plan {{kind leakage state {A 1}} {kind capacitance input A}}
    set values {r0_p 4e-10 r1_q1 -1e-15 r1_q2 -1e-15 r1_c1 -2e-15 r1_c2 2e-15}
    set tables [::lineslice::char::tables $description typ $plan [dict merge $values {r0_moved 0.009}]]
    expect_equal [dict get $tables leakage] {{{A 1} 4e-10}}
    expect_error {::lineslice::char::tables $description typ $plan [dict merge $values {r0_moved 0.011}]} \
        "*held typ: leakage of A still moves by 1.1 % at the end of its run"
}

# setup tables of tiled cells, taken from their slices

proc tiled_doe {} {
    return [dict create cell doe_x2 width 1 height 1 functions {Y0 {CK_0 & !(A0|B0)} Y1 {CK_1 & !(A1|B1)}} \
        ports {A0 {class input use signal} B0 {class input use signal} CK_0 {class input use clock} Y0 {class output use signal}
               A1 {class input use signal} B1 {class input use signal} CK_1 {class input use clock} Y1 {class output use signal}} \
        precharge {!CK_0 !CK_1} setup {CK_0 {A0 B0} CK_1 {A1 B1}} \
        topology {instances {{X0 doe {A0 B0 CK_0 Y0}} {X1 doe {A1 B1 CK_1 Y1}}}}]
}

proc slice_doe_results {} {
    set slice [dict create cell doe ports {A {class input use signal} B {class input use signal} CK {class input use clock} Y {class output use signal}}]
    set setup [dict create A {related CK values {0.01 {0.01 -0.002}}} B {related CK values {0.01 {0.01 0.003}}}]
    return [dict create {doe typ} [list $slice [dict create setup $setup]]]
}

test "a tiled cell plans no setup of its own and takes each bit's from its slice" {
    set description [tiled_doe]
    expect_equal [lsearch -exact [lmap run [::lineslice::char::plan $description {}] {dict get $run kind}] setup] -1
    set setup [::lineslice::char::slice_setup $description typ [slice_doe_results]]
    expect_equal [dict get $setup A1] {related CK_1 values {0.01 {0.01 -0.002}}}
    expect_equal [dict get $setup B0] {related CK_0 values {0.01 {0.01 0.003}}}
    expect_equal [lsort [dict keys $setup]] {A0 A1 B0 B1}
}

test "a tiled cell whose slice is not characterised in the run fails" {
    expect_error {::lineslice::char::slice_setup [tiled_doe] slow [slice_doe_results]} \
        "*doe_x2 slow: the setup of A0 comes from doe, which is not characterised in this run"
}

test "a tiled cell asking a setup that its slice does not give fails" {
    set results [slice_doe_results]
    dict set results {doe typ} [list [lindex [dict get $results {doe typ}] 0] {setup {A {related CK values {0.01 {0.01 -0.002}}}}}]
    expect_error {::lineslice::char::slice_setup [tiled_doe] typ $results} \
        "*doe_x2 typ: no slice gives a setup of B0 to CK_0"
}

test "a DOE gate's data runs settle longer in evaluation, a domino gate's do not" {
    set doe [::lineslice::char::read_description [file join $::char_cases doe_nor4_k3.tcl]]
    set domino [::lineslice::char::read_description [file join $::char_cases dom_or4_k3.tcl]]
    expect_equal [::lineslice::char::evaluation_tail $doe 0.060] 1.5
    expect_equal [::lineslice::char::evaluation_tail $domino 0.060] 0
    set times [::lineslice::char::schedule 0.040 1 0 1.5]
    set plain [::lineslice::char::schedule 0.040 1 0 0]
    expect_equal [format %.4f [expr {[dict get $times t1] - [dict get $times t0]}]] [format %.4f [expr {0.040 / 0.6 + 1.5 + 1.5}]]
    expect_equal [format %.4f [expr {[dict get $times t0] - [dict get $plain t0]}]] 1.5000
}

test "a bisected setup enters the table 1 ps larger, never smaller" {
    expect_equal [format %.4f [::lineslice::char::guarded_setup -0.0309]] -0.0299
    expect_equal [format %.4f [::lineslice::char::guarded_setup 0.0150]] 0.0160
}

# cells of bits: tables from their slices, checked at the standard point

proc bits_doe {} {
    set description [tiled_doe]
    dict set description ports T {class input use clock}
    dict set description ports VDD {class inout use power}
    dict set description topology instances {{X0 doe {A0 B0 CK_0 Y0 T VDD}} {X1 doe {A1 B1 CK_1 Y1 T VDD}}}
    return $description
}

proc bits_slice {{extra {}}} {
    set slice [dict create cell doe ports {A {class input use signal} B {class input use signal}
        CK {class input use clock} Y {class output use signal} T {class input use clock} VDD {class inout use power}} {*}$extra]
    set timing [dict create {Y A} [dict create cell_fall {0.040 {0.010 0.100}} fall_transition {0.040 {0.010 0.050}} \
        fall_power {0.040 {0.010 0.0100}} sense negative_unate edges fall]]
    return [dict create {doe typ} [list $slice [dict create timing $timing]]]
}

# the own timing of bits_doe at the standard point, with one figure of bit 1 set
proc bits_own {{table {}} {value {}}} {
    set own [dict create]
    foreach bit {0 1} {
        dict set own [list Y$bit A$bit] [dict create cell_fall {0.040 {0.010 0.100}} fall_transition {0.040 {0.010 0.050}} \
            fall_power {0.040 {0.010 0.0100}} sense negative_unate edges fall]
    }
    if {$table ne ""} {
        dict set own {Y1 A1} $table 0.040 0.010 $value
    }
    return $own
}

test "an array whose bits share only supplies and tracks is bits; a row, a net some share and a shared output are not" {
    expect_equal [::lineslice::char::bitwise [bits_doe]] 1
    set description [bits_doe]
    dict set description topology instances {{X0 doe {IN B0 CK_0 N T VDD}} {X1 doe {N B1 CK_1 Y1 T VDD}}}
    expect_equal [::lineslice::char::bitwise $description] 0
    dict set description topology instances {{X0 doe {A0 B0 CK_0 Y0 T VDD}} {X1 doe {A1 B1 CK_0 Y1 T VDD}}}
    expect_equal [::lineslice::char::bitwise $description] 0
    dict set description topology instances {{X0 doe {A0 B0 CK_0 Y0 T VDD}} {X1 doe {A1 B1 CK_1 Y1 T VDD}} {X2 doe {A2 B2 CK_1 Y2 T VDD}}}
    expect_equal [::lineslice::char::bitwise $description] 0
    dict set description topology instances {{X0 doe {A0 B0 CK_0 Y0 T VDD}} {X1 doe {A1 B1 CK_1 Y0 T VDD}}}
    expect_equal [::lineslice::char::bitwise $description] 0
    expect_equal [::lineslice::char::bitwise [char_inverter]] 0
}

test "a cell of bits times its arcs at the standard point only" {
    set plan {{kind arc slew 0.040 load 0.010} {kind arc slew 0.040 load 0.025} {kind arc slew 0.100 load 0.010}
        {kind capacitance input A} {kind leakage state {A 1}}}
    expect_equal [::lineslice::char::standard_point $plan] \
        {{kind arc slew 0.040 load 0.010} {kind capacitance input A} {kind leakage state {A 1}}}
}

test "a cell of bits takes each bit's tables from its slice under its own pin names" {
    set timing [::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own]]
    expect_equal [dict keys $timing] {{Y0 A0} {Y1 A1}}
    expect_equal [dict get $timing {Y1 A1} cell_fall] {0.040 {0.010 0.100}}
}

test "a bit 1 % off its slice's delay or transition passes, just past fails, above and below" {
    ::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own cell_fall 0.1009]
    ::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own fall_transition 0.0496]
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own cell_fall 0.1011]} \
        "*doe_x2 typ: cell_fall of Y1 from A1 is 0.1011 on its own netlist and 0.1 in doe at the standard point, more than 0.001 apart"
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own cell_fall 0.0989]} \
        "*cell_fall of Y1 from A1 is 0.0989*"
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own fall_transition 0.0506]} \
        "*fall_transition of Y1 from A1 is 0.0506*"
}

test "a bit's energy passes within 3 % or 0.2 fJ of its slice's, and fails just past" {
    ::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own fall_power 0.01029]
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own fall_power 0.01031]} "*fall_power of Y1 from A1*"
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] [bits_own fall_power 0.00969]} "*fall_power of Y1 from A1*"
    set slice [bits_slice]
    dict set slice {doe typ} [list [lindex [dict get $slice {doe typ}] 0] \
        [dict create timing [dict create {Y A} [dict create cell_fall {0.040 {0.010 0.100}} fall_transition {0.040 {0.010 0.050}} \
            fall_power {0.040 {0.010 -0.0005}} sense negative_unate edges fall]]]]
    set own [bits_own]
    dict set own {Y0 A0} fall_power 0.040 0.010 -0.0005
    dict set own {Y1 A1} fall_power 0.040 0.010 -0.00031
    ::lineslice::char::slice_timing [bits_doe] typ $slice $own
    dict set own {Y1 A1} fall_power 0.040 0.010 -0.00029
    expect_error {::lineslice::char::slice_timing [bits_doe] typ $slice $own} "*more than 0.0002 apart"
}

test "a cell of bits fails on an arc, a sense or a value its own netlist lacks, and on a missing or nested slice" {
    set own [bits_own]
    dict unset own {Y1 A1}
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] $own} \
        "*its own arcs {Y0 from A0} are not its slices' {Y0 from A0, Y1 from A1}"
    set own [bits_own]
    dict set own {Y1 B1} [dict get $own {Y1 A1}]
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] $own} "*are not its slices'*"
    set own [bits_own]
    dict set own {Y1 A1} sense positive_unate
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] $own} \
        "*Y1 from A1 is positive_unate on its own netlist and negative_unate in doe"
    set own [bits_own]
    dict unset own {Y1 A1} fall_power
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice] $own} \
        "*fall_power of Y1 from A1 has no value of its own at the standard point"
    expect_error {::lineslice::char::slice_timing [bits_doe] slow [bits_slice] [bits_own]} \
        "*doe_x2 slow: its tables come from doe, which is not characterised in this run"
    expect_error {::lineslice::char::slice_timing [bits_doe] typ [bits_slice {functions {Y {CK & !(A|B)}} topology {instances {{X0 inner {A B CK Y T VDD}}}}}] [bits_own]} \
        "*its slice doe is itself a cell of bits*"
    set description [bits_doe]
    dict set description topology instances {{X0 doe {A0 B0 CK_0 Y0 T}} {X1 doe {A1 B1 CK_1 Y1 T VDD}}}
    expect_error {::lineslice::char::slice_timing $description typ [bits_slice] [bits_own]} \
        "*X0 connects 5 nets to the 6 ports of doe"
}

# a load grid of a cell's own, as the clock driver carries
proc char_driver {{loads {0.010 0.025 0.060 0.120 0.250}}} {
    set description [char_inverter]
    dict set description cell driver
    dict set description loads $loads
    return $description
}

test "a cell without a grid of its own takes the library's loads" {
    expect_equal [::lineslice::char::loads_of [char_inverter]] $::lineslice::char::loads
    expect_equal [::lineslice::char::screen_points_of [char_inverter]] $::lineslice::char::screen_points
}

test "a cell's own grid sets the loads of its plan and of its screen" {
    set loads {}
    foreach run [::lineslice::char::plan [char_driver] {A VDD VSS Y}] {
        if {[dict get $run kind] eq "arc" && [dict get $run load] ni $loads} {
            lappend loads [dict get $run load]
        }
    }
    expect_equal $loads {0.010 0.025 0.060 0.120 0.250}
    expect_equal [::lineslice::char::screen_points_of [char_driver]] {{0.010 0.010} {0.600 0.250} {0.040 0.010}}
}

test "an own grid short of a point or one past, falling, repeating, at 0 or not a number fails" {
    foreach {loads message} {
        {0.010 0.025 0.060 0.120} "*does not hold 5 loads"
        {0.010 0.025 0.060 0.120 0.250 0.500} "*does not hold 5 loads"
        {0.010 0.060 0.025 0.120 0.250} "*does not rise from above 0 pF"
        {0.010 0.025 0.025 0.120 0.250} "*does not rise from above 0 pF"
        {0 0.010 0.060 0.120 0.250} "*does not rise from above 0 pF"
        {0.010 0.025 big 0.120 0.250} "*does not rise from above 0 pF"
    } {
        expect_error {::lineslice::char::loads_of [char_driver $loads]} "lineslice char: driver: load grid '$loads' $message"
    }
    set garbled "0.010 \{0.025"
    expect_error {::lineslice::char::loads_of [char_driver $garbled]} "lineslice char: driver: load grid '$garbled' does not hold 5 loads"
}

test "an own grid without the standard load fails, one with it in either place passes" {
    expect_error {::lineslice::char::loads_of [char_driver {0.005 0.025 0.060 0.120 0.250}]} \
        "*load grid '0.005 0.025 0.060 0.120 0.250' lacks the standard load, 0.01 pF"
    expect_equal [::lineslice::char::loads_of [char_driver {0.002 0.005 0.01 0.120 0.250}]] {0.002 0.005 0.01 0.120 0.250}
}

# every table of the inverter on the driver's grid, the delay 10 ps a slew index and
# 1 ps a load index
proc char_driver_results {{loads {0.010 0.025 0.060 0.120 0.250}}} {
    set table {}
    foreach slew $::lineslice::char::slews i {0 1 2 3 4} {
        foreach load $loads j {0 1 2 3 4} {
            dict set table $slew $load [expr {0.010 * $i + 0.001 * $j}]
        }
    }
    set groups [dict create sense negative_unate edges {rise fall}]
    foreach name {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
        dict set groups $name $table
    }
    return [dict create leakage {{{A 0} 4e-10} {{A 1} 6e-10}} timing [dict create {Y A} $groups] \
        capacitance {A {1.6e-15 1.7e-15} CK1 {1e-16 1e-16} CK2 {1e-16 1e-16} CK3 {1e-16 1e-16}} setup {}]
}

test "the Liberty of a cell with its own grid indexes its tables by that grid and caps its load there" {
    set text [::lineslice::char::liberty_cell [char_driver] [char_driver_results]]
    expect_equal [regexp -all {index_2 \("0.010, 0.025, 0.060, 0.120, 0.250"\);} $text] 6
    expect_equal [regexp -all {index_2 } $text] 6
    expect_equal [regexp -all {max_capacitance : 0.25;} $text] 1
    expect_equal [string match {*cell_fall (delay_template_5x5) \{*"0.04, 0.041, 0.042, 0.043, 0.044" \\*} $text] 1
    set plain [::lineslice::char::liberty_cell [char_inverter] [char_driver_results $::lineslice::char::loads]]
    expect_equal [regexp -all {max_capacitance : 0.06;} $plain] 1
    expect_equal [regexp -all {index_2 \("0.002, 0.005, 0.010, 0.025, 0.060"\);} $plain] 6
}

# a settling time of a cell's own
test "a cell's own settling time shortens its windows, and the library's holds without one" {
    set plain [::lineslice::char::schedule 0.040 0]
    set short [::lineslice::char::schedule 0.040 0 0 0 0.5]
    expect_equal [format %.4f [expr {[dict get $plain t1] - [dict get $short t1]}]] 1.0000
    expect_equal [format %.4f [expr {[dict get $plain t2] - [dict get $short t2]}]] 2.0000
    set description [char_driver]
    expect_equal [::lineslice::char::settle_of $description] $::lineslice::char::settle
    dict set description settle 0.5
    expect_equal [::lineslice::char::settle_of $description] 0.5
    set run [lindex [::lineslice::char::plan $description {A VDD VSS Y}] 0]
    expect_equal [format %.4f [::lineslice::char::run_length $description $run]] [format %.4f [dict get [::lineslice::char::schedule [dict get $run slew] 0 0 0 0.5] t2]]
    expect_equal $::lineslice::char::settle 1.5
}

test "an own settling time of 0, below it, past the library's or not a number fails" {
    foreach settle {0 -0.5 1.505 soon} {
        set description [char_driver]
        dict set description settle $settle
        expect_error {::lineslice::char::settle_of $description} "lineslice char: driver: settle '$settle' is not a time above 0 and at most the library's 1.5 ns"
    }
    dict set description settle 1.5
    expect_equal [::lineslice::char::settle_of $description] 1.5
}
