# State check and the Verilog of dynamic cells, without ngspice

set state_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $state_tests harness.tcl]
}

# lineslice.tcl sets the build folder again, which other test files may have moved
set state_build [expr {[info exists ::lineslice::build] ? $::lineslice::build : ""}]
source [file join $state_tests .. tcl lineslice lineslice.tcl]
if {$state_build ne ""} {
    set ::lineslice::build $state_build
}
source [file join $state_tests .. tcl lineslice state_check.tcl]
set state_cases [file join $state_tests cases state]
set state_script [file join $state_tests .. scripts state_check.tcl]
set state_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_state_[pid]]

proc state_domino {} {
    return [::lineslice::cells::dom_or {fanin 4 keeper K3}]
}

proc state_doe {} {
    return [::lineslice::cells::doe_nor {fanin 4 keeper K3}]
}

# three domino bits as array writes them, R0, MX, R0
proc state_domino_x3 {} {
    set slice [state_domino]
    set ports [dict create]
    set instances {}
    for {set bit 0} {$bit < 3} {incr bit} {
        set connections {}
        dict for {port info} [dict get $slice ports] {
            if {$port in {CK1 CK2 CK3 VDD VSS}} {
                lappend connections $port
            } else {
                set net [::lineslice::bit_net $port $bit]
                dict set ports $net $info
                lappend connections $net
            }
        }
        lappend instances [list X$bit dom_or4_k3 $connections]
    }
    foreach port {CK1 CK2 CK3 VDD VSS} {
        dict set ports $port [dict get $slice ports $port]
    }
    return [dict create cell dom_or4_k3_x3 family array ports $ports devices {} function {} instances $instances]
}

proc state_read {name} {
    return [::lineslice::state_check::read_text [file join $::state_cases $name]]
}

proc state_steps {} {
    return [::lineslice::state_check::sequence [::lineslice::state_check::groups [state_domino]]]
}

# Indices of the steps in which the input rises while the clock is high and falls in the
# next step with the clock still high
proc state_rise_and_fall {steps clock input} {
    set found {}
    set before [dict create $clock 0 $input 0]
    for {set index 0} {$index + 1 < [llength $steps]} {incr index} {
        set now [dict get [lindex $steps $index] values]
        set next [dict get [lindex $steps [expr {$index + 1}]] values]
        if {![dict get $before $input] && [dict get $now $input] && ![dict get $next $input]
            && [dict get $now $clock] && [dict get $next $clock]} {
            lappend found $index
        }
        set before $now
    }
    return $found
}

# Expected levels of a domino or DOE output at each step, from the node's rule alone
proc state_expected {steps clock inputs style} {
    set node 1
    set levels {}
    foreach step $steps {
        set values [dict get $step values]
        set any 0
        foreach input $inputs {
            set any [expr {$any || [dict get $values $input]}]
        }
        if {![dict get $values $clock]} {
            set node 1
        } elseif {$any} {
            set node 0
        }
        lappend levels [expr {$style eq "domino" ? !$node : [dict get $values $clock] && $node}]
    }
    return $levels
}

# Simulates a model in Icarus through the check's own bench; fails where iverilog is absent
proc state_simulate {topology model name} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the path; the model's simulation cannot run"
        }
    }
    set folder [file join $::state_scratch $name]
    file delete -force $folder
    file mkdir $folder
    set steps [::lineslice::state_check::sequence [::lineslice::state_check::groups $topology]]
    ::lineslice::state_check::write [file join $folder bench.v] [::lineslice::state_check::testbench $topology $steps]
    ::lineslice::state_check::write [file join $folder model.v] $model
    ::lineslice::state_check::execute $folder iverilog.log iverilog -g2005 -o bench.vvp bench.v model.v
    set outputs [dict keys [dict filter [dict get $topology ports] script {port info} {
        expr {[dict get $info class] eq "output"}
    }]]
    set text [::lineslice::state_check::execute $folder vvp.log vvp -n bench.vvp]
    return [list $steps [::lineslice::state_check::parse_model $text [llength $steps] $outputs]]
}

proc state_levels {levels count output} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [dict get $levels [list $index $output]]
    }
    return $result
}

# sequence

test "the sequence raises each input and drops it again while CK is high" {
    set steps [state_steps]
    foreach input {A B C D} {
        expect_equal [llength [state_rise_and_fall $steps CK $input]] 1
    }
}

test "the sequence evaluates with every input low" {
    set found 0
    foreach step [state_steps] {
        set values [dict get $step values]
        if {[dict get $values CK] && ![dict get $values A] && ![dict get $values B]
            && ![dict get $values C] && ![dict get $values D]} {
            incr found
        }
    }
    expect_equal [expr {$found > 0}] 1
}

test "the sequence drops inputs while CK is low and sets each one a step before CK rises" {
    set steps [state_steps]
    foreach input {A B C D} {
        set falls 0
        set early 0
        for {set index 1} {$index + 1 < [llength $steps]} {incr index} {
            set before [dict get [lindex $steps [expr {$index - 1}]] values]
            set now [dict get [lindex $steps $index] values]
            set next [dict get [lindex $steps [expr {$index + 1}]] values]
            if {[dict get $before $input] && ![dict get $now $input] && ![dict get $now CK]} {
                incr falls
            }
            # risen with CK low, held while CK rises a whole step later
            if {![dict get $before $input] && [dict get $now $input] && ![dict get $now CK]
                && [dict get $next CK] && [dict get $next $input]} {
                incr early
            }
        }
        expect_equal [expr {$falls > 0 && $early > 0}] 1
    }
    expect_equal [expr {$::lineslice::state_check::step >= 0.3}] 1
}

test "no step moves the clock and a data input together" {
    set before [dict create CK 0 A 0 B 0 C 0 D 0]
    foreach step [state_steps] {
        set now [dict get $step values]
        set clock [expr {[dict get $now CK] != [dict get $before CK]}]
        set data [expr {[llength [lmap input {A B C D} {
            if {[dict get $now $input] != [dict get $before $input]} {set input} else continue
        }]] > 0}]
        if {$clock && $data} {
            error "step '[dict get $step label]' moves both"
        }
        set before $now
    }
}

test "every bit of a tiled cell runs the same pattern" {
    set groups [::lineslice::state_check::groups [state_domino_x3]]
    expect_equal $groups {{CK_0 {A0 B0 C0 D0}} {CK_1 {A1 B1 C1 D1}} {CK_2 {A2 B2 C2 D2}}}
    foreach step [::lineslice::state_check::sequence $groups] {
        set values [dict get $step values]
        foreach name {CK A B C D} {
            expect_equal [dict get $values [::lineslice::bit_net $name 2]] [dict get $values [::lineslice::bit_net $name 0]]
        }
    }
}

test "a static cell has nothing to check" {
    expect_error {::lineslice::state_check::groups [::lineslice::topology_of inv_1]} "*inv_1 holds no dynamic node*"
}

# parsers

test "a whole bench output and ngspice log parse" {
    set count [llength [state_steps]]
    set levels [::lineslice::state_check::parse_model [state_read dom_or4_k3_vvp.txt] $count Y]
    set voltages [::lineslice::state_check::parse_netlist [state_read dom_or4_k3_typ.txt] $count Y]
    expect_equal [dict size $levels] $count
    expect_equal [dict get $levels {3 Y}] 1
    expect_equal [dict get $voltages {3 Y}] 1.2
    expect_equal [::lineslice::state_check::compare $levels $voltages 1.2] {}
}

test "a garbled, doubled, stray or missing line of the bench output fails" {
    set count [llength [state_steps]]
    set text [state_read dom_or4_k3_vvp.txt]
    expect_error {::lineslice::state_check::parse_model [string map {"sample 7 Y 1" "sample 7 Y high"} $text] $count Y} \
        "*unreadable line of the model's simulation: 'sample 7 Y high'"
    expect_error {::lineslice::state_check::parse_model [string map {"sample 7 Y 1\n" ""} $text] $count Y} \
        "*model's simulation has no sample 7 of Y"
    expect_error {::lineslice::state_check::parse_model [string map {"sample 7 Y 1\n" "sample 7 Y 1\nsample 7 Y 1\n"} $text] $count Y} \
        "*printed sample 7 of Y twice"
    expect_error {::lineslice::state_check::parse_model [string map {"sample 7 Y 1\n" "sample 7 Y 1\nsample 40 Y 1\n"} $text] $count Y} \
        "*sample 40 of Y, which the sequence does not hold"
    expect_error {::lineslice::state_check::parse_model [string map {"sample end\n" ""} $text] $count Y} \
        "*model's simulation stopped before its last sample"
    expect_error {::lineslice::state_check::parse_model "" $count Y} "*stopped before its last sample"
}

test "an undriven model reads as x and differs rather than failing" {
    set count [llength [state_steps]]
    set text [string map {"sample 0 Y 0" "sample 0 Y x"} [state_read dom_or4_k3_vvp.txt]]
    set levels [::lineslice::state_check::parse_model $text $count Y]
    set voltages [::lineslice::state_check::parse_netlist [state_read dom_or4_k3_typ.txt] $count Y]
    set differing [::lineslice::state_check::compare $levels $voltages 1.2]
    expect_equal [llength $differing] 1
    expect_equal [lrange [lindex $differing 0] 0 2] {0 Y x}
}

test "a failed measurement, a garbled or missing line of the ngspice log fails" {
    set count [llength [state_steps]]
    expect_error {::lineslice::state_check::parse_netlist [state_read dom_or4_k3_typ_failed_measure.txt] $count Y} \
        "*unreadable line of the netlist's simulation: 'sample 39 Y '"
    set text [state_read dom_or4_k3_typ.txt]
    expect_error {::lineslice::state_check::parse_netlist [string map {"sample 2 Y 1.2\n" "sample 2 Y 1.2 V\n"} $text] $count Y} \
        "*unreadable line*'sample 2 Y 1.2 V'"
    expect_error {::lineslice::state_check::parse_netlist [string map {"sample 2 Y 1.2\n" ""} $text] $count Y} \
        "*netlist's simulation has no sample 2 of Y"
    expect_error {::lineslice::state_check::parse_netlist [string map {"sample 2 Y 1.2\n" "sample 2 OUT 1.2\n"} $text] $count Y} \
        "*sample 2 of OUT, which the sequence does not hold"
    expect_error {::lineslice::state_check::parse_netlist [string map {"sample end" "sample en"} $text] $count Y} \
        "*unreadable line*"
    expect_error {::lineslice::state_check::parse_netlist [string map {"sample end" ""} $text] $count Y} \
        "*netlist's simulation stopped before its last sample"
}

# comparer

proc state_samples {count value} {
    set result [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict set result [list $index Y] $value
    }
    return $result
}

test "one differing sample is found first or last, whichever side is wrong" {
    foreach index {0 39} {
        foreach {wrong volts} {0 1.2 1 0.0} {
            set levels [state_samples 40 [expr {!$wrong}]]
            dict set levels [list $index Y] $wrong
            set voltages [state_samples 40 $volts]
            set differing [::lineslice::state_check::compare $levels $voltages 1.2]
            expect_equal $differing [list [list $index Y $wrong $volts]]
        }
    }
}

test "a sample at the threshold reads as 0, just past it as 1, and either is unsettled" {
    set levels [state_samples 3 0]
    set voltages [dict create {0 Y} 0.119 {1 Y} 0.121 {2 Y} 0.6]
    expect_equal [lmap sample [::lineslice::state_check::compare $levels $voltages 1.2] {lindex $sample 0}] {1 2}
    set levels [state_samples 3 1]
    set voltages [dict create {0 Y} 1.081 {1 Y} 1.079 {2 Y} 0.601]
    expect_equal [lmap sample [::lineslice::state_check::compare $levels $voltages 1.2] {lindex $sample 0}] {1 2}
}

test "sample counts that differ between the two simulations fail, either way round" {
    set levels [state_samples 40 0]
    set voltages [state_samples 39 0.0]
    expect_error {::lineslice::state_check::compare $levels $voltages 1.2} "*model's simulation holds 40 samples and the netlist's 39*"
    expect_error {::lineslice::state_check::compare $voltages $levels 1.2} "*model's simulation holds 39 samples and the netlist's 40*"
}

test "a differing sample names its time, step, both levels and the voltage" {
    set lines [::lineslice::state_check::report dom_or4_k3 typ [state_steps] {{3 Y 0 1.2} {5 Y 0 0.6}}]
    expect_equal [lindex $lines 0] "state check: dom_or4_k3 typ differs at 3.950 ns, step 3 (A falls while CK is high): model Y=0, netlist Y=1 (1.200 V)"
    expect_equal [lindex $lines 1] "state check: dom_or4_k3 typ differs at 5.950 ns, step 5 (CK rises, inputs low): model Y=0, netlist Y=0 (0.600 V, not settled)"
}

# netlist deck

test "the deck drives every input, loads Y with 10 fF and reads each sample" {
    set PDK_ROOT [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set ::env(PDK_ROOT) $PDK_ROOT
    set steps [state_steps]
    set deck [::lineslice::state_check::deck [state_domino] slow \
        [file join $state_tests cases char dom_or4_k3.spice] $steps]
    expect_equal [regexp -line {^\.lib \S+cornerMOSlv\.lib mos_ss$} $deck] 1
    expect_equal [regexp -line {^Cl_Y Y 0 10f$} $deck] 1
    expect_equal [regexp -line {^Xdut A B C D CK Y CK1 CK2 CK3 VDD VSS dom_or4_k3$} $deck] 1
    expect_equal [regexp -all -line {^meas tran s\d+_y find v\(Y\) at=} $deck] [llength $steps]
    expect_equal [regexp -line {^set num_threads=1$} $deck] 1
    # CK rises at 1 ns with a 40 ps edge, which covers the swing in 66.7 ps
    expect_equal [regexp -line {^Vp_CK CK 0 PWL\(0 0 1\.0000n 0\.0 1\.0667n 1\.08 } $deck] 1
    expect_error {::lineslice::state_check::deck [state_domino] typ \
        [file join $state_tests cases char inv_1.spice] $steps} "*holds no subcircuit dom_or4_k3"
}

# Verilog of the dynamic cells

test "the domino model holds its node and keeps Y when an input falls while CK is high" {
    set text [::lineslice::netlist::verilog [state_domino]]
    expect_equal [regexp -line {^    reg dynamic;$} $text] 1
    expect_equal [regexp -line {^    assign Y = ~dynamic;$} $text] 1
    lassign [state_simulate [state_domino] $text domino] steps levels
    expect_equal [state_levels $levels [llength $steps] Y] [state_expected $steps CK {A B C D} domino]
    set index [state_rise_and_fall $steps CK A]
    expect_equal [dict get $levels [list [expr {$index + 1}] Y]] 1
}

test "the DOE model holds its node and keeps Y low when an input falls while CK is high" {
    set text [::lineslice::netlist::verilog [state_doe]]
    expect_equal [regexp -line {^    reg dynamic;$} $text] 1
    expect_equal [regexp -line {^    assign Y = CK & dynamic;$} $text] 1
    lassign [state_simulate [state_doe] $text doe] steps levels
    expect_equal [state_levels $levels [llength $steps] Y] [state_expected $steps CK {A B C D} doe]
    set index [state_rise_and_fall $steps CK A]
    expect_equal [dict get $levels [list [expr {$index + 1}] Y]] 0
}

test "each bit of a tiled domino cell holds a node of its own" {
    set text [::lineslice::netlist::verilog [state_domino_x3]]
    foreach bit {0 1 2} {
        expect_equal [regexp -line "^    reg X${bit}_dynamic;\$" $text] 1
        expect_equal [regexp -line "^    assign Y$bit = ~X${bit}_dynamic;\$" $text] 1
    }
    lassign [state_simulate [state_domino_x3] $text domino_x3] steps levels
    foreach bit {0 1 2} {
        expect_equal [state_levels $levels [llength $steps] Y$bit] \
            [state_expected $steps CK_$bit [list A$bit B$bit C$bit D$bit] domino]
    }
}

test "the combinational model flips Y where the held one does not" {
    set model [state_read dom_or4_k3_combinational.v]
    lassign [state_simulate [state_domino] $model combinational] steps levels
    set index [state_rise_and_fall $steps CK A]
    expect_equal [dict get $levels [list [expr {$index + 1}] Y]] 0
}

test "a state without a model, or a node named as a port, is refused" {
    set topology [state_domino]
    expect_error {::lineslice::netlist::verilog [dict remove $topology model]} "*needs both state and model"
    dict set topology state {Y {clock CK discharge A}}
    expect_error {::lineslice::netlist::verilog $topology} "*state node Y has the name of a port"
}

# the committed views of static slices, written again with their own delays
test "static slices come out as committed" {
    foreach cell {inv_1 tap_end} {
        set path [file join $state_tests .. views $cell $cell.v]
        set committed [::lineslice::state_check::read_text $path]
        set delays [lmap {- input output rise fall} [regexp -all -inline -line \
            {^\s+\((\S+) => (\S+)\) = \((\S+), (\S+)\);$} $committed] {list $input $output $rise $fall}]
        expect_equal [::lineslice::netlist::verilog [::lineslice::topology_of $cell] $delays] $committed
    }
}

# command line

proc state_cli {args} {
    set work [file join $::state_scratch work]
    set code [catch {exec [info nameofexecutable] $::state_script -work $work {*}$args 2>@1} output]
    set status [expr {$code ? [lindex $::errorCode 2] : 0}]
    return [list $status $output]
}

test "a missing file, a static cell, a bad model or an unknown corner cannot run" {
    lassign [state_cli -model [file join $state_cases nokit.v] dom_or4_k3] status output
    expect_equal $status 2
    expect_equal [string match "*dom_or4_k3 cannot run: dom_or4_k3: no file *nokit.v*" $output] 1
    lassign [state_cli -model [file join $state_cases garbled.v] -netlist [file join $state_tests cases char dom_or4_k3.spice] dom_or4_k3] status output
    expect_equal $status 2
    expect_equal [string match "*cannot run: iverilog failed*" $output] 1
    lassign [state_cli -model [file join $state_cases garbled.v] -netlist [file join $state_tests cases char inv_1.spice] inv_1] status output
    expect_equal $status 2
    expect_equal [string match "*inv_1 holds no dynamic node*" $output] 1
    lassign [state_cli -corner hot dom_or4_k3] status output
    expect_equal $status 2
    expect_equal [string match "*unknown corner 'hot'*" $output] 1
    lassign [state_cli -model x.v dom_or4_k3 doe_nor4_k3] status output
    expect_equal $status 2
}

file delete -force $state_scratch

if {!$::harness::in_runner} {
    summary
}
