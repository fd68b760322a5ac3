# Clock-driver row: phase loads, strap RC, the lumped check, the buffer choice and the record

set row_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $row_tests harness.tcl]
}
source [file join $row_tests .. tcl lineslice clock_row.tcl]
set row_cases [file join $row_tests cases clock_row]
set row_script [file join $row_tests .. scripts clock_row.tcl]
set row_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lineslice_clock_row_[pid]]

proc row_text {name} {
    return [::lineslice::clock_row::read_text [file join $::row_cases $name]]
}

proc row_near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc row_library {name} {
    return [::lineslice::liberty::read [file join $::row_cases $name]]
}

proc row_fixture_loads {} {
    set row [::lineslice::clock_row::capacitors [row_text row.spice] row.spice]
    set driver [::lineslice::clock_row::capacitors [row_text driver.spice] driver.spice]
    set stage [::lineslice::clock_row::capacitors [row_text stage.spice] stage.spice]
    set ports [::lineslice::clock_row::ports [row_text stage_schematic.spice] doe_nor4_k3 stage_schematic.spice]
    set counts [::lineslice::clock_row::stages [row_text schematic.spice] $ports schematic.spice]
    set library [row_library views/lib/lineslice_typ_1p20V_25C.lib]
    set devices [dict get [::lineslice::clock_row::stage_devices $library $stage stage.spice] devices]
    return [::lineslice::clock_row::phase_loads $row row.spice $driver driver.spice $counts $devices]
}

# signoff's values.csv with the six edges; EDGES maps {CKn rise} to ps
proc row_values {path edges {extra {}}} {
    set lines [list row,where,value,unit,netlist]
    dict for {key value} $edges {
        lassign $key phase edge
        lappend lines "clock_driver_[string tolower $phase]_$edge,typ,$value,ps,layout"
    }
    lappend lines {*}$extra
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# the fixture driver's transitions at the fixture loads, which the bench figures copy
proc row_expected {} {
    set library [row_library views/lib/lineslice_typ_1p20V_25C.lib]
    set cell [::lineslice::liberty::cell $library clkdrv3]
    set loads [row_fixture_loads]
    set edges [dict create]
    foreach {phase input} {CK1 PH1 CK2 PH2 CK3 PH3} {
        foreach edge {rise fall} {
            dict set edges [list $phase $edge] [::lineslice::clock_row::transition $library $cell $phase $input $edge 12.0 \
                [dict get $loads $phase load]]
        }
    }
    return $edges
}

proc row_run {args} {
    set command [list [info nameofexecutable] $::row_script \
        -row [file join $::row_cases row.spice] -driver [file join $::row_cases driver.spice] \
        -stage [file join $::row_cases stage.spice] -schematic [file join $::row_cases schematic.spice] \
        -stage-schematic [file join $::row_cases stage_schematic.spice] -lef [file join $::row_cases row.lef] \
        -tech-lef [file join $::row_cases tech.lef] -library [file join $::row_cases views lib lineslice_typ_1p20V_25C.lib] \
        {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "clock row script did not run: $output"
        }
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

test "phase loads against a hand calculation" {
    # stage devices 7.89 - 2.89 = 5 fF; CK1 60 - 10 + 2 x 5, CK2 80 - 12 + 3 x 5, CK3 70 - 11 + 3 x 5
    set loads [row_fixture_loads]
    foreach {phase wiring driver stages load whole} {CK1 60 10 2 60 70  CK2 80 12 3 83 95  CK3 70 11 3 74 85} {
        set entry [dict get $loads $phase]
        row_near [dict get $entry wiring] $wiring 1e-9
        row_near [dict get $entry driver] $driver 1e-9
        expect_equal [dict get $entry stages] $stages
        row_near [dict get $entry load] $load 1e-9
        row_near [dict get $entry whole] $whole 1e-9
    }
    expect_equal [::lineslice::clock_row::heaviest $loads] CK2
}

test "the heaviest of unequal loads in both orders, the first of equal ones" {
    expect_equal [::lineslice::clock_row::heaviest {CK1 {load 2.0} CK2 {load 1.0}}] CK1
    expect_equal [::lineslice::clock_row::heaviest {CK2 {load 1.0} CK1 {load 2.0}}] CK1
    expect_equal [::lineslice::clock_row::heaviest {CK3 {load 2.0} CK1 {load 2.0}}] CK3
}

test "garbled or missing netlist input fails" {
    expect_error {::lineslice::clock_row::capacitors "Cw0 ck1 VSS\n" bad.spice} "clock row: bad.spice:1: unreadable capacitor *"
    expect_error {::lineslice::clock_row::capacitors "Cw0 ck1 VSS 4x\n" bad.spice} "clock row: bad.spice:1: '4x' is not a capacitance"
    expect_error {::lineslice::clock_row::capacitors "X0 a b c d sg13_lv_nmos\n" bad.spice} "clock row: bad.spice holds no capacitor"
    expect_error {::lineslice::clock_row::capacitors "+ w=1u\n" bad.spice} "clock row: line 1 continues nothing"
    set row [::lineslice::clock_row::capacitors [row_text row.spice] row.spice]
    expect_error {::lineslice::clock_row::wiring $row ck4 row.spice} "clock row: row.spice has no capacitor on net ck4"
    expect_error {::lineslice::clock_row::ports [row_text stage_schematic.spice] doe_nor8_k3 s.spice} "clock row: s.spice has no subcircuit doe_nor8_k3"
    expect_error {::lineslice::clock_row::stages [row_text schematic.spice] {A B C D Y} s.spice} "clock row: doe_nor4_k3 has no pin CK"
    expect_error {::lineslice::clock_row::stages [row_text schematic.spice] {A B C D CK Y VDD VSS} s.spice} \
        "clock row: s.spice:5: doe_nor4_k3 takes 8 nets, the instance gives 11"
    set text ".subckt chain_doe4_k3_s16 IN OUT\nX2 IN VSS VSS VSS CK4 N1 CK1 CK2 CK3 VDD VSS doe_nor4_k3\n.ends\n"
    set ports [::lineslice::clock_row::ports [row_text stage_schematic.spice] doe_nor4_k3 s.spice]
    expect_error {::lineslice::clock_row::stages $text $ports s.spice} "clock row: s.spice:2: the CK of a stage is on CK4, which is no phase"
    expect_error {::lineslice::clock_row::stages ".subckt other A\nX2 A doe_nor4_k3\n.ends\n" $ports s.spice} \
        "clock row: s.spice has no doe_nor4_k3 in chain_doe4_k3_s16"
}

test "the driver's own wiring must be less than the row's, and a stub less than its pin" {
    set row [::lineslice::clock_row::capacitors [row_text row.spice] row.spice]
    set counts {CK1 1 CK2 1 CK3 1}
    expect_error {::lineslice::clock_row::phase_loads $row row.spice $row same.spice $counts 5.0} \
        "clock row: CK1 has 60.000 fF in the driver alone (same.spice) but 60.000 fF in the row (row.spice)"
    set library [row_library views/lib/lineslice_typ_1p20V_25C.lib]
    set stub [::lineslice::clock_row::capacitors "Cw0 CK VSS 7.89f\n" stub.spice]
    expect_error {::lineslice::clock_row::stage_devices $library $stub stub.spice} "clock row: CK of doe_nor4_k3 has * fF in * but * fF of wiring alone in stub.spice"
}

test "row length and sheet resistance from the LEFs; a missing size or resistance fails" {
    expect_equal [::lineslice::clock_row::macro_width [row_text row.lef] chain_doe4_k3_s16 row.lef] 100.000
    expect_equal [::lineslice::clock_row::sheet_resistance [row_text tech.lef] metal3 tech.lef] 0.1
    expect_error {::lineslice::clock_row::macro_width [row_text row.lef] chain_dom4_k3 row.lef} "clock row: row.lef has no macro chain_dom4_k3"
    expect_error {::lineslice::clock_row::macro_width [row_text tech.lef] Metal2 tech.lef} "clock row: tech.lef has no macro Metal2"
    expect_error {::lineslice::clock_row::sheet_resistance [row_text tech_no_rpersq.lef] metal3 t.lef} "clock row: t.lef gives layer metal3 no RESISTANCE RPERSQ"
    expect_error {::lineslice::clock_row::sheet_resistance [row_text tech.lef] Metal4 tech.lef} "clock row: tech.lef has no layer Metal4"
    expect_error {::lineslice::clock_row::macro_width "MACRO chain_doe4_k3_s16\n  SIZE 1.0 3.78 ;\nEND chain_doe4_k3_s16\n" chain_doe4_k3_s16 r.lef} \
        "clock row: r.lef: unreadable SIZE of macro chain_doe4_k3_s16: SIZE 1.0 3.78 ;"
}

test "the far end of an open RC line: 50% at 0.38 RC and 10% to 90% in 0.90 RC" {
    row_near [::lineslice::clock_row::far_end_crossing 0.5] 0.3787 1e-3
    row_near [expr {[::lineslice::clock_row::far_end_crossing 0.9] - [::lineslice::clock_row::far_end_crossing 0.1]}] 0.9009 1e-3
}

test "strap RC against a hand calculation" {
    # 0.1 ohm/sq over 100 um of a 0.20 um strap is 50 ohm; with 95 fF, RC = 4.75 ps
    set line [::lineslice::clock_row::strap 0.1 100.0 95.0]
    row_near [dict get $line resistance] 50.0 1e-9
    row_near [dict get $line rc] 4.75 1e-9
    row_near [dict get $line edge] [expr {0.5654 * 4.75}] 1e-3
}

test "bench edges come from values.csv at typ on the extracted netlist" {
    set edges [dict create {CK1 rise} 31.5 {CK1 fall} 28 {CK2 rise} 38.2 {CK2 fall} 32 {CK3 rise} 34.3 {CK3 fall} 30]
    set path [row_values [file join $row_scratch values.csv] $edges {other_row,typ,1.0,ps,layout clock_driver_ck1_rise,slow,50,ps,layout}]
    set read [::lineslice::clock_row::bench_edges [::lineslice::clock_row::read_text $path] values.csv]
    expect_equal [dict get $read {CK2 rise}] 38.2
    expect_equal [dict get $read {CK1 rise}] 31.5
}

test "a missing, doubled, garbled or schematic edge fails" {
    set edges [dict create {CK1 rise} 31.5 {CK1 fall} 28 {CK2 rise} 38.2 {CK2 fall} 32 {CK3 rise} 34.3 {CK3 fall} 30]
    set short [dict remove $edges {CK3 fall}]
    set text [::lineslice::clock_row::read_text [row_values [file join $row_scratch short.csv] $short]]
    expect_error {::lineslice::clock_row::bench_edges $text v.csv} "clock row: v.csv has no ck3 fall at typ"
    set text [::lineslice::clock_row::read_text [row_values [file join $row_scratch twice.csv] $edges {clock_driver_ck2_rise,typ,38.2,ps,layout}]]
    expect_error {::lineslice::clock_row::bench_edges $text v.csv} "clock row: v.csv holds clock_driver_ck2_rise at typ twice"
    set text [::lineslice::clock_row::read_text [row_values [file join $row_scratch garbled.csv] [dict replace $edges {CK1 fall} 2.8.1]]]
    expect_error {::lineslice::clock_row::bench_edges $text v.csv} "clock row: v.csv: clock_driver_ck1_fall at typ is '2.8.1 ps', not a time in ps"
    set text "row,where,value,unit,netlist\nclock_driver_ck1_rise,typ,31,ps,schematic\n"
    expect_error {::lineslice::clock_row::bench_edges $text v.csv} "clock row: v.csv: clock_driver_ck1_rise at typ was simulated on the schematic netlist, not the extracted one"
    expect_error {::lineslice::clock_row::bench_edges "clock_driver_ck1_rise,typ,31,ps,layout\n" v.csv} "clock row: v.csv does not start with *"
}

test "lumped check: a bench edge agrees within 25% of the driver's Liberty at the load" {
    # CK2 rising in the fixture: 4 ps + 1 ps + 0.05 x 12 ps + 0.28 ps/fF x 83 fF = 28.84 ps
    set expected [row_expected]
    row_near [dict get $expected {CK2 rise}] 28.84 1e-9
    set library [row_library views/lib/lineslice_typ_1p20V_25C.lib]
    set checks [::lineslice::clock_row::lumped $library $expected [row_fixture_loads]]
    expect_equal [llength $checks] 6
    foreach check $checks {
        expect_equal [dict get $check agrees] 1
        row_near [dict get $check ratio] 1.0 1e-12
    }

    # just inside and just past 25% on either side
    foreach {factor agrees} {1.249 1 1.251 0 0.751 1 0.749 0 2.0 0 0.5 0} {
        set edges [dict replace $expected {CK3 fall} [expr {$factor * [dict get $expected {CK3 fall}]}]]
        set verdicts [lmap check [::lineslice::clock_row::lumped $library $edges [row_fixture_loads]] {dict get $check agrees}]
        expect_equal $verdicts [list 1 1 1 1 1 $agrees]
    }
}

test "buffer choice: a load just past the smaller buffer's 40 ps takes the larger, in both file orders" {
    # the smaller buffer rises in 4 ps + 0.5 ps/fF x load, which is 40 ps at 72 fF
    foreach name {buffers.lib buffers_reversed.lib} {
        set library [row_library $name]
        set at [::lineslice::clock_row::buffer $library 40 72.0 40]
        expect_equal [list [dict get $at name] [dict get $at meets]] {sg13g2_buf_2 1}
        set past [::lineslice::clock_row::buffer $library 40 72.01 40]
        expect_equal [list [dict get $past name] [dict get $past meets]] {sg13g2_buf_4 1}
        row_near [dict get $past rise] 22.0025 1e-9
    }
}

test "buffer choice: of two within 40 ps the smaller area, in both file orders" {
    foreach name {buffers.lib buffers_reversed.lib} {
        set choice [::lineslice::clock_row::buffer [row_library $name] 40 50.0 40]
        expect_equal [dict get $choice name] sg13g2_buf_2
        row_near [dict get $choice rise] 29.0 1e-9
        row_near [dict get $choice fall] 24.0 1e-9
    }
}

test "buffer choice: with none within 40 ps the quickest slower edge stands in, in both file orders" {
    # the larger buffer reaches 40 ps at 144 fF
    foreach name {buffers.lib buffers_reversed.lib} {
        set at [::lineslice::clock_row::buffer [row_library $name] 40 144.0 40]
        expect_equal [list [dict get $at name] [dict get $at meets]] {sg13g2_buf_4 1}
        set past [::lineslice::clock_row::buffer [row_library $name] 40 144.01 40]
        expect_equal [list [dict get $past name] [dict get $past meets]] {sg13g2_buf_4 0}
    }
}

test "buffer choice: a library without buffers or without a transition table fails" {
    expect_error {::lineslice::clock_row::buffer [row_library buffers_none.lib] 40 50.0 40} "clock row: *buffers_none.lib has no cell sg13g2_buf_*"
    expect_error {::lineslice::clock_row::buffer [row_library buffers_no_fall.lib] 40 50.0 40} "liberty: timing * has 0 fall_transition tables, expected one"
    expect_error {::lineslice::clock_row::buffer [row_library buffers.lib] 40 500.0 40} "liberty: load * is outside the table at *"
}

test "the record is read back as written; a garbled or incomplete one fails" {
    set text [::lineslice::clock_row::record_text [row_fixture_loads] {row.spice driver.spice}]
    file mkdir $row_scratch
    set path [file join $row_scratch clkdrv3_row.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set record [::lineslice::clock_row::read_record $path]
    expect_equal [dict get $record phase] CK2
    expect_equal [dict get $record load] 83.000
    expect_equal [dict get $record sources] {row.spice driver.spice}
    expect_equal [dict get $record CK1 stages] 2

    foreach {pattern replacement message} {
        {^load .*\n} "" "*has no load"
        {^load .*$} "load 84.000" "*load 84.000 is not the load of CK2"
        {^phase .*\n} "" "*has no phase"
        {^CK3 .*\n} "" "*has no CK3"
        {^CK1 \{wiring} "CK1 \{copper" "*:7: CK1 needs wiring, driver, stages, devices and load"
        {^chain } "length " "*:3: unexpected or repeated key 'length'"
    } {
        set channel [open $path w]
        puts -nonewline $channel [regsub -line $pattern $text $replacement]
        close $channel
        expect_error {::lineslice::clock_row::read_record $path} "clock row: $message"
    }
    set channel [open $path w]
    puts $channel "chain chain_doe4_k3_s16\nload \{83"
    close $channel
    expect_error {::lineslice::clock_row::read_record $path} "clock row: *:2: unreadable line *"
    expect_error {::lineslice::clock_row::read_record [file join $row_scratch nokit.tcl]} "clock row: cannot read *nokit.tcl"
}

test "the script: agreeing edges pass, a doubled edge differs, a stale record fails" {
    set values [row_values [file join $row_scratch script values.csv] [row_expected]]
    set record [file join $row_scratch script clkdrv3_row.tcl]
    lassign [row_run -values $values -record $record -write] code output
    expect_equal $code 0
    expect_equal [string match "*CK2: wiring 80.000 fF, 12.000 fF of it in clkdrv3; 3 stages, 15.000 fF; whole 95.000 fF, load of clkdrv3 83.000 fF*" $output] 1
    expect_equal [string match "*CK2 strap: 50.0 ohm, RC 4.75 ps, far end 20%-80% 2.69 ps after a step*" $output] 1
    expect_equal [string match "*CK2 rise: bench 28.84 ps; far end 28.96 ps in quadrature (within 40 ps), 31.53 ps added linearly;*ratio 1.000: agrees*" $output] 1
    lassign [row_run -values $values -record $record] code output
    expect_equal $code 0

    set doubled [row_values [file join $row_scratch script doubled.csv] [dict replace [row_expected] {CK1 fall} [expr {2 * [dict get [row_expected] {CK1 fall}]}]]]
    lassign [row_run -values $doubled -record $record] code output
    expect_equal $code 1
    expect_equal [string match "*CK1 fall: *ratio 2.000: DIFFERS*" $output] 1

    set channel [open $record a]
    puts $channel "# edited"
    close $channel
    lassign [row_run -values $values -record $record] code output
    expect_equal $code 1
    expect_equal [string match "*is not what this run gives: run make clock-row-record*" $output] 1
}

test "the script fails on a missing input or an unknown option" {
    lassign [row_run -values [file join $row_scratch nokit.csv]] code output
    expect_equal $code 1
    expect_equal [string match "clock row: cannot read *nokit.csv*" $output] 1
    lassign [row_run -corner typ] code output
    expect_equal $code 2
    expect_equal [string match "clock row: unknown option '-corner'*" $output] 1
}

test "the bench drives PH1 to PH3 with the chain bench's clock" {
    source [file join $row_tests .. tcl lineslice chain_bench.tcl]
    set run [::lineslice::chain_bench::definition doe 16 -fill 6]
    set deck [::lineslice::clock_row::read_text [file join $row_tests .. benches clock_driver_row.sp]]
    foreach phase {1 2 3} {
        if {![regexp -line "^Vph$phase PH$phase 0 PULSE\\(0 \\{vdd\\} (\\S+)p (\\S+)p (\\S+)p (\\S+)p (\\S+)p\\)\$" $deck -> delay rise fall width period]} {
            error "no PULSE source of PH$phase in the bench"
        }
        set start [::lineslice::chain_bench::rise_start $run $phase 0]
        row_near $delay $start 0.001
        row_near $rise [dict get $run edge] 1e-9
        row_near $fall [dict get $run edge] 1e-9
        row_near [expr {$delay + $rise + $width}] [::lineslice::chain_bench::fall_start $run $phase 0] 0.001
        row_near $period [dict get $run period] 1e-9
    }
}

file delete -force $row_scratch

if {!$::harness::in_runner} {
    summary
}
