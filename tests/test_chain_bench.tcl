# Chain bench: clock and pattern, samples, deck, testbench and the chain check

set bench_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $bench_tests harness.tcl]
}
source [file join $bench_tests .. tcl lineslice chain_bench.tcl]
set bench_root [file dirname $bench_tests]
set bench_cases [file join $bench_tests cases chain]
set bench_script [file join $bench_root scripts chain_verilog_check.tcl]
set bench_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_chain_[pid]]

proc bench_expected {style stages} {
    set run [::lineslice::chain_bench::definition $style $stages]
    return [lmap sample [::lineslice::chain_bench::samples $run] {dict get $sample expected}]
}

proc bench_times {run} {
    return [lmap sample [::lineslice::chain_bench::samples $run] {dict get $sample time}]
}

# clock and pattern

test "phase k rises at (k-1)T/3 after the lead and falls half a period later" {
    set run [::lineslice::chain_bench::definition dom 10]
    expect_equal [lrange [::lineslice::chain_bench::edges $run PH1] 0 3] {{100.0 1} {600.0 0} {1100.0 1} {1600.0 0}}
    expect_equal [lrange [::lineslice::chain_bench::edges $run PH2] 0 1] {{433.333 1} {933.333 0}}
    expect_equal [lrange [::lineslice::chain_bench::edges $run PH3] 0 1] {{766.667 1} {1266.667 0}}
    expect_equal [llength [::lineslice::chain_bench::edges $run PH3]] 24
}

test "stage s takes phase (s mod 3) + 1" {
    expect_equal [lmap stage {1 2 3 4 9 10 11} {::lineslice::chain_bench::stage_phase $stage}] {2 3 1 2 1 2 3}
}

test "IN alternates from a 0 in the first cycle, and its pattern moves only while PH1 is low" {
    set run [::lineslice::chain_bench::definition doe 10]
    expect_equal [::lineslice::chain_bench::bits $run] {0 1 0 1 0 1 0 1 0 1 0 1}
    set changes [::lineslice::chain_bench::edges $run pattern]
    expect_equal [llength $changes] 11
    expect_equal [lindex $changes 0] {850.0 1}
    foreach change $changes {
        lassign $change start
        foreach time [list $start [expr {$start + 20.0}]] {
            # low from the end of the last fall to the next rise, with room for the driver
            set since [expr {fmod($time - 100.0, 1000.0)}]
            expect_equal [expr {$since > 620.0 && $since < 1000.0}] 1
        }
    }
}

test "OUT of ten stages lags IN by ten phases and is read on PH2 just before it falls" {
    set run [::lineslice::chain_bench::definition dom 10]
    expect_equal [::lineslice::chain_bench::latency $run] 10
    set samples [::lineslice::chain_bench::samples $run]
    expect_equal [llength $samples] 8
    expect_equal [lmap sample $samples {dict get $sample cycle}] {4 5 6 7 8 9 10 11}
    expect_equal [lmap sample $samples {dict get $sample source}] {1 2 3 4 5 6 7 8}
    expect_equal [lsort -unique [lmap sample $samples {dict get $sample phase}]] 2
    expect_equal [lindex [bench_times $run] 0] 4928.333
    expect_equal [lindex [bench_times $run] end] 11928.333
}

test "both styles of an even chain pass IN on, a DOE chain of odd length inverts it" {
    expect_equal [bench_expected dom 10] {1 0 1 0 1 0 1 0}
    expect_equal [bench_expected doe 10] {1 0 1 0 1 0 1 0}
    expect_equal [bench_expected dom 4] {1 0 1 0 1 0 1 0}
    expect_equal [bench_expected doe 4] {1 0 1 0 1 0 1 0}
    expect_equal [bench_expected dom 5] {1 0 1 0 1 0 1 0}
    expect_equal [bench_expected doe 5] {0 1 0 1 0 1 0 1}
    expect_equal [bench_expected doe 1] {1 0 1 0 1 0 1 0}
    expect_equal [bench_expected dom 3] {1 0 1 0 1 0 1 0}
    expect_equal [bench_expected doe 3] {0 1 0 1 0 1 0 1}
}

test "an odd chain reads OUT on its own phase, an even one on another" {
    set five [::lineslice::chain_bench::definition doe 5]
    expect_equal [lsort -unique [lmap sample [::lineslice::chain_bench::samples $five] {dict get $sample phase}]] 3
    expect_equal [lindex [bench_times $five] 0] 5261.667
    expect_equal [lmap sample [::lineslice::chain_bench::samples $five] {dict get $sample source}] {3 4 5 6 7 8 9 10}
    set four [::lineslice::chain_bench::definition dom 4]
    expect_equal [lindex [bench_times $four] 0] 4928.333
}

test "a time just inside an evaluation phase counts, just outside it does not" {
    set run [::lineslice::chain_bench::definition dom 10]
    # PH2 of cycle 4 rises from 4433.333 to 4453.333 ps and starts to fall at 4933.333 ps
    expect_equal [::lineslice::chain_bench::evaluating $run 2 4453.333] 1
    expect_equal [::lineslice::chain_bench::evaluating $run 2 4453.332] 0
    expect_equal [::lineslice::chain_bench::evaluating $run 2 4933.332] 1
    expect_equal [::lineslice::chain_bench::evaluating $run 2 4933.333] 0
    expect_equal [::lineslice::chain_bench::evaluating $run 2 50.0] 0
    expect_equal [::lineslice::chain_bench::evaluating $run 2 99999.0] 0
    foreach sample [::lineslice::chain_bench::samples $run] {
        expect_equal [::lineslice::chain_bench::evaluating $run 2 [dict get $sample time]] 1
        expect_equal [::lineslice::chain_bench::evaluating $run 2 [expr {[dict get $sample time] + 5.0}]] 0
    }
}

test "a guard that reaches back past the rising edge is refused, one just short of it is not" {
    expect_error {::lineslice::chain_bench::definition dom 10 -guard 480} "*guard of 480 ps reaches back past the rising edge"
    set run [::lineslice::chain_bench::definition dom 10 -guard 479.999]
    expect_equal [lindex [bench_times $run] 0] 4453.334
}

test "a chain named longer than four cycles of lag fills for as many cycles as it lags" {
    expect_equal [dict get [::lineslice::chain_bench::from_name chain_doe4_k3_s14] fill] 4
    expect_equal [dict get [::lineslice::chain_bench::from_name chain_doe4_k3_s15] fill] 5
    expect_equal [dict get [::lineslice::chain_bench::from_name chain_doe4_k3_s16] fill] 5
    expect_equal [dict get [::lineslice::chain_bench::from_name chain_doe4_k3_s16] observed] 8
}

test "a chain longer than the fill can cover is refused" {
    expect_equal [llength [::lineslice::chain_bench::samples [::lineslice::chain_bench::definition dom 14]]] 8
    expect_error {::lineslice::chain_bench::definition dom 15} "*15 stages lag IN by 5 whole cycles, more than the 4 fill cycles"
}

test "garbled definitions are refused" {
    expect_error {::lineslice::chain_bench::definition nokit 10} "*unknown style 'nokit'*"
    expect_error {::lineslice::chain_bench::definition dom ten} "*stages must be a whole number above 0, not 'ten'"
    expect_error {::lineslice::chain_bench::definition dom 0} "*stages must be a whole number above 0, not '0'"
    expect_error {::lineslice::chain_bench::definition dom 10 -period 1ns} "*period must be a positive number of ps, not '1ns'"
    expect_error {::lineslice::chain_bench::definition dom 10 -period -1000} "*period must be a positive number*"
    expect_error {::lineslice::chain_bench::definition dom 10 -edge 250} "*edges of 250 ps take a quarter*"
    expect_error {::lineslice::chain_bench::definition dom 10 -phase 3} "*unknown option '-phase'*"
    expect_error {::lineslice::chain_bench::definition dom 10 -period} "*option '-period' needs a value"
    expect_error {::lineslice::chain_bench::edges [::lineslice::chain_bench::definition dom 10] IN} "*no signal 'IN'*"
}

test "chain names give the style and stage count" {
    set run [::lineslice::chain_bench::from_name chain_doe4_k3_s5]
    expect_equal [list [dict get $run style] [dict get $run stages]] {doe 5}
    set run [::lineslice::chain_bench::from_name chain_dom16_k1]
    expect_equal [list [dict get $run style] [dict get $run stages]] {dom 10}
    expect_error {::lineslice::chain_bench::from_name dom_or4_k3} "*'dom_or4_k3' is not a chain name*"
    expect_error {::lineslice::chain_bench::from_name chain_np4_k3} "*not a chain name*"
}

# ngspice deck

test "the deck has its title, the chain by name, {vdd}, one thread and a measurement a sample" {
    set run [::lineslice::chain_bench::from_name chain_doe4_k3]
    set deck [::lineslice::chain_bench::deck $run chain_doe4_k3]
    set lines [split $deck \n]
    expect_equal [string match "\\* chain_doe4_k3 chain bench at 1 GHz*" [lindex $lines 0]] 1
    expect_equal [regexp -line {^xchain IN OUT PH1 PH2 PH3 VDD VSS chain_doe4_k3$} $deck] 1
    expect_equal [regexp -line {^Vdd VDD 0 \{vdd\}$} $deck] 1
    expect_equal [regexp -line {^set num_threads=1$} $deck] 1
    expect_equal [regexp -line {^Bin IN 0 V = v\(PATTERN\) \* v\(xchain\.CK1\)$} $deck] 1
    expect_equal [regexp -all -line {^meas tran out_\d\d find v\(OUT\) at=} $deck] 8
    expect_equal [regexp -line {^meas tran out_01 find v\(OUT\) at=4928\.333p$} $deck] 1
    expect_equal [regexp -line {^let margin_01 = out_01 - half$} $deck] 1
    expect_equal [regexp -line {^let margin_02 = half - out_02$} $deck] 1
    expect_equal [regexp -nocase -line {^\s*\.(lib|include|subckt|temp|param)\M} $deck] 0
}

test "the committed decks are the ones the bench writes" {
    foreach chain {chain_dom4_k3 chain_doe4_k3} {
        set committed [::lineslice::chain_bench::read_text [file join $bench_root benches $chain.sp]]
        expect_equal [string equal $committed [::lineslice::chain_bench::deck [::lineslice::chain_bench::from_name $chain] $chain]] 1
    }
}

# An ideal chain for the deck's arithmetic: CK1 copies PH1, and OUT steps through the
# given levels, one at each sample
proc bench_ideal {run chain levels} {
    set points [list 0 0]
    foreach sample [::lineslice::chain_bench::samples $run] level $levels {
        set time [dict get $sample time]
        lappend points [::lineslice::chain_bench::ps [expr {$time - 200}]] $level \
            [::lineslice::chain_bench::ps [expr {$time + 200}]] $level
    }
    return [list ".subckt $chain IN OUT PH1 PH2 PH3 VDD VSS" "Eck1 CK1 VSS PH1 VSS 1" \
        "Vout OUT VSS PWL([join $points])" ".ends $chain"]
}

proc bench_ngspice {name deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path; the deck cannot run"
    }
    set folder [file join $::bench_scratch $name]
    file delete -force $folder
    file mkdir $folder
    ::lineslice::chain_bench::write_text [file join $folder bench.sp] $deck
    catch {exec sh -c {cd "$0" && exec ngspice -b bench.sp} $folder 2>@1} text
    return $text
}

proc bench_figures {name levels {stop ""}} {
    set run [::lineslice::chain_bench::from_name chain_dom4_k3]
    set deck [::lineslice::chain_bench::deck $run chain_dom4_k3]
    if {$stop ne ""} {
        regsub -line {^tran (\S+) \S+$} $deck "tran \\1 $stop" deck
    }
    set text [bench_ngspice $name [::lineslice::chain_bench::standalone $deck \
        [list ".param vdd=1.2" {*}[bench_ideal $run chain_dom4_k3 $levels]]]]
    return [::lineslice::chain_bench::figures $text]
}

test "the deck counts no wrong sample and a 600 mV margin on an ideal chain" {
    set figures [bench_figures right {1.2 0 1.2 0 1.2 0 1.2 0}]
    expect_equal [dict get $figures wrong_samples] 0
    expect_equal [dict get $figures worst_margin_mv] 600
}

test "the deck counts a wrong sample first or last, on either side" {
    expect_equal [dict get [bench_figures first {0 0 1.2 0 1.2 0 1.2 0}] wrong_samples] 1
    set figures [bench_figures last {1.2 0 1.2 0 1.2 0 1.2 1.2}]
    expect_equal [dict get $figures wrong_samples] 1
    expect_equal [dict get $figures worst_margin_mv] -600
    expect_equal [dict get [bench_figures every {0 1.2 0 1.2 0 1.2 0 1.2}] wrong_samples] 8
}

test "a sample on VDD/2 is wrong, one a millivolt to the right is not" {
    set figures [bench_figures half {1.2 0.6 1.2 0 1.2 0 1.2 0}]
    expect_equal [dict get $figures wrong_samples] 1
    expect_equal [expr {abs([dict get $figures worst_margin_mv]) < 1e-6}] 1
    set figures [bench_figures near {1.2 0.599 1.2 0 0.601 0 1.2 0}]
    expect_equal [dict get $figures wrong_samples] 0
    expect_equal [expr {abs([dict get $figures worst_margin_mv] - 1.0) < 1e-6}] 1
}

test "the worst margin is the smaller of two, in either order" {
    set figures [bench_figures early {1.2 0.2 1.2 0 1.1 0 1.2 0}]
    expect_equal [expr {abs([dict get $figures worst_margin_mv] - 400.0) < 1e-6}] 1
    set figures [bench_figures late {1.2 0.1 1.2 0 1.0 0 1.2 0}]
    expect_equal [expr {abs([dict get $figures worst_margin_mv] - 400.0) < 1e-6}] 1
}

test "a run that stops before its last sample fails" {
    expect_error {bench_figures short {1.2 0 1.2 0 1.2 0 1.2 0} 11000p} "*ngspice: Error: measure*out_08*"
}

test "a missing, doubled or garbled figure or an ngspice error fails" {
    set good "wrong_samples = 0\nworst_margin_mv = 595.2\n"
    expect_equal [::lineslice::chain_bench::figures $good] {wrong_samples 0 worst_margin_mv 595.2}
    expect_error {::lineslice::chain_bench::figures "wrong_samples = 0\n"} "*printed no worst_margin_mv"
    expect_error {::lineslice::chain_bench::figures "$good$good"} "*wrong_samples is printed twice"
    expect_error {::lineslice::chain_bench::figures "wrong_samples = \nworst_margin_mv = 1\n"} "*unreadable figure line*"
    expect_error {::lineslice::chain_bench::figures "wrong_samples = 0.5\nworst_margin_mv = 1\n"} "*not a count"
    expect_error {::lineslice::chain_bench::figures "Error: no such vector out_03\n$good"} "*ngspice: Error: no such vector*"
}

# Verilog testbench and its output

test "the testbench gates IN with the chain's CK1 and prints every sample" {
    set run [::lineslice::chain_bench::from_name chain_dom4_k3]
    set bench [::lineslice::chain_bench::testbench $run chain_dom4_k3]
    expect_equal [regexp -line {^`timescale 1ps/1fs$} $bench] 1
    expect_equal [regexp -line {^    assign IN = pattern & dut\.CK1;$} $bench] 1
    expect_equal [regexp -all -line {^        \$display\("sample \d+ OUT %b", OUT\);$} $bench] 8
    # each edge at its 50 % point, PH2 a third of a period after PH1
    expect_equal [regexp {\n        #110\.000;\n        PH1 = 1'b1;\n        #333\.333;\n        PH2 = 1'b1;} $bench] 1
}

proc bench_vvp {run} {
    set lines {}
    foreach sample [::lineslice::chain_bench::samples $run] {
        lappend lines "sample [dict get $sample index] OUT [dict get $sample expected]"
    }
    return [join [list {*}$lines "sample end" "bench.v:221: \$finish called at 12276667 (1fs)" ""] \n]
}

test "a whole testbench output parses and agrees" {
    set run [::lineslice::chain_bench::from_name chain_dom4_k3]
    set levels [::lineslice::chain_bench::parse_levels $run [bench_vvp $run]]
    expect_equal [dict size $levels] 8
    expect_equal [::lineslice::chain_bench::compare $run $levels] {}
}

test "a wrong sample differs, first or last, and x differs too" {
    set run [::lineslice::chain_bench::from_name chain_dom4_k3]
    foreach {index wrong} {1 0 8 1 3 x} {
        set levels [::lineslice::chain_bench::parse_levels $run [bench_vvp $run]]
        dict set levels $index $wrong
        set differing [::lineslice::chain_bench::compare $run $levels]
        expect_equal [llength $differing] 1
        expect_equal [dict get [lindex $differing 0] index] $index
        expect_equal [dict get [lindex $differing 0] level] $wrong
    }
    set line [lindex [::lineslice::chain_bench::report chain_dom4_k3 $differing] 0]
    expect_equal $line "chain check: chain_dom4_k3 differs at 6.928 ns, sample 3 (cycle 6, IN of cycle 3): OUT=x, expected 1"
}

test "a missing, doubled, stray, unparsed or late line of the testbench fails" {
    set run [::lineslice::chain_bench::from_name chain_dom4_k3]
    set text [bench_vvp $run]
    expect_error {::lineslice::chain_bench::parse_levels $run [string map {"sample 4 OUT 0\n" ""} $text]} \
        "*testbench has no sample 4"
    expect_error {::lineslice::chain_bench::parse_levels $run [string map {"sample 4 OUT 0\n" "sample 4 OUT 0\nsample 4 OUT 0\n"} $text]} \
        "*printed sample 4 twice"
    expect_error {::lineslice::chain_bench::parse_levels $run [string map {"sample 4 OUT 0\n" "sample 9 OUT 0\n"} $text]} \
        "*printed sample 9, and the run has 8"
    expect_error {::lineslice::chain_bench::parse_levels $run [string map {"sample 4 OUT 0\n" "sample 4 OUT low\n"} $text]} \
        "*unreadable line of the testbench: 'sample 4 OUT low'"
    expect_error {::lineslice::chain_bench::parse_levels $run [string map {"sample 4 OUT 0\n" "sample 4 OUT 0\nVCD warning: nothing\n"} $text]} \
        "*unreadable line of the testbench: 'VCD warning: nothing'"
    expect_error {::lineslice::chain_bench::parse_levels $run [string map {"sample end\n" ""} $text]} \
        "*stopped before its last sample"
    expect_error {::lineslice::chain_bench::parse_levels $run "$text\nsample 1 OUT 1\n"} "*printed 'sample 1 OUT 1' after its end"
    expect_error {::lineslice::chain_bench::parse_levels $run ""} "*stopped before its last sample"
    expect_error {::lineslice::chain_bench::compare $run [dict create 1 1]} "*no level for sample 2"
}

# the chain check in Icarus, on the chains in tests/cases/chain

proc bench_models {style {model ""}} {
    set cell [expr {$style eq "dom" ? "dom_or4_k3" : "doe_nor4_k3"}]
    if {$model eq ""} {
        set model [file join $::bench_root views $cell $cell.v]
    }
    return [list [file join $::bench_cases clkdrv3_standin.v] [file join $::bench_root views tap_end tap_end.v] $model]
}

proc bench_icarus {chain {model ""} {netlist ""}} {
    set run [::lineslice::chain_bench::from_name $chain]
    if {$netlist eq ""} {
        set netlist [file join $::bench_cases $chain.v]
    }
    set levels [::lineslice::chain_bench::simulate $run $chain $netlist [bench_models [dict get $run style] $model] \
        [file join $::bench_root build verilog] [file join $::bench_scratch $chain]]
    return [lmap sample [::lineslice::chain_bench::compare $run $levels] {dict get $sample index}]
}

test "the held models pass IN through chains of both styles and lengths" {
    foreach chain {chain_dom4_k3 chain_doe4_k3 chain_doe4_k3_s5 chain_dom4_k3_s4} {
        expect_equal [bench_icarus $chain] {}
    }
}

# Each stage's inputs fall while its CK is still high, as the stage before precharges,
# so a combinational model lets Y follow: a domino Y drops to 0 and a DOE Y rises to 1.
test "chains of the combinational models fail on every other sample" {
    expect_equal [bench_icarus chain_dom4_k3 [file join $bench_tests cases state dom_or4_k3_combinational.v]] {1 3 5 7}
    expect_equal [bench_icarus chain_doe4_k3 [file join $bench_tests cases state doe_nor4_k3_combinational.v]] {2 4 6 8}
    expect_equal [bench_icarus chain_doe4_k3_s5 [file join $bench_tests cases state doe_nor4_k3_combinational.v]] {1 3 5 7}
}

test "a stage on the wrong phase, or a chain that ends a stage early, fails" {
    set text [::lineslice::chain_bench::read_text [file join $bench_cases chain_dom4_k3.v]]
    set wrong [file join $bench_scratch wrong_phase.v]
    ::lineslice::chain_bench::write_text $wrong [string map {".A(N3), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2)" ".A(N3), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3)"} $text]
    expect_equal [bench_icarus chain_dom4_k3 "" $wrong] {1 2 3 4 5 6 7 8}
    set short [file join $bench_scratch short.v]
    ::lineslice::chain_bench::write_text $short [string map {".A(N9), .B(1'b0)" ".A(N8), .B(1'b0)"} $text]
    expect_equal [bench_icarus chain_dom4_k3 "" $short] {1 2 3 4 5 6 7 8}
}

test "a missing model or netlist, or a model the chain does not use, cannot run" {
    set run [::lineslice::chain_bench::from_name chain_dom4_k3]
    set netlist [file join $bench_cases chain_dom4_k3.v]
    set folder [file join $bench_scratch refused]
    expect_error {::lineslice::chain_bench::simulate $run chain_dom4_k3 $netlist [lrange [bench_models dom] 1 end] \
        [file join $bench_scratch nowhere] $folder} "*no model of clkdrv3 in *nowhere"
    expect_error {::lineslice::chain_bench::simulate $run chain_dom4_k3 [file join $bench_cases nokit.v] [bench_models dom] \
        $bench_scratch $folder} "*no file *nokit.v"
    expect_error {::lineslice::chain_bench::simulate $run chain_dom4_k3 $netlist [concat [bench_models dom] [lindex [bench_models doe] end]] \
        $bench_scratch $folder} "*chain_dom4_k3 instantiates no doe_nor4_k3"
    expect_error {::lineslice::chain_bench::simulate $run chain_doe4_k3 $netlist [bench_models dom] \
        $bench_scratch $folder} "*defines chain_dom4_k3, not chain_doe4_k3"
    expect_error {::lineslice::chain_bench::simulate $run chain_dom4_k3 $netlist \
        [list {*}[lrange [bench_models dom] 0 1] [file join $bench_tests cases state garbled.v]] $bench_scratch $folder} \
        "*iverilog failed*"
}

# command line

proc bench_cli {args} {
    set code [catch {exec [info nameofexecutable] $::bench_script -work [file join $::bench_scratch cli] {*}$args 2>@1} output]
    set status [expr {$code ? [lindex $::errorCode 2] : 0}]
    return [list $status $output]
}

test "the script passes a good chain, fails a combinational one and cannot run without its files" {
    set models [lmap path [bench_models dom] {list -model $path}]
    lassign [bench_cli -netlist [file join $bench_cases chain_dom4_k3.v] {*}[join $models] chain_dom4_k3] status output
    expect_equal $status 0
    expect_equal [string match "*chain check: chain_dom4_k3 8 samples as expected*" $output] 1
    set models [lmap path [bench_models dom [file join $bench_tests cases state dom_or4_k3_combinational.v]] {list -model $path}]
    lassign [bench_cli -netlist [file join $bench_cases chain_dom4_k3.v] {*}[join $models] chain_dom4_k3] status output
    expect_equal $status 1
    expect_equal [string match "*differs at 4.928 ns, sample 1 (cycle 4, IN of cycle 1): OUT=0, expected 1*4 of 8 samples differ*" $output] 1
    lassign [bench_cli -views [file join $bench_scratch nowhere] chain_doe4_k3] status output
    expect_equal $status 2
    expect_equal [string match "*chain_doe4_k3 cannot run: chain_doe4_k3: no file *nowhere/chain_doe4_k3.v*" $output] 1
    lassign [bench_cli dom_or4_k3] status output
    expect_equal $status 2
    expect_equal [string match "*not a chain name*" $output] 1
    lassign [bench_cli -corner typ chain_dom4_k3] status output
    expect_equal $status 2
    lassign [bench_cli -netlist x.v chain_dom4_k3 chain_doe4_k3] status output
    expect_equal $status 2
}

file delete -force $bench_scratch

if {!$::harness::in_runner} {
    summary
}
