# Footed domino OR: precharge PMOS, parallel pull-down, foot on CK, keeper, output inverter

namespace eval ::lineslice::cells {
    variable keeper_widths {K1 0.15 K2 0.22 K3 0.30 K4 0.42 K5 0.60}
    variable input_names {A B C D E F G H I J K L M N O P}
    variable sizing_dir [file join [file dirname [file dirname [file normalize [info script]]]] sizing]
}

proc ::lineslice::cells::dom_or {options} {
    variable keeper_widths
    lassign [stage_options dom_or $options] fanin keeper
    set cell dom_or${fanin}_[string tolower $keeper]
    set sizing [sizing_of $cell [expr {[dict exists $options sizing] ? [dict get $options sizing] : ""}]]
    lassign [dynamic_stage $fanin $keeper $sizing Y] ports devices inputs
    dict set ports Y {class output use signal}
    foreach port {CK1 CK2 CK3} {
        dict set ports $port {class input use clock}
    }
    dict set ports VDD {class inout use power}
    dict set ports VSS {class inout use ground}

    # output inverter, which also drives the keeper
    set length 0.13
    set output_n [dict get $sizing output_n]
    for {set i 1} {$i <= [dict get $output_n fingers]} {incr i} {
        dict set devices MNOUT$i [list type nmos drain Y gate dynamic source VSS bulk VSS w [dict get $output_n w] l $length]
    }
    set output_p [dict get $sizing output_p]
    for {set i 1} {$i <= [dict get $output_p fingers]} {incr i} {
        dict set devices MPOUT$i [list type pmos drain Y gate dynamic source VDD bulk VDD w [dict get $output_p w] l $length]
    }

    return [dict create \
        cell $cell \
        family dom_or \
        fanin $fanin \
        keeper $keeper \
        peer sg13g2_or${fanin}_1 \
        peer_pins {Y X} \
        placer domino \
        precharge !CK \
        labels {dynamic} \
        ports $ports \
        devices $devices \
        function "Y = CK & ([join $inputs |])" \
        state [list dynamic [list clock CK discharge [join $inputs |]]] \
        model {Y !dynamic}]
}

proc ::lineslice::cells::stage_options {family options} {
    variable keeper_widths
    set fanin [expr {[dict exists $options fanin] ? [dict get $options fanin] : 4}]
    set keeper [expr {[dict exists $options keeper] ? [dict get $options keeper] : "K3"}]
    if {![string is integer -strict $fanin] || $fanin < 1 || $fanin > 16} {
        error "$family: fan-in '$fanin' out of range; allowed: 1 to 16"
    }
    if {![dict exists $keeper_widths $keeper]} {
        error "$family: unknown keeper '$keeper'; allowed: [join [dict keys $keeper_widths] {, }]"
    }
    return [list $fanin $keeper]
}

# The dynamic stage that the domino and DOE gates of one fan-in and keeper share:
# precharge, parallel pull-down, foot on CK and keeper. Fingers are devices of their
# own, so each is an edge of its diffusion graph. Returns {ports devices inputs}.
proc ::lineslice::cells::dynamic_stage {fanin keeper sizing keeper_gate} {
    variable keeper_widths
    variable input_names
    set inputs [lrange $input_names 0 [expr {$fanin - 1}]]
    set ports [dict create]
    foreach input $inputs {
        dict set ports $input {class input use signal}
    }
    dict set ports CK {class input use clock}

    set devices [dict create]
    set length 0.13
    set precharge [dict get $sizing precharge]
    for {set i 1} {$i <= [dict get $precharge fingers]} {incr i} {
        dict set devices MPRE$i [list type pmos drain dynamic gate CK source VDD bulk VDD w [dict get $precharge w] l $length]
    }
    dict set devices MKEEP [list type pmos drain dynamic gate $keeper_gate source VDD bulk VDD \
        w [dict get $keeper_widths $keeper] l $length]
    foreach input $inputs {
        dict set devices M$input [list type nmos drain dynamic gate $input source foot bulk VSS \
            w [dict get $sizing pulldown w] l $length]
    }
    set foot [dict get $sizing foot]
    for {set i 1} {$i <= [dict get $foot fingers]} {incr i} {
        dict set devices MFOOT$i [list type nmos drain foot gate CK source VSS bulk VSS w [dict get $foot w] l $length]
    }
    return [list $ports $devices $inputs]
}

# The options that name a cell, so views and arrays can find its topology again
proc ::lineslice::cells::dom_or_options {cell} {
    if {[regexp {^dom_or([0-9]+)_k([1-5])$} $cell -> fanin rung]} {
        return [list fanin $fanin keeper K$rung]
    }
    return {}
}

# The sizing record of a domino cell: the file given in the options (a fault's or a
# test's), or else the cell's own in sizing/
proc ::lineslice::cells::sizing_of {cell {path ""}} {
    return [sizing_record $cell $path {keeper precharge pulldown foot output_n output_p}]
}

# The sizing record of a cell (path, or the cell's own file in sizing/), which must give
# each part, and with key given each part's key
proc ::lineslice::cells::sizing_record {cell path parts {key ""}} {
    variable sizing_dir
    if {$path eq ""} {
        set path [file join $sizing_dir $cell.tcl]
    }
    if {![file exists $path]} {
        error "$cell: no sizing record $path; the sizing search (gen -size) is not built yet"
    }
    # The record's own namespace variable, declared first, so that a global "sizing"
    # cannot take the record's value instead.
    namespace eval ::lineslice::cells::record {variable sizing}
    namespace eval ::lineslice::cells::record [list source $path]
    if {![info exists ::lineslice::cells::record::sizing]} {
        namespace delete ::lineslice::cells::record
        error "$cell: sizing record $path sets no sizing"
    }
    set sizing [set ::lineslice::cells::record::sizing]
    namespace delete ::lineslice::cells::record
    foreach part $parts {
        if {![dict exists $sizing $part {*}$key]} {
            error "$cell: sizing record $path has no $part[expr {$key eq "" ? "" : " $key"}]"
        }
    }
    return $sizing
}
