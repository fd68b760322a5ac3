# Arrays of bits (R0, MX, R0, ...) and rows of slices, placed by abutment

namespace eval ::lineslice {
    # array cells made in this session, name to topology, for views
    variable arrays {}
}

proc ::lineslice::array {args} {
    if {[llength $args] < 1} {
        fail "array: usage: array CELL ?-bits N?"
    }
    set args [lassign $args cell]
    set options [parse_options "array $cell" {bits value} $args]
    set bits [expr {[dict exists $options bits] ? [dict get $options bits] : 3}]
    if {![string is integer -strict $bits] || $bits < 2 || $bits > 16} {
        fail "array $cell: bits '$bits' out of range; allowed: 2 to 16"
    }
    set slice [topology_of $cell]
    set shared [expr {[dict exists $slice shared] ? [dict get $slice shared] : {}}]
    foreach port $shared {
        if {![dict exists $slice ports $port]} {
            fail "array $cell: $cell shares port $port between its bits but has no such port"
        }
    }
    confirm_placed "array $cell" $cell $slice
    set height $template::height
    set width [cell_width $slice]
    if {[dict exists $slice height] && [dict get $slice height] != $height} {
        fail "array $cell: only cells one bit pitch high can be stacked"
    }
    set name ${cell}_x$bits

    set placements {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend placements [list $cell 0 [expr {$bit * $height}] [expr {$bit % 2 ? "MX" : "R0"}]]
    }

    # per-bit signal ports; clocks, supplies and the ports that the slice's bits must
    # share (the clock driver's phases, since its bits drive one set of tracks) are
    # shared, and the level above joins a shared pin that each bit labels
    set ports [dict create]
    set instances {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set connections {}
        dict for {port info} [dict get $slice ports] {
            if {$port in [concat {CK1 CK2 CK3 VDD VSS} $shared]} {
                lappend connections $port
            } else {
                dict set ports [bit_net $port $bit] $info
                lappend connections [bit_net $port $bit]
            }
        }
        lappend instances [list X$bit $cell $connections]
    }
    foreach port [concat $shared {CK1 CK2 CK3 VDD VSS}] {
        dict set ports $port [dict get $slice ports $port]
    }

    set labels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set y0 [expr {$bit * $height}]
        set flipped [expr {$bit % 2}]
        dict for {port info} [dict get $slice ports] {
            foreach shape [slice_pin_shapes $slice $port $width] {
                lassign $shape layer x1 y1 x2 y2
                if {$flipped} {
                    lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
                }
                set net [expr {$port in [concat {CK1 CK2 CK3 VDD VSS} $shared] ? $port : [bit_net $port $bit]}]
                if {$port in {CK1 CK2 CK3} && $bit > 0} {
                    continue
                }
                lappend labels [list $net $layer $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]]
            }
        }
    }
    # a grid and a settling time of the slice's own hold for its bits too
    set extra {}
    foreach key {loads settle} {
        if {[dict exists $slice $key]} {
            dict set extra $key [dict get $slice $key]
        }
    }
    build_tiled $name $placements $ports $instances $labels $width [expr {$bits * $height}] $extra
    return $name
}

# A0 for bit 0 of A, but N1_0 for bit 0 of N1, and CK_0 for CK, whose bit 1 would be
# the clock track CK1
proc ::lineslice::bit_net {port bit} {
    if {[string is digit [string index $port end]] || $port eq "CK"} {
        return ${port}_$bit
    }
    return $port$bit
}

proc ::lineslice::row {args} {
    if {[llength $args] < 3} {
        fail "row: usage: row NAME CELL CELL ..."
    }
    set args [lassign $args name]
    set height $template::height
    set x 0.0
    set placements {}
    set slices {}
    foreach cell $args {
        set slice [topology_of $cell]
        if {[dict get $slice family] eq "array"} {
            fail "row $name: $cell is tiled already; rows take slices"
        }
        set ports [dict keys [dict get $slice ports]]
        if {!("A" in $ports && "Y" in $ports) && !("D" in $ports && "Y" ni $ports)} {
            fail "row $name: $cell carries no data track, as A to Y or as D"
        }
        confirm_placed "row $name" $cell $slice
        set width [cell_width $slice]
        lappend placements [list $cell $x 0 R0]
        lappend slices [list $slice $x $width]
        set x [expr {$x + $width}]
    }
    set total $x

    # a port that more than one slice brings out takes the instance's number, but for
    # a clock, whose stubs the level above joins as it joins the rails
    set seen [dict create]
    foreach entry $slices {
        set slice [lindex $entry 0]
        set data_in [expr {[dict exists $slice ports Y] ? "A" : "D"}]
        foreach port [dict keys [dict get $slice ports]] {
            if {$port ni [list $data_in Y CK1 CK2 CK3 VDD VSS]} {
                dict incr seen $port
            }
        }
    }

    # data nets: the track runs through every slice, cut at each A and Y
    set data_net IN
    set count 0
    set ports [dict create IN {class input use signal}]
    set instances {}
    set labels {}
    set extra {}
    foreach entry $slices {
        lassign $entry slice x0 width
        set connections {}
        # a slice with an output takes the track at A, a tap slice carries it as D
        set data_in [expr {[dict exists $slice ports Y] ? "A" : "D"}]
        dict for {port info} [dict get $slice ports] {
            if {$port eq $data_in} {
                lappend connections $data_net
            } elseif {$port eq "Y"} {
                incr count
                set data_net N$count
                dict set ports $data_net {class output use signal}
                lappend connections $data_net
            } elseif {$port in {CK1 CK2 CK3 VDD VSS}} {
                lappend connections $port
            } else {
                set net $port
                if {[dict get $seen $port] > 1 && [dict get $info use] ne "clock"} {
                    set net ${port}_[llength $instances]
                }
                dict set ports $net $info
                lappend extra [list $port $x0 $net]
                lappend connections $net
            }
        }
        lappend instances [list X[llength $instances] [dict get $slice cell] $connections]
    }
    # the last data net leaves at the right edge as OUT
    set ports [dict remove $ports $data_net]
    dict set ports OUT {class output use signal}
    # a clock track is an output of the row where a slice drives it
    foreach port {CK1 CK2 CK3 VDD VSS} {
        dict set ports $port [dict get [lindex $slices 0 0] ports $port]
        foreach entry $slices {
            if {[dict get [lindex $entry 0] ports $port class] eq "output"} {
                dict set ports $port [dict get [lindex $entry 0] ports $port]
                break
            }
        }
    }
    set instances [lmap instance $instances {
        lassign $instance inst cell connections
        list $inst $cell [lmap net $connections {expr {$net eq $data_net ? "OUT" : $net}}]
    }]

    set half [expr {$template::data_width / 2.0}]
    set y1 [expr {$template::data_y - $half}]
    set y2 [expr {$template::data_y + $half}]
    lappend labels [list IN metal3 0 $y1 0.20 $y2]
    lappend labels [list OUT metal3 [expr {$total - 0.20}] $y1 $total $y2]
    set count 0
    foreach entry $slices {
        lassign $entry slice x0 width
        if {[dict exists $slice ports Y]} {
            incr count
            set xr [expr {$x0 + $width}]
            if {"N$count" in [dict keys $ports]} {
                lappend labels [list N$count metal3 [expr {$xr - 0.20}] $y1 $xr $y2]
            }
        }
    }
    foreach entry $slices {
        lassign $entry slice x0 width
        foreach item $extra {
            lassign $item port at net
            if {$at != $x0} {
                continue
            }
            foreach shape [slice_pin_shapes $slice $port $width] {
                lassign $shape layer x1 y1 x2 y2
                lappend labels [list $net $layer [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2]
            }
        }
    }
    set first [lindex $slices 0 0]
    set first_width [lindex $slices 0 2]
    foreach port {CK1 CK2 CK3 VDD VSS} {
        foreach shape [slice_pin_shapes $first $port $first_width] {
            lappend labels [list $port {*}$shape]
        }
    }
    build_tiled $name $placements $ports $instances $labels $total $height
    return $name
}

# A cell that an array or row places must have the tracks and rails that abutment joins,
# and a slice must have been drawn from the device list that its topology gives now. A
# tiled cell's slices were confirmed when it was built.
proc ::lineslice::confirm_placed {command cell topology} {
    foreach port {CK1 CK2 CK3 VDD VSS} {
        if {![dict exists $topology ports $port]} {
            fail "$command: $cell has no port $port, which abutment joins"
        }
    }
    if {[dict exists $topology instances]} {
        return
    }
    set path [file join $::lineslice::build spice $cell.spice]
    if {![file exists $path]} {
        fail "$command: $cell is not built; run gen first"
    }
    set channel [open $path]
    set drawn [read $channel]
    close $channel
    if {$drawn ne [netlist::spice $topology]} {
        fail "$command: $cell was drawn from another device list than its topology gives now; run gen again"
    }
}

proc ::lineslice::cell_width {topology} {
    if {[dict exists $topology width]} {
        return [dict get $topology width]
    }
    return [slice_width $topology]
}

proc ::lineslice::slice_pin_shapes {slice port width} {
    if {[dict exists $slice pins $port]} {
        return [dict get $slice pins $port]
    }
    set height $template::height
    set rail $template::rail_width
    set half [expr {$template::data_width / 2.0}]
    set y1 [expr {$template::data_y - $half}]
    set y2 [expr {$template::data_y + $half}]
    switch -- $port {
        VSS {return [list [list metal1 0 0 $width $rail]]}
        VDD {return [list [list metal1 0 [expr {$height - $rail}] $width $height]]}
        CK1 - CK2 - CK3 {
            set x [lindex $template::track_x [expr {[string index $port end] - 1}]]
            set half_track [expr {$template::track_width / 2.0}]
            return [list [list metal2 [expr {$x - $half_track}] 0 [expr {$x + $half_track}] $height]]
        }
        A {return [list [list metal3 0 $y1 0.20 $y2]]}
        Y {return [list [list metal3 [expr {$width - 0.20}] $y1 $width $y2]]}
        D {return [list [list metal3 0 $y1 0.20 $y2]]}
    }
    error "no template shape for port $port"
}

# Draws the tiled cell and writes its schematic from the instance list; EXTRA adds to
# its description
proc ::lineslice::build_tiled {name placements ports instances labels width height {extra {}}} {
    variable arrays
    draw_tiled $name $placements $ports $labels $width $height
    netlist::write_file [build_path spice $name.spice] [tiled_schematic $name $ports $instances]
    set pins [dict create]
    foreach label $labels {
        lassign $label net layer x1 y1 x2 y2
        dict lappend pins $net [list $layer $x1 $y1 $x2 $y2]
    }
    dict set arrays $name [dict merge [dict create cell $name family array ports $ports devices {} function {} \
        instances $instances width $width height $height pins $pins] $extra]
    set precharge [tiled_precharge $instances]
    if {[llength $precharge]} {
        dict set arrays $name precharge $precharge
    }
    set setup [tiled_setup $instances $ports]
    if {[dict size $setup]} {
        dict set arrays $name setup $setup
    }
    netlist::write_file [build_path cells $name.tcl] [netlist::description [dict get $arrays $name] $width $height]
    return $name
}

# Places the subcells, paints the extra shapes ({layer x1 y1 x2 y2}) and a copy of each
# labelled pin shape in the top cell so the label sits on metal of its own. Inner nets
# get labels that are not ports.
proc ::lineslice::draw_tiled {name placements ports labels width height {shapes {}} {nets {}}} {
    set magfile [build_path mag $name.mag]
    file delete -force $magfile
    foreach placement $placements {
        open_cell [lindex $placement 0]
    }
    new_cell $name
    foreach placement $placements {
        lassign $placement cell x y orientation
        box values [draw::um $x] [draw::um $y] [draw::um $x] [draw::um $y]
        getcell $cell
        if {$orientation eq "MX"} {
            upsidedown
        }
        select clear
    }
    foreach shape $shapes {
        draw::rect {*}$shape
    }

    set index 0
    foreach port [dict keys $ports] {
        incr index
        set info [dict get $ports $port]
        foreach label $labels {
            lassign $label net layer x1 y1 x2 y2
            if {$net ne $port} {
                continue
            }
            draw::rect $layer $x1 $y1 $x2 $y2
            draw::port_label $layer $x1 $y1 $x2 $y2 $port $index [dict get $info class] [dict get $info use]
        }
    }
    foreach label $nets {
        lassign $label net layer x1 y1 x2 y2
        draw::rect $layer $x1 $y1 $x2 $y2
        draw::net_label $layer $x1 $y1 $x2 $y2 $net
    }
    property FIXED_BBOX "0 0 $width $height"
    check_drc $name
    set ::lineslice::last_hints {}
    save_cell $name $magfile
}

proc ::lineslice::tiled_schematic {name ports instances} {
    set lines [list "* $name schematic, written by lineslice from its placement" ".subckt $name [join [dict keys $ports]]"]
    foreach instance $instances {
        lassign $instance inst cell connections
        lappend lines "$inst [join $connections] $cell"
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# The precharging clocks of a tiled cell, one !CLOCK term for each slice's clock net as
# the cell names it, in instance order
proc ::lineslice::tiled_precharge {instances} {
    set terms {}
    foreach instance $instances {
        lassign $instance inst cell connections
        set slice [topology_of $cell]
        if {![dict exists $slice precharge]} {
            continue
        }
        set map [dict create]
        foreach port [dict keys [dict get $slice ports]] net $connections {
            dict set map $port $net
        }
        foreach term [dict get $slice precharge] {
            if {![regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} $term -> clock] || ![dict exists $map $clock]} {
                error "$cell: precharge term '$term' is not !CLOCK of one of its ports"
            }
            set term "![dict get $map $clock]"
            if {$term ni $terms} {
                lappend terms $term
            }
        }
    }
    return $terms
}

# The inputs of a tiled cell that carry a setup time to a clock's rising edge, clock to
# inputs, as the tiled cell names them; a slice input driven inside the cell has none
proc ::lineslice::tiled_setup {instances ports} {
    set result [dict create]
    foreach instance $instances {
        lassign $instance inst cell connections
        set slice [topology_of $cell]
        if {![dict exists $slice setup]} {
            continue
        }
        set map [dict create]
        foreach port [dict keys [dict get $slice ports]] net $connections {
            dict set map $port $net
        }
        dict for {clock inputs} [dict get $slice setup] {
            foreach input $inputs {
                set net [dict get $map $input]
                if {[dict exists $ports $net] && [dict get $ports $net class] eq "input"} {
                    dict lappend result [dict get $map $clock] $net
                }
            }
        }
    }
    return $result
}
