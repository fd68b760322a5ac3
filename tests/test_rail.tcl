# Rail drop bench: network, placement, logs, worst drop and the script's refusals

set rail_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $rail_tests harness.tcl]
}
source [file join $rail_tests .. tcl lineslice rail.tcl]
set rail_cases [file join $rail_tests cases rail]
set rail_script [file join $rail_tests .. scripts rail_drop.tcl]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

proc rail_text {name} {
    set channel [open [file join $::rail_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc rail_run {args} {
    set command [list [info nameofexecutable] $::rail_script {*}$args]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

# The hand-worked case: a tap slice T (0 to 4 um) and a stage S (4 to 8 um) on a rail of
# 0.5 ohm/um (0.11 ohm/sq, 0.22 um). T's VDD stack has one Via1 at 1 um, a column of two
# squares (0.2 ohm) and two pad cuts (Via2 4 ohm, Via3 6 ohm); its VSS stack has Via1 at
# 0.5 and 1.5 um on a bar of 0.1 ohm each side of the column at 1 um, a column of one
# square (0.1 ohm) and one pad cut.
set rail_values {metal1 0.11 metal2 0.1 via1 10 via2 4 via3 6}
set rail_pair [list \
    [dict create name T cell tap_end left 0.0 width 4.0 mirror 0 nets {} draws {} stacks [list \
        [dict create net VDD cuts {1.0} cut_y 3.6 bar_width 0.4 column 1.0 column_width 0.5 pad_y 2.6 pad_cuts 2] \
        [dict create net VSS cuts {0.5 1.5} cut_y 0.2 bar_width 0.5 column 1.0 column_width 0.5 pad_y 0.7 pad_cuts 1]]] \
    [dict create name S cell dom_or4_k3 left 4.0 width 4.0 mirror 0 nets {} draws {} stacks {}]]

proc rail_ohm {network net slice} {
    return [::lineslice::rail::resistance $network $net [dict get $network nodes $slice centre $net]]
}

# network

# VDD: stack 10 + 0.2 + 4/2 + 6/2 = 15.2 ohm; T's centre is 0.5 ohm from the cut and S's
# 2 ohm further. VSS: from the column joint 0.1 + 4 + 6 = 10.1 ohm to the stripe; the cut at
# 1.5 um reaches the joint through 10.1 ohm, or through the rail (0.5) and the other cut
# for 10.6, so T's centre 0.25 ohm beyond it sees 0.25 + 10.1 || 10.6 + 10.1 ohm.
test "two slices: the resistance of each to its stripe is the hand-worked one" {
    set network [::lineslice::rail::network $rail_pair $rail_values 0.22]
    set parallel [expr {10.1 * 10.6 / (10.1 + 10.6)}]
    foreach {net slice expected} [list VDD T 15.7 VDD S 17.7 \
            VSS T [expr {0.25 + $parallel + 10.1}] VSS S [expr {2.25 + $parallel + 10.1}]] {
        set ohm [rail_ohm $network $net $slice]
        if {abs($ohm - $expected) > 1e-9} {
            error "$net of $slice: $ohm ohm, expected $expected"
        }
    }
}

test "two slices: the network holds each rail piece, cut and column once" {
    set network [::lineslice::rail::network $rail_pair $rail_values 0.22]
    set resistors [dict get $network resistors]
    expect_equal [llength [lsearch -all -glob -index 0 $resistors rvdd_*]] 8
    expect_equal [llength [lsearch -all -glob -index 0 $resistors rvss_*]] 10
    set rail [lsearch -inline -exact -index 0 $resistors rvdd_rail_1]
    expect_equal [lrange $rail 1 2] {vdd_rail_1 vdd_rail_2}
    expect_equal [format %.6f [lindex $rail 3]] 2.000000
    expect_equal [llength [lsearch -all -glob -index 0 $resistors rvss_T_0_via1_*]] 2
    expect_equal [llength [lsearch -all -glob -index 0 $resistors rvdd_T_0_via3_*]] 2
}

test "ngspice finds the hand-worked drop of 1 mA drawn at S: 17.7 mV on VDD" {
    set network [::lineslice::rail::network $rail_pair $rail_values 0.22]
    set folder [file join $::rail_tests .. build rail_tests hand]
    file mkdir $folder
    set lines [list "* hand-worked rail" ".param vdd=1.2" {*}[::lineslice::rail::network_lines $network]]
    set node [dict get $network nodes S centre VDD]
    lappend lines "Isink $node 0 1m" ".control" "set num_threads=1" "op" \
        "print v(vdd_stripe)-v($node)" ".endc" ".end"
    set channel [open [file join $folder hand.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec sh -c {cd "$1" && ngspice -b hand.sp 2>&1} sh $folder]
    if {![regexp {=\s*([-0-9.e+]+)} [lindex [regexp -all -inline -line {^v\(vdd_stripe\).*$} $output] end] -> drop]} {
        error "no drop in ngspice's output: $output"
    }
    if {abs($drop - 0.0177) > 1e-9} {
        error "drop $drop V, expected 0.0177 V"
    }
}

test "a mirrored tap slice has its cuts from its right edge" {
    set mirrored [lreplace $rail_pair 0 0 [dict replace [lindex $rail_pair 0] mirror 1]]
    set network [::lineslice::rail::network $mirrored $rail_values 0.22]
    # the VDD cut now sits at 3 um, 1 um from T's centre and 3 um from S's
    expect_equal [format %.6f [rail_ohm $network VDD T]] 15.700000
    expect_equal [format %.6f [rail_ohm $network VDD S]] 16.700000
}

test "a net without a stack fails" {
    set pair [lreplace $rail_pair 0 0 [dict replace [lindex $rail_pair 0] stacks \
        [lrange [dict get [lindex $rail_pair 0] stacks] 0 0]]]
    expect_error {::lineslice::rail::network $pair $rail_values 0.22} "*no supply stack on VSS"
}

# values

test "a missing value fails" {
    expect_error {::lineslice::rail::network $rail_pair {metal1 0.11 metal2 0.1 via1 10 via3 6} 0.22} \
        "*no value for via2"
}

test "a garbled, zero or negative value fails" {
    foreach bad {9x 0 -4} {
        expect_error {::lineslice::rail::network $rail_pair [dict replace $rail_values via2 $bad] 0.22} \
            "*value of via2 is '$bad', not a positive number"
    }
    expect_error {::lineslice::rail::network $rail_pair $rail_values 0} "*rail width '0'*"
}

test "an unknown value set fails, the kit's two sets hold every value" {
    expect_error {::lineslice::rail::values nominal} "*unknown value set 'nominal'; known: typ, most"
    expect_equal [dict get [::lineslice::rail::values typ] via1] 9.0
    expect_equal [dict get [::lineslice::rail::values most] via3] 20.0
}

# stacks

test "the tap slice's stacks come from the template: four Via1, two pad cuts, columns apart" {
    set stacks [::lineslice::rail::stacks tap_end]
    expect_equal [lmap stack $stacks {dict get $stack net}] {VSS VDD}
    foreach stack $stacks {
        expect_equal [llength [dict get $stack cuts]] 4
        expect_equal [dict get $stack pad_cuts] 2
    }
    expect_equal [lmap stack $stacks {dict get $stack column}] {2.16 3.12}
    expect_equal [format %.3f [dict get [lindex $stacks 1] cut_y]] 3.565
}

test "the driver has a pair of stacks at each of its template columns, a stage has none" {
    set stacks [::lineslice::rail::stacks clkdrv3]
    set columns [dict get $::lineslice::template::supply_stacks clkdrv3]
    expect_equal [llength $stacks] [expr {2 * [llength $columns]}]
    set first [expr {[lindex $columns 0] * $::lineslice::template::column_pitch}]
    expect_equal [format %.3f [lindex [dict get [lindex $stacks 0] cuts] 0]] [format %.3f [expr {$first + 1.715}]]
    expect_equal [format %.3f [dict get [lindex $stacks 1] column]] [format %.3f [expr {$first + 3.12}]]
    expect_equal [::lineslice::rail::stacks dom_or4_k3] {}
}

# placement

test "placement reads the slices left to right with their edges" {
    set placement [::lineslice::rail::placement [rail_text chain/mag/short.mag] short.mag]
    expect_equal [lmap slice $placement {dict get $slice cell}] {tap_end dom_or4_k3 tap_end}
    expect_equal [lmap slice $placement {format %.2f [dict get $slice left]}] {0.00 3.84 11.52}
    expect_equal [format %.2f [dict get [lindex $placement 1] width]] 7.68
}

test "a slice flipped about x or off the row, a gap, or another cell in a place fails" {
    set text [rail_text chain/mag/short.mag]
    set flipped [string map {"transform 1 0 768 0 1 0" "transform 1 0 768 0 -1 756"} $text]
    expect_error {::lineslice::rail::placement $flipped short.mag} "*dom_or4_k3_0 is rotated, flipped about x or moved off the row*"
    set raised [string map {"transform 1 0 768 0 1 0" "transform 1 0 768 0 1 20"} $text]
    expect_error {::lineslice::rail::placement $raised short.mag} "*dom_or4_k3_0 is rotated, flipped about x or moved off the row*"
    set chain [::lineslice::rail::subcircuit [rail_text chain/spice/short.spice] short short.spice]
    set gap [string map {"transform 1 0 2304 0 1 0" "transform 1 0 2400 0 1 0"} $text]
    expect_error {::lineslice::rail::slices [::lineslice::rail::placement $gap short.mag] [dict get $chain instances]} \
        "*X2 starts at 12.0 um, not at the previous slice's edge 11.52 um"
    set swapped [string map {"use dom_or4_k3  dom_or4_k3_0" "use inv_1  inv_1_0"} $text]
    expect_error {::lineslice::rail::slices [::lineslice::rail::placement $swapped short.mag] [dict get $chain instances]} \
        "*X1 is dom_or4_k3 in the schematic, but inv_1 stands in its place in the layout"
    expect_error {::lineslice::rail::placement [string map {"magscale 1 2" "magscale 1 1"} $text] short.mag} \
        "*not a layout at magscale 1 2"
}

test "the head runs from the first slice to the second tap slice" {
    set slices {}
    foreach cell {tap_end clkdrv3 dom_or4_k3 dom_or4_k3 dom_or4_k3 tap_end dom_or4_k3 tap_end} {
        lappend slices [dict create name X[llength $slices] cell $cell]
    }
    expect_equal [llength [::lineslice::rail::head $slices]] 6
    expect_error {::lineslice::rail::head [lrange $slices 0 4]} "*fewer than two tap slices*"
}

# deck

test "the deck puts every slice on its own rail nodes, ties unused inputs there and clocks CK2 a third late" {
    set chain [::lineslice::rail::subcircuit [rail_text chain/spice/short.spice] short short.spice]
    dict set chain cell short
    set slices [::lineslice::rail::slices \
        [::lineslice::rail::placement [rail_text chain/mag/short.mag] short.mag] [dict get $chain instances]]
    set ports [dict create tap_end {D CK1 CK2 CK3 VDD VSS} dom_or4_k3 {A B C D CK Y CK1 CK2 CK3 VDD VSS}]
    set network [::lineslice::rail::network $slices typ 0.22]
    set deck [::lineslice::rail::deck title {.param vdd=1.2} $chain $slices $ports {} $network]
    set vdd [dict get $network nodes X1 centre VDD]
    set vss [dict get $network nodes X1 centre VSS]
    expect_equal [regexp -line "^X1 IN $vss $vss $vss CK2 OUT CK1 CK2 CK3 $vdd $vss dom_or4_k3\$" $deck] 1
    expect_equal [regexp -line {^VCK2 CK2 0 PULSE\(0 \{vdd\} 0\.333333n 0\.02n 0\.02n 0\.48n 1n\)$} $deck] 1
    # CK2 evaluates X1, so IN follows CK1 by 100 ps in even cycles
    expect_equal [regexp -line {^VIN IN 0 PWL\(0n 0 0\.1n 0 0\.12n \{vdd\} 0\.6n \{vdd\} 0\.62n 0 2\.1n 0 } $deck] 1
    expect_equal [regexp -line {^set num_threads=1$} $deck] 1
    expect_equal [llength [regexp -all -line -inline {^meas tran low[0-9]+ min } $deck]] 3
}

test "IN follows CK3 where the first stage runs on CK1" {
    set timing [::lineslice::rail::timing 3 1]
    expect_equal [format %.4f [lindex [dict get $timing input] 2]] 0.7667
    expect_equal [lmap time [lrange [dict get $timing samples] 0 1] {format %.2f $time}] {4.50 5.50}
}

test "a port the bench cannot drive fails" {
    set chain [dict create cell short ports {IN OUT CK1 CK2 CK3 SEL VDD VSS}]
    set instances [dict get [::lineslice::rail::subcircuit [rail_text chain/spice/short.spice] short short.spice] instances]
    set slices [::lineslice::rail::slices \
        [::lineslice::rail::placement [rail_text chain/mag/short.mag] short.mag] $instances]
    set ports [dict create tap_end {D CK1 CK2 CK3 VDD VSS} dom_or4_k3 {A B C D CK Y CK1 CK2 CK3 VDD VSS}]
    set network [::lineslice::rail::network $slices typ 0.22]
    expect_error {::lineslice::rail::deck title {} $chain $slices $ports {} $network} "*no drive for port SEL of short"
}

# a driver that draws each phase at its own pin

test "the driver's devices and supply capacitors go to the phase they are reached from" {
    set split [::lineslice::rail::split_netlist [rail_text chain/extracted/clkdrv3.spice] clkdrv3 clkdrv3.spice]
    expect_equal [dict get $split cell] clkdrv3_phases
    expect_equal [dict get $split phases] {1 2 3}
    set text [dict get $split text]
    expect_equal [regexp -line {^\.subckt clkdrv3_phases D PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS VDD_PH1 VDD_PH2 VDD_PH3 VSS_PH1 VSS_PH2 VSS_PH3$} $text] 1
    expect_equal [regexp -line {^X2 CK1 ph1_inverted VDD_PH1 VDD_PH1 sg13_lv_pmos } $text] 1
    expect_equal [regexp -line {^X9 ph3_inverted PH3 VSS_PH3 VSS_PH3 sg13_lv_nmos } $text] 1
    expect_equal [regexp -line {^C2 CK3 VDD_PH3 5f$} $text] 1
    # D belongs to no phase, and a capacitor between two phases touches no supply
    expect_equal [regexp -line {^C3 D VSS 1f$} $text] 1
    expect_equal [regexp -line {^C4 CK1 CK2 1f$} $text] 1
    expect_equal [regexp -line {^\.ends clkdrv3_phases$} $text] 1
}

test "a device between two phases, or a phase that draws nothing, fails; a stage is not split" {
    set text [rail_text chain/extracted/clkdrv3.spice]
    set joined [string map {"X11 CK3 ph3_inverted" "X11 CK3 ph2_inverted"} $text]
    expect_error {::lineslice::rail::split_netlist $joined clkdrv3 joined.spice} "*X11 joins phases 2 and 3"
    set idle [join [lsearch -all -inline -not -regexp [split $text \n] {^X(8|9|10|11) }] \n]
    expect_error {::lineslice::rail::split_netlist $idle clkdrv3 idle.spice} "*no device of phase 3 draws from a supply"
    expect_equal [::lineslice::rail::split_netlist [rail_text chain/extracted/dom_or4_k3.spice] dom_or4_k3 stage.spice] {}
}

test "the driver's PH pins are read from its layout" {
    set pins [::lineslice::rail::pins [rail_text chain/mag/clkdrv3.mag] clkdrv3.mag]
    expect_equal [lmap phase {1 2 3} {format %.2f [dict get $pins PH$phase]}] {6.96 23.28 39.60}
}

test "a place where a slice draws apart is a rail node of its own, the centre stays" {
    set pair [lreplace $rail_pair 1 1 [dict replace [lindex $rail_pair 1] draws {PH1 1.0}]]
    set network [::lineslice::rail::network $pair $rail_values 0.22]
    expect_equal [dict keys [dict get $network nodes S]] {centre PH1}
    # PH1 of S sits at 5 um, 4 um from the VDD cut: 2 + 15.2 ohm
    set ohm [::lineslice::rail::resistance $network VDD [dict get $network nodes S PH1 VDD]]
    expect_equal [format %.6f $ohm] 17.200000
    expect_equal [format %.6f [rail_ohm $network VDD S]] 17.700000
}

# logs

set rail_points {X0 centre X1 centre X2 centre}

test "a whole log gives each slice's drop from the stripe" {
    set result [::lineslice::rail::parse_log [rail_text logs/whole.txt] $rail_points 8 whole.txt]
    set drops [::lineslice::rail::drops $result]
    expect_equal [lmap entry $drops {format "%s %.4f %s %.4f %s" {*}$entry}] \
        {{X0 0.0020 centre 0.0030 centre} {X1 0.0120 centre 0.0050 centre} {X2 0.0010 centre 0.0008 centre}}
    expect_equal [::lineslice::rail::runs $result] ""
}

test "a slice's drop is the worst of its places, whichever comes first" {
    foreach order {{centre PH1} {PH1 centre}} {
        set text "rail stripe 1.2\n"
        foreach label $order {
            append text [expr {$label eq "PH1" ? "rail slice X1 PH1 1.180 0.004\n" : "rail slice X1 centre 1.190 0.006\n"}]
        }
        foreach index {0 1 2 3 4 5 6 7} {
            append text "rail out $index [expr {$index % 2 ? 0.0 : 1.2}]\n"
        }
        append text "rail end\n"
        set drops [::lineslice::rail::drops [::lineslice::rail::parse_log $text {X1 {centre PH1}} 8 made.txt]]
        lassign [lindex $drops 0] name vdd vdd_place vss vss_place
        expect_equal [list $name [format %.3f $vdd] $vdd_place [format %.3f $vss] $vss_place] {X1 0.020 PH1 0.006 centre}
    }
}

test "a missing or doubled slice, a garbled number, a short or unended log fails" {
    foreach {name pattern} {
        no_slice.txt "*no measurement of X1 centre"
        garbled.txt "*'1.19x' is not a number*"
        short_out.txt "*7 samples of OUT, expected 8"
        unended.txt "*ngspice stopped before the end of the deck"
        doubled.txt "*X1 centre printed twice"
    } {
        expect_error {::lineslice::rail::parse_log [rail_text logs/$name] $rail_points 8 $name} $pattern
    }
    expect_error {::lineslice::rail::parse_log [rail_text logs/whole.txt] {X0 centre X1 {centre PH1} X2 centre} 8 whole.txt} \
        "*no measurement of X1 PH1"
}

test "OUT stuck high or at VDD/2 means the chain did not run" {
    set result [::lineslice::rail::parse_log [rail_text logs/whole.txt] $rail_points 8 whole.txt]
    dict set result out {1.2 0.0 1.2 1.2 0.0 1.2 0.0 1.2}
    expect_error {error [::lineslice::rail::runs $result]} "OUT does not alternate: observed cycles 2 and 3 both read 1"
    dict set result out {1.2 0.0 0.6 0.0 1.2 0.0 1.2 0.0}
    expect_error {error [::lineslice::rail::runs $result]} "OUT is at VDD/2 in observed cycle 2"
}

# worst and limit

test "the worst drop is found whichever slice and net come first" {
    set drops {{X0 0.010 centre 0.004 centre} {X1 0.003 centre 0.017 PH2} {X2 0.012 centre 0.001 centre}}
    expect_equal [::lineslice::rail::worst $drops] {X1 VSS 0.017 PH2}
    expect_equal [::lineslice::rail::worst [lreverse $drops]] {X1 VSS 0.017 PH2}
    set drops {{X0 0.010 centre 0.004 centre} {X1 0.017 centre 0.003 centre} {X2 0.012 centre 0.001 centre}}
    expect_equal [::lineslice::rail::worst $drops] {X1 VDD 0.017 centre}
    expect_equal [::lineslice::rail::worst [lreverse $drops]] {X1 VDD 0.017 centre}
}

test "the head's worst leaves out the slices past it, in either order" {
    set drops {{X0 0.010 centre 0.004 centre} {X1 0.003 centre 0.009 centre} {X2 0.020 centre 0.001 centre}}
    expect_equal [::lineslice::rail::worst $drops {X0 X1}] {X0 VDD 0.010 centre}
    expect_equal [::lineslice::rail::worst [lreverse $drops] {X0 X1}] {X0 VDD 0.010 centre}
    expect_error {::lineslice::rail::worst $drops {X7}} "*no slice to judge"
}

test "23.999 mV passes, 24 mV and 24.001 mV miss" {
    expect_equal [::lineslice::rail::passes 0.023999] 1
    expect_equal [::lineslice::rail::passes 0.024] 0
    expect_equal [::lineslice::rail::passes 0.024001] 0
}

test "a listed miss does not fail, an unlisted one does" {
    set pending "project:spec:rail_drop:chain_x:rail_drop_head_most_mv   head at the most 24.33 mV\n"
    lassign [::lineslice::rail::judge chain_x {rail_drop_mv 0.013 rail_drop_head_most_mv 0.02433} $pending] verdicts problems
    expect_equal $verdicts {rail_drop_mv passes rail_drop_head_most_mv {listed miss}}
    expect_equal $problems {}
    lassign [::lineslice::rail::judge chain_x {rail_drop_mv 0.0241 rail_drop_head_most_mv 0.02433} $pending] verdicts problems
    expect_equal [dict get $verdicts rail_drop_mv] miss
    expect_equal [llength $problems] 1
}

test "a listed row whose figure passes, or names no figure, fails" {
    set pending "project:spec:rail_drop:chain_x:rail_drop_head_most_mv   row\nproject:spec:rail_drop:chain_x:rail_drop_tail_mv   row\n"
    lassign [::lineslice::rail::judge chain_x {rail_drop_mv 0.013 rail_drop_head_most_mv 0.023999} $pending] verdicts problems
    expect_equal [llength $problems] 2
    expect_equal [string match "*rail_drop_head_most_mv passes; remove the row" [lindex $problems 0]] 1
    expect_equal [string match "*has no figure rail_drop_tail_mv" [lindex $problems 1]] 1
}

test "a row of another chain does not list this chain's miss" {
    set pending "project:spec:rail_drop:chain_y:rail_drop_mv   row\nproject:spec:rail_drop:chain_x_s16:rail_drop_mv   row\n"
    lassign [::lineslice::rail::judge chain_x {rail_drop_mv 0.03} $pending] verdicts problems
    expect_equal $verdicts {rail_drop_mv miss}
    expect_equal [llength $problems] 1
}

# the script

test "the script runs the short chain, prints both figures and passes" {
    lassign [rail_run -build [file join $rail_cases chain] -extracted [file join $rail_cases chain extracted] \
        -netlist [file join $rail_cases short_flat.spice] \
        -work [file join $rail_tests .. build rail_tests short] short] code output
    expect_equal $code 0
    expect_equal [regexp -line {^rail_drop_mv = [0-9]+\.[0-9]{3}$} $output] 1
    expect_equal [regexp -line {^rail_drop_head_most_mv = [0-9]+\.[0-9]{3}$} $output] 1
    expect_equal [regexp -line {^passes head \(X0 to X2\), most resistances} $output] 1
}

test "the script splits the driver by phase and names the place of the worst drop" {
    lassign [rail_run -build [file join $rail_cases chain] -extracted [file join $rail_cases chain extracted] \
        -work [file join $rail_tests .. build rail_tests driven] driven] code output
    expect_equal $code 0
    expect_equal [regexp -line {^X1 +clkdrv3 .* PH[123]} $output] 1
    expect_equal [regexp -line {^passes head \(X0 to X3\), most resistances: worst (VDD|VSS) at X[0-3]( PH[123])?, } $output] 1
}

test "the script fails on a missing netlist of a slice" {
    lassign [rail_run -build [file join $rail_cases chain] -extracted [file join $rail_cases tap_only] \
        -work [file join $rail_tests .. build rail_tests missing] short] code output
    expect_equal $code 1
    expect_equal [string match "*no extracted netlist of dom_or4_k3 *dom_or4_k3.spice*" $output] 1
}

test "the script fails where the chain's netlist holds other devices than its slices" {
    lassign [rail_run -build [file join $rail_cases chain] -extracted [file join $rail_cases chain extracted] \
        -netlist [file join $rail_cases short_flat_other_keeper.spice] \
        -work [file join $rail_tests .. build rail_tests other] short] code output
    expect_equal $code 1
    expect_equal [string match "*short_flat_other_keeper.spice differ from those of the slices' netlists*" $output] 1
}

test "the script fails on a missing pending list, and on a listed row that passes" {
    set common [list -build [file join $rail_cases chain] -extracted [file join $rail_cases chain extracted] \
        -netlist [file join $rail_cases short_flat.spice] -work [file join $rail_tests .. build rail_tests pending]]
    lassign [rail_run {*}$common -pending [file join $rail_cases no_such_pending] short] code output
    expect_equal $code 1
    set listed [file join $rail_tests .. build rail_tests pending_listed]
    file mkdir [file dirname $listed]
    set channel [open $listed w]
    puts $channel "project:spec:rail_drop:short:rail_drop_mv   a row of a figure that passes"
    close $channel
    lassign [rail_run {*}$common -pending $listed short] code output
    expect_equal $code 1
    expect_equal [regexp -line {^rail drop: project:spec:rail_drop:short:rail_drop_mv is listed in pending, but rail_drop_mv passes} $output] 1
}

test "the script fails on a missing layout" {
    lassign [rail_run -build [file join $rail_cases chain] -work [file join $rail_tests .. build rail_tests none] \
        chain_dom4_k3] code output
    expect_equal $code 1
    expect_equal [string match "*no layout *chain_dom4_k3.mag*" $output] 1
}

if {!$::harness::in_runner} {
    summary
}
