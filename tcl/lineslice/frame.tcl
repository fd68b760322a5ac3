# Template frame shared by every slice: rails, clock tracks and straps, wells, ties

namespace eval ::lineslice::frame {
    namespace path {::lineslice::draw ::lineslice::template}
    namespace import ::lineslice::rule
}

proc ::lineslice::frame::rails {width} {
    variable ::lineslice::template::height
    variable ::lineslice::template::rail_width
    rect metal1 0 0 $width $rail_width
    rect metal1 0 [expr {$height - $rail_width}] $width $height
}

# Via2 sits where each strap crosses its own track; both metals widen to 0.21 um around it
proc ::lineslice::frame::clocks {width} {
    variable ::lineslice::template::height
    variable ::lineslice::template::track_x
    variable ::lineslice::template::track_width
    variable ::lineslice::template::strap_y
    variable ::lineslice::template::strap_width
    set half_track [expr {$track_width / 2.0}]
    set half_strap [expr {$strap_width / 2.0}]
    foreach x $track_x y $strap_y {
        rect metal2 [expr {$x - $half_track}] 0 [expr {$x + $half_track}] $height
        rect metal3 0 [expr {$y - $half_strap}] $width [expr {$y + $half_strap}]
        rect metal2 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        via via2 $x $y
    }
}

proc ::lineslice::frame::data_track {x1 x2} {
    variable ::lineslice::template::data_y
    variable ::lineslice::template::data_width
    set half [expr {$data_width / 2.0}]
    rect metal3 $x1 [expr {$data_y - $half}] $x2 [expr {$data_y + $half}]
}

# NWell band to the top edge, and a pSD band over it that the ties punch through
proc ::lineslice::frame::wells {width} {
    variable ::lineslice::template::height
    variable ::lineslice::template::nwell_bottom
    variable ::lineslice::template::implant_edge_y
    rect nwell 0 $nwell_bottom $width $height
}

proc ::lineslice::frame::psd_band {width holes} {
    variable ::lineslice::template::height
    variable ::lineslice::template::implant_edge_y
    set x 0.0
    foreach hole [lsort -real -index 0 $holes] {
        lassign $hole hx1 hy1 hx2
        if {$hx1 > $x} {
            hint PSD $x $implant_edge_y $hx1 $height
        }
        hint PSD $hx1 $implant_edge_y $hx2 $hy1
        set x $hx2
    }
    if {$x < $width} {
        hint PSD $x $implant_edge_y $width $height
    }
}

# One well tie pair between x1 and x2: p+ substrate diffusion under VSS and n+ well
# diffusion under VDD, each one contact tall with a Metal1 tab from its rail. The p+ tie
# sits half of Act.b in from the bottom edge, so mirrored neighbours keep Act.b, and its
# pSD runs out to the edge to merge with theirs. The n+ tie keeps NW.e to the top edge,
# where the slice's NWell ends when it stands alone.
proc ::lineslice::frame::ties {x1 x2} {
    variable ::lineslice::template::height
    set contact [rule Cnt.a]
    set margin [rule Cnt.c]
    set metal_end [rule M1.c1]
    set tie [expr {$contact + 2 * $margin}]
    set cx1 [expr {$x1 + $margin}]
    set cx2 [expr {$x2 - $margin}]

    set bottom [expr {[rule Act.b] / 2.0}]
    set top [expr {$bottom + $tie}]
    rect psd $x1 $bottom $x2 $top
    rect psc $cx1 [expr {$bottom + $margin}] $cx2 [expr {$top - $margin}]
    rect metal1 [expr {$cx1 - $metal_end}] 0 [expr {$cx2 + $metal_end}] [expr {$top - $margin + $metal_end}]
    hint PSD [expr {$x1 - 0.03}] 0 [expr {$x2 + 0.03}] [expr {$top + 0.03}]

    set top [expr {$height - [rule NW.e]}]
    set bottom [expr {$top - $tie}]
    rect nsd $x1 $bottom $x2 $top
    rect nsc $cx1 [expr {$bottom + $margin}] $cx2 [expr {$top - $margin}]
    rect metal1 [expr {$cx1 - $metal_end}] [expr {$bottom + $margin - $metal_end}] [expr {$cx2 + $metal_end}] $height
    return [list [expr {$x1 - 0.09}] [expr {$bottom - 0.09}] [expr {$x2 + 0.09}] $height]
}
