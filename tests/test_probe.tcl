# Probe geometry of the rules study, computed without Magic

set probe_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $probe_tests harness.tcl]
}
set probe_source [file join $probe_tests .. tcl lineslice]
source [file join $probe_source template.tcl]
source [file join $probe_source rules.tcl]
source [file join $probe_source draw.tcl]
source [file join $probe_source probe.tcl]
::lineslice::rules::load [file join $probe_source rules_ihp_sg13g2.tcl] [file join $probe_source rules_corrected.tcl]

set probe_kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
::lineslice::probe::read_types $probe_kit

# the first kept statement of a kind whose message names a rule
proc probe_statement {kind rule} {
    foreach entry $::lineslice::rules::statements {
        if {[dict get $entry status] eq "kept" && [dict get $entry kind] eq $kind && $rule in [dict get $entry names]} {
            return $entry
        }
    }
    error "no $kind statement names $rule"
}

proc shapes_of {shapes type} {
    return [lsearch -all -inline -index 0 $shapes $type]
}

proc width_of {shape} {
    lassign $shape - x1 y1 x2 y2
    return [format %.3f [expr {$x2 - $x1}]]
}

test "aliases resolve to the tech file's own type names, in order" {
    expect_equal [::lineslice::probe::expand {allm1,diffprobe,*obsm1}] {metal1 rmetal1 iprobe diffprobe obsm1}
    expect_equal [lindex [::lineslice::probe::expand {(ndc,nsc)/m1}] 0] ndiffc
    expect_equal [lindex [::lineslice::probe::expand ndc/a] 0] ndiffc
    expect_error {::lineslice::probe::expand nokit_layer} "probe: layer 'nokit_layer' is neither*"
}

test "a width probe is drawn at the value and at one grid step below" {
    set entry [probe_statement width M1.a]
    set at [::lineslice::probe::shapes $entry 0.16]
    set below [::lineslice::probe::shapes $entry 0.155]
    expect_equal [width_of [lindex [shapes_of $at metal1] 0]] 0.160
    expect_equal [width_of [lindex [shapes_of $below metal1] 0]] 0.155
}

test "a spacing probe leaves exactly the distance between its two shapes" {
    set entry [probe_statement spacing M1.b]
    lassign [shapes_of [::lineslice::probe::shapes $entry 0.175] metal1] left right
    expect_equal [format %.3f [expr {[lindex $right 1] - [lindex $left 3]}]] 0.175
}

test "a contact spaced from poly is a source contact beside a gate" {
    set entry [probe_statement spacing Cnt.f]
    set shapes [::lineslice::probe::shapes $entry 0.11]
    set contact [lindex [shapes_of $shapes ndiffc] 0]
    set gate [lindex [shapes_of $shapes nmos] 0]
    expect_equal [format %.3f [expr {[lindex $gate 1] - [lindex $contact 3]}]] 0.110
    expect_equal [llength [shapes_of $shapes psubdiff]] 0
    expect_equal [llength [shapes_of $shapes psd]] 1
}

test "an N diffusion probe gets a substrate tie, a P one an N-well with its tie" {
    set ndiff [::lineslice::probe::context {{ndiff 0 0 1 1}} {}]
    expect_equal [llength [shapes_of $ndiff psd]] 1
    expect_equal [llength [shapes_of $ndiff nwell]] 0
    set pdiff [::lineslice::probe::context {{pdiff 0 0 1 1}} {}]
    expect_equal [llength [shapes_of $pdiff nwell]] 1
    expect_equal [llength [shapes_of $pdiff nsd]] 1
    lassign [lindex [shapes_of $pdiff nwell] 0] - x1 y1 x2 y2
    expect_equal [expr {$x1 <= -0.62 && $y1 <= -0.62 && $y2 >= 1.62}] 1
}

test "a directional surround leaves the distance on two sides only" {
    set entry [probe_statement surround M1.c1]
    set shapes [::lineslice::probe::shapes $entry 0.05]
    set cuts [shapes_of $shapes polycont]
    expect_equal [llength $cuts] 3
    lassign [::lineslice::probe::bbox $cuts] cx1 cy1 cx2 cy2
    lassign [lindex [shapes_of $shapes metal1] 0] - mx1 my1 mx2 my2
    expect_equal [format %.3f [expr {$cx1 - $mx1}]] 0.050
    expect_equal [format %.3f [expr {$mx2 - $cx2}]] 0.050
    expect_equal [format %.3f [expr {$cy1 - $my1}]] 0.000
}

test "an area probe below the rule is one grid step short on one side" {
    expect_equal [::lineslice::probe::area_sides 0.09 0.3] {0.3 0.3}
    expect_equal [::lineslice::probe::area_sides 0.122 0.3] {0.305 0.4}
    set entry [probe_statement area M1.d]
    lassign [lindex [shapes_of [::lineslice::probe::shapes $entry 0.09] metal1] 0] - x1 y1 x2 y2
    expect_equal [format %.4f [expr {($x2 - $x1) * ($y2 - $y1)}]] 0.0900
    lassign [lindex [shapes_of [::lineslice::probe::shapes $entry 0.0885] metal1] 0] - x1 y1 x2 y2
    expect_equal [format %.4f [expr {($x2 - $x1) * ($y2 - $y1)}]] 0.0885
}

test "an overhang probe runs the diffusion or the poly past the transistor" {
    set entry [probe_statement overhang Gat.c]
    set shapes [::lineslice::probe::shapes $entry 0.175]
    set gate [lindex [shapes_of $shapes nmos] 0]
    set caps [shapes_of $shapes poly]
    expect_equal [llength $caps] 2
    expect_equal [format %.3f [expr {[lindex $gate 2] - [lindex [lindex $caps 0] 2]}]] 0.175
}

test "Magic's message becomes a pattern for the value it prints" {
    set pattern [::lineslice::probe::message_pattern {Metal1 width < %d (M1.a)}]
    expect_equal [string match $pattern {Metal1 width < 0.16 (M1.a)}] 1
    expect_equal [string match $pattern {Metal2 width < 0.2 (M2.a)}] 0
    set pattern [::lineslice::probe::message_pattern {a [b] * c < %a}]
    expect_equal [string match $pattern {a [b] * c < 0.09}] 1
    expect_equal [string match $pattern {a b * c < 0.09}] 0
}

test "a statement the probe cannot draw is refused with its reason, a fault is raised" {
    set entry [dict create kind nokit layers {metal1} value 0.1 options {}]
    expect_error {::lineslice::probe::shapes $entry 0.1} "the probe draws no nokit statement"
    catch {::lineslice::probe::shapes $entry 0.1} message options
    expect_equal [dict get $options -errorcode] {LINESLICE PROBE}
    set entry [dict create kind width layers {nokit_layer} value 0.1 options {}]
    catch {::lineslice::probe::shapes $entry 0.1} message options
    expect_equal [expr {[dict get $options -errorcode] ne {LINESLICE PROBE}}] 1
}

test "contact and via sizes get no probe below the rule, other cut types do" {
    foreach type {ndiffc polycont via1 via4 via5 via6 mimcapcontact} {
        expect_equal [list $type [expr {$type in $::lineslice::probe::squares}]] [list $type 1]
    }
    foreach type {schottkycont sealcont metal1 ndiff} {
        expect_equal [list $type [expr {$type in $::lineslice::probe::squares}]] [list $type 0]
    }
}
