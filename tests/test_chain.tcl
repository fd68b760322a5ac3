# chain: options, placement list, schematic nets and Verilog, without Magic

set chain_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $chain_tests harness.tcl]
}
source [file join $chain_tests .. tcl lineslice lineslice.tcl]

set chain_saved_build $::lineslice::build
set ::lineslice::build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_chain_[pid]]
file delete -force $::lineslice::build

# The slices as gen describes them, with their input pins and CK stub where the domino
# placer draws them. clkdrv3 is a stand-in with the ports and pins the chain reads, at
# a width of its own so that the expected positions do not follow the driver's sizing.
proc chain_stage_pins {} {
    return {
        B {{metal2 3.98 0.105 4.18 1.665}}
        C {{metal2 4.46 0.105 4.66 1.665}}
        D {{metal2 4.94 0.105 5.14 1.665}}
        CK {{metal1 0.10 1.535 1.53 1.825}}
    }
}

proc chain_fake_slices {style} {
    set tap [::lineslice::cells::tap_end {}]
    set driver [dict create cell clkdrv3 family clkdrv3 width 15.36 devices {} function {} ports {
        D {class input use signal}
        PH1 {class input use clock} PH2 {class input use clock} PH3 {class input use clock}
        CK1 {class output use clock} CK2 {class output use clock} CK3 {class output use clock}
        VDD {class inout use power} VSS {class inout use ground}
    } pins {
        PH1 {{metal2 6.14 0.50 6.34 1.40}}
        PH2 {{metal2 7.10 0.50 7.30 1.40}}
        PH3 {{metal2 8.06 0.50 8.26 1.40}}
    }]
    if {$style eq "dom"} {
        set stage [::lineslice::cells::dom_or {fanin 4 keeper K3}]
    } else {
        set stage [::lineslice::cells::doe_nor {fanin 4 keeper K3}]
    }
    dict set stage pins [chain_stage_pins]
    return [dict create tap_end $tap clkdrv3 $driver [dict get $stage cell] $stage]
}

proc chain_plan_of {style stages {slices ""}} {
    if {$slices eq ""} {
        set slices [chain_fake_slices $style]
    }
    set request [::lineslice::chain_request [list -style $style -fanin 4 -stages $stages -phases 3]]
    return [::lineslice::chain_plan $request $slices]
}

# role or stage number of every slice, left to right
proc chain_sequence {plan} {
    return [lmap entry [dict get $plan entries] {
        expr {[dict get $entry role] eq "stage" ? [dict get $entry stage] : [dict get $entry role]}
    }]
}

proc chain_instance {plan inst} {
    foreach instance [dict get $plan instances] {
        if {[lindex $instance 0] eq $inst} {
            return $instance
        }
    }
    error "no instance $inst"
}

proc chain_entry {plan stage} {
    foreach entry [dict get $plan entries] {
        if {[dict get $entry role] eq "stage" && [dict get $entry stage] == $stage} {
            return $entry
        }
    }
    error "no stage $stage"
}

proc chain_vias {plan kind} {
    return [lmap via [dict get $plan vias] {
        if {[lindex $via 0] ne $kind} continue
        lrange $via 1 end
    }]
}

proc chain_files {} {
    return [glob -nocomplain -directory $::lineslice::build -join * chain_*]
}

test "chain names its cell and slice from style, fan-in, keeper and stage count" {
    foreach {words cell slice} {
        {-style dom -fanin 4 -stages 10 -phases 3} chain_dom4_k3 dom_or4_k3
        {-style doe -fanin 4 -stages 10 -phases 3} chain_doe4_k3 doe_nor4_k3
        {-style doe -fanin 4 -stages 16 -phases 3} chain_doe4_k3_s16 doe_nor4_k3
        {-style dom -fanin 16 -stages 10 -phases 3 -keeper K5} chain_dom16_k5 dom_or16_k5
        {-phases 3 -stages 1 -fanin 1 -style doe -keeper K1} chain_doe1_k1_s1 doe_nor1_k1
    } {
        set request [::lineslice::chain_request $words]
        expect_equal [dict get $request cell] $cell
        expect_equal [dict get $request slice] $slice
    }
    expect_equal [dict get [::lineslice::chain_request {-style dom -fanin 4 -stages 10 -phases 3}] keeper] K3
}

test "ten domino stages: taps at both ends and after stages 3, 6 and 9, stage 11 as load" {
    set plan [chain_plan_of dom 10]
    expect_equal [chain_sequence $plan] {tap driver 1 2 3 tap 4 5 6 tap 7 8 9 tap 10 11 tap}
    expect_equal [lmap placement [dict get $plan placements] {lindex $placement 0}] \
        [list tap_end clkdrv3 {*}[lrepeat 3 dom_or4_k3] tap_end {*}[lrepeat 3 dom_or4_k3] tap_end \
            {*}[lrepeat 3 dom_or4_k3] tap_end dom_or4_k3 dom_or4_k3 tap_end]
    expect_equal [lsort -unique [lmap placement [dict get $plan placements] {lindex $placement 3}]] R0
    expect_equal [lmap placement [lrange [dict get $plan placements] 0 5] {lindex $placement 1}] \
        {0.000 3.840 19.200 26.880 34.560 42.240}
    expect_equal [dict get [chain_entry $plan 4] x] 46.08
    expect_equal [dict get [chain_entry $plan 11] x] 107.52
    expect_equal [dict get $plan width] 119.04
    expect_equal [dict get $plan height] 3.78
}

test "each stage, the load too, takes phase (s mod 3) + 1" {
    set plan [chain_plan_of dom 10]
    expect_equal [dict get $plan topology phases] {1 2 2 3 3 1 4 2 5 3 6 1 7 2 8 3 9 1 10 2 11 3}
    expect_equal [lmap entry [lrange [dict get $plan entries] 2 4] {dict get $entry phase}] {2 3 1}
    expect_equal [dict get $plan topology load] 11
}

test "data nets run IN, N1 .. N9, OUT, N11 through the stages and taps" {
    set plan [chain_plan_of dom 10]
    expect_equal [lindex [chain_instance $plan X0] 2] {IN CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X1] 2] {IN PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X2] 2] {IN VSS VSS VSS CK2 N1 CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X4] 2] {N2 VSS VSS VSS CK1 N3 CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X5] 2] {N3 CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X6] 2] {N3 VSS VSS VSS CK2 N4 CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X14] 2] {N9 VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X15] 2] {OUT VSS VSS VSS CK3 N11 CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X16] 2] {N11 CK1 CK2 CK3 VDD VSS}
    expect_equal [llength [dict get $plan instances]] 17
}

test "ports are IN, OUT, PH1 to PH3 and the supplies, in that order, labelled where they are" {
    set plan [chain_plan_of dom 10]
    expect_equal [dict keys [dict get $plan ports]] {IN OUT PH1 PH2 PH3 VDD VSS}
    expect_equal [dict get $plan ports PH2] {class input use clock}
    set labels [dict create]
    foreach label [dict get $plan labels] {
        dict lappend labels [lindex $label 0] [lrange $label 1 end]
    }
    expect_equal [dict get $labels IN] {{metal3 0.000 2.840 0.200 3.040}}
    # the right end of stage 10, which stage 11 follows
    expect_equal [dict get $labels OUT] {{metal3 107.320 2.840 107.520 3.040}}
    expect_equal [dict get $labels PH1] {{metal2 9.980 0.500 10.180 1.400}}
    expect_equal [dict get $labels VSS] {{metal1 0.000 0.000 3.840 0.220}}
    set nets [lmap net [dict get $plan nets] {lindex $net 0}]
    expect_equal $nets {N1 N2 N3 N4 N5 N6 N7 N8 N9 N11 CK1 CK2 CK3}
}

test "one phase Via1 a stage, under its own track on the CK stub" {
    set plan [chain_plan_of dom 10]
    set vias [chain_vias $plan phase]
    expect_equal [llength $vias] 11
    expect_equal [lindex $vias 0] {1 CK2 19.920 1.680}
    expect_equal [lindex $vias 1] {2 CK3 28.080 1.680}
    expect_equal [lindex $vias 2] {3 CK1 34.800 1.680}
    expect_equal [lindex $vias 10] {11 CK3 108.720 1.680}
}

test "one tie Via1 at the foot of each of B, C and D, and one Metal2 bar across them" {
    set plan [chain_plan_of dom 10]
    set ties [chain_vias $plan tie]
    expect_equal [llength $ties] 33
    expect_equal [lrange $ties 0 2] {{1 B 23.280 0.205} {1 C 23.760 0.205} {1 D 24.240 0.205}}
    expect_equal [dict get [chain_entry $plan 7] ties] {B C D}
    set bars [lmap shape [dict get $plan shapes] {if {[lindex $shape 0] ne "metal2"} continue; set shape}]
    expect_equal [llength $bars] 11
    expect_equal [lindex $bars 0] {metal2 23.135 0.105 24.385 0.305}
    set cuts [lmap shape [dict get $plan shapes] {if {[lindex $shape 0] ne "via1"} continue; set shape}]
    expect_equal [llength $cuts] 44
    expect_equal [lindex $cuts 0] {via1 19.820 1.580 20.020 1.780}
}

test "the tie bar spans the outer pins whatever order the ports come in" {
    set slices [chain_fake_slices dom]
    set stage [dict get $slices dom_or4_k3]
    set ports [dict get $stage ports]
    set reordered [dict create]
    foreach port {A D C B} {
        dict set reordered $port [dict get $ports $port]
    }
    dict set stage ports [dict merge $reordered $ports]
    dict set slices dom_or4_k3 $stage
    set plan [chain_plan_of dom 1 $slices]
    expect_equal [lrange [chain_vias $plan tie] 0 2] {{1 D 24.240 0.205} {1 C 23.760 0.205} {1 B 23.280 0.205}}
    set bar [lsearch -inline -index 0 [dict get $plan shapes] metal2]
    expect_equal $bar {metal2 23.135 0.105 24.385 0.305}
}

test "DOE stages are placed at their own width, with the same phases and ties" {
    set plan [chain_plan_of doe 10]
    expect_equal [chain_sequence $plan] {tap driver 1 2 3 tap 4 5 6 tap 7 8 9 tap 10 11 tap}
    expect_equal [lsort -unique [lmap entry [dict get $plan entries] {
        if {[dict get $entry role] ne "stage"} continue
        dict get $entry cell
    }]] doe_nor4_k3
    expect_equal [dict get [chain_entry $plan 2] x] 31.68
    expect_equal [dict get $plan width] [expr {5 * 3.84 + 15.36 + 11 * 12.48}]
    expect_equal [lindex [chain_vias $plan phase] 1] {2 CK3 32.880 1.680}
    expect_equal [lindex [chain_instance $plan X3] 2] {N1 VSS VSS VSS CK3 N2 CK1 CK2 CK3 VDD VSS}
}

test "one stage: its Y is OUT, the load's N2, and no tap between" {
    set plan [chain_plan_of dom 1]
    expect_equal [chain_sequence $plan] {tap driver 1 2 tap}
    expect_equal [lindex [chain_instance $plan X2] 2] {IN VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X3] 2] {OUT VSS VSS VSS CK3 N2 CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X4] 2] {N2 CK1 CK2 CK3 VDD VSS}
    expect_equal [dict get $plan topology phases] {1 2 2 3}
}

test "three stages: the tap after stage 3 comes before the load" {
    set plan [chain_plan_of doe 3]
    expect_equal [chain_sequence $plan] {tap driver 1 2 3 tap 4 tap}
    expect_equal [lindex [chain_instance $plan X5] 2] {OUT CK1 CK2 CK3 VDD VSS}
    expect_equal [lindex [chain_instance $plan X6] 2] {OUT VSS VSS VSS CK2 N4 CK1 CK2 CK3 VDD VSS}
    expect_equal [dict get [::lineslice::chain_request {-style doe -fanin 4 -stages 3 -phases 3}] cell] chain_doe4_k3_s3
}

test "sixteen stages: taps after 3, 6, 9, 12 and 15, stage 17 as load" {
    set plan [chain_plan_of doe 16]
    expect_equal [chain_sequence $plan] {tap driver 1 2 3 tap 4 5 6 tap 7 8 9 tap 10 11 12 tap 13 14 15 tap 16 17 tap}
    expect_equal [dict get $plan topology phases 16] 2
    expect_equal [dict get $plan topology phases 17] 3
    expect_equal [lindex [dict get $plan instances] end-1 2 5] N17
    expect_equal [lindex [dict get $plan instances] end 2 0] N17
    expect_equal [llength [chain_vias $plan tie]] 51
}

test "the Verilog has one instance a slice, by name, with VSS ties as 1'b0" {
    set slices [chain_fake_slices dom]
    set plan [chain_plan_of dom 10 $slices]
    set text [::lineslice::chain_verilog [dict get $plan topology] $slices]
    set lines [split $text \n]
    expect_equal [lsearch -exact $lines "module chain_dom4_k3 (IN, OUT, PH1, PH2, PH3);"] 5
    expect_equal [expr {"    dom_or4_k3 X2 (.A(IN), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N1), .CK1(CK1), .CK2(CK2), .CK3(CK3));" in $lines}] 1
    expect_equal [expr {"    tap_end X0 (.D(IN), .CK1(CK1), .CK2(CK2), .CK3(CK3));" in $lines}] 1
    expect_equal [expr {"    clkdrv3 X1 (.D(IN), .PH1(PH1), .PH2(PH2), .PH3(PH3), .CK1(CK1), .CK2(CK2), .CK3(CK3));" in $lines}] 1
    expect_equal [expr {"    dom_or4_k3 X15 (.A(OUT), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(N11), .CK1(CK1), .CK2(CK2), .CK3(CK3));" in $lines}] 1
    expect_equal [llength [lsearch -all -regexp $lines {^    (tap_end|clkdrv3|dom_or4_k3) X[0-9]+ }]] 17
    expect_equal [lsearch -all -inline -regexp $lines {^    (input|output|wire) }] [list \
        "    input IN;" "    output OUT;" "    input PH1;" "    input PH2;" "    input PH3;" \
        "    wire CK1;" "    wire CK2;" "    wire CK3;" {*}[lmap n {1 2 3 4 5 6 7 8 9 11} {string cat "    wire N" $n ";"}]]
    expect_equal [lindex $lines end-2] endmodule
    expect_equal [expr {[string first VDD $text] < 0 && [string first VSS $text] < 0}] 1
}

test "the Verilog refuses an instance whose slice it has no topology of" {
    set slices [chain_fake_slices dom]
    set plan [chain_plan_of dom 1 $slices]
    expect_error {::lineslice::chain_verilog [dict get $plan topology] [dict remove $slices clkdrv3]} \
        "chain_dom4_k3_s1: no topology of clkdrv3"
}

# options: each just past its limit, and the limit itself
test "chain refuses an unknown style, in one line, and writes nothing" {
    expect_error {lineslice chain -style nor -fanin 4 -stages 10 -phases 3} \
        "lineslice: chain: unknown style 'nor'; allowed: dom, doe"
    expect_equal [chain_files] {}
}

test "chain refuses fan-in 17, 0 and words, and takes 16" {
    foreach fanin {17 0 four 4.0 -4 04} {
        expect_error [list lineslice chain -style dom -fanin $fanin -stages 10 -phases 3] \
            "lineslice: chain: fan-in '$fanin' out of range; allowed: 1 to 16"
    }
    expect_equal [dict get [::lineslice::chain_request {-style dom -fanin 16 -stages 10 -phases 3}] slice] dom_or16_k3
    expect_equal [chain_files] {}
}

test "chain refuses 0 stages and words, and takes 1" {
    foreach stages {0 -1 ten 1.5} {
        expect_error [list lineslice chain -style doe -fanin 4 -stages $stages -phases 3] \
            "lineslice: chain: stages '$stages' out of range; allowed: 1 or more"
    }
    expect_equal [dict get [::lineslice::chain_request {-style doe -fanin 4 -stages 1 -phases 3}] stages] 1
    expect_equal [chain_files] {}
}

test "chain refuses phases other than 3" {
    foreach phases {2 4 0 three} {
        expect_error [list lineslice chain -style doe -fanin 4 -stages 10 -phases $phases] \
            "lineslice: chain: phases '$phases' not drawn; the template has 3 clock tracks, so allowed: 3"
    }
    expect_equal [chain_files] {}
}

test "chain refuses an unknown keeper and a missing or unknown option" {
    expect_error {lineslice chain -style dom -fanin 4 -stages 10 -phases 3 -keeper K6} \
        "lineslice: chain: unknown keeper 'K6'; allowed: K1, K2, K3, K4, K5"
    expect_error {lineslice chain -style dom -fanin 4 -stages 10} \
        "lineslice: chain: usage: chain -style dom|doe -fanin N -stages S -phases 3 ?-keeper Kn?; -phases is missing"
    expect_error {lineslice chain -style dom -fanin 4 -stages 10 -phases 3 -bits 3} \
        "lineslice: chain: unknown option '-bits'; allowed: -style, -fanin, -stages, -phases, -keeper"
    expect_error {lineslice chain dom -fanin 4} "lineslice: chain: unexpected argument 'dom'"
    expect_equal [chain_files] {}
}

test "every option error is one line" {
    foreach words {
        {-style nor -fanin 4 -stages 10 -phases 3}
        {-style dom -fanin 17 -stages 10 -phases 3}
        {-style dom -fanin 4 -stages 0 -phases 3}
        {-style dom -fanin 4 -stages 10 -phases 2}
        {-style dom -fanin 4 -stages 10 -phases 3 -keeper K6}
    } {
        catch {lineslice chain {*}$words} message
        expect_equal [llength [split $message \n]] 1
    }
}

# built slices, faked in the test's own build folder
proc chain_fake_built {cell topology} {
    foreach {kind extension text} [list mag mag "magic\n" spice spice [::lineslice::netlist::spice $topology] \
            cells tcl [::lineslice::netlist::description $topology 3.84 3.78]] {
        ::lineslice::netlist::write_file [::lineslice::build_path $kind $cell.$extension] $text
    }
}

test "chain refuses a slice that is not built, and writes nothing" {
    file delete -force $::lineslice::build
    expect_error {lineslice chain -style dom -fanin 4 -stages 10 -phases 3} \
        "lineslice: chain chain_dom4_k3: tap_end is not built; run gen first"
    chain_fake_built tap_end [::lineslice::cells::tap_end {}]
    chain_fake_built dom_or4_k3 [::lineslice::cells::dom_or {fanin 4 keeper K3}]
    expect_error {lineslice chain -style dom -fanin 4 -stages 10 -phases 3} \
        "lineslice: chain chain_dom4_k3: clkdrv3 is not built; run gen first"
    ::lineslice::netlist::write_file [::lineslice::build_path mag clkdrv3.mag] "magic\n"
    expect_error {lineslice chain -style dom -fanin 4 -stages 10 -phases 3} \
        "lineslice: chain chain_dom4_k3: clkdrv3 is not built; run gen first"
    ::lineslice::netlist::write_file [::lineslice::build_path spice clkdrv3.spice] "* stand-in\n"
    ::lineslice::netlist::write_file [::lineslice::build_path cells clkdrv3.tcl] "cell clkdrv3\n"
    expect_error {lineslice chain -style dom -fanin 8 -stages 10 -phases 3} \
        "lineslice: chain chain_dom8_k3: dom_or8_k3 is not built; run gen first"
    expect_error {lineslice chain -style doe -fanin 4 -stages 10 -phases 3} \
        "lineslice: chain chain_doe4_k3: doe_nor4_k3 is not built; run gen first"
    expect_error {lineslice chain -style dom -fanin 4 -stages 10 -phases 3 -keeper K5} \
        "lineslice: chain chain_dom4_k5: dom_or4_k5 is not built; run gen first"
    expect_equal [chain_files] {}
}

test "chain refuses a slice drawn from another device list than its topology gives now" {
    set changed [::lineslice::cells::dom_or {fanin 4 keeper K3}]
    dict set changed devices MB w 0.50
    ::lineslice::netlist::write_file [::lineslice::build_path spice dom_or4_k3.spice] [::lineslice::netlist::spice $changed]
    set ::lineslice::arrays [dict create clkdrv3 [dict get [chain_fake_slices dom] clkdrv3]]
    dict set ::lineslice::arrays clkdrv3 instances {}
    try {
        expect_error {lineslice chain -style dom -fanin 4 -stages 10 -phases 3} \
            "lineslice: chain chain_dom4_k3: dom_or4_k3 was drawn from another device list than its topology gives now; run gen again"
    } finally {
        set ::lineslice::arrays {}
    }
    expect_equal [chain_files] {}
}

# the placement list refuses what it cannot draw
test "a CK stub that stops short of CK3 is refused" {
    set slices [chain_fake_slices dom]
    dict set slices dom_or4_k3 pins CK {{metal1 0.10 1.535 1.30 1.825}}
    expect_error {chain_plan_of dom 10 $slices} \
        "lineslice: chain chain_dom4_k3: the CK stub of dom_or4_k3 does not pass under CK3 at y = 1.68"
    dict set slices dom_or4_k3 pins CK {{metal1 0.10 1.54 1.53 1.825}}
    expect_error {chain_plan_of dom 10 $slices} "*the CK stub of dom_or4_k3 does not pass under CK2*"
}

test "a pin a grid step below the template's inset is refused, and pins of two heights" {
    set slices [chain_fake_slices dom]
    dict set slices dom_or4_k3 pins C {{metal2 4.46 0.100 4.66 1.665}}
    expect_error {chain_plan_of dom 1 $slices} \
        "lineslice: chain chain_dom4_k3_s1: pin C of dom_or4_k3 ends 0.100 um above the bottom edge, below the template's 0.105"
    dict set slices dom_or4_k3 pins C {{metal2 4.46 0.110 4.66 1.665}}
    expect_error {chain_plan_of dom 1 $slices} "*the unused pins of dom_or4_k3 end at different heights*"
}

test "pins that all end higher than the inset take the bar and cuts with them" {
    set slices [chain_fake_slices dom]
    foreach port {B C D} column {3.98 4.46 4.94} {
        dict set slices dom_or4_k3 pins $port [list [list metal2 $column 0.110 [expr {$column + 0.2}] 1.665]]
    }
    set plan [chain_plan_of dom 1 $slices]
    expect_equal [lindex [chain_vias $plan tie] 0] {1 B 23.280 0.210}
    expect_equal [lsearch -inline -index 0 [dict get $plan shapes] metal2] {metal2 23.135 0.110 24.385 0.310}
}

test "missing or garbled pins and ports are refused" {
    set slices [chain_fake_slices dom]
    dict unset slices dom_or4_k3 pins D
    expect_error {chain_plan_of dom 1 $slices} "lineslice: chain chain_dom4_k3_s1: dom_or4_k3 has no pin shape of D"
    set slices [chain_fake_slices dom]
    dict set slices dom_or4_k3 pins D {{metal1 4.94 0.105 5.14 1.665}}
    expect_error {chain_plan_of dom 1 $slices} "*pin D of dom_or4_k3 is not one metal2 shape"
    dict set slices dom_or4_k3 pins D {{metal2 4.94 0.105 5.14 1.665} {metal2 4.94 2.0 5.14 2.5}}
    expect_error {chain_plan_of dom 1 $slices} "*pin D of dom_or4_k3 is not one metal2 shape"
    set slices [chain_fake_slices dom]
    dict unset slices dom_or4_k3 ports CK
    expect_error {chain_plan_of dom 1 $slices} "*dom_or4_k3 has no port CK; a chain stage takes A, gives Y and is clocked by CK"
    set slices [chain_fake_slices dom]
    dict set slices dom_or4_k3 ports EN {class inout use signal}
    expect_error {chain_plan_of dom 1 $slices} "*dom_or4_k3 has port EN, which a chain does not join"
    set slices [chain_fake_slices dom]
    dict unset slices clkdrv3 pins PH3
    expect_error {chain_plan_of dom 1 $slices} "*clkdrv3 has no pin shape of PH3"
    set slices [chain_fake_slices dom]
    dict unset slices clkdrv3 ports D
    expect_error {chain_plan_of dom 1 $slices} "*clkdrv3 carries no data track through, as D"
    set slices [chain_fake_slices dom]
    dict unset slices tap_end
    expect_error {chain_plan_of dom 1 $slices} "*no topology of tap_end"
}

test "a pin that is not tied but lies under the tie bar is refused" {
    set slices [chain_fake_slices dom]
    dict set slices dom_or4_k3 pins EN {{metal2 4.70 0.105 4.75 0.60}}
    expect_error {chain_plan_of dom 1 $slices} "*pin EN of dom_or4_k3 lies under the bar that ties B, C, D"
}

file delete -force $::lineslice::build
set ::lineslice::build $chain_saved_build

if {!$::harness::in_runner} {
    summary
}
