# Liberty reader, accessors and table lookup

set liberty_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $liberty_tests harness.tcl]
}
source [file join $liberty_tests .. tcl lineslice liberty.tcl]
set liberty_cases [file join $liberty_tests cases liberty]
set liberty_pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set liberty_kit_typ_path [file join $liberty_pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

proc liberty_case {name} {
    return [::lineslice::liberty::read [file join $::liberty_cases $name]]
}

# read once, about a second
proc liberty_kit_typ {} {
    if {![info exists ::liberty_kit_typ_library]} {
        set ::liberty_kit_typ_library [::lineslice::liberty::read $::liberty_kit_typ_path]
    }
    return $::liberty_kit_typ_library
}

proc liberty_arc {library cell output related} {
    set pin [::lineslice::liberty::pin [::lineslice::liberty::cell $library $cell] $output]
    return [::lineslice::liberty::timing $pin $related]
}

proc liberty_near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance} {
        error "got $actual, expected $expected within $tolerance"
    }
}

test "the kit's typ library reads whole, with its header and cells" {
    set library [liberty_kit_typ]
    expect_equal [::lineslice::liberty::name $library] sg13g2_stdcell_typ_1p20V_25C
    expect_equal [::lineslice::liberty::attribute $library time_unit] 1ns
    expect_equal [::lineslice::liberty::complex $library capacitive_load_unit] {1 pf}
    expect_equal [::lineslice::liberty::number $library nom_voltage] 1.2
    expect_equal [::lineslice::liberty::attribute $library slew_upper_threshold_pct_rise] 80
    expect_equal [::lineslice::liberty::units $library] {time 1.0 leakage_power 1.0 voltage 1.0 current 1.0 capacitance 1.0 energy 1.0}
    expect_equal [expr {"sg13g2_inv_1" in [::lineslice::liberty::cells $library]}] 1
    expect_equal [expr {[llength [::lineslice::liberty::cells $library]] > 50}] 1
}

test "cell, pin and power accessors on the kit's sg13g2_inv_1" {
    set cell [::lineslice::liberty::cell [liberty_kit_typ] sg13g2_inv_1]
    expect_equal [::lineslice::liberty::area $cell] 5.4432
    expect_equal [::lineslice::liberty::cell_leakage_power $cell] 63.0032
    expect_equal [::lineslice::liberty::leakage_powers $cell] {A&!Y 82.469 !A&Y 43.5374}
    set pin [::lineslice::liberty::pin $cell A]
    expect_equal [::lineslice::liberty::capacitance $pin] 0.00286745
    expect_equal [::lineslice::liberty::capacitance $pin rise_capacitance] 0.0029192
    expect_equal [::lineslice::liberty::capacitance $pin fall_capacitance] 0.00281571
    expect_equal [::lineslice::liberty::pins $cell output] Y
    set power [::lineslice::liberty::internal_power [::lineslice::liberty::pin $cell Y] A]
    set table [::lineslice::liberty::table $power rise_power]
    expect_equal [dict get $table variables] {input_transition_time total_output_net_capacitance}
    expect_equal [lindex [dict get $table values] 0 0] 0.00151837
}

test "a point on the grid returns the grid value" {
    set table [::lineslice::liberty::table [liberty_arc [liberty_kit_typ] sg13g2_inv_1 Y A] cell_rise]
    expect_equal [::lineslice::liberty::lookup $table 0.0966 0.0234] 0.127379
    expect_equal [::lineslice::liberty::lookup $table 0.0186 0.001] 0.0205647
    expect_equal [::lineslice::liberty::lookup $table 2.5074 0.3] 2.05537
    set table [::lineslice::liberty::table [liberty_arc [liberty_case tables.lib] probe Y A] cell_rise]
    expect_equal [::lineslice::liberty::lookup $table 0.04 0.01] 0.062
    expect_equal [::lineslice::liberty::lookup $table 0.16 0.002] 0.070
}

test "a point between grid points is bilinear" {
    # slews 0.01 and 0.04, loads 0.002 and 0.01; values 0.020, 0.050 at slew 0.01
    # and 0.030, 0.062 at slew 0.04. At slew 0.0175 and load 0.008 the slew weight
    # is 0.25 and the load weight 0.75:
    # 0.020*0.75*0.25 + 0.050*0.75*0.75 + 0.030*0.25*0.25 + 0.062*0.25*0.75 = 0.045375
    set table [::lineslice::liberty::table [liberty_arc [liberty_case tables.lib] probe Y A] cell_rise]
    liberty_near [::lineslice::liberty::lookup $table 0.0175 0.008] 0.045375 1e-12
}

test "kit sg13g2_inv_1 cell_rise at 0.040 ns and 0.010 pF against a hand calculation" {
    # slews 0.0186 and 0.0966, loads 0.001 and 0.0234; values 0.0205647, 0.0848969 at
    # slew 0.0186 and 0.0398334, 0.127379 at slew 0.0966.
    # slew weight t = 0.0214/0.078 = 0.2743590, load weight u = 0.009/0.0224 = 0.4017857
    # corner weights (1-t)(1-u) 0.4340888, (1-t)u 0.2915522, t(1-u) 0.1641255, tu 0.1102335
    # 0.0205647*0.4340888 + 0.0848969*0.2915522 + 0.0398334*0.1641255 + 0.127379*0.1102335 = 0.0542579
    set t [expr {(0.040 - 0.0186) / (0.0966 - 0.0186)}]
    set u [expr {(0.010 - 0.001) / (0.0234 - 0.001)}]
    set expected [expr {0.0205647 * (1 - $t) * (1 - $u) + 0.0848969 * (1 - $t) * $u
        + 0.0398334 * $t * (1 - $u) + 0.127379 * $t * $u}]
    liberty_near $expected 0.0542579 1e-6
    set table [::lineslice::liberty::table [liberty_arc [liberty_kit_typ] sg13g2_inv_1 Y A] cell_rise]
    liberty_near [::lineslice::liberty::lookup $table 0.040 0.010] $expected 1e-6
}

test "kit sg13g2_inv_1 cell_fall at 0.040 ns and 0.010 pF against a hand calculation" {
    # same weights as cell_rise; values 0.0198838, 0.0721482 at slew 0.0186 and
    # 0.0396842, 0.11785 at slew 0.0966, which give 0.0491705, not the 0.0542579 of cell_rise
    set t [expr {(0.040 - 0.0186) / (0.0966 - 0.0186)}]
    set u [expr {(0.010 - 0.001) / (0.0234 - 0.001)}]
    set expected [expr {0.0198838 * (1 - $t) * (1 - $u) + 0.0721482 * (1 - $t) * $u
        + 0.0396842 * $t * (1 - $u) + 0.11785 * $t * $u}]
    liberty_near $expected 0.0491705 1e-6
    set timing [liberty_arc [liberty_kit_typ] sg13g2_inv_1 Y A]
    set fall [::lineslice::liberty::lookup [::lineslice::liberty::table $timing cell_fall] 0.040 0.010]
    set rise [::lineslice::liberty::lookup [::lineslice::liberty::table $timing cell_rise] 0.040 0.010]
    liberty_near $fall $expected 1e-6
    expect_equal [expr {abs($rise - $fall) > 1e-3}] 1
}

test "a point past the table's edge fails on each axis" {
    set table [::lineslice::liberty::table [liberty_arc [liberty_case tables.lib] probe Y A] cell_rise]
    # slew runs from 0.01 to 0.16, load from 0.002 to 0.04
    expect_equal [::lineslice::liberty::lookup $table 0.01 0.04] 0.140
    expect_equal [::lineslice::liberty::lookup $table 0.16 0.04] 0.230
    expect_error {::lineslice::liberty::lookup $table 0.005 0.01} "liberty: input slew (input_net_transition) 0.005 is outside the table at *tables.lib:*"
    expect_error {::lineslice::liberty::lookup $table 0.2 0.01} "liberty: input slew * is outside the table*"
    expect_error {::lineslice::liberty::lookup $table [expr {0.01 * (1 - 1e-9)}] 0.01} "liberty: input slew * is outside the table*"
    expect_error {::lineslice::liberty::lookup $table [expr {0.16 * (1 + 1e-9)}] 0.01} "liberty: input slew * is outside the table*"
    expect_error {::lineslice::liberty::lookup $table 0.04 0.001} "liberty: load (total_output_net_capacitance) 0.001 is outside the table*"
    expect_error {::lineslice::liberty::lookup $table 0.04 0.05} "liberty: load * is outside the table*"
    expect_error {::lineslice::liberty::lookup $table 0.04 [expr {0.002 * (1 - 1e-9)}]} "liberty: load * is outside the table*"
    expect_error {::lineslice::liberty::lookup $table 0.04 [expr {0.04 * (1 + 1e-9)}]} "liberty: load * is outside the table*"
}

test "a template whose variable_1 is the load is read the right way round" {
    # cell_fall holds cell_rise's values transposed, on the load_first template
    set timing [liberty_arc [liberty_case tables.lib] probe Y A]
    set rise [::lineslice::liberty::table $timing cell_rise]
    set fall [::lineslice::liberty::table $timing cell_fall]
    expect_equal [dict get $fall variables] {total_output_net_capacitance input_net_transition}
    expect_equal [dict get $fall index_1] {0.002 0.01 0.04}
    expect_equal [::lineslice::liberty::lookup $fall 0.16 0.002] 0.070
    expect_equal [::lineslice::liberty::lookup $fall 0.01 0.04] 0.140
    liberty_near [::lineslice::liberty::lookup $fall 0.0175 0.008] 0.045375 1e-12
    foreach {slew load} {0.03 0.003 0.1 0.02 0.15 0.039} {
        liberty_near [::lineslice::liberty::lookup $fall $slew $load] [::lineslice::liberty::lookup $rise $slew $load] 1e-12
    }
    expect_error {::lineslice::liberty::lookup $fall 0.002 0.04} "liberty: input slew * is outside the table*"
}

test "a table's own indices take the place of its template's" {
    set table [::lineslice::liberty::table [liberty_arc [liberty_case tables.lib] probe Y A] rise_transition]
    expect_equal [dict get $table index_1] {0.02 0.08}
    # halfway on both axes: (0.011 + 0.031 + 0.017 + 0.043) / 4
    liberty_near [::lineslice::liberty::lookup $table 0.05 0.0125] 0.0255 1e-12
}

test "one-dimensional and scalar tables" {
    set pin [::lineslice::liberty::pin [::lineslice::liberty::cell [liberty_case tables.lib] probe] Y]
    set power [::lineslice::liberty::internal_power $pin A]
    set table [::lineslice::liberty::table $power rise_power]
    expect_equal [dict get $table variables] input_transition_time
    expect_equal [::lineslice::liberty::lookup $table 0.04 0.01] 0.0014
    # halfway between 0.0010 and 0.0014; the load has no axis
    liberty_near [::lineslice::liberty::lookup $table 0.025 0.01] 0.0012 1e-12
    liberty_near [::lineslice::liberty::lookup $table 0.025 5.0] 0.0012 1e-12
    expect_error {::lineslice::liberty::lookup $table 0.17 0.01} "liberty: input slew * is outside the table*"
    set scalar [::lineslice::liberty::table $power fall_power]
    expect_equal [dict get $scalar variables] {}
    expect_equal [::lineslice::liberty::lookup $scalar 0.04 0.01] 0.0007
}

test "garbled Liberty fails and names the file and line" {
    expect_error {liberty_case garbled_brace.lib} "liberty: *garbled_brace.lib:1: library (garbled_brace) is not closed*"
    expect_error {liberty_case garbled_extra_brace.lib} "liberty: *garbled_extra_brace.lib:7: '\}' closes no group"
    expect_error {liberty_case garbled_value.lib} "liberty: *garbled_value.lib:16: '0.O62' in values is not a number"
    expect_error {liberty_case garbled_count.lib} "liberty: *garbled_count.lib:13: row 2 of cell_rise values has 2 entries, its indices need 3"
    expect_error {liberty_case garbled_semicolon.lib} "liberty: *garbled_semicolon.lib:4: expected ';' after 'area : 5.4432'"
    expect_error {liberty_case garbled_string.lib} "liberty: *garbled_string.lib:2: string is not closed"
    expect_error {liberty_case garbled_template.lib} "liberty: *garbled_template.lib:7: cell_rise names template 'delay_7x7', which is not defined before it"
}

test "a missing file, cell, pin, arc or table fails" {
    expect_error {liberty_case absent.lib} "liberty: cannot read *absent.lib: no such file"
    set library [liberty_case tables.lib]
    expect_error {::lineslice::liberty::cell $library nand2} "liberty: *tables.lib: library tables has no cell nand2"
    set cell [::lineslice::liberty::cell $library probe]
    expect_error {::lineslice::liberty::pin $cell B} "liberty: cell (probe) at *tables.lib:29 has no pin B"
    set pin [::lineslice::liberty::pin $cell Y]
    expect_error {::lineslice::liberty::timing $pin B} "liberty: pin (Y) at *has 0 timing groups for related pin B, expected one"
    expect_error {::lineslice::liberty::table [::lineslice::liberty::timing $pin A] fall_transition} "liberty: timing () at *has 0 fall_transition tables, expected one"
    expect_error {::lineslice::liberty::cell_leakage_power $cell} "liberty: cell (probe) at *has no attribute cell_leakage_power"
}

if {!$::harness::in_runner} {
    summary
}

# a DOE gate: setup tables in its inputs, fall-only data arcs

test "a setup reads as a timing group of its input, by the input's slew and the clock's" {
    set cell [::lineslice::liberty::cell [liberty_case doe_nor4_k3.lib] doe_nor4_k3]
    set timing [::lineslice::liberty::timing [::lineslice::liberty::pin $cell A] CK]
    expect_equal [::lineslice::liberty::attribute $timing timing_type] setup_rising
    set table [::lineslice::liberty::table $timing rise_constraint]
    expect_equal [dict get $table variables] {constrained_pin_transition related_pin_transition}
    expect_equal [dict get $table index_1] {0.010 0.100 0.600}
    expect_equal [dict get $table index_2] {0.010 0.040 0.250}
    expect_equal [llength [join [dict get $table values]]] 9
    expect_equal [::lineslice::liberty::subgroups [::lineslice::liberty::pin $cell CK] timing] {}
    expect_error {::lineslice::liberty::lookup $table 0.04 0.04} "*variable constrained_pin_transition is neither an input slew nor an output load"
}

test "a DOE gate's specify paths: each data input's fall delay both ways, CK both edges, no setup" {
    if {![info exists ::lineslice::root]} {
        set ::lineslice::root [file dirname $liberty_tests]
    }
    source [file join $liberty_tests .. tcl lineslice char.tcl]
    source [file join $liberty_tests .. tcl lineslice views.tcl]
    set library [liberty_case doe_nor4_k3.lib]
    set arcs [::lineslice::specify_delays {cell doe_nor4_k3} [file join $liberty_cases doe_nor4_k3.lib]]
    expect_equal [lmap arc $arcs {lrange $arc 0 1}] {{A Y} {B Y} {C Y} {CK Y} {D Y}}
    foreach arc $arcs {
        lassign $arc input output rise fall
        set timing [liberty_arc $library doe_nor4_k3 Y $input]
        set falling [format %.4f [::lineslice::liberty::lookup [::lineslice::liberty::table $timing cell_fall] 0.040 0.010]]
        expect_equal $fall $falling
        if {$input eq "CK"} {
            expect_equal $rise [format %.4f [::lineslice::liberty::lookup [::lineslice::liberty::table $timing cell_rise] 0.040 0.010]]
            expect_equal [expr {$rise < $fall}] 1
        } else {
            expect_equal [::lineslice::liberty::subgroups $timing cell_rise] {}
            expect_equal $rise $falling
        }
    }
}
