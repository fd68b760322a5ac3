# gen inside batch Magic: a clean slice is saved, a slice that fails Magic's DRC is not

source [file join $::lineslice::root tests harness.tcl]

set ::lineslice::build [file join $::lineslice::root build magic_tests]
file delete -force $::lineslice::build

# inv_1's topology under another name, with some device sizes changed
proc inv_variant {cell changes} {
    set topology [::lineslice::cells::inv {}]
    dict set topology cell $cell
    foreach {device key value} $changes {
        dict set topology devices $device $key $value
    }
    return $topology
}

proc saved {cell} {
    return [file exists [file join $::lineslice::build mag $cell.mag]]
}

test "inv_1 is drawn, passes Magic's DRC and is saved" {
    expect_equal [lineslice gen inv] inv_1
    expect_equal [saved inv_1] 1
    expect_equal [file exists [file join $::lineslice::build spice inv_1.spice]] 1
}

test "a gate shorter than Gat.a fails Magic's DRC and writes nothing" {
    set topology [inv_variant narrow_inv {MN l 0.12 MP l 0.12}]
    expect_error {::lineslice::draw_slice $topology} "lineslice: gen narrow_inv: * Magic DRC errors, cell not saved:*"
    expect_equal [saved narrow_inv] 0
}

test "the pair placer refuses a device too narrow for its contacts" {
    set topology [inv_variant thin_inv {MN w 0.295}]
    expect_error {::lineslice::draw_slice $topology} "thin_inv: device MN w is 0.295; the pair placer draws 0.30 to 0.86 um"
    expect_equal [saved thin_inv] 0
}

foreach {cell widths} {big_inv {MN w 0.86 MP w 1.20} small_inv {MN w 0.30 MP w 0.30}} {
    test "the pair placer's limit $cell ($widths) passes Magic's DRC" {
        ::lineslice::draw_slice [inv_variant $cell $widths]
        expect_equal [saved $cell] 1
    }
}

test "the pair placer refuses a PMOS wider than its row" {
    set topology [inv_variant wide_inv {MP w 1.205}]
    expect_error {::lineslice::draw_slice $topology} "wide_inv: device MP w is 1.205; the pair placer draws 0.30 to 1.20 um"
    expect_equal [saved wide_inv] 0
}

test "the pair placer refuses an NMOS wider than its row" {
    set topology [inv_variant wide_inv {MN w 0.865}]
    expect_error {::lineslice::draw_slice $topology} "wide_inv: device MN w is 0.865; the pair placer draws 0.30 to 0.86 um"
}

test "the saved layout keeps its pSD hints and a fixed timestamp" {
    set channel [open [file join $::lineslice::build mag inv_1.mag]]
    set text [read $channel]
    close $channel
    expect_equal [regexp -line {^string MASKHINTS_PSD( -?[0-9]+)+$} $text] 1
    expect_equal [regexp -line {^timestamp 1$} $text] 1
}

test "the saved layout reads back with every pSD hint" {
    set channel [open [file join $::lineslice::build mag inv_1.mag]]
    regexp -line {^string MASKHINTS_PSD (.*)$} [read $channel] -> written
    close $channel
    load lineslice_scratch -silent
    cellname delete inv_1
    addpath [file join $::lineslice::build mag]
    load inv_1 -silent
    expect_equal [llength [property MASKHINTS_PSD]] [llength $written]
    expect_equal [expr {[llength $written] >= 8}] 1
}

# domino OR slices, drawn from the committed dom_or4_k3 sizing
proc domino {fanin keeper {changes {}}} {
    set sizing [file join $::lineslice::root sizing dom_or4_k3.tcl]
    set topology [::lineslice::cells::dom_or [list fanin $fanin keeper $keeper sizing $sizing]]
    foreach {device key value} $changes {
        dict set topology devices $device $key $value
    }
    return $topology
}

test "dom_or4_k3 is drawn, passes Magic's DRC and keeps its pins and precharge" {
    expect_equal [lineslice gen dom_or -fanin 4 -keeper K3] dom_or4_k3
    expect_equal [saved dom_or4_k3] 1
    set description [::lineslice::char::read_description [file join $::lineslice::build cells dom_or4_k3.tcl]]
    expect_equal [lsort [dict keys [dict get $description pins]]] {B C CK D}
    expect_equal [dict get $description precharge] !CK
    expect_equal [dict get $description functions] {Y {CK & (A|B|C|D)}}
}

foreach fanin {2 5} {
    test "the domino placer's fan-in $fanin passes Magic's DRC" {
        ::lineslice::draw_slice [domino $fanin K3]
        expect_equal [saved dom_or${fanin}_k3] 1
    }
}

foreach fanin {1 6} {
    test "the domino placer refuses fan-in $fanin" {
        expect_error {::lineslice::draw_slice [domino $fanin K3]} "dom_or${fanin}_k3: the domino placer routes 2 to 5 inputs so far"
        expect_equal [saved dom_or${fanin}_k3] 0
    }
}

test "keeper K5 passes Magic's DRC and K2 is refused" {
    ::lineslice::draw_slice [domino 4 K5]
    expect_equal [saved dom_or4_k5] 1
    expect_error {::lineslice::draw_slice [domino 4 K2]} "dom_or4_k2: device MKEEP w is 0.22; the domino placer draws 0.30 to 0.60 um"
}

test "a pull-down a grid step wider than the strip is refused" {
    expect_error {::lineslice::draw_slice [domino 4 K3 {MB w 0.745}]} "dom_or4_k3: device MB w is 0.745; the domino placer draws 0.74 um"
}

test "a foot on an input that is not the first is refused" {
    expect_error {::lineslice::draw_slice [domino 4 K3 {MFOOT1 gate C MFOOT2 gate C MFOOT3 gate C}]} "dom_or4_k3: device MFOOT1 gate is C; the domino placer draws it on CK or A"
}

test "foot fingers on different gates are refused" {
    expect_error {::lineslice::draw_slice [domino 4 K3 {MFOOT2 gate A}]} "dom_or4_k3: device MFOOT2 gate is A; the domino placer draws every foot finger on MFOOT1's CK"
}

test "an output PMOS finger a grid step wider than the placer fits is refused" {
    expect_error {::lineslice::draw_slice [domino 4 K3 {MPOUT1 w 1.205 MPOUT2 w 1.205}]} "dom_or4_k3: device MPOUT1 w is 1.205; the domino placer draws 0.30 to 1.20 um"
}

# DOE NOR slices, the dynamic stage from dom_or4_k3's sizing and the rest from doe_nor4_k3's
proc doe {fanin {changes {}}} {
    set topology [::lineslice::cells::doe_nor [list fanin $fanin keeper K3 \
        stage_sizing [file join $::lineslice::root sizing dom_or4_k3.tcl] \
        sizing [file join $::lineslice::root sizing doe_nor4_k3.tcl]]]
    foreach {device key value} $changes {
        dict set topology devices $device $key $value
    }
    return $topology
}

test "doe_nor4_k3 is drawn, passes Magic's DRC and keeps its pins, precharge and setup" {
    expect_equal [lineslice gen doe_nor -fanin 4 -keeper K3] doe_nor4_k3
    expect_equal [saved doe_nor4_k3] 1
    set description [::lineslice::char::read_description [file join $::lineslice::build cells doe_nor4_k3.tcl]]
    expect_equal [lsort [dict keys [dict get $description pins]]] {B C CK D}
    expect_equal [dict get $description precharge] !CK
    expect_equal [dict get $description setup] {CK {A B C D}}
    expect_equal [dict get $description functions] {Y {CK & !(A|B|C|D)}}
    expect_equal [dict get $description width] 12.48
}

foreach fanin {2 5} {
    test "the DOE stage behind fan-in $fanin passes Magic's DRC" {
        ::lineslice::draw_slice [doe $fanin]
        expect_equal [saved doe_nor${fanin}_k3] 1
    }
}

test "a NAND with both NMOS on the dynamic node is refused" {
    expect_error {::lineslice::draw_slice [doe 4 {MNNT1 gate dynamic}]} "doe_nor4_k3: device MNNB1 gate is dynamic, as is MNNT1's; the DOE stage draws one NAND NMOS on each input"
}

test "a NAND NMOS pair a grid step taller than its island is refused" {
    expect_error {::lineslice::draw_slice [doe 4 {MNNT1 w 1.135 MNNB1 w 1.135}]} "doe_nor4_k3: device MNNT1 w is 1.135; the domino placer draws 0.63 to 1.13 um"
}

test "NAND NMOS of two widths are refused" {
    expect_error {::lineslice::draw_slice [doe 4 {MNNT1 w 0.74}]} "doe_nor4_k3: device MNNT1 w is 0.74; the NAND's NMOS share their diffusion, so the DOE stage draws it at MNNB1's 1.10 um"
}

test "a second feedback inverter finger is refused" {
    set topology [doe 4]
    dict set topology devices MNFB2 [dict get $topology devices MNFB1]
    expect_error {::lineslice::draw_slice $topology} "doe_nor4_k3: the DOE stage draws one feedback_nmos device, not MNFB1, MNFB2"
}

test "DOE fan-in 17 and keeper K6 are refused before drawing" {
    expect_error {lineslice gen doe_nor -fanin 17 -keeper K3} "lineslice: gen doe_nor: fan-in '17' out of range; allowed: 1 to 16"
    expect_error {lineslice gen doe_nor -fanin 4 -keeper K6} "lineslice: gen doe_nor: unknown keeper 'K6'*"
    expect_equal [saved doe_nor17_k3] 0
}

test "a slice that an array of this session places is refused, not drawn over" {
    expect_equal [lineslice array inv_1 -bits 2] inv_1_x2
    set channel [open [file join $::lineslice::build mag inv_1.mag]]
    set before [read $channel]
    close $channel
    expect_error {::lineslice::draw_slice [inv_variant inv_1 {MN w 0.50}]} \
        "inv_1: inv_1_x2 places it in this session, so it cannot be drawn again here"
    set channel [open [file join $::lineslice::build mag inv_1.mag]]
    expect_equal [string equal [read $channel] $before] 1
    close $channel
}

# the clock driver, drawn from the committed sizing
test "clkdrv3 is drawn, passes Magic's DRC and keeps its pins, functions and load grid" {
    expect_equal [lineslice gen clkdrv3] clkdrv3
    expect_equal [saved clkdrv3] 1
    set description [::lineslice::char::read_description [file join $::lineslice::build cells clkdrv3.tcl]]
    expect_equal [dict get $description width] 49.44
    expect_equal [dict get $description functions] {CK1 PH1 CK2 PH2 CK3 PH3}
    expect_equal [dict get $description loads] {0.010 0.025 0.060 0.120 0.250}
    expect_equal [lsort [dict keys [dict get $description pins]]] {PH1 PH2 PH3}
    foreach phase {1 2 3} column {14 48 82} {
        lassign [lindex [dict get $description pins PH$phase] 0] layer x1 y1 x2 y2
        expect_equal $layer metal2
        expect_equal [format %.3f [expr {($x1 + $x2) / 2.0}]] [format %.3f [expr {($column + 0.5) * 0.48}]]
        expect_equal [format %.3f $y1] 0.105
    }
    set channel [open [file join $::lineslice::build spice clkdrv3.spice]]
    set text [read $channel]
    close $channel
    expect_equal [regexp -line {^\.subckt clkdrv3 D PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS$} $text] 1
    expect_equal [regexp -all -line {^XMNOUT2_[0-9]+ CK2 ph2_inverted VSS VSS } $text] 18
}

test "the driver's three-bit array shares PH1 to PH3, labelled in every bit, and its load grid" {
    expect_equal [lineslice array clkdrv3 -bits 3] clkdrv3_x3
    set channel [open [file join $::lineslice::build spice clkdrv3_x3.spice]]
    set text [read $channel]
    close $channel
    expect_equal [regexp -line {^\.subckt clkdrv3_x3 D0 D1 D2 PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS$} $text] 1
    expect_equal [regexp -line {^X1 D1 PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3$} $text] 1
    set description [::lineslice::char::read_description [file join $::lineslice::build cells clkdrv3_x3.tcl]]
    expect_equal [llength [dict get $description pins PH2]] 3
    expect_equal [llength [dict get $description pins CK2]] 1
    expect_equal [dict get $description loads] {0.010 0.025 0.060 0.120 0.250}
    expect_equal [dict get $description ports CK3 class] output
}

test "a row with the driver has CK1 to CK3 as its outputs, and the library's load grid" {
    lineslice gen tap_end
    expect_equal [lineslice row row_tap_clkdrv3 tap_end clkdrv3 inv_1 tap_end] row_tap_clkdrv3
    set description [::lineslice::char::read_description [file join $::lineslice::build cells row_tap_clkdrv3.tcl]]
    foreach clock {CK1 CK2 CK3} {
        expect_equal [dict get $description ports $clock class] output
    }
    expect_equal [dict get $description functions] {OUT !IN CK1 PH1 CK2 PH2 CK3 PH3}
    expect_equal [dict exists $description loads] 0
}

test "a row without the driver keeps CK1 to CK3 as inputs" {
    expect_equal [lineslice row row_tap_inv tap_end inv_1 inv_1 tap_end] row_tap_inv
    set description [::lineslice::char::read_description [file join $::lineslice::build cells row_tap_inv.tcl]]
    expect_equal [dict get $description ports CK1 class] input
}

file delete -force $::lineslice::build

# A listed miss is a case that fails today and stays in. It is printed as a miss and not
# counted, as long as it fails the way its pattern says. Any other failure counts, and
# so does a pass, so that the case leaves the list once it holds.
proc listed_miss {name reason pattern body} {
    set code [catch {uplevel 1 $body} message]
    if {$code == 1 && [string match $pattern $message]} {
        puts "miss $name: $reason"
    } elseif {$code == 1} {
        ::harness::fail $name $message
    } else {
        ::harness::fail $name "passes, so it is no longer a miss; make it a test"
    }
}

# Design review T5: Cnt.f raised in a copy of the rules table, which must move the
# contacts as long as the stack gate pitch holds (0.125 um) and stop loading past it
# (0.13 um). The committed table is loaded again before each test ends.
set committed_rules [file join $::lineslice::root tcl lineslice rules_ihp_sg13g2.tcl]
set corrections [file join $::lineslice::root tcl lineslice rules_corrected.tcl]
set t5_build [file join $::lineslice::root build rules_t5]
file delete -force $t5_build

# The committed table with the value of every Cnt.f statement changed
proc cnt_f_table {value} {
    set channel [open $::committed_rules]
    set lines [split [read $channel] \n]
    close $channel
    set copy {}
    set changed 0
    foreach line $lines {
        if {[string match "    \{*" $line]} {
            set entry [lindex $line 0]
            if {"Cnt.f" in [lmap deck [dict get $entry deck] {dict get $deck deck}]} {
                dict set entry value $value
                set line "    [list $entry]"
                incr changed
            }
        }
        lappend copy $line
    }
    if {!$changed} {
        error "no Cnt.f statement in $::committed_rules"
    }
    set path [file join $::t5_build rules_cnt_f_$value.tcl]
    file mkdir $::t5_build
    set channel [open $path w]
    puts -nonewline $channel [join $copy \n]
    close $channel
    return $path
}

# inv_1 and dom_or4_k3 under names of their own, drawn into build/rules_t5/FOLDER, and
# their diffusion contacts as Magic saved them
proc t5_contacts {folder} {
    set saved $::lineslice::build
    set ::lineslice::build [file join $::t5_build $folder]
    set inverter [inv_variant cnt_f_inv {}]
    set domino [domino 4 K3]
    dict set domino cell cnt_f_dom_or4
    set contacts [dict create]
    try {
        foreach topology [list $inverter $domino] {
            set cell [dict get $topology cell]
            ::lineslice::draw_slice $topology
            set channel [open [file join $::lineslice::build mag $cell.mag]]
            set layer ""
            foreach line [split [read $channel] \n] {
                if {[regexp {^<< (\S+) >>$} $line -> layer]} {
                    continue
                }
                if {$layer in {ndiffc pdiffc} && [string match "rect *" $line]} {
                    dict lappend contacts $cell "$layer [lrange $line 1 end]"
                }
            }
            close $channel
        }
    } finally {
        set ::lineslice::build $saved
    }
    return $contacts
}

listed_miss "T5: with Cnt.f at 0.125 um the table loads and the diffusion contacts move" \
    "every diffusion contact sits half the 0.54 um stack gate pitch from its gate centre, 0.125 um from the poly, so none is bound by Cnt.f" \
    "no diffusion contact moved*" {
    set real [t5_contacts real]
    set table [cnt_f_table 0.125]
    try {
        ::lineslice::rules::load $table $corrections
        expect_equal [::lineslice::rule Cnt.f] 0.125
        set raised [t5_contacts raised]
    } finally {
        ::lineslice::rules::load $committed_rules $corrections
    }
    expect_equal [::lineslice::rule Cnt.f] 0.11
    expect_equal [lsort [dict keys $raised]] {cnt_f_dom_or4 cnt_f_inv}
    if {$raised eq $real} {
        error "no diffusion contact moved in cnt_f_inv or cnt_f_dom_or4"
    }
}

test "T5: with Cnt.f at 0.13 um the table fails to load, past the stack gate pitch" {
    set table [cnt_f_table 0.13]
    try {
        expect_error {::lineslice::rules::load $table $corrections} \
            "rules: stack gate pitch 0.54 um is less than Gat.a + 2 x Cnt.f + Cnt.a = 0.550 um"
    } finally {
        ::lineslice::rules::load $committed_rules $corrections
    }
    expect_equal [::lineslice::rule Cnt.f] 0.11
}

file delete -force $t5_build

# Changed topologies of tests/cases/gen. A refused one writes nothing. A drawn one must
# match its schematic in signoff extract, which also holds each size within 1%, and its
# extracted netlist must hold the device that the case changed.
source [file join $::lineslice::root tests gen_case.tcl]
set ::lineslice::build [file join $::lineslice::root build gen_cases]
file delete -force $::lineslice::build

proc extracted_device {cell type diffusion1 gate diffusion2 bulk w} {
    set path [file join $::lineslice::root build extracted $cell.spice]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sg13_lv_(\S+) .* w=([0-9.]+)u } $line -> d g s b t width]} {
            continue
        }
        set ends [expr {([string match $diffusion1 $d] && [string match $diffusion2 $s]) ||
            ([string match $diffusion1 $s] && [string match $diffusion2 $d])}]
        if {$t eq $type && $ends && [string match $gate $g] && $b eq $bulk && abs($width - $w) < 1e-6} {
            return 1
        }
    }
    return 0
}

foreach path [::gen_case::paths] {
    set case [::gen_case::read $path]
    set name [file rootname [file tail $path]]
    if {[dict exists $case refused]} {
        test "gen case $name is refused" {
            expect_error {::lineslice::draw_slice [::gen_case::topology $path]} "$name: [dict get $case refused]"
            expect_equal [saved $name] 0
        }
    } else {
        test "gen case $name is drawn and matches its schematic" {
            set topology [::gen_case::topology $path]
            ::lineslice::draw_slice $topology
            ::lineslice::netlist::write_file [::lineslice::build_path spice $name.spice] [::lineslice::netlist::spice $topology]
            cd $::lineslice::root
            file delete -force {*}[glob -nocomplain [file join build extracted $name.*]]
            exec signoff extract tests/cases/gen/drawn.toml $name
            expect_equal [extracted_device $name {*}[dict get $case drawn]] 1
        }
    }
}

summary
