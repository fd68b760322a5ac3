# Datasheet figures, peers and the written file

set datasheet_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $datasheet_tests harness.tcl]
}
source [file join $datasheet_tests .. tcl lineslice liberty.tcl]
source [file join $datasheet_tests .. tcl lineslice datasheet.tcl]
set datasheet_root [file dirname $datasheet_tests]
set datasheet_cases [file join $datasheet_tests cases liberty]
set datasheet_views [file join $datasheet_cases views]
set datasheet_cells [file join $datasheet_root cells]
set datasheet_pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set datasheet_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lineslice_datasheet_[pid]]
set datasheet_dynamic [file join $datasheet_tests cases datasheet]

proc datasheet_ours {corner} {
    return [::lineslice::datasheet::library [::lineslice::datasheet::our_library_path $::datasheet_views $corner]]
}

proc datasheet_kit {corner} {
    return [::lineslice::datasheet::library [::lineslice::datasheet::kit_library_path $::datasheet_pdk_root $corner]]
}

proc datasheet_near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc datasheet_row {rows label} {
    foreach row $rows {
        if {[lindex $row 0] eq $label} {
            return $row
        }
    }
    error "no row '$label' in: $rows"
}

proc datasheet_read {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

test "the peer comes from the cell's topology" {
    set topology [::lineslice::datasheet::topology inv_1 $datasheet_cells]
    expect_equal [dict get $topology family] inv
    expect_equal [::lineslice::datasheet::peer $topology] sg13g2_inv_1
}

test "a cell without a peer or without a topology fails" {
    set topology [::lineslice::datasheet::topology tap_end $datasheet_cells]
    expect_error {::lineslice::datasheet::peer $topology} "datasheet: topology of cell tap_end names no peer kit gate"
    expect_error {::lineslice::datasheet::topology nand2_1 $datasheet_cells} "datasheet: no topology in * makes cell nand2_1"
    expect_error {::lineslice::datasheet::topology inv_1 $datasheet_cases} "datasheet: no topologies in *"
}

test "area ratio against a hand calculation" {
    # 7.2576 um2 of ours against 5.4432 um2 of sg13g2_inv_1 is 4/3
    set ours [::lineslice::datasheet::area [list [datasheet_ours typ_1p20V_25C] [datasheet_ours slow_1p08V_125C]] inv_1]
    set kit [::lineslice::datasheet::area [list [datasheet_kit typ_1p20V_25C]] sg13g2_inv_1]
    expect_equal $ours 7.2576
    expect_equal $kit 5.4432
    datasheet_near [expr {double($ours) / $kit}] [expr {4.0 / 3.0}] 1e-12
    expect_equal [::lineslice::datasheet::ratio $ours $kit area] 1.33
}

test "energy per transition against a hand calculation" {
    # ours at typ, on the grid at 0.040 ns and 0.010 pF: rise_power 0.0021 pJ, fall_power
    # 0.0019 pJ, nom_voltage 1.2 V: (0.0021 + 0.0019 + 0.010 * 1.2^2) / 2 = 0.0092 pJ
    set library [datasheet_ours typ_1p20V_25C]
    set cell [::lineslice::liberty::cell $library inv_1]
    datasheet_near [::lineslice::datasheet::energy $library $cell Y A 1] 9.2 1e-9

    # the slow corner's 1.08 V: (0.0018 + 0.0016 + 0.010 * 1.08^2) / 2 = 0.007532 pJ
    set library [datasheet_ours slow_1p08V_125C]
    set cell [::lineslice::liberty::cell $library inv_1]
    datasheet_near [::lineslice::datasheet::energy $library $cell Y A 1] 7.532 1e-9
}

test "corner figures: ours on the grid, the kit's interpolated, rise and fall apart" {
    set rows [::lineslice::datasheet::corner_figures [datasheet_ours typ_1p20V_25C] [datasheet_kit typ_1p20V_25C] inv_1 sg13g2_inv_1]
    expect_equal [lmap row $rows {lindex $row 0}] [list \
        "A to Y delay, Y rising" "A to Y delay, Y falling" \
        "A to Y transition, Y rising" "A to Y transition, Y falling" \
        "A to Y energy per transition" "A input capacitance" leakage]

    # our grid values 0.0622 and 0.05096 ns; the kit's from test_liberty's hand calculations
    lassign [datasheet_row $rows "A to Y delay, Y rising"] label unit ours kit
    expect_equal $unit ps
    datasheet_near $ours 62.2 1e-9
    datasheet_near $kit 54.2579 1e-3
    lassign [datasheet_row $rows "A to Y delay, Y falling"] label unit ours kit
    datasheet_near $ours 50.96 1e-9
    datasheet_near $kit 49.1705 1e-3

    lassign [datasheet_row $rows "A input capacitance"] label unit ours kit
    expect_equal $unit fF
    datasheet_near $ours 3.1 1e-9
    datasheet_near $kit 2.86745 1e-9
    lassign [datasheet_row $rows leakage] label unit ours kit
    expect_equal [list $unit $ours $kit] {pW 95.0 63.0032}
}

test "our standard point must lie on our grid" {
    set library [::lineslice::liberty::read [file join $datasheet_cases tables.lib]]
    set timing [::lineslice::liberty::timing [::lineslice::liberty::pin [::lineslice::liberty::cell $library probe] Y] A]
    expect_equal [::lineslice::datasheet::at_standard_point $library [::lineslice::liberty::table $timing cell_rise] 1] 0.062
    expect_error {::lineslice::datasheet::at_standard_point $library [::lineslice::liberty::table $timing rise_transition] 1} \
        "datasheet: the table at *tables.lib:* does not have 0.04 on its input_net_transition grid"
}

test "a pin, cell or library missing from either side fails" {
    set other [::lineslice::liberty::read [file join $datasheet_cases other_pin.lib]]
    expect_error {::lineslice::datasheet::corner_figures $other [datasheet_kit typ_1p20V_25C] inv_1 sg13g2_inv_1} \
        "datasheet: cell (sg13g2_inv_1) at *has no pin B to set beside our B, *"
    expect_error {::lineslice::datasheet::corner_figures [datasheet_ours typ_1p20V_25C] [datasheet_kit typ_1p20V_25C] inv_2 sg13g2_inv_1} \
        "liberty: *lineslice_typ_1p20V_25C.lib: library lineslice_typ_1p20V_25C has no cell inv_2"
    expect_error {::lineslice::datasheet::corner_figures [datasheet_ours typ_1p20V_25C] [datasheet_kit typ_1p20V_25C] inv_1 sg13g2_inv_0} \
        "liberty: *sg13g2_stdcell_typ_1p20V_25C.lib: library sg13g2_stdcell_typ_1p20V_25C has no cell sg13g2_inv_0"
    expect_error {::lineslice::datasheet::check_corner [datasheet_ours typ_1p20V_25C] slow_1p08V_125C} \
        "datasheet: nom_voltage is 1.2 in *, corner slow_1p08V_125C needs 1.08"
}

# dynamic cell beside a static peer

proc datasheet_dynamic_rows {{pins {Y X}} {clock {pin CK level low}}} {
    set ours [::lineslice::liberty::read [file join $::datasheet_dynamic dom_or4_k3.lib]]
    set kit [::lineslice::liberty::read [file join $::datasheet_dynamic sg13g2_or4_1.lib]]
    return [::lineslice::datasheet::corner_figures $ours $kit dom_or4_k3 sg13g2_or4_1 $pins $clock]
}

test "a dynamic cell's topology: its options, peer pins and precharge clock" {
    set topology [::lineslice::datasheet::topology dom_or4_k3 $datasheet_cells]
    expect_equal [dict get $topology family] dom_or
    expect_equal [dict get $topology keeper] K3
    expect_equal [::lineslice::datasheet::peer $topology] sg13g2_or4_1
    expect_equal [::lineslice::datasheet::peer_pins $topology] {Y X}
    expect_equal [::lineslice::datasheet::precharge_clock $topology] {pin CK level low}

    set static [::lineslice::datasheet::topology inv_1 $datasheet_cells]
    expect_equal [::lineslice::datasheet::peer_pins $static] {}
    expect_equal [::lineslice::datasheet::precharge_clock $static] {}
    expect_equal [::lineslice::datasheet::precharge_clock {cell probe precharge CK}] {pin CK level high}
    expect_error {::lineslice::datasheet::precharge_clock {cell probe precharge {CK & A}}} \
        "datasheet: precharge 'CK & A' of cell probe is not a clock pin or its negation"
}

test "a garbled peer_pins list fails" {
    foreach {entries message} {
        "Y \{X"     "datasheet: peer_pins of cell probe is not a list of pairs, our pin and then the peer's: 'Y \{X'"
        "Y X B"     "datasheet: peer_pins of cell probe is not a list of pairs, our pin and then the peer's: 'Y X B'"
        "Y {X Z}"   "datasheet: peer_pins of cell probe: 'X Z' is not a pin name"
        "Y X Y Z"   "datasheet: peer_pins of cell probe maps our pin Y twice"
        "Y X B X"   "datasheet: peer_pins of cell probe maps two of our pins to the peer's X"
    } {
        expect_error {::lineslice::datasheet::peer_pins [dict create cell probe peer_pins $entries]} $message
    }
}

test "the pin map must match both cells" {
    # without the map, our Y has no counterpart
    expect_error {datasheet_dynamic_rows {}} \
        "datasheet: cell (sg13g2_or4_1) at *sg13g2_or4_1.lib:* has no pin Y to set beside our Y, *"
    expect_error {datasheet_dynamic_rows {Y Z}} \
        "datasheet: peer_pins maps our Y to the peer's Z, but cell (sg13g2_or4_1) at * has no pin Z"
    expect_error {datasheet_dynamic_rows {Q X}} \
        "datasheet: peer_pins maps our Q to the peer's X, but cell (dom_or4_k3) at * has no pin Q"
    expect_error {datasheet_dynamic_rows {Y X CK A}} \
        "datasheet: peer_pins maps the precharge clock CK, which has no counterpart at a static peer"
    expect_error {datasheet_dynamic_rows {Y X B A}} \
        "datasheet: our pin A is not in peer_pins, but the peer's A is mapped to our B"
}

test "rise-only arcs: rising rows and energy against a hand calculation" {
    set rows [datasheet_dynamic_rows]
    expect_equal [lrange [lmap row $rows {lindex $row 0}] 0 5] [list \
        "A to Y delay, Y rising" "A to Y transition, Y rising" "A to Y energy per rising transition" \
        "B to Y delay, Y rising" "B to Y transition, Y rising" "B to Y energy per rising transition"]
    foreach row $rows {
        if {[string match "* falling" [lindex $row 0]]} {
            expect_equal [string match "CK to Y *" [lindex $row 0]] 1
        }
    }

    # ours on the grid, the peer's the mean of its four values (0.105 ns, 0.0525 ns)
    lassign [datasheet_row $rows "A to Y delay, Y rising"] label unit ours kit
    datasheet_near $ours 90.0 1e-9
    datasheet_near $kit 105.0 1e-9
    lassign [datasheet_row $rows "A to Y transition, Y rising"] label unit ours kit
    datasheet_near $ours 35.0 1e-9
    datasheet_near $kit 52.5 1e-9

    # ours 0.0114 + 0.010 * 1.2^2 = 0.0258 pJ. The peer's rise_power is 0.011 pJ at the
    # point, so 0.0254 pJ; its fall_power (0.023 pJ) would give 0.0374 pJ, and the
    # average of both edges 0.0242 pJ.
    lassign [datasheet_row $rows "A to Y energy per rising transition"] label unit ours kit
    expect_equal $unit fJ
    datasheet_near $ours 25.8 1e-9
    datasheet_near $kit 25.4 1e-9
    lassign [datasheet_row $rows "B to Y energy per rising transition"] label unit ours kit
    datasheet_near $ours 25.9 1e-9
    datasheet_near $kit 26.4 1e-9

    lassign [datasheet_row $rows "D input capacitance"] label unit ours kit
    datasheet_near $ours 2.1 1e-9
    datasheet_near $kit 2.4 1e-9
}

test "clock arc: evaluation and precharge rows with no peer figure" {
    set rows [datasheet_dynamic_rows]
    expect_equal [lrange [lmap row $rows {lindex $row 0}] 12 end] [list \
        "CK to Y delay, Y rising (evaluation)" "CK to Y delay, Y falling (precharge)" \
        "CK to Y transition, Y rising (evaluation)" "CK to Y transition, Y falling (precharge)" \
        "CK to Y energy per transition (evaluation and precharge)" \
        "A input capacitance" "B input capacitance" "C input capacitance" "D input capacitance" \
        "CK input capacitance" leakage]
    foreach {label expected} {
        "CK to Y delay, Y rising (evaluation)" 93.0
        "CK to Y delay, Y falling (precharge)" 284.0
        "CK to Y transition, Y rising (evaluation)" 35.0
        "CK to Y transition, Y falling (precharge)" 85.0
        "CK input capacitance" 4.7
    } {
        lassign [datasheet_row $rows $label] label unit ours kit
        datasheet_near $ours $expected 1e-9
        expect_equal $kit ""
    }

    # (0.0110 + 0.0190 + 0.010 * 1.2^2) / 2 = 0.0222 pJ
    lassign [datasheet_row $rows "CK to Y energy per transition (evaluation and precharge)"] label unit ours kit
    datasheet_near $ours 22.2 1e-9
    expect_equal $kit ""

    set lines [::lineslice::datasheet::figure_table dom_or4_k3 sg13g2_or4_1 $rows]
    foreach expected [list \
        "| CK to Y delay, Y rising (evaluation) | ps | 93.00 | \u2014 | \u2014 |" \
        "| CK input capacitance | fF | 4.700 | \u2014 | \u2014 |" \
        "| A to Y energy per rising transition | fJ | 25.80 | 25.40 | 1.02 |"] {
        if {$expected ni $lines} {
            error "no line '$expected' in: [join $lines \n]"
        }
    }

    # a precharged cell needs an arc from its clock
    expect_error {::lineslice::datasheet::corner_figures [datasheet_ours typ_1p20V_25C] [datasheet_kit typ_1p20V_25C] \
            inv_1 sg13g2_inv_1 {} {pin CK1 level low}} \
        "datasheet: cell (inv_1) at * is precharged by CK1 but has no arc from it"
}

test "a clock edge's phase follows the arc's sense and the precharge level" {
    foreach {sense level edge expected} {
        positive_unate low rise evaluation
        positive_unate low fall precharge
        negative_unate low rise precharge
        negative_unate low fall evaluation
        positive_unate high rise precharge
        positive_unate high fall evaluation
    } {
        set timing [dict create type timing args {} file probe.lib line 1 attributes [dict create timing_sense $sense]]
        expect_equal [::lineslice::datasheet::phase [dict create pin CK level $level] $timing $edge] $expected
    }
    set timing [dict create type timing args {} file probe.lib line 7 attributes {timing_sense non_unate}]
    expect_error {::lineslice::datasheet::phase {pin CK level low} $timing rise} \
        "datasheet: the arc from clock CK at probe.lib:7 is non_unate, so its edges have no phase"
}

test "an arc with falling tables only reads as one edge, an incomplete edge fails" {
    set library [::lineslice::liberty::read [file join $datasheet_dynamic broken_arcs.lib]]
    expect_equal [::lineslice::datasheet::arc_edges [::lineslice::liberty::cell $library fall_only] Y A] fall
    expect_error {::lineslice::datasheet::arc_edges [::lineslice::liberty::cell $library uneven] Y A} \
        "datasheet: arc A to Y of cell (uneven) at * has 1 cell_rise, 0 rise_transition and 1 rise_power tables, and needs one of each"
    expect_error {::lineslice::datasheet::energy $library [::lineslice::liberty::cell $library uneven] Y A 1 {fall rise}} \
        "datasheet: energy of edges 'fall rise'; allowed: *"
    expect_error {::lineslice::datasheet::energy $library [::lineslice::liberty::cell $library uneven] Y A 1 fall} \
        "liberty: internal_power () at * has 0 fall_power tables, expected one"

    # (0.002 at the standard point) with nothing for the load, 2 fJ
    datasheet_near [::lineslice::datasheet::energy $library [::lineslice::liberty::cell $library fall_only] Y A 1 fall] 2.0 1e-9
}

test "the datasheet of a dynamic cell: operation, pin map and rising energy" {
    set topology [::lineslice::datasheet::topology dom_or4_k3 $datasheet_cells]
    set ours [::lineslice::liberty::read [file join $datasheet_dynamic dom_or4_k3.lib]]
    set rows [datasheet_dynamic_rows]
    set text [::lineslice::datasheet::markdown $topology sg13g2_or4_1 [::lineslice::datasheet::thresholds $ours] \
        {{area um2 29.0304 14.5152}} [list typ_1p20V_25C $rows] {typ_1p20V_25C {ours.lib probe kit.lib}}]
    set lines [split $text \n]
    foreach expected [list \
        "## Operation" \
        "    E = (rise_power + fall_power + C_load * VDD^2) / 2" \
        "    E_rise = rise_power + C_load * VDD^2" \
        "| A to Y energy per rising transition | fJ | 25.80 | 25.40 | 1.02 |" \
        "| CK to Y delay, Y falling (precharge) | ps | 284.0 | \u2014 | \u2014 |"] {
        if {$expected ni $lines} {
            error "no line '$expected' in the datasheet"
        }
    }
    foreach phrase {
        "Rows use our pin names, and the peer's pin X is set beside our Y."
        "It precharges while CK is low and evaluates while CK is high."
        "Its data inputs (A, B, C and D) must be stable or low before CK rises, and while CK is high they may only rise."
        "Our figures for the data inputs are taken in evaluation, with CK already high, while the peer's are those of a static gate."
    } {
        if {[string first $phrase $text] < 0} {
            error "no '$phrase' in the datasheet"
        }
    }
    expect_equal [expr {[lsearch $lines "## Operation"] < [lsearch $lines "## Definitions"]}] 1

    # rising arcs alone define their own terms
    set rising [lmap row $rows {
        if {[string match "CK to Y *" [lindex $row 0]]} continue
        set row
    }]
    set text [::lineslice::datasheet::markdown [dict remove $topology precharge] sg13g2_or4_1 [::lineslice::datasheet::thresholds $ours] \
        {{area um2 29.0304 14.5152}} [list typ_1p20V_25C $rising] {typ_1p20V_25C {ours.lib probe kit.lib}}]
    expect_equal [string match "*E = (rise_power*" $text] 0
    expect_equal [string match "*## Operation*" $text] 0
    expect_equal [string match "*Here rise_power is the arc's internal energy at the standard point, C_load is 0.010 pF and VDD *" $text] 1
}

# DOE gate beside a static peer

proc datasheet_doe_rows {{kit_file sg13g2_nor4_1.lib} {peer sg13g2_nor4_1} {pins {Y Y}}} {
    set ours [::lineslice::liberty::read [file join $::datasheet_dynamic doe_nor4_k3.lib]]
    set kit [::lineslice::liberty::read [file join $::datasheet_dynamic $kit_file]]
    return [::lineslice::datasheet::corner_figures $ours $kit doe_nor4_k3 $peer $pins {pin CK level low}]
}

proc datasheet_doe_checks {} {
    set library [::lineslice::liberty::read [file join $::datasheet_dynamic doe_nor4_k3.lib]]
    set cell [::lineslice::liberty::cell $library doe_nor4_k3]
    set setup [::lineslice::datasheet::setups $library $cell {A B C D} {pin CK level low}]
    set shifted [dict map {input value} $setup {expr {$value + 10.0}}]
    return [dict create clock_transition 0.25 setup [dict create \
        typ_1p20V_25C $setup slow_1p08V_125C $shifted fast_1p32V_m40C [dict map {input value} $setup {expr {$value - 5.0}}]]]
}

test "fall-only arcs: falling rows and energy against a hand calculation" {
    set rows [datasheet_doe_rows]
    expect_equal [lrange [lmap row $rows {lindex $row 0}] 0 5] [list \
        "A to Y delay, Y falling" "A to Y transition, Y falling" "A to Y energy per falling transition" \
        "B to Y delay, Y falling" "B to Y transition, Y falling" "B to Y energy per falling transition"]
    foreach row $rows {
        if {[string match "* rising*" [lindex $row 0]]} {
            expect_equal [string match "CK to Y *" [lindex $row 0]] 1
        }
    }

    # ours on the grid; the peer's falling tables, the mean of their four values
    lassign [datasheet_row $rows "A to Y delay, Y falling"] label unit ours kit
    datasheet_near $ours 270.0 1e-9
    datasheet_near $kit 65.0 1e-9
    lassign [datasheet_row $rows "A to Y transition, Y falling"] label unit ours kit
    datasheet_near $ours 72.0 1e-9
    datasheet_near $kit 52.5 1e-9

    # Ours is fall_power alone, 0.0153 pJ; half of it, 7.65 fJ, or with C VDD^2 added
    # (0.010 * 1.2^2 = 0.0144 pJ), 29.7 fJ, would be wrong. The peer's fall_power is
    # 0.0045 pJ at the point; its rise_power (0.011 pJ) would give 11.0 fJ, the same with
    # C VDD^2 25.4 fJ and the average of both edges 14.95 fJ.
    lassign [datasheet_row $rows "A to Y energy per falling transition"] label unit ours kit
    expect_equal $unit fJ
    datasheet_near $ours 15.3 1e-9
    datasheet_near $kit 4.5 1e-9
    lassign [datasheet_row $rows "D to Y energy per falling transition"] label unit ours kit
    datasheet_near $ours 15.6 1e-9
    datasheet_near $kit 7.5 1e-9

    # CK keeps both edges and no peer figure: (0.0125 + 0.0175 + 0.0144) / 2 = 0.0222 pJ
    lassign [datasheet_row $rows "CK to Y energy per transition (evaluation and precharge)"] label unit ours kit
    datasheet_near $ours 22.2 1e-9
    expect_equal $kit ""
    lassign [datasheet_row $rows "CK to Y delay, Y rising (evaluation)"] label unit ours kit
    datasheet_near $ours 102.0 1e-9
    expect_equal $kit ""

    set lines [::lineslice::datasheet::figure_table doe_nor4_k3 sg13g2_nor4_1 $rows]
    foreach expected [list \
        "| A to Y energy per falling transition | fJ | 15.30 | 4.500 | 3.40 |" \
        "| CK to Y energy per transition (evaluation and precharge) | fJ | 22.20 | \u2014 | \u2014 |"] {
        if {$expected ni $lines} {
            error "no line '$expected' in: [join $lines \n]"
        }
    }
}

test "a one-edge data arc must be timed on the input's rise, and its sense must match the peer's" {
    set library [::lineslice::liberty::read [file join $datasheet_dynamic broken_arcs.lib]]
    set kit [::lineslice::liberty::read [file join $datasheet_dynamic sg13g2_or4_1.lib]]
    expect_error {::lineslice::datasheet::corner_figures $library $kit fall_on_fall sg13g2_or4_1 {Y X}} \
        "datasheet: arc A to Y of cell (fall_on_fall) at * has falling tables only and is positive_unate, but a data arc of one edge must be negative_unate, *"

    # the DOE gate's falling arcs beside a peer whose output rises as the input rises
    expect_error {datasheet_doe_rows sg13g2_or4_1.lib sg13g2_or4_1 {Y X}} \
        "datasheet: arc A to Y of cell (doe_nor4_k3) at * is negative_unate, but the peer's A to X is positive_unate, so their edges do not match"
}

test "setup at the standard point: interpolated between the grid points" {
    set library [::lineslice::liberty::read [file join $datasheet_dynamic doe_nor4_k3.lib]]
    set cell [::lineslice::liberty::cell $library doe_nor4_k3]
    set clock {pin CK level low}

    # A: 40 ps lies a third of the way from 10 to 100 ps on the input's axis and on the
    # grid of CK's, (2/3) (-0.042) + (1/3) (-0.003) = -0.029 ns
    datasheet_near [::lineslice::datasheet::setup_time $library $cell A $clock] -29.0 1e-9

    # B has its own CK axis (10, 70, 250 ps), which puts 40 ps midway:
    # (2/3)(1/2)(-0.020 - 0.040) + (1/3)(1/2)(0.010 - 0.004) = -0.019 ns
    datasheet_near [::lineslice::datasheet::setup_time $library $cell B $clock] -19.0 1e-9

    # each input reads its own table
    set setups [::lineslice::datasheet::setups $library $cell {A B C D} $clock]
    expect_equal [dict keys $setups] {A B C D}
    datasheet_near [dict get $setups C] -23.0 1e-9
    datasheet_near [dict get $setups D] -30.0 1e-9

    # char's table of the schematic at typ: (2/3) (-0.042513) + (1/3) (-0.00274862) ns
    set char [::lineslice::liberty::read [file join $datasheet_cases doe_nor4_k3.lib]]
    datasheet_near [::lineslice::datasheet::setup_time $char [::lineslice::liberty::cell $char doe_nor4_k3] A $clock] -29.2582067 1e-6
}

test "a missing, doubled or garbled setup fails" {
    set library [::lineslice::liberty::read [file join $datasheet_dynamic broken_setup.lib]]
    set clock {pin CK level low}
    foreach {cell inputs message} {
        no_setup {A B} "datasheet: pin B of cell (no_setup) at * has 0 setup_rising groups to CK, expected one"
        by_load A "datasheet: the setup table at * runs over 'constrained_pin_transition, total_output_net_capacitance', not over the slews of the input and the clock"
        outside A "liberty: constrained_pin_transition 0.04 is outside the table at *, which runs from 0.05 to 0.6"
        fall_constraint A "liberty: timing () at * has 0 rise_constraint tables, expected one"
        unlisted A "datasheet: pin B of cell (unlisted) at * has a timing group, but the topology lists no setup of B *"
        hold_too A "datasheet: pin A of cell (hold_too) at * has a timing group besides its setup, *"
        two_setups A "datasheet: pin A of cell (two_setups) at * has a timing group besides its setup, *"
    } {
        expect_error {::lineslice::datasheet::setups $library [::lineslice::liberty::cell $library $cell] $inputs $clock} $message
    }
    expect_error {::lineslice::datasheet::setup_group [::lineslice::liberty::cell $library two_setups] A $clock} \
        "datasheet: pin A of cell (two_setups) at * has 2 setup_rising groups to CK, expected one"

    # a setup to a clock that precharges high is taken on its falling edge
    expect_error {::lineslice::datasheet::setup_group [::lineslice::liberty::cell $library no_setup] A {pin CK level high}} \
        "datasheet: pin A of cell (no_setup) at * has 0 setup_falling groups to CK, expected one"
}

test "setup inputs come from the topology, and the clock's max_transition from every corner" {
    set topology [::lineslice::datasheet::topology doe_nor4_k3 $datasheet_cells]
    set clock [::lineslice::datasheet::precharge_clock $topology]
    expect_equal [::lineslice::datasheet::setup_inputs $topology $clock] {A B C D}
    expect_equal [::lineslice::datasheet::setup_inputs [::lineslice::datasheet::topology dom_or4_k3 $datasheet_cells] $clock] {}
    foreach {setup message} {
        "CK \{A"    "datasheet: setup of cell probe is not a list of pairs, a clock and its inputs: 'CK \{A'"
        "CK A B"    "datasheet: setup of cell probe is not a list of pairs, a clock and its inputs: 'CK A B'"
        "CK1 {A B}" "datasheet: setup of cell probe is to CK1, which is not its precharge clock"
        "CK {A A}"  "datasheet: setup of cell probe lists input A twice"
        "CK {A {B C}}" "datasheet: setup of cell probe: 'B C' is not a pin name"
        "CK {}"     "datasheet: setup of cell probe lists no inputs"
    } {
        expect_error {::lineslice::datasheet::setup_inputs [dict create cell probe setup $setup] $clock} $message
    }
    expect_error {::lineslice::datasheet::setup_inputs [dict create cell probe setup {CK A}] {}} \
        "datasheet: setup of cell probe is to CK, which is not its precharge clock"

    set path [file join $datasheet_dynamic doe_nor4_k3.lib]
    set library [::lineslice::liberty::read $path]
    expect_equal [::lineslice::datasheet::clock_transition [list $library $library] doe_nor4_k3 $clock] 0.25
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set slower [::lineslice::liberty::parse [string map {"max_transition : 0.25;" "max_transition : 0.3;"} $text] slower.lib]
    expect_error {::lineslice::datasheet::clock_transition [list $library $slower] doe_nor4_k3 $clock} \
        "datasheet: CK of cell doe_nor4_k3 has max_transition 0.25 ns in * but 0.3 ns in slower.lib"
    expect_error {::lineslice::datasheet::clock_transition [list $slower $library] doe_nor4_k3 $clock} \
        "datasheet: CK of cell doe_nor4_k3 has max_transition 0.3 ns in slower.lib but 0.25 ns in *"
    set broken [::lineslice::liberty::read [file join $datasheet_dynamic broken_setup.lib]]
    expect_error {::lineslice::datasheet::clock_transition [list $broken] no_setup $clock} \
        "liberty: pin (CK) at * has no attribute max_transition"
}

test "the datasheet of a DOE gate: operation, setup at each corner and falling energy" {
    set topology [::lineslice::datasheet::topology doe_nor4_k3 $datasheet_cells]
    set ours [::lineslice::liberty::read [file join $datasheet_dynamic doe_nor4_k3.lib]]
    set rows [datasheet_doe_rows]
    set thresholds [::lineslice::datasheet::thresholds $ours]
    set text [::lineslice::datasheet::markdown $topology sg13g2_nor4_1 $thresholds \
        {{area um2 41.7312 10.8864}} [list typ_1p20V_25C $rows] {typ_1p20V_25C {ours.lib probe kit.lib}} [datasheet_doe_checks]]
    set lines [split $text \n]
    foreach expected [list \
        "## Operation" \
        "| input | unit | Typical corner | Slow corner | Fast corner |" \
        "| A | ps | -29.00 | -19.00 | -34.00 |" \
        "| B | ps | -19.00 | -9.000 | -24.00 |" \
        "| D | ps | -30.00 | -20.00 | -35.00 |" \
        "    E = (rise_power + fall_power + C_load * VDD^2) / 2" \
        "    E_fall = fall_power" \
        "| A to Y energy per falling transition | fJ | 15.30 | 4.500 | 3.40 |" \
        "| CK to Y delay, Y rising (evaluation) | ps | 102.0 | \u2014 | \u2014 |"] {
        if {$expected ni $lines} {
            error "no line '$expected' in the datasheet"
        }
    }
    foreach phrase {
        "`doe_nor4_k3` is a Delayed Output Evaluation (DOE) gate clocked by CK."
        "It precharges while CK is low and evaluates when CK rises."
        "with every data input (A, B, C and D) low Y rises once the delayed clock arrives, and an input that rises while CK is high makes Y fall."
        "An input that falls while CK is high leaves Y unchanged until the next precharge."
        "The edges of CK must take no more than 0.25 ns (20% to 80%, the pin's `max_transition`)"
        "An input that is high when CK rises must discharge the dynamic node before the delayed clock opens the output stage, or Y pulses high."
        "the latest arrival of the input's rising edge before the rising edge of CK, both taken at 50%, at which Y stays below 10% of VDD."
        "The table gives it at 40 ps on both the input and CK"
        "An arc with falling tables only, such as a data input of a DOE gate, has no rising edge to average with"
        "so no C_load * VDD^2 is added. The peer's figure is its own fall_power for the same input rising"
    } {
        if {[string first $phrase $text] < 0} {
            error "no '$phrase' in the datasheet"
        }
    }
    set operation [lrange $lines [lsearch $lines "## Operation"] [lsearch $lines "## Definitions"]]
    expect_equal [expr {[llength $operation] > 2}] 1
    foreach phrase {"as in a domino pipeline" "must be stable or low before CK rises" "peer's pin"} {
        expect_equal [string first $phrase $text] -1
    }

    # every input at every corner, and both figures the text states
    set checks [datasheet_doe_checks]
    set markdown_args [list $topology sg13g2_nor4_1 $thresholds {{area um2 41.7312 10.8864}} [list typ_1p20V_25C $rows] {typ_1p20V_25C {ours.lib probe kit.lib}}]
    expect_error {::lineslice::datasheet::markdown {*}$markdown_args [dict unset checks setup slow_1p08V_125C D]} \
        "datasheet: input D of DOE gate doe_nor4_k3 has no setup to CK at corner slow_1p08V_125C"
    expect_error {::lineslice::datasheet::markdown {*}$markdown_args [dict remove [datasheet_doe_checks] clock_transition]} \
        "datasheet: DOE gate doe_nor4_k3 has no max_transition on its clock to state"
    expect_error {::lineslice::datasheet::markdown {*}$markdown_args} \
        "datasheet: DOE gate doe_nor4_k3 has no setup to its clock to state"

    # a domino gate states no setup, and data arcs must not mix the two kinds
    set domino [::lineslice::datasheet::topology dom_or4_k3 $datasheet_cells]
    expect_error {::lineslice::datasheet::markdown $domino sg13g2_or4_1 $thresholds {{area um2 29.0304 14.5152}} \
            [list typ_1p20V_25C [datasheet_dynamic_rows]] {typ_1p20V_25C {ours.lib probe kit.lib}} [datasheet_doe_checks]} \
        "datasheet: dom_or4_k3 has a setup to CK, but its data arcs rise as a domino gate's, *"
    set mixed [concat [lrange [datasheet_dynamic_rows] 0 2] [lrange $rows 3 end]]
    expect_error {::lineslice::datasheet::operation doe_nor4_k3 {pin CK level low} $mixed $thresholds [datasheet_doe_checks]} \
        "datasheet: the data arcs of doe_nor4_k3 fall only in part, *"
}

# Three corners of the trimmed DOE library are made in the scratch folder, each with its
# own setup of A, and the datasheet is written from them beside the kit's NOR4.
test "a DOE datasheet from three corners takes each corner's setup" {
    file delete -force $datasheet_scratch
    set channel [open [file join $datasheet_dynamic doe_nor4_k3.lib] r]
    set text [read $channel]
    close $channel
    file mkdir [file join $datasheet_scratch views lib]
    foreach {corner voltage temperature first} {
        typ_1p20V_25C 1.2 25 -0.042
        slow_1p08V_125C 1.08 125 -0.036
        fast_1p32V_m40C 1.32 -40 -0.048
    } {
        set channel [open [::lineslice::datasheet::our_library_path [file join $datasheet_scratch views] $corner] w]
        puts -nonewline $channel [string map [list \
            lineslice_typ_1p20V_25C lineslice_$corner \
            "nom_voltage : 1.2;" "nom_voltage : $voltage;" \
            "nom_temperature : 25;" "nom_temperature : $temperature;" \
            "\"-0.03, -0.042, -0.072\"" "\"-0.03, $first, -0.072\""] $text]
        close $channel
    }
    set code [catch {::lineslice::datasheet::write doe_nor4_k3 [file join $datasheet_scratch out] \
        [file join $datasheet_scratch views] $datasheet_pdk_root $datasheet_cells} path]
    set written [expr {$code ? "" : [datasheet_read $path]}]
    file delete -force $datasheet_scratch
    expect_equal $code 0

    # A at 40 ps: (2/3) first + (1/3) (-0.003) ns
    set lines [split $written \n]
    foreach expected {
        "| A | ps | -29.00 | -25.00 | -33.00 |"
        "| B | ps | -19.00 | -19.00 | -19.00 |"
        "## Fast corner (1.32 V, -40 C)"
    } {
        if {$expected ni $lines} {
            error "no line '$expected' in the datasheet"
        }
    }
    expect_equal [string match "*no more than 0.25 ns*" $written] 1
}

test "significant digits" {
    expect_equal [::lineslice::datasheet::significant 54.2579 4] 54.26
    expect_equal [::lineslice::datasheet::significant 0.0542579 4] 0.05426
    expect_equal [::lineslice::datasheet::significant 9.99996 4] 10.00
    expect_equal [::lineslice::datasheet::significant 2150 4] 2150
    expect_equal [::lineslice::datasheet::significant 123456 4] 123456
    expect_equal [::lineslice::datasheet::significant -0.27363 3] -0.274
    expect_equal [::lineslice::datasheet::significant 0 4] 0
}

# The script runs in its own tclsh and the same datasheet is then written here, so the
# two texts come from separate runs and must match byte for byte.
test "the script writes the datasheet and a second run gives the same bytes" {
    file delete -force $datasheet_scratch
    set script [file join $datasheet_root scripts datasheet.tcl]
    set code [catch {exec [info nameofexecutable] $script -views $datasheet_views \
        -out [file join $datasheet_scratch first] inv_1 2>@1} output]
    expect_equal $code 0
    set first [datasheet_read [file join $datasheet_scratch first inv_1.md]]
    set path [::lineslice::datasheet::write inv_1 [file join $datasheet_scratch second] $datasheet_views $datasheet_pdk_root $datasheet_cells]
    set second [datasheet_read $path]
    file delete -force $datasheet_scratch
    expect_equal [string equal $first $second] 1

    set lines [split $first \n]
    expect_equal [string match "<!-- Generated by scripts/datasheet.tcl *-->" [lindex $lines 0]] 1
    foreach expected {
        "| area | um2 | 7.258 | 5.443 | 1.33 |"
        "| A to Y delay, Y rising | ps | 62.20 | 54.26 | 1.15 |"
        "| A to Y energy per transition | fJ | 9.200 | 8.875 | 1.04 |"
        "## Slow corner (1.08 V, 125 C)"
        "| slow_1p08V_125C | `tests/cases/liberty/views/lib/lineslice_slow_1p08V_125C.lib` | test fixture for tests/test_datasheet.tcl, its figures are made up | `sg13g2_stdcell_slow_1p08V_125C.lib` |"
    } {
        if {$expected ni $lines} {
            error "no line '$expected' in the datasheet"
        }
    }
    expect_equal [string match "*`make datasheets`*" $first] 1
    expect_equal [string match "*## Operation*" $first] 0
    expect_equal [string match "*E_rise*" $first] 0
    expect_equal [string match "*peer's pin*" $first] 0
    expect_equal [regexp {20[0-9][0-9]-[0-9][0-9]|[0-9a-f]{40}} $first] 0
}

test "a missing library writes nothing for the cell" {
    file delete -force $datasheet_scratch
    set code [catch {exec [info nameofexecutable] [file join $datasheet_root scripts datasheet.tcl] \
        -views $datasheet_cases -out $datasheet_scratch inv_1 2>@1} output]
    set written [file exists [file join $datasheet_scratch inv_1.md]]
    file delete -force $datasheet_scratch
    expect_equal $code 1
    expect_equal [string match "*cannot read *liberty/lib/lineslice_typ_1p20V_25C.lib: no such file*" $output] 1
    expect_equal $written 0
}

set datasheet_driver_views [file join $datasheet_tests cases clock_row views]

proc datasheet_driver_record {dir load} {
    file mkdir $dir
    set lines [list "# test record" "chain chain_doe4_k3_s16" "sources {build/extracted/chain_doe4_k3_s16.spice build/extracted/clkdrv3.spice}" \
        "phase CK2" "load $load" "CK1 {wiring 60 driver 10 stages 5 devices 25 load 75}" \
        "CK2 {wiring 80 driver 12 stages 6 devices 30 load $load}" "CK3 {wiring 70 driver 11 stages 6 devices 30 load 89}"]
    set channel [open [file join $dir clkdrv3_row.tcl] w]
    puts $channel [join $lines \n]
    close $channel
}

test "a driver's figures at a load off the grid against a hand calculation" {
    set ours [::lineslice::datasheet::library [::lineslice::datasheet::our_library_path $datasheet_driver_views typ_1p20V_25C]]
    set kit [datasheet_kit typ_1p20V_25C]
    set rows [::lineslice::datasheet::driver_figures $ours $kit clkdrv3 sg13g2_buf_16 0.09]

    # ours: cell_rise 0.010 + 0.25 x 0.04 + 0.20 x 0.09 ns, and 1 ps more on CK2
    lassign [datasheet_row $rows "PH1 to CK1 delay, CK1 rising"] label unit mine theirs
    datasheet_near $mine 38.0 1e-9
    set kit_cell [::lineslice::liberty::cell $kit sg13g2_buf_16]
    set kit_timing [::lineslice::liberty::timing [::lineslice::liberty::pin $kit_cell X] A]
    datasheet_near $theirs [expr {1e3 * [::lineslice::liberty::lookup [::lineslice::liberty::table $kit_timing cell_rise] 0.04 0.09]}] 1e-9
    lassign [datasheet_row $rows "PH2 to CK2 transition, CK2 falling"] label unit mine
    datasheet_near $mine [expr {1e3 * (0.003 + 0.001 + 0.05 * 0.04 + 0.22 * 0.09)}] 1e-9

    # (0.0317 + 0.0297 + 0.09 pF x 1.2 V^2) / 2 = 0.0955 pJ; at the standard load it would be 36.3 fJ
    lassign [datasheet_row $rows "PH3 to CK3 energy per transition"] label unit mine theirs
    datasheet_near $mine 95.5 1e-9
    datasheet_near $theirs [::lineslice::datasheet::energy $kit $kit_cell X A 0 {rise fall} 0.09] 1e-12

    # three phases beside three buffers
    lassign [datasheet_row $rows "leakage, whole driver"] label unit mine theirs
    datasheet_near $mine 900.0 1e-9
    datasheet_near $theirs [expr {3 * [::lineslice::liberty::cell_leakage_power $kit_cell]}] 1e-9
    lassign [datasheet_row $rows "PH2 input capacitance"] label unit mine theirs
    datasheet_near $mine 7.0 1e-9
    datasheet_near $theirs [expr {1e3 * [::lineslice::liberty::capacitance [::lineslice::liberty::pin $kit_cell A]]}] 1e-9
    expect_equal [llength $rows] 19

    expect_error {::lineslice::datasheet::driver_figures $ours $kit clkdrv3 sg13g2_buf_16 0.3} "liberty: load (total_output_net_capacitance) 0.3 is outside the table at *"
    expect_error {::lineslice::datasheet::driver_figures $ours $kit clkdrv3 sg13g2_nand2_1 0.09} "datasheet: * is not a buffer with one input and one output"
}

test "the datasheet of a driver: its load, the buffer it meets 40 ps with, and its rows" {
    file delete -force $datasheet_scratch
    datasheet_driver_record [file join $datasheet_scratch records] 90
    set code [catch {exec [info nameofexecutable] [file join $datasheet_root scripts datasheet.tcl] -views $datasheet_driver_views \
        -records [file join $datasheet_scratch records] -out $datasheet_scratch clkdrv3 2>@1} output]
    expect_equal $code 0
    set text [datasheet_read [file join $datasheet_scratch clkdrv3.md]]
    set lines [split $text \n]
    foreach expected {
        "| CK2 | 80.00 | 12.00 | 6 | 30.00 | 90.00 |"
        "| `sg13g2_buf_8` | 23.59 | 58.07 | 49.20 |"
        "| area | um2 | 186.9 | 136.1 | 1.37 |"
        "| PH1 to CK1 delay, CK1 rising | ps | 38.00 | 84.01 | 0.452 |"
        "| PH3 to CK3 energy per transition | fJ | 95.50 | 138.4 | 0.690 |"
    } {
        if {$expected ni $lines} {
            error "no line '$expected' in the datasheet"
        }
    }
    expect_equal [string match "*That is `sg13g2_buf_16`.*" $text] 1
    expect_equal [string match "*an input slew of 0.040 ns and the row's load of 0.0900 pF*" $text] 1
    expect_equal [string match "*`make clock-row-record` writes from `build/extracted/chain_doe4_k3_s16.spice` and `build/extracted/clkdrv3.spice`*" $text] 1

    # past buf_16's 40 ps no buffer meets it, and the quickest stands in
    datasheet_driver_record [file join $datasheet_scratch records] 117.7
    set code [catch {exec [info nameofexecutable] [file join $datasheet_root scripts datasheet.tcl] -views $datasheet_driver_views \
        -records [file join $datasheet_scratch records] -out $datasheet_scratch clkdrv3 2>@1} output]
    expect_equal $code 0
    set text [datasheet_read [file join $datasheet_scratch clkdrv3.md]]
    file delete -force $datasheet_scratch
    expect_equal [string match "*None of them does at this load, so we set `clkdrv3` beside the one whose slower edge is quickest, `sg13g2_buf_16`, which misses 40 ps.*" $text] 1
}

test "a driver without its record has no peer, and a garbled record fails" {
    file delete -force $datasheet_scratch
    expect_error {::lineslice::datasheet::write clkdrv3 $datasheet_scratch $datasheet_driver_views $datasheet_pdk_root $datasheet_cells $datasheet_scratch} \
        "datasheet: topology of cell clkdrv3 names no peer kit gate"
    file mkdir $datasheet_scratch
    set channel [open [file join $datasheet_scratch clkdrv3_row.tcl] w]
    puts $channel "chain chain_doe4_k3_s16\nphase CK2\nload 90"
    close $channel
    expect_error {::lineslice::datasheet::write clkdrv3 $datasheet_scratch $datasheet_driver_views $datasheet_pdk_root $datasheet_cells $datasheet_scratch} \
        "clock row: *clkdrv3_row.tcl has no sources"
    expect_equal [file exists [file join $datasheet_scratch clkdrv3.md]] 0
    file delete -force $datasheet_scratch
}

if {!$::harness::in_runner} {
    summary
}
