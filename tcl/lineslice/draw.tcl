# Painting helpers for batch Magic, all coordinates in microns

namespace eval ::lineslice::draw {
    variable hints {}
    # Magic's via1 to via3 types hold the 0.19 um cut and a 0.005 um enclosure around it
    # (M2.c for Via1), so a single via is 0.20 um square. The rules table has no rule of
    # that size, because its name map folds the enclosure into an offset.
    variable via_size 0.20
}
namespace eval ::lineslice {
    variable last_hints {}
}

proc ::lineslice::draw::um {value} {
    return [format %.3fum $value]
}

proc ::lineslice::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ::lineslice::draw::erase_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

proc ::lineslice::draw::via {type x y} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::lineslice::draw::port_label {layer x1 y1 x2 y2 name index class use} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}

# A label that names a net without making it a port, for benches that probe it
proc ::lineslice::draw::net_label {layer x1 y1 x2 y2 name} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Implant shapes that Magic does not derive from the device layers go in as mask hints.
# Magic reads property values in the session's units, which are microns here.
proc ::lineslice::draw::hint {layer x1 y1 x2 y2} {
    variable hints
    dict lappend hints $layer [list $x1 $y1 $x2 $y2]
}

proc ::lineslice::draw::flush_hints {} {
    variable hints
    dict for {layer rects} $hints {
        set values {}
        foreach r $rects {
            foreach v $r {
                lappend values [format %.3f $v]
            }
        }
        property MASKHINTS_$layer [join $values " "]
    }
    set ::lineslice::last_hints [dict map {layer rects} $hints {
        concat {*}$rects
    }]
    set hints {}
}
