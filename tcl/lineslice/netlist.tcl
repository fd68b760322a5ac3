# Schematic and Verilog written from a topology, never from the layout

namespace eval ::lineslice::netlist {
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
}

proc ::lineslice::netlist::spice {topology} {
    variable models
    set cell [dict get $topology cell]
    set ports [dict keys [dict get $topology ports]]
    set lines [list "* $cell schematic, written by lineslice from its topology" ".subckt $cell [join $ports]"]
    dict for {name device} [dict get $topology devices] {
        set type [dict get $device type]
        if {![dict exists $models $type]} {
            error "$cell: device $name has unknown type '$type'"
        }
        set terminals [lmap terminal {drain gate source bulk} {dict get $device $terminal}]
        lappend lines [format "X%s %s %s w=%su l=%su ng=1 m=1" $name [join $terminals] \
            [dict get $models $type] [dict get $device w] [dict get $device l]]
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

# One module a cell. A tiled cell is modelled by the functions of its outputs and the
# nodes its dynamic slices hold, not by instances of its slices, so its specify paths are
# its own and no module is defined twice when a design reads several cells. Delays are
# {input output rise fall} in ns.
proc ::lineslice::netlist::verilog {topology {delays {}}} {
    set cell [dict get $topology cell]
    set guard LINESLICE_[string toupper $cell]_V
    set declarations {}
    set signals {}
    dict for {port info} [dict get $topology ports] {
        if {[dict get $info use] in {power ground}} {
            continue
        }
        lappend signals $port
        lappend declarations "    [dict get $info class] $port;"
    }
    set lines [list "// $cell functional model, written by lineslice from its topology and the typ Liberty" \
        "`timescale 1ns/1ps" "" "`ifndef $guard" "`define $guard" \
        "module $cell ([join $signals {, }]);" {*}$declarations]
    set model [state_model $topology]
    if {[dict size [dict get $model states]]} {
        lappend lines {*}[state_lines $topology $model]
    } else {
        dict for {output expression} [functions $topology] {
            lappend lines "    assign $output = [string map {! ~} $expression];"
        }
    }
    if {[llength $delays]} {
        lappend lines "" "    specify"
        foreach arc $delays {
            lassign $arc input output rise fall
            lappend lines "        ($input => $output) = ($rise, $fall);"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule" "`endif" ""
    return [join $lines \n]
}

# The held nodes of a dynamic cell and the expressions of its outputs over its inputs
# and those nodes: {states {NODE {clock EXPR discharge EXPR} ...} outputs {PORT EXPR ...}}.
# A tiled cell holds each node of each of its slices, named INSTANCE_NODE. A static
# cell has no states, and its outputs are its functions.
proc ::lineslice::netlist::state_model {topology} {
    set cell [dict get $topology cell]
    if {![dict exists $topology instances]} {
        set has_state [dict exists $topology state]
        if {$has_state != [dict exists $topology model]} {
            error "$cell: a dynamic cell needs both state and model"
        }
        if {!$has_state} {
            return [dict create states {} outputs [functions $topology]]
        }
        dict for {node info} [dict get $topology state] {
            foreach key {clock discharge} {
                if {![dict exists $info $key]} {
                    error "$cell: state node $node has no $key"
                }
            }
            if {[dict exists $topology ports $node]} {
                error "$cell: state node $node has the name of a port"
            }
        }
        return [dict create states [dict get $topology state] outputs [dict get $topology model]]
    }

    # net to expression, inputs standing for themselves, as in functions
    set known [dict create]
    dict for {port info} [dict get $topology ports] {
        if {[dict get $info class] eq "input"} {
            dict set known $port $port
        }
    }
    set states [dict create]
    set pending [dict get $topology instances]
    while {[llength $pending] > 0} {
        set waiting {}
        foreach instance $pending {
            lassign $instance inst slice connections
            set inner [::lineslice::topology_of $slice]
            set model [state_model $inner]
            set map [dict create]
            foreach port [dict keys [dict get $inner ports]] net $connections {
                dict set map $port $net
            }
            set nodes [dict keys [dict get $model states]]
            set expressions [dict values [dict get $model outputs]]
            dict for {node info} [dict get $model states] {
                lappend expressions [dict get $info clock] [dict get $info discharge]
            }
            set resolved 1
            foreach term [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [join $expressions]] {
                if {$term ni $nodes && ![dict exists $known [dict get $map $term]]} {
                    set resolved 0
                }
            }
            if {!$resolved} {
                lappend waiting $instance
                continue
            }
            set rename [dict map {port net} $map {
                if {[dict exists $known $net]} {dict get $known $net} else {set net}
            }]
            foreach node $nodes {
                dict set rename $node ${inst}_$node
            }
            dict for {node info} [dict get $model states] {
                if {[dict exists $topology ports ${inst}_$node] || [dict exists $states ${inst}_$node]} {
                    error "$cell: state node ${inst}_$node of $slice is not a name of its own"
                }
                dict set states ${inst}_$node [dict create \
                    clock [substitute [dict get $info clock] $rename] \
                    discharge [substitute [dict get $info discharge] $rename]]
            }
            dict for {output expression} [dict get $model outputs] {
                dict set known [dict get $map $output] [substitute $expression $rename]
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            error "$cell: outputs of [join [lmap i $waiting {lindex $i 0}] {, }] depend on nets no input drives"
        }
        set pending $waiting
    }

    return [dict create states $states outputs [output_values $topology $known]]
}

# Each held node is a reg, set while its clock is low and cleared while the clock is
# high and its pull-down conducts; otherwise it keeps its value.
proc ::lineslice::netlist::state_lines {topology model} {
    set lines [list "" "    // a data input that falls while the clock is high leaves the node discharged"]
    dict for {node info} [dict get $model states] {
        lappend lines "    reg $node;"
    }
    dict for {node info} [dict get $model states] {
        set clock [dict get $info clock]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $clock]} {
            set clock ($clock)
        }
        set discharge [dict get $info discharge]
        set sensitivity {}
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} "$clock $discharge"] {
            if {$name ni $sensitivity} {
                lappend sensitivity $name
            }
        }
        lappend lines "" "    always @([join $sensitivity { or }])" \
            "        if (!$clock)" \
            "            $node <= 1'b1;" \
            "        else if ([string map {! ~} $discharge])" \
            "            $node <= 1'b0;"
    }
    lappend lines ""
    dict for {output expression} [dict get $model outputs] {
        lappend lines "    assign $output = [string map {! ~} $expression];"
    }
    return $lines
}

proc ::lineslice::netlist::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Cell description for char and datasheet: size, ports and the Liberty function of each
# output in terms of the cell's own inputs
proc ::lineslice::netlist::description {topology width height} {
    set cell [dict get $topology cell]
    set ports [dict create]
    dict for {port info} [dict get $topology ports] {
        dict set ports $port [list class [dict get $info class] use [dict get $info use]]
    }
    set lines [list "# $cell description, written by lineslice from its topology" \
        [list cell $cell] [list width $width] [list height $height] [list ports $ports] \
        [list functions [functions $topology]]]
    foreach key {peer precharge setup pins loads settle} {
        if {[dict exists $topology $key]} {
            lappend lines [list $key [dict get $topology $key]]
        }
    }
    # a tiled cell keeps its whole topology, so a later Magic run can write its views
    if {[dict exists $topology instances]} {
        lappend lines [list topology $topology]
    }
    return [join $lines \n]\n
}

proc ::lineslice::netlist::functions {topology} {
    if {![dict exists $topology instances]} {
        # a slice with several outputs lists them, output and expression
        if {[dict exists $topology functions]} {
            return [dict get $topology functions]
        }
        set function [dict get $topology function]
        if {$function eq ""} {
            return {}
        }
        lassign [split $function =] output expression
        return [list [string trim $output] [string trim $expression]]
    }

    # net to expression, inputs standing for themselves
    set known [dict create]
    dict for {port info} [dict get $topology ports] {
        if {[dict get $info class] eq "input"} {
            dict set known $port $port
        }
    }
    set pending [dict get $topology instances]
    while {[llength $pending] > 0} {
        set waiting {}
        foreach instance $pending {
            lassign $instance inst slice connections
            set inner [::lineslice::topology_of $slice]
            set map [dict create]
            foreach port [dict keys [dict get $inner ports]] net $connections {
                dict set map $port $net
            }
            set resolved 1
            set outputs {}
            dict for {output expression} [functions $inner] {
                set terms [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]
                foreach term $terms {
                    if {![dict exists $known [dict get $map $term]]} {
                        set resolved 0
                    }
                }
                lappend outputs $output $expression
            }
            if {!$resolved} {
                lappend waiting $instance
                continue
            }
            foreach {output expression} $outputs {
                set text [substitute $expression [dict map {port net} $map {
                    if {[dict exists $known $net]} {dict get $known $net} else {set net}
                }]]
                dict set known [dict get $map $output] $text
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            error "[dict get $topology cell]: outputs of [join [lmap i $waiting {lindex $i 0}] {, }] depend on nets no input drives"
        }
        set pending $waiting
    }

    return [output_values $topology $known]
}

# Each output port of a tiled topology with its expression from known, the expressions
# of the nets that its instances drive
proc ::lineslice::netlist::output_values {topology known} {
    set result {}
    dict for {port info} [dict get $topology ports] {
        if {[dict get $info class] eq "output"} {
            if {![dict exists $known $port]} {
                error "[dict get $topology cell]: no instance drives output $port"
            }
            lappend result $port [dict get $known $port]
        }
    }
    return $result
}

# Replaces each name in a Liberty expression, bracketing compound replacements, and
# folds double negations so a buffer made of two inverters reads as its input
proc ::lineslice::netlist::substitute {expression map} {
    set out ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_\s]} $expression] {
        if {[dict exists $map $token]} {
            set value [dict get $map $token]
            if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                set value ($value)
            }
            append out $value
        } else {
            append out $token
        }
    }
    while {[regsub -all {!!([A-Za-z_][A-Za-z0-9_]*)} $out {\1} out]
           || [regsub -all {!\(!([A-Za-z_][A-Za-z0-9_]*)\)} $out {\1} out]
           || [regsub -all {\(([A-Za-z_][A-Za-z0-9_]*)\)} $out {\1} out]} {}
    return $out
}
