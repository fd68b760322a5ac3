# Template check: a built slice, array or row and its LEF against the template numbers

if {![info exists ::lineslice::template::grid]} {
    source [file join [file dirname [file normalize [info script]]] template.tcl]
}
namespace eval ::lineslice {
    if {![info exists ::lineslice::root]} {
        variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    }
}

# Everything below works in integer steps of the template grid.
namespace eval ::lineslice::checker {
    variable failures {}
    variable items 0
    variable context {}

    # Magic type to the layer groups the rules look at; a contact belongs to each layer it joins
    variable groups {
        metal1 {metal1} metal2 {metal2} metal3 {metal3} metal4 {metal4}
        via1 {via1 metal1 metal2} via2 {via2 metal2 metal3} via3 {via3 metal3 metal4}
        poly {poly} polycont {poly metal1} nmos {poly} pmos {poly pplus}
        ndiff {diffusion} ndiffc {diffusion metal1}
        pdiff {diffusion pplus} pdiffc {diffusion pplus metal1}
        psubdiff {diffusion pplus} psubdiffcont {diffusion pplus metal1 substrate_tie}
        nsubdiff {diffusion well_tie_area} nsubdiffcont {diffusion metal1 well_tie well_tie_area}
        nwell {nwell}
    }
    variable power_use {VDD POWER VSS GROUND}
}

# template values
proc ::lineslice::checker::value {name} {
    return [set ::lineslice::template::$name]
}

proc ::lineslice::checker::to_grid {um} {
    return [expr {int(round($um / [value grid]))}]
}

proc ::lineslice::checker::units {name} {
    return [to_grid [value $name]]
}

proc ::lineslice::checker::um {units} {
    return [format %.3f [expr {$units * [value grid]}]]
}

proc ::lineslice::checker::rect_text {rect} {
    return [join [lmap v $rect {um $v}] " "]
}

# results
proc ::lineslice::checker::rule {name problems} {
    variable items
    variable failures
    variable context
    incr items
    foreach problem $problems {
        lappend failures "$context$name: $problem"
    }
}

proc ::lineslice::checker::confirm {name ok problem} {
    rule $name [expr {$ok ? {} : [list $problem]}]
}

# rectangles
proc ::lineslice::checker::clip {rect box} {
    lassign $rect x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    set x1 [expr {max($x1, $bx1)}]
    set y1 [expr {max($y1, $by1)}]
    set x2 [expr {min($x2, $bx2)}]
    set y2 [expr {min($y2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::lineslice::checker::inside {rect box} {
    lassign $rect x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    return [expr {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2}]
}

# Shared edge of positive length or overlap; corners alone do not connect
proc ::lineslice::checker::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

proc ::lineslice::checker::meets {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc ::lineslice::checker::covers {rects target} {
    lassign $target tx1 ty1 tx2 ty2
    set pieces {}
    set xs [list $tx1 $tx2]
    set ys [list $ty1 $ty2]
    foreach rect $rects {
        set piece [clip $rect $target]
        if {$piece eq {}} {
            continue
        }
        lappend pieces $piece
        lassign $piece x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            set found 0
            foreach piece $pieces {
                if {[inside [list $x1 $y1 $x2 $y2] $piece]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                return 0
            }
        }
    }
    return 1
}

# Rectangles connected to any rectangle that meets the seed area
proc ::lineslice::checker::component {rects seed} {
    set queue {}
    set rest {}
    foreach rect $rects {
        if {[meets $rect $seed]} {
            lappend queue $rect
        } else {
            lappend rest $rect
        }
    }
    set found {}
    while {[llength $queue]} {
        set queue [lassign $queue rect]
        lappend found $rect
        set left {}
        foreach other $rest {
            if {[touches $rect $other]} {
                lappend queue $other
            } else {
                lappend left $other
            }
        }
        set rest $left
    }
    return $found
}

proc ::lineslice::checker::transform_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# .mag reader
# The lines of a file, or an error naming it
proc ::lineslice::checker::read_lines {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc ::lineslice::checker::read_mag {path} {
    variable groups
    set cell [dict create shapes {} psd {} labels {} uses {} bbox {} problems {}]
    set name [file tail $path]
    if {[catch {read_lines $path} lines]} {
        dict lappend cell problems $lines
        return $cell
    }

    # a file unit is 0.01 um, or half that under magscale 1 2
    set int {(-?[0-9]+)}
    set rect_pattern "^rect $int $int $int $int\$"
    set unit 0.01
    set factor [to_grid $unit]
    set section header
    set seen {}
    set use {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        set bad 0
        if {$line eq ""} {
            continue
        }
        if {$number == 1} {
            set bad [expr {$line ne "magic"}]
        } elseif {$section eq "end"} {
            set bad 1
        } elseif {[regexp {^<< (\S+) >>$} $line -> header]} {
            if {$section eq "use"} {
                dict lappend cell problems "$name: use [dict get $use instance] has no box"
            }
            set section $header
            lappend seen $section
            if {$section ni {labels properties end checkpaint} && ![dict exists $groups $section]} {
                set bad 1
            }
        } elseif {($section eq "header" && [regexp {^tech \S+$} $line])
                || ($section in {header use} && [regexp {^timestamp [0-9]+$} $line])} {
            # nothing to keep
        } elseif {[regexp {^magscale 1 ([12])$} $line -> scale] && $section eq "header"} {
            set factor [to_grid [expr {$unit / $scale}]]
        } elseif {[regexp {^use (\S+) +(\S+)$} $line -> child instance]} {
            if {$section eq "use"} {
                dict lappend cell problems "$name: use [dict get $use instance] has no box"
            }
            set use [dict create cell $child instance $instance]
            set section use
        } elseif {$section eq "use" && [regexp "^transform $int $int $int $int $int $int\$" $line -> a b c d e f]} {
            if {[dict exists $use transform] || abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1 || abs($a) != abs($e)} {
                set bad 1
            } else {
                dict set use transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
            }
        } elseif {$section eq "use" && [regexp "^box $int $int $int $int\$" $line -> x1 y1 x2 y2]} {
            if {![dict exists $use transform]} {
                set bad 1
            } else {
                dict set use box [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}]
                dict lappend cell uses $use
                set section {}
            }
        } elseif {$section eq "checkpaint" && [regexp $rect_pattern $line]} {
            # Magic's redraw area, not layout
        } elseif {[dict exists $groups $section] && [regexp $rect_pattern $line -> x1 y1 x2 y2]} {
            if {$x1 >= $x2 || $y1 >= $y2} {
                set bad 1
            } else {
                dict lappend cell shapes [list $section [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}]]
            }
        } elseif {$section eq "labels" && [regexp "^rlabel (\\S+) $int $int $int $int \[0-9\]+ (\\S+)\$" $line -> layer x1 y1 x2 y2 text]} {
            if {![dict exists $groups $layer] || $x1 > $x2 || $y1 > $y2} {
                set bad 1
            } else {
                dict lappend cell labels [list $text $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}] 0 {}]
            }
        } elseif {$section eq "labels" && [regexp {^port [0-9]+( \S+)+$} $line]} {
            set labels [dict get $cell labels]
            if {![llength $labels] || [lindex $labels end 3]} {
                set bad 1
            } else {
                dict set cell labels [lreplace $labels end end [lreplace [lindex $labels end] 3 3 1]]
            }
        } elseif {$section eq "properties" && [regexp "^string FIXED_BBOX $int $int $int $int\$" $line -> x1 y1 x2 y2]} {
            dict set cell bbox [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}]
        } elseif {$section eq "properties" && [regexp {^string MASKHINTS_PSD ((?:-?[0-9]+ )*-?[0-9]+)$} $line -> values]} {
            if {[llength $values] % 4} {
                set bad 1
            } else {
                foreach {x1 y1 x2 y2} $values {
                    dict lappend cell psd [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $factor}}]
                }
            }
        } else {
            set bad 1
        }
        if {$bad} {
            dict lappend cell problems "$name line $number not understood: $line"
        }
    }

    foreach required {labels properties end} {
        if {$required ni $seen} {
            dict lappend cell problems "$name has no << $required >> section"
        }
    }
    if {$section eq "use"} {
        dict lappend cell problems "$name: use [dict get $use instance] has no box"
    }
    if {[dict get $cell bbox] eq {}} {
        dict lappend cell problems "$name has no FIXED_BBOX"
    }
    return $cell
}

# Subcells come from the same folder. Labels keep the top-level instance they came from.
proc ::lineslice::checker::flatten {path {depth 0}} {
    set cell [read_mag $path]
    foreach use [dict get $cell uses] {
        set child_path [file join [file dirname $path] [dict get $use cell].mag]
        set instance [dict get $use instance]
        if {$depth > 8} {
            dict lappend cell problems "use $instance nests too deep"
            continue
        }
        set child [flatten $child_path [expr {$depth + 1}]]
        dict set cell problems [concat [dict get $cell problems] [dict get $child problems]]
        if {[dict get $child bbox] ne [dict get $use box]} {
            dict lappend cell problems "use $instance box [rect_text [dict get $use box]] differs from [file tail $child_path] FIXED_BBOX"
        }
        if {[llength [dict get $child uses]]} {
            dict set cell tiled $instance $child
        }
        set transform [dict get $use transform]
        foreach shape [dict get $child shapes] {
            lassign $shape layer rect
            dict lappend cell shapes [list $layer [transform_rect $transform $rect]]
        }
        foreach rect [dict get $child psd] {
            dict lappend cell psd [transform_rect $transform $rect]
        }
        foreach label [dict get $child labels] {
            lassign $label text layer rect port
            dict lappend cell labels [list $text $layer [transform_rect $transform $rect] $port $instance]
        }
    }
    return $cell
}

# LEF reader, one statement a line as Magic writes it
proc ::lineslice::checker::read_lef {path} {
    set lef [dict create macros {} problems {}]
    set name [file tail $path]
    if {[catch {read_lines $path} lines]} {
        dict lappend lef problems $lines
        return $lef
    }

    set num {(-?[0-9]+(?:\.[0-9]+)?)}
    set stack top
    set macro {}
    set pin {}
    set layer {}
    set number 0
    set finished 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set context [lindex $stack end]
        set bad 0
        set values {}
        if {$finished} {
            set bad 1
        } elseif {$context eq "top"} {
            if {[regexp {^MACRO (\S+)$} $line -> macro_name]} {
                set macro [dict create name $macro_name pins {}]
                lappend stack macro
            } elseif {$line eq "END LIBRARY"} {
                set finished 1
            } elseif {![regexp {^(VERSION \S+|NOWIREEXTENSIONATPIN (ON|OFF)|DIVIDERCHAR "\S"|BUSBITCHARS "\S+") ;$} $line]} {
                set bad 1
            }
        } elseif {$context eq "macro"} {
            if {[regexp {^CLASS (.+) ;$} $line -> class]} {
                dict set macro class $class
            } elseif {[regexp "^SIZE $num BY $num ;\$" $line -> width height]} {
                set values [list $width $height]
                dict set macro size $values
            } elseif {[regexp "^ORIGIN $num $num ;\$" $line -> x y]} {
                set values [list $x $y]
                dict set macro origin $values
            } elseif {[regexp {^SITE (\S+) ;$} $line -> site]} {
                dict set macro site $site
            } elseif {[regexp {^SYMMETRY ((?:\S+ )+);$} $line -> symmetry]} {
                dict set macro symmetry [string trim $symmetry]
            } elseif {[regexp {^PIN (\S+)$} $line -> pin_name]} {
                set pin [dict create name $pin_name use {} rects {}]
                lappend stack pin
            } elseif {$line eq "OBS"} {
                set layer {}
                lappend stack obs
            } elseif {$line eq "END [dict get $macro name]"} {
                dict lappend lef macros $macro
                set stack [lrange $stack 0 end-1]
            } elseif {![regexp "^FOREIGN \\S+( $num $num)? ;\$" $line]} {
                set bad 1
            }
        } elseif {$context eq "pin"} {
            if {[regexp {^USE (SIGNAL|POWER|GROUND|CLOCK|ANALOG) ;$} $line -> use]} {
                dict set pin use $use
            } elseif {$line eq "PORT"} {
                set layer {}
                lappend stack port
            } elseif {$line eq "END [dict get $pin name]"} {
                dict set macro pins [dict get $pin name] $pin
                set stack [lrange $stack 0 end-1]
            } elseif {[regexp {^DIRECTION (INPUT|OUTPUT|INOUT|FEEDTHRU)( TRISTATE)? ;$} $line -> direction]} {
                dict set pin direction $direction
            } elseif {![regexp "^(ANTENNA\[A-Z\]+ ${num}( LAYER \\S+)?|SHAPE \\S+) ;\$" $line]} {
                set bad 1
            }
        } else {
            if {[regexp {^LAYER (\S+) ;$} $line -> layer_name]} {
                set layer $layer_name
            } elseif {[regexp "^RECT $num $num $num $num ;\$" $line -> x1 y1 x2 y2] && $layer ne ""} {
                set values [list $x1 $y1 $x2 $y2]
                if {$context eq "port"} {
                    lassign [lmap v $values {to_grid $v}] x1 y1 x2 y2
                    set rect [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
                    dict lappend pin rects [list $layer $rect]
                }
            } elseif {$line eq "END"} {
                set stack [lrange $stack 0 end-1]
            } else {
                set bad 1
            }
        }
        if {$bad} {
            dict lappend lef problems "$name line $number not understood: $line"
        }
        foreach v $values {
            if {abs($v / [value grid] - round($v / [value grid])) > 1e-6} {
                dict lappend lef problems "$name line $number: $v is off the [value grid] um grid"
            }
        }
    }
    if {!$finished} {
        dict lappend lef problems "$name ends without END LIBRARY"
    }
    return $lef
}

# The shapes of one bit pitch, moved to the origin and flipped back if the bit is mirrored
proc ::lineslice::checker::frame_of {layout y0 mirrored owner pads} {
    variable groups
    set width [lindex [dict get $layout bbox] 2]
    set height [units height]
    set box [list 0 $y0 $width [expr {$y0 + $height}]]
    set place [expr {$mirrored ? [list 1 0 0 0 -1 [expr {$y0 + $height}]] : [list 1 0 0 0 1 [expr {-$y0}]]}]
    set frame [dict create width $width shapes {} psd {} labels {} pads $pads]
    foreach shape [dict get $layout shapes] {
        lassign $shape layer rect
        set piece [clip $rect $box]
        if {$piece eq {}} {
            continue
        }
        set piece [transform_rect $place $piece]
        foreach group [dict get $groups $layer] {
            dict set frame shapes $group [concat [group $frame $group] [list $piece]]
        }
    }
    foreach rect [dict get $layout psd] {
        set piece [clip $rect $box]
        if {$piece ne {}} {
            dict lappend frame psd [transform_rect $place $piece]
        }
    }
    foreach label [dict get $layout labels] {
        lassign $label text layer rect port from
        if {$port && $from eq $owner} {
            dict lappend frame labels [list $text $layer [transform_rect $place $rect]]
        }
    }
    return $frame
}

proc ::lineslice::checker::group {frame name} {
    if {[dict exists $frame shapes $name]} {
        return [dict get $frame shapes $name]
    }
    return {}
}

proc ::lineslice::checker::labels_named {frame text} {
    return [lsearch -all -inline -index 0 -exact [dict get $frame labels] $text]
}

# x offsets of the supply stack pairs of a slice (the tap slice's, the driver's), whose
# pads own their part of the empty tracks
proc ::lineslice::checker::supply_pad {cell width} {
    return [lmap x [::lineslice::template::supply_stack_offsets $cell] {to_grid $x}]
}

# The pad rectangle of one supply's stack in a tap slice at offset x0
proc ::lineslice::checker::pad_rect {x0 net} {
    set x [expr {$x0 + [to_grid [dict get [value supply_stack_x] $net]]}]
    set y [to_grid [dict get [value supply_pad_y] $net]]
    set half_length [expr {[units supply_pad_length] / 2}]
    set half_strap [expr {[units strap_width] / 2}]
    return [list [expr {$x - $half_length}] [expr {$y - $half_strap}] [expr {$x + $half_length}] [expr {$y + $half_strap}]]
}

# Each tap slice stacks VSS and VDD to Metal4 stripes at the template's columns
proc ::lineslice::checker::check_stacks {frame} {
    set height [units height]
    set half_stripe [expr {[units supply_stripe_width] / 2}]
    foreach x0 [dict get $frame pads] {
        foreach net {VSS VDD} {
            set x [expr {$x0 + [to_grid [dict get [value supply_stack_x] $net]]}]
            set pad [pad_rect $x0 $net]
            set y_pad [to_grid [dict get [value supply_pad_y] $net]]
            confirm "supply stacks" [covers [group $frame metal3] $pad] "$net Metal3 pad does not cover [rect_text $pad]"
            set stripe [list [expr {$x - $half_stripe}] 0 [expr {$x + $half_stripe}] $height]
            confirm "supply stacks" [covers [group $frame metal4] $stripe] "$net Metal4 stripe does not cover [rect_text $stripe]"
            foreach dx [value supply_pad_cuts_dx] {
                set cx [expr {$x + [to_grid $dx]}]
                set point [list [expr {$cx - 1}] [expr {$y_pad - 1}] [expr {$cx + 1}] [expr {$y_pad + 1}]]
                foreach via {via2 via3} {
                    confirm "supply stacks" [covers [group $frame $via] $point] "no $net [string totitle $via] at [um $cx] [um $y_pad]"
                }
            }
            set cut_y [units supply_rail_cut_y]
            set y_rail [expr {$net eq "VSS" ? $cut_y : $height - $cut_y}]
            foreach cut [value supply_rail_cuts_x] {
                set cx [expr {$x0 + [to_grid $cut]}]
                set point [list [expr {$cx - 1}] [expr {$y_rail - 1}] [expr {$cx + 1}] [expr {$y_rail + 1}]]
                confirm "supply stacks" [covers [group $frame via1] $point] "no $net Via1 on the rail at x = [um $cx]"
            }
        }
    }
}

# One bit pitch, checked against every single-slice rule
# SLICES lists the left and right edges of each slice in a row, whose own tracks take
# the phase select; by default the frame is one slice
proc ::lineslice::checker::check_frame {frame {slices {}}} {
    set width [dict get $frame width]
    if {![llength $slices]} {
        set slices [list [list 0 $width]]
    }
    set height [units height]
    set rail [units rail_width]
    set rail_layer [value rail_layer]

    # rails
    foreach {net side} [value rails] {
        set band [expr {$side eq "bottom" ? [list 0 0 $width $rail] : [list 0 [expr {$height - $rail}] $width $height]}]
        confirm rails [covers [group $frame $rail_layer] $band] \
            "$net [string totitle $rail_layer] does not cover [rect_text $band]"
        set found 0
        foreach label [labels_named $frame $net] {
            if {[lindex $label 1] eq $rail_layer && [inside [lindex $label 2] $band]} {
                set found 1
            }
        }
        confirm rails $found "no $net port label on [string totitle $rail_layer] inside [rect_text $band]"
    }

    # clock tracks and straps
    set half_track [expr {[units track_width] / 2}]
    set half_strap [expr {[units strap_width] / 2}]
    set track_layer [value track_layer]
    set strap_layer [value strap_layer]
    foreach clock [value clocks] track [value track_x] strap [value strap_y] {
        set x [to_grid $track]
        set y [to_grid $strap]
        set band [list [expr {$x - $half_track}] 0 [expr {$x + $half_track}] $height]
        confirm "clock tracks" [covers [group $frame $track_layer] $band] \
            "$clock [string totitle $track_layer] does not cover [rect_text $band]"
        set found 0
        foreach label [labels_named $frame $clock] {
            lassign [lindex $label 2] x1 y1 x2 y2
            if {[lindex $label 1] eq $track_layer && $x1 + $x2 == 2 * $x} {
                set found 1
            }
        }
        confirm "clock tracks" $found "no $clock port label on [string totitle $track_layer] centred on x = [um $x]"
        set band [list 0 [expr {$y - $half_strap}] $width [expr {$y + $half_strap}]]
        confirm straps [covers [group $frame $strap_layer] $band] \
            "$clock [string totitle $strap_layer] does not cover [rect_text $band]"
        set crossing [list [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]]
        confirm straps [covers [group $frame via2] $crossing] "no Via2 where $clock crosses its strap at [um $x] [um $y]"
    }

    # empty tracks
    set problems {}
    foreach y [concat [value empty_track_y] [value free_track_y]] {
        set y [to_grid $y]
        foreach rect [group $frame $strap_layer] {
            lassign $rect x1 y1 x2 y2
            if {$y1 >= $y + $half_strap || $y2 <= $y - $half_strap} {
                continue
            }
            set padded 0
            foreach x0 [dict get $frame pads] {
                foreach net {VSS VDD} {
                    if {[inside $rect [pad_rect $x0 $net]]} {
                        set padded 1
                    }
                }
            }
            if {!$padded} {
                lappend problems "[string totitle $strap_layer] at [rect_text $rect] is within [um $half_strap] of the empty track at y = [um $y]"
            }
        }
    }
    rule "empty tracks" $problems

    # data track
    set data_layer [value data_layer]
    set data_y [units data_y]
    set half_data [expr {[units data_width] / 2}]
    set low [expr {$data_y - $half_data}]
    set high [expr {$data_y + $half_data}]
    foreach {edge strip} [list left [list 0 $low 1 $high] right [list [expr {$width - 1}] $low $width $high]] {
        confirm data [covers [group $frame $data_layer] $strip] \
            "no [string totitle $data_layer] at y = [um $data_y] touching the $edge edge"
    }
    foreach {port edge} {A left Y right} {
        foreach label [labels_named $frame $port] {
            lassign [lindex $label 2] x1 y1 x2 y2
            set at_edge [expr {$edge eq "left" ? $x1 == 0 : $x2 == $width}]
            confirm data [expr {[lindex $label 1] eq $data_layer && $at_edge && $y1 + $y2 == 2 * $data_y}] \
                "port $port at [rect_text [lindex $label 2]] is not on [string totitle $data_layer] at the $edge edge, y = [um $data_y]"
        }
    }

    # input pins
    set pin_layer [value pin_layer]
    set column [units column_pitch]
    set half_pin [expr {[units pin_width] / 2}]
    set inset [units pin_end_inset]
    set vss [component [group $frame [value tab_layer]] [list 0 0 $width $rail]]
    foreach label [dict get $frame labels] {
        lassign $label text layer rect
        if {$layer ne $pin_layer || $text in [value clocks]} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set twice [expr {$x1 + $x2}]
        set index [expr {$twice % $column == 0 && ($twice / $column) % 2 == 1 ? ($twice / $column - 1) / 2 : -1}]
        confirm "input pins" [expr {$index >= [value first_input_column]}] \
            "pin $text at [rect_text $rect] is not centred on a column from column [value first_input_column] up"
        set metal [component [group $frame $pin_layer] $rect]
        if {![llength $metal]} {
            confirm "input pins" 0 "pin $text has no [string totitle $pin_layer] under its label"
            continue
        }
        set bottom [tcl::mathfunc::min {*}[lmap piece $metal {lindex $piece 1}]]
        confirm "input pins" [expr {$bottom >= $inset}] \
            "pin $text [string totitle $pin_layer] ends [um $bottom] above the bottom edge, less than [um $inset]"
        set centre [expr {$twice / 2}]
        set end [list [expr {$centre - $half_pin}] $bottom [expr {$centre + $half_pin}] [expr {$bottom + 2 * $half_pin}]]
        confirm "input pins" [covers $metal $end] "pin $text [string totitle $pin_layer] does not cover its end [rect_text $end]"
        confirm "input pins" [covers $vss $end] \
            "no [string totitle [value tab_layer]] tab from VSS under the end of pin $text at [rect_text $end]"
    }

    # phase select: the CK stub takes one Via1 under each clock track of its slice
    lassign [value via1_landing] landing_width landing_height
    set half_width [expr {[to_grid $landing_width] / 2}]
    set half_height [expr {[to_grid $landing_height] / 2}]
    set stub_y [units phase_stub_y]
    foreach label [labels_named $frame CK] {
        lassign $label text layer rect
        set left {}
        foreach slice $slices {
            lassign $slice slice_left slice_right
            if {[lindex $rect 0] >= $slice_left && [lindex $rect 2] <= $slice_right} {
                set left $slice_left
            }
        }
        if {$left eq {}} {
            confirm "phase select" 0 "CK label at [rect_text $rect] lies across a slice edge"
            continue
        }
        set metal [expr {$layer eq "metal1" ? [component [group $frame metal1] $rect] : {}}]
        foreach clock [value clocks] track [value track_x] {
            set x [expr {$left + [to_grid $track]}]
            set landing [list [expr {$x - $half_width}] [expr {$stub_y - $half_height}] \
                [expr {$x + $half_width}] [expr {$stub_y + $half_height}]]
            confirm "phase select" [covers $metal $landing] \
                "CK Metal1 does not cover a Via1 landing under $clock at [rect_text $landing]"
        }
    }

    # keep-outs from the left and right edges; Metal1 inside the rail bands is the rails
    set problems {}
    foreach {name distance} [value keepout] {
        set limit [to_grid $distance]
        foreach rect [group $frame $name] {
            if {$name eq $rail_layer} {
                set rect [clip $rect [list 0 $rail $width [expr {$height - $rail}]]]
                if {$rect eq {}} {
                    continue
                }
            }
            lassign $rect x1 y1 x2 y2
            foreach {edge gap} [list left $x1 right [expr {$width - $x2}]] {
                if {$gap < $limit} {
                    lappend problems "$name at [rect_text $rect] is [um $gap] from the $edge edge, less than [um $limit]"
                }
            }
        }
    }
    rule keep-outs $problems

    # wells
    set well_bottom [units nwell_bottom]
    confirm wells [covers [group $frame nwell] [list 0 $well_bottom $width $height]] \
        "NWell does not cover [rect_text [list 0 $well_bottom $width $height]]"
    set problems {}
    foreach rect [group $frame nwell] {
        if {[lindex $rect 1] < $well_bottom} {
            lappend problems "NWell at [rect_text $rect] reaches below y = [um $well_bottom]"
        }
    }
    rule wells $problems

    check_implants $frame
    check_stacks $frame

    # ties
    set found 0
    foreach rect [group $frame substrate_tie] {
        if {[lindex $rect 3] <= $well_bottom} {
            set found 1
        }
    }
    confirm ties $found "no p+ substrate tie below y = [um $well_bottom]"
    set found 0
    foreach rect [group $frame well_tie] {
        if {[lindex $rect 1] >= $well_bottom} {
            set found 1
        }
    }
    confirm ties $found "no n+ well tie inside the NWell band"
}

# The pSD hints are cut on a grid of their own edges, so each grid cell is wholly in or out of pSD.
proc ::lineslice::checker::check_implants {frame} {
    set width [dict get $frame width]
    set height [units height]
    set well_bottom [units nwell_bottom]
    set band_bottom [expr {max($well_bottom, [units implant_edge_y])}]
    set keepout [units implant_edge_keepout]
    set psd [dict get $frame psd]

    set xs [list 0 $width]
    set ys [list 0 $height $band_bottom]
    foreach rect $psd {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set open {}
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set cell [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
            if {![covers $psd $cell]} {
                dict set open [list $i $j] $cell
            }
        }
    }

    # vertical edges near the left and right edges
    set problems {}
    for {set i 1} {$i < [llength $xs] - 1} {incr i} {
        set x [lindex $xs $i]
        if {$x >= $keepout && $x <= $width - $keepout} {
            continue
        }
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {[dict exists $open [list [expr {$i - 1}] $j]] != [dict exists $open [list $i $j]]} {
                set edge [expr {$x < $width - $x ? "left" : "right"}]
                lappend problems "pSD edge at x = [um $x] is [um [expr {min($x, $width - $x)}]] from the $edge edge, less than [um $keepout]"
                break
            }
        }
    }
    rule implants $problems

    # every opening in the band is a hole around an n+ well tie
    set problems {}
    set band [dict filter $open script {key cell} {expr {[lindex $cell 1] >= $band_bottom}}]
    while {[dict size $band]} {
        set queue [list [lindex [dict keys $band] 0]]
        set band [dict remove $band [lindex $queue 0]]
        set hole {}
        while {[llength $queue]} {
            set queue [lassign $queue key]
            lappend hole [dict get $open $key]
            lassign $key i j
            foreach next [list [list [expr {$i + 1}] $j] [list [expr {$i - 1}] $j] [list $i [expr {$j + 1}]] [list $i [expr {$j - 1}]]] {
                if {[dict exists $band $next]} {
                    set band [dict remove $band $next]
                    lappend queue $next
                }
            }
        }
        set tied 0
        foreach cell $hole {
            foreach rect [group $frame well_tie_area] {
                if {[clip $rect $cell] ne {}} {
                    set tied 1
                }
            }
        }
        if {!$tied} {
            set outline [list \
                [tcl::mathfunc::min {*}[lmap cell $hole {lindex $cell 0}]] [tcl::mathfunc::min {*}[lmap cell $hole {lindex $cell 1}]] \
                [tcl::mathfunc::max {*}[lmap cell $hole {lindex $cell 2}]] [tcl::mathfunc::max {*}[lmap cell $hole {lindex $cell 3}]]]
            lappend problems "pSD opening within [rect_text $outline] in the NWell band is not around an n+ well tie"
        }
    }
    rule implants $problems

    set problems {}
    foreach rect [group $frame pplus] {
        set piece [clip $rect [list 0 $well_bottom $width $height]]
        if {$piece ne {} && ![covers $psd $piece]} {
            lappend problems "p+ diffusion at [rect_text $piece] inside the NWell band is not under pSD"
        }
    }
    rule implants $problems
}

# Size, then the bits of an array, the slices of a row or the one slice
proc ::lineslice::checker::check_layout {cell layout} {
    variable context
    lassign [dict get $layout bbox] x1 y1 width full_height
    set height [units height]
    set column [units column_pitch]

    confirm size [expr {$x1 == 0 && $y1 == 0}] "FIXED_BBOX [rect_text [dict get $layout bbox]] does not start at the origin"
    confirm size [expr {$width > 0 && $width % $column == 0}] \
        "width [um $width] is not a whole number of [value column_pitch] um columns"
    confirm size [expr {$full_height > 0 && $full_height % $height == 0}] \
        "height [um $full_height] is not a whole number of [value height] um bit pitches"
    set box [dict get $layout bbox]
    set problems {}
    foreach shape [concat [dict get $layout shapes] [lmap rect [dict get $layout psd] {list pSD $rect}]] {
        lassign $shape layer rect
        if {![inside $rect $box]} {
            lappend problems "$layer at [rect_text $rect] lies outside the box"
        }
    }
    foreach label [dict get $layout labels] {
        if {![inside [lindex $label 2] $box]} {
            lappend problems "label [lindex $label 0] at [rect_text [lindex $label 2]] lies outside the box"
        }
    }
    rule size $problems

    set bits [expr {max(1, $full_height / $height)}]
    set uses [dict get $layout uses]
    if {![llength $uses]} {
        confirm size [expr {$full_height == $height}] "a cell taller than one bit pitch must be made of use lines"
        check_frame [frame_of $layout 0 0 {} [supply_pad $cell $width]]
    } elseif {$bits == 1} {
        check_row $layout
    } else {
        check_array $layout $bits
    }
    set context {}
    return $bits
}

proc ::lineslice::checker::check_array {layout bits} {
    variable context
    set width [lindex [dict get $layout bbox] 2]
    set height [units height]
    set uses [dict get $layout uses]
    confirm bits [expr {[llength $uses] == $bits}] "[llength $uses] use lines for $bits bits"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set context {}
        set y0 [expr {$bit * $height}]
        set mirrored [expr {$bit % 2}]
        set frame_box [list 0 $y0 $width [expr {$y0 + $height}]]
        set placed {}
        foreach use $uses {
            if {[transform_rect [dict get $use transform] [dict get $use box]] eq $frame_box} {
                lappend placed $use
            }
        }
        if {[llength $placed] != 1} {
            confirm bits 0 "[llength $placed] slices fill bit $bit at [rect_text $frame_box]"
            continue
        }
        set use [lindex $placed 0]
        set expected [expr {$mirrored ? [list 1 0 0 0 -1 [expr {$y0 + $height}]] : [list 1 0 0 0 1 $y0]}]
        confirm bits [expr {[dict get $use transform] eq $expected}] \
            "bit $bit ([dict get $use instance]) is not placed [expr {$mirrored ? "MX" : "R0"}]"
        set context "bit $bit: "
        set instance [dict get $use instance]
        # a bit that is itself a row is checked as a row in its own frame; the junctions
        # of the mirrored copies are left to the kit's DRC
        if {[dict exists $layout tiled $instance]} {
            check_row [dict get $layout tiled $instance]
            continue
        }
        check_frame [frame_of $layout $y0 $mirrored $instance [supply_pad [dict get $use cell] $width]]
    }
}

proc ::lineslice::checker::check_row {layout} {
    variable context
    set width [lindex [dict get $layout bbox] 2]
    set height [units height]
    set uses [lsort -integer -index 2 [lmap use [dict get $layout uses] {
        set transform [dict get $use transform]
        list [dict get $use instance] [dict get $use cell] [lindex $transform 2] $transform [dict get $use box]
    }]]

    set x 0
    set pads {}
    set junctions {}
    foreach use $uses {
        lassign $use instance cell offset transform box
        lassign $box bx1 by1 bx2 by2
        confirm row [expr {$transform eq [list 1 0 $offset 0 1 0]}] "$instance is not placed R0 on the bottom edge"
        confirm row [expr {$offset == $x && $bx1 == 0 && $by1 == 0 && $by2 == $height}] \
            "$instance at x = [um $offset] does not abut the slice before it at x = [um $x]"
        if {$x > 0} {
            lappend junctions $offset
        }
        set x [expr {$offset + $bx2}]
        foreach pad [supply_pad $cell $bx2] {
            lappend pads [expr {$offset + $pad}]
        }
    }
    confirm row [expr {$x == $width}] "slices end at x = [um $x], the box at [um $width]"

    set frame [frame_of $layout 0 0 {} $pads]
    check_frame $frame [lmap use $uses {
        lassign $use instance cell offset transform box
        list $offset [expr {$offset + [lindex $box 2]}]
    }]

    # tracks in every slice, data and straps across every junction
    set half_track [expr {[units track_width] / 2}]
    set track_layer [value track_layer]
    foreach use $uses {
        lassign $use instance cell offset
        set context "slice $instance: "
        foreach clock [value clocks] track [value track_x] {
            set x [expr {$offset + [to_grid $track]}]
            set band [list [expr {$x - $half_track}] 0 [expr {$x + $half_track}] $height]
            confirm "clock tracks" [covers [group $frame $track_layer] $band] \
                "$clock [string totitle $track_layer] does not cover [rect_text $band]"
        }
    }
    set layer [value strap_layer]
    set half [expr {[units strap_width] / 2}]
    foreach x $junctions {
        set context "junction at x = [um $x]: "
        foreach {name y} [concat data [value data_y] [concat {*}[lmap clock [value clocks] y [value strap_y] {list $clock $y}]]] {
            set y [to_grid $y]
            set across [list [expr {$x - 1}] [expr {$y - $half}] [expr {$x + 1}] [expr {$y + $half}]]
            confirm row [covers [group $frame $layer] $across] "$name [string totitle $layer] at y = [um $y] is not on both sides"
        }
    }
}

# Whether a cell is the clock driver or places it, at any depth
proc ::lineslice::checker::places_driver {cell layout} {
    if {$cell eq [value clock_driver]} {
        return 1
    }
    foreach use [dict get $layout uses] {
        if {[dict get $use cell] eq [value clock_driver]} {
            return 1
        }
    }
    if {[dict exists $layout tiled]} {
        dict for {instance child} [dict get $layout tiled] {
            if {[places_driver {} $child]} {
                return 1
            }
        }
    }
    return 0
}

proc ::lineslice::checker::metal_of {pin layer} {
    set rects {}
    foreach shape [dict get $pin rects] {
        if {[lindex $shape 0] eq [string totitle $layer]} {
            lappend rects [lindex $shape 1]
        }
    }
    return $rects
}

proc ::lineslice::checker::check_lef {cell layout lef bits} {
    variable power_use
    lassign [dict get $layout bbox] x1 y1 width full_height
    set height [units height]
    set rail [units rail_width]
    set macros [dict get $lef macros]
    confirm lef [expr {[llength $macros] == 1}] "[llength $macros] MACROs, expected one"
    if {![llength $macros]} {
        return
    }
    set macro [lindex $macros 0]
    set site [value site]
    foreach {key expected} [list name $cell class BLOCK site [dict get $site name] symmetry [dict get $site symmetry]] {
        set actual [expr {[dict exists $macro $key] ? [dict get $macro $key] : "nothing"}]
        confirm lef [expr {$actual eq $expected}] "MACRO [string toupper $key] is $actual, expected $expected"
    }
    set size [expr {[dict exists $macro size] ? [lmap v [dict get $macro size] {to_grid $v}] : {}}]
    set written [expr {[dict exists $macro size] ? [join [dict get $macro size] " BY "] : "missing"}]
    confirm lef [expr {$size eq [list $width $full_height]}] "SIZE $written differs from the layout, [um $width] BY [um $full_height]"
    if {[dict exists $macro origin]} {
        confirm lef [expr {[lmap v [dict get $macro origin] {to_grid $v}] eq {0 0}}] "ORIGIN [dict get $macro origin] is not 0 0"
    }

    # pins against the top-level port labels
    set pins [dict get $macro pins]
    set ports [lsort -unique [lmap label [dict get $layout labels] {
        if {![lindex $label 3] || [lindex $label 4] ne ""} continue
        lindex $label 0
    }]]
    foreach port $ports {
        confirm lef [dict exists $pins $port] "no PIN for port label $port"
    }
    foreach pin [dict keys $pins] {
        confirm lef [expr {$pin in $ports}] "PIN $pin has no port label"
    }

    # rails of every bit; odd bits are mirrored, so their VSS is at the top
    set rail_layer [value rail_layer]
    foreach {net side} [value rails] {
        if {![dict exists $pins $net]} {
            continue
        }
        set pin [dict get $pins $net]
        confirm lef [expr {[dict get $pin use] eq [dict get $power_use $net]}] \
            "PIN $net USE is [dict get $pin use], expected [dict get $power_use $net]"
        for {set bit 0} {$bit < $bits} {incr bit} {
            set y0 [expr {$bit * $height}]
            set low [expr {($side eq "bottom") == ($bit % 2 == 0)}]
            set band_y [expr {$low ? $y0 : $y0 + $height - $rail}]
            set band [list 0 $band_y $width [expr {$band_y + $rail}]]
            confirm lef [covers [metal_of $pin $rail_layer] $band] \
                "PIN $net [string totitle $rail_layer] does not cover the rail [rect_text $band]"
        }
    }

    # The tracks are outputs of the clock driver and of every cell that places it, and
    # inputs of every other cell.
    set expected [expr {[places_driver $cell $layout] ? "OUTPUT" : "INPUT"}]
    foreach clock [value clocks] {
        if {[dict exists $pins $clock]} {
            set pin [dict get $pins $clock]
            set actual [expr {[dict exists $pin direction] ? [dict get $pin direction] : "missing"}]
            confirm "clock directions" [expr {$actual eq $expected}] "PIN $clock DIRECTION is $actual, expected $expected"
        }
    }

    set track_layer [value track_layer]
    set half_track [expr {[units track_width] / 2}]
    foreach clock [value clocks] track [value track_x] {
        if {[dict exists $pins $clock]} {
            set x [to_grid $track]
            set band [list [expr {$x - $half_track}] 0 [expr {$x + $half_track}] $full_height]
            confirm lef [covers [metal_of [dict get $pins $clock] $track_layer] $band] \
                "PIN $clock [string totitle $track_layer] does not cover its track [rect_text $band]"
        }
    }

    set data_layer [value data_layer]
    set data_y [units data_y]
    set half_data [expr {[units data_width] / 2}]
    foreach {port strip} [list \
            A [list 0 [expr {$data_y - $half_data}] 1 [expr {$data_y + $half_data}]] \
            Y [list [expr {$width - 1}] [expr {$data_y - $half_data}] $width [expr {$data_y + $half_data}]]] {
        if {[dict exists $pins $port]} {
            confirm lef [covers [metal_of [dict get $pins $port] $data_layer] $strip] \
                "PIN $port [string totitle $data_layer] does not reach its edge at y = [um $data_y]"
        }
    }
}

proc ::lineslice::checker::run {magfile leffile} {
    variable failures {}
    variable items 0
    variable context {}
    set cell [file rootname [file tail $magfile]]

    set layout [flatten $magfile]
    rule mag [dict get $layout problems]
    set lef [read_lef $leffile]
    rule lef [dict get $lef problems]

    if {[dict get $layout bbox] eq {}} {
        return
    }
    set bits [check_layout $cell $layout]
    if {![string match "cannot read*" [lindex [dict get $lef problems] 0]]} {
        check_lef $cell $layout $lef $bits
    }
}

proc ::lineslice::check_files {magfile leffile} {
    checker::run $magfile $leffile
    return $checker::failures
}

proc ::lineslice::check {args} {
    variable root
    if {[llength $args] != 1} {
        return -code error -errorcode LINESLICE "lineslice: check: usage: check CELL"
    }
    set cell [lindex $args 0]
    checker::run [file join $root build mag $cell.mag] [file join $root build lef $cell.lef]
    foreach failure $checker::failures {
        puts "$cell: $failure"
    }
    set count [llength $checker::failures]
    if {$count > 0} {
        set noun [expr {$count == 1 ? "failure" : "failures"}]
        return -code error -errorcode LINESLICE "lineslice: check $cell: $count $noun"
    }
    return "$cell: template check passed ($checker::items items)"
}
