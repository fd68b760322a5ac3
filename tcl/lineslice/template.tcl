# Slice template of lineslice: every number of the template lives here, in microns

namespace eval ::lineslice::template {
    variable grid 0.005

    # grid and size
    variable column_pitch 0.48
    variable stack_gate_pitch 0.54
    variable track_pitch 0.42
    variable height 3.78

    variable site {name lineslice_site class CORE width 0.48 height 3.78 symmetry X}

    # supply rails, Metal1, inside the slice
    variable rail_width 0.22
    variable rail_layer metal1
    variable rails {VSS bottom VDD top}

    # clock tracks (Metal2, vertical) and straps (Metal3, horizontal)
    variable clocks {CK1 CK2 CK3}
    variable track_layer metal2
    variable track_width 0.20
    variable track_x {0.24 0.72 1.20}
    variable strap_layer metal3
    variable strap_width 0.20
    variable strap_y {0.42 1.26 2.10}
    variable empty_track_y {0.84 1.68 2.52}
    # the one slice that drives the tracks; in every other slice they are inputs
    variable clock_driver clkdrv3

    # the tap slice stacks each supply from its rail to a Metal4 stripe; the Metal3 pads
    # land on two empty tracks, where a supply shields rather than couples. The clock
    # driver carries the same pair of stacks over each phase's input inverter. Each
    # family lists the columns at which its pairs start, the tap slice's pair at 0.
    variable supply_stacks {tap_end {0} clkdrv3 {12 46 80}}
    variable supply_pad_y {VSS 0.84 VDD 2.52}
    variable supply_stack_x {VSS 2.16 VDD 3.12}
    variable supply_pad_length 0.72
    variable supply_stripe_width 0.63
    variable supply_rail_cuts_x {1.715 2.135 2.555 2.975}
    variable supply_rail_cut_y 0.215
    variable supply_pad_cuts_dx {-0.21 0.21}

    # phase select stub of a dynamic slice's CK, Metal1 under the tracks, with room for
    # one Via1 under each (Magic's 0.20 um via, 0.005 um around it and 0.045 um more in y)
    variable phase_stub_y 1.68
    variable via1_landing {0.21 0.29}

    # data in and out, Metal3
    variable data_layer metal3
    variable data_width 0.20
    variable data_y 2.94
    variable free_track_y 3.36

    # other inputs, Metal2 pins on columns from the first input column up
    variable pin_layer metal2
    variable pin_width 0.20
    variable first_input_column 3
    variable pin_end_inset 0.105
    variable tab_layer metal1

    # wells and implants
    variable nwell_bottom 1.89
    variable implant_edge_y 1.89
    variable implant_edge_keepout 0.31

    # keep-outs from the left and right edges
    variable keepout {diffusion 0.12 poly 0.10 metal1 0.10}

    # chain tiling
    variable tap_every 3

    # slice width in columns; N is the fan-in
    variable columns {
        inv       {6}
        tap_end   {8}
        clkdrv3   {103}
        dom_or    {11 + 9*N/8.0}
        dom_and2  {12}
        doe_nor   {21 + 9*N/8.0}
    }
}

proc ::lineslice::template::columns_of {family {fanin 0}} {
    variable columns
    if {![dict exists $columns $family]} {
        error "no slice width for family '$family'; known: [join [dict keys $columns] {, }]"
    }
    set N $fanin
    return [expr {int(ceil([expr [string map [list N $N] [dict get $columns $family]]]))}]
}

proc ::lineslice::template::width_of {family {fanin 0}} {
    variable column_pitch
    return [expr {[columns_of $family $fanin] * $column_pitch}]
}

# Left edges, um, of the supply stack pairs of a family's slice, or nothing
proc ::lineslice::template::supply_stack_offsets {family} {
    variable supply_stacks
    variable column_pitch
    if {![dict exists $supply_stacks $family]} {
        return {}
    }
    return [lmap column [dict get $supply_stacks $family] {expr {$column * $column_pitch}}]
}
