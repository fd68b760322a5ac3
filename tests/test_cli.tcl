# Command-line errors of lineslice, without Magic

set cli_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $cli_tests harness.tcl]
}
source [file join $cli_tests .. tcl lineslice lineslice.tcl]

# every error path must leave build/ untouched, so the tests point it at a fresh folder
set ::lineslice::build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_cli_[pid]]
file delete -force $::lineslice::build

proc build_is_empty {} {
    return [expr {![file exists $::lineslice::build] || [llength [glob -nocomplain -directory $::lineslice::build *]] == 0}]
}

test "no subcommand names the subcommands" {
    expect_error {lineslice} "lineslice: usage: lineslice SUBCOMMAND*gen, chain*"
}

test "unknown subcommand names what is allowed" {
    expect_error {lineslice draw inv} "lineslice: unknown subcommand 'draw'; allowed: rules, gen, chain, char, views, check, array, row, datasheet"
}

test "chain is dispatched, and asks for the slices it places" {
    expect_error {lineslice chain -style doe -fanin 16 -stages 10 -phases 3} \
        "lineslice: chain chain_doe16_k3: tap_end is not built; run gen first"
    expect_equal [build_is_empty] 1
}

test "rules takes exactly one of -dump and -probes" {
    expect_error {lineslice rules} "lineslice: rules: usage: rules -dump FILE | -probes DIR ?-tech FILE?"
    expect_error {lineslice rules -tech x.tech} "lineslice: rules: usage: rules -dump FILE | -probes DIR ?-tech FILE?"
    expect_error {lineslice rules -dump rules.tcl -probes probes} "lineslice: rules: usage: rules -dump FILE | -probes DIR ?-tech FILE?"
    expect_error {lineslice rules -out rules.tcl} "lineslice: rules: unknown option '-out'; allowed: -dump, -probes, -tech"
}

test "char refuses an unknown corner, option or cell" {
    expect_error {lineslice char inv_1 -corner hot} "lineslice: char inv_1: unknown corner 'hot'; allowed: typ, slow, fast, all"
    expect_error {lineslice char inv_1 -temp 25} "lineslice: char inv_1: unknown option '-temp'; allowed: -corner"
    expect_error {lineslice char nokit_inv -corner typ} "lineslice: char nokit_inv: no such cell built; run gen first"
    expect_error {lineslice char} "lineslice: char: usage: char CELL*"
}

test "unknown family names the built ones" {
    expect_error {lineslice gen nand} "lineslice: gen: unknown family 'nand'; allowed: inv, tap_end, clkdrv3, dom_or, doe_nor"
}

test "planned family says it is not built" {
    expect_error {lineslice gen dom_and2 -keeper K3} "lineslice: gen: family 'dom_and2' is not built yet*"
}

test "unknown option names the allowed ones" {
    expect_error {lineslice gen inv -width 3} "lineslice: gen inv: unknown option '-width'; allowed: -fanin, -keeper, -size"
}

test "option without a value" {
    expect_error {lineslice gen inv -fanin} "lineslice: gen inv: option '-fanin' needs a value"
}

test "fan-in just outside its range on both sides" {
    expect_error {lineslice gen inv -fanin 0} "lineslice: gen inv: fan-in '0' out of range; allowed: 1 to 16"
    expect_error {lineslice gen inv -fanin 17} "lineslice: gen inv: fan-in '17' out of range; allowed: 1 to 16"
    expect_error {lineslice gen inv -fanin four} "lineslice: gen inv: fan-in 'four' out of range*"
}

test "static slices take no fan-in or keeper" {
    expect_error {lineslice gen inv -fanin 4} "lineslice: gen inv: takes no -fanin"
    expect_error {lineslice gen tap_end -keeper K3} "lineslice: gen tap_end: takes no -keeper"
    expect_error {lineslice gen clkdrv3 -fanin 3} "lineslice: gen clkdrv3: takes no -fanin"
    expect_error {lineslice gen clkdrv3 -keeper K3} "lineslice: gen clkdrv3: takes no -keeper"
}

test "dom_or fan-in and keeper just outside their ranges, in one line each" {
    expect_error {lineslice gen dom_or -fanin 0 -keeper K3} "lineslice: gen dom_or: fan-in '0' out of range; allowed: 1 to 16"
    expect_error {lineslice gen dom_or -fanin 17 -keeper K3} "lineslice: gen dom_or: fan-in '17' out of range; allowed: 1 to 16"
    expect_error {lineslice gen dom_or -fanin 4 -keeper K6} "lineslice: gen dom_or: unknown keeper 'K6'; allowed: K1, K2, K3, K4, K5"
    foreach command {
        {lineslice gen dom_or -fanin 0 -keeper K3}
        {lineslice gen dom_or -fanin 17 -keeper K3}
        {lineslice gen dom_or -fanin 4 -keeper K6}
    } {
        catch $command message
        expect_equal [llength [split $message \n]] 1
    }
}

test "dom_or without a sizing record names the missing record" {
    expect_error {lineslice gen dom_or -fanin 8 -keeper K3} "lineslice: gen dom_or: dom_or8_k3: no sizing record */sizing/dom_or8_k3.tcl; the sizing search (gen -size) is not built yet"
}

test "keeper outside the ladder" {
    expect_error {lineslice gen inv -keeper K6} "lineslice: gen inv: unknown keeper 'K6'; allowed: K1, K2, K3, K4, K5"
    expect_error {lineslice gen inv -keeper K0} "lineslice: gen inv: unknown keeper 'K0'*"
}

test "array bits just outside the range" {
    expect_error {lineslice array inv_1 -bits 1} "lineslice: array inv_1: bits '1' out of range; allowed: 2 to 16"
    expect_error {lineslice array inv_1 -bits 17} "lineslice: array inv_1: bits '17' out of range*"
}

test "array of a cell no topology makes" {
    expect_error {lineslice array nokit_inv -bits 3} "lineslice: no topology makes cell 'nokit_inv'"
}

set cli_rules [file join [file dirname $::lineslice::build] lineslice_cli_rules_[pid]]
set cli_mini_tech [file join $cli_tests cases rules mini.tech]
file delete -force $cli_rules

test "rules -dump writes the table of a tech file" {
    file mkdir $cli_rules
    set out [file join $cli_rules mini_table.tcl]
    expect_equal [lineslice rules -dump $out -tech $cli_mini_tech] 24
    set channel [open $out]
    set first [gets $channel]
    close $channel
    expect_equal $first "# Generated by lineslice rules -dump from mini-drc.tech (style drc, variant full); do not edit"
}

test "rules -tech naming a missing file fails in one line and writes nothing" {
    file delete -force $cli_rules
    file mkdir $cli_rules
    set out [file join $cli_rules table.tcl]
    set missing [file join $cli_tests cases rules absent.tech]
    expect_error {lineslice rules -dump $out -tech $missing} "lineslice: rules: cannot read tech file $missing"
    catch {lineslice rules -dump $out -tech $missing} message
    expect_equal [llength [split $message \n]] 1
    expect_equal [llength [glob -nocomplain -directory $cli_rules *]] 0
}

test "rules -probes runs only in Magic" {
    file delete -force $cli_rules
    set probes [file join $cli_rules probes]
    expect_error {lineslice rules -probes $probes -tech $cli_mini_tech} "lineslice: rules -probes runs in Magic"
    expect_equal [file exists $probes] 0
}

file delete -force $cli_rules

test "errors wrote nothing" {
    expect_equal [build_is_empty] 1
}

test "schematic of the inverter from its topology" {
    set text [::lineslice::netlist::spice [::lineslice::cells::inv {}]]
    expect_equal [string match "*.subckt inv_1 A Y CK1 CK2 CK3 VDD VSS*" $text] 1
    expect_equal [string match "*XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u*" $text] 1
    expect_equal [string match "*XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u*" $text] 1
}

test "schematic refuses an unknown device type" {
    set topology [::lineslice::cells::inv {}]
    dict set topology devices MN type nfet
    expect_error {::lineslice::netlist::spice $topology} "inv_1: device MN has unknown type 'nfet'"
}

test "inverter model inverts and leaves supplies out" {
    set text [::lineslice::netlist::verilog [::lineslice::cells::inv {}]]
    expect_equal [string match "*module inv_1 (A, Y, CK1, CK2, CK3);*" $text] 1
    expect_equal [string match "*assign Y = ~A;*" $text] 1
    expect_equal [string match "*VDD*" $text] 0
}

proc pair_variant {changes} {
    set topology [::lineslice::cells::inv {}]
    foreach {device key value} $changes {
        dict set topology devices $device $key $value
    }
    return $topology
}

test "pair placer takes the inverter as it is" {
    expect_equal [llength [::lineslice::place::pair_devices [pair_variant {}]]] 2
}

test "pair placer refuses unequal gate lengths, either way" {
    expect_error {::lineslice::place::pair_devices [pair_variant {MP l 0.20}]} "inv_1: device MP l is 0.20; the pair placer draws one straight gate, at MN's 0.13 um"
    expect_error {::lineslice::place::pair_devices [pair_variant {MN l 0.20}]} "inv_1: device MP l is 0.13; the pair placer draws one straight gate, at MN's 0.20 um"
}

test "pair placer refuses a source or bulk off its rail" {
    expect_error {::lineslice::place::pair_devices [pair_variant {MN source FOOT}]} "inv_1: device MN source is FOOT; the pair placer draws it on VSS"
    expect_error {::lineslice::place::pair_devices [pair_variant {MP bulk VSS}]} "inv_1: device MP bulk is VSS; the pair placer draws it on VDD"
}

test "pair placer refuses a gate off A or a drain off Y" {
    expect_error {::lineslice::place::pair_devices [pair_variant {MP gate B}]} "inv_1: device MP gate is B; the pair placer draws it on A"
    expect_error {::lineslice::place::pair_devices [pair_variant {MN drain Z}]} "inv_1: device MN drain is Z; the pair placer draws it on Y"
}

test "pair placer refuses a device key it does not draw, and a missing one" {
    expect_error {::lineslice::place::pair_devices [pair_variant {MN nf 2}]} "inv_1: device MN has nf, which the pair placer does not draw"
    set topology [pair_variant {}]
    dict unset topology devices MP w
    expect_error {::lineslice::place::pair_devices $topology} "inv_1: device MP has no w"
}

test "pair placer refuses a port it does not draw, and a missing one" {
    set topology [pair_variant {}]
    dict set topology ports B {class input use signal}
    expect_error {::lineslice::place::pair_devices $topology} "inv_1: port B is not one the pair placer draws"
    set topology [pair_variant {}]
    dict unset topology ports Y
    expect_error {::lineslice::place::pair_devices $topology} "inv_1: the pair placer draws port Y, which the topology lacks"
}

test "pair placer refuses two devices of one type" {
    expect_error {::lineslice::place::pair_devices [pair_variant {MP type nmos}]} "inv_1: pair placer takes exactly one NMOS and one PMOS"
}

test "pair placer refuses a third device" {
    set topology [pair_variant {}]
    dict set topology devices MX {type nmos drain Y gate A source VSS bulk VSS w 0.5 l 0.13}
    expect_error {::lineslice::place::pair_devices $topology} "inv_1: pair placer takes exactly one NMOS and one PMOS"
}

test "slice widths in columns" {
    expect_equal [::lineslice::template::columns_of inv] 6
    expect_equal [::lineslice::template::columns_of tap_end] 8
    expect_equal [::lineslice::template::columns_of dom_or 4] 16
    expect_equal [::lineslice::template::columns_of dom_or 8] 20
    expect_equal [::lineslice::template::columns_of doe_nor 4] 26
    expect_equal [::lineslice::template::columns_of doe_nor 16] 39
    expect_error {::lineslice::template::columns_of nokit_family} "no slice width for family 'nokit_family'*"
}

# arrays and rows place only slices drawn from their topology, refused before Magic is used
test "array and row refuse a slice that gen has not drawn" {
    file delete -force $::lineslice::build
    expect_error {lineslice array inv_1 -bits 3} "lineslice: array inv_1: inv_1 is not built; run gen first"
    expect_error {lineslice row row_nokit tap_end inv_1 tap_end} "lineslice: row row_nokit: tap_end is not built; run gen first"
}

test "array and row refuse a slice drawn from another device list" {
    set topology [pair_variant {MN w 0.50}]
    ::lineslice::netlist::write_file [::lineslice::build_path spice inv_1.spice] [::lineslice::netlist::spice $topology]
    expect_error {lineslice array inv_1 -bits 3} "lineslice: array inv_1: inv_1 was drawn from another device list than its topology gives now; run gen again"
    ::lineslice::netlist::write_file [::lineslice::build_path spice tap_end.spice] [::lineslice::netlist::spice [::lineslice::cells::tap_end {}]]
    expect_error {lineslice row row_nokit tap_end inv_1 tap_end} "lineslice: row row_nokit: inv_1 was drawn from another device list*"
}

test "array and row refuse a cell without the tracks and rails that abut" {
    set topology [::lineslice::cells::inv {}]
    dict set topology cell nokit_untracked
    dict unset topology ports CK2
    dict set ::lineslice::arrays nokit_untracked $topology
    expect_error {lineslice array nokit_untracked -bits 3} "lineslice: array nokit_untracked: nokit_untracked has no port CK2, which abutment joins"
    dict unset ::lineslice::arrays nokit_untracked
}

test "row refuses a slice that carries no data track" {
    set topology [::lineslice::cells::inv {}]
    dict set topology cell nokit_nodata
    dict unset topology ports A
    dict set ::lineslice::arrays nokit_nodata $topology
    expect_error {lineslice row row_nokit tap_end nokit_nodata} "lineslice: row row_nokit: nokit_nodata carries no data track, as A to Y or as D"
    set topology [::lineslice::cells::tap_end {}]
    dict set topology cell nokit_tapout
    dict set topology ports Y {class output use signal}
    dict set ::lineslice::arrays nokit_tapout $topology
    expect_error {lineslice row row_nokit nokit_tapout inv_1} "lineslice: row row_nokit: nokit_tapout carries no data track*"
    set ::lineslice::arrays [dict remove $::lineslice::arrays nokit_nodata nokit_tapout]
}

test "array refuses a slice that shares a port it does not have" {
    set topology [::lineslice::cells::clkdrv3 {}]
    dict set topology cell nokit_sharing
    dict set topology shared {PH1 PH4}
    dict set ::lineslice::arrays nokit_sharing $topology
    expect_error {lineslice array nokit_sharing -bits 3} "lineslice: array nokit_sharing: nokit_sharing shares port PH4 between its bits but has no such port"
    dict unset ::lineslice::arrays nokit_sharing
}

file delete -force $::lineslice::build

if {!$::harness::in_runner} {
    summary
}
