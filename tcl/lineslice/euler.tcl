# euler: orders the devices of one diffusion strip into the fewest paths whose
# neighbours share a net; a diffusion break goes between consecutive paths

namespace eval ::lineslice::euler {}

proc ::lineslice::euler::fail {message} {
    return -code error -errorcode LINESLICE "lineslice euler: $message"
}

# Tie rule: lsort order, never input order: components by their first net, a component
# with no odd net walked from its first net, odd nets paired in sorted order after any
# -start/-end net, and from each net the unused devices by name, pairing edges last.
#
# paths EDGES ?-start NET? ?-end NET?: EDGES is a list of {DEVICE NET1 NET2}; returns a
# list of paths, each {NET DEVICE NET ... DEVICE NET}, every device exactly once.
proc ::lineslice::euler::paths {edges args} {
    set start ""
    set end ""
    if {[llength $args] % 2} {
        fail "usage: paths EDGES ?-start NET? ?-end NET?"
    }
    foreach {option value} $args {
        if {$option ni {-start -end} || $value eq ""} {
            fail "usage: paths EDGES ?-start NET? ?-end NET?"
        }
        set [string range $option 1 end] $value
    }

    # edge id -> {device net1 net2}; ids follow the sorted device names
    if {[catch {llength $edges} count]} {
        fail "the edge list is not a Tcl list"
    }
    if {!$count} {
        fail "no devices in the edge list"
    }
    set byname [dict create]
    foreach edge $edges {
        if {[catch {llength $edge} size] || $size != 3} {
            fail "'$edge' is not a {DEVICE NET1 NET2} triple"
        }
        lassign $edge device a b
        if {$device eq "" || $a eq "" || $b eq ""} {
            fail "'$edge' has an empty device or net name"
        }
        if {[dict exists $byname $device]} {
            fail "device '$device' appears twice"
        }
        dict set byname $device [list $a $b]
    }
    set ends [dict create]
    set degree [dict create]
    set adjacent [dict create]
    set id 0
    foreach device [lsort [dict keys $byname]] {
        lassign [dict get $byname $device] a b
        dict set ends $id [list $device $a $b]
        dict incr degree $a
        dict incr degree $b
        dict lappend adjacent $a $id
        if {$a ne $b} {
            dict lappend adjacent $b $id
        }
        incr id
    }
    foreach {option net} [list -start $start -end $end] {
        if {$net ne "" && ![dict exists $degree $net]} {
            fail "$option net '$net' is on no device"
        }
    }

    # components, each a sorted list of nets, in order of their first net
    set component [dict create]
    set components {}
    foreach net [lsort [dict keys $degree]] {
        if {[dict exists $component $net]} {
            continue
        }
        set index [llength $components]
        set members {}
        set queue [list $net]
        dict set component $net $index
        while {[llength $queue]} {
            set queue [lassign $queue here]
            lappend members $here
            foreach edge [dict get $adjacent $here] {
                foreach other [lrange [dict get $ends $edge] 1 2] {
                    if {![dict exists $component $other]} {
                        dict set component $other $index
                        lappend queue $other
                    }
                }
            }
        }
        lappend components [lsort $members]
    }

    set result {}
    set index 0
    foreach members $components {
        set s [expr {$start ne "" && [dict get $component $start] == $index ? $start : ""}]
        set t [expr {$end ne "" && [dict get $component $end] == $index ? $end : ""}]
        set odd {}
        foreach net $members {
            if {[dict get $degree $net] % 2} {
                lappend odd $net
            }
        }
        if {![llength $odd]} {
            if {$s ne "" && $t ne "" && $s ne $t} {
                fail "-start '$s' and -end '$t' are in a component with no odd net, whose one path must begin and end at the same net"
            }
            if {$s eq ""} {
                set s [expr {$t ne "" ? $t : [lindex $members 0]}]
            }
            set walk [circuit $s $ends $adjacent]
            lappend result [names $walk $ends]
            incr index
            continue
        }
        foreach {option net} [list -start $s -end $t] {
            if {$net ne "" && $net ni $odd} {
                fail "$option net '$net' has even degree, but its component has [llength $odd] odd nets, where paths must begin and end"
            }
        }
        if {$s ne "" && $s eq $t} {
            fail "-start and -end are both '$s', an odd net, which ends only one path"
        }
        # pair the odd nets in order, the fixed ends first; pair {t s} closes the circuit
        set order {}
        foreach net [list $s $t] {
            if {$net ne ""} {
                lappend order $net
            }
        }
        foreach net $odd {
            if {$net ni $order} {
                lappend order $net
            }
        }
        if {$s ne ""} {
            set t [lindex $order 1]
        } elseif {$t ne ""} {
            set s [lindex $order 1]
        } else {
            lassign $order s t
        }
        set first $id
        set local $adjacent
        foreach {a b} $order {
            dict set ends $id [list "" $a $b]
            dict lappend local $a $id
            dict lappend local $b $id
            incr id
        }
        set walk [circuit $s $ends $local]
        # make the closing pair edge arrive at s and come last, then cut at the others
        set at [find $walk $first]
        if {[lindex $walk $at+1] ne $s} {
            set walk [lreverse $walk]
            set at [find $walk $first]
        }
        set walk [concat [lrange $walk $at+1 end] [lrange $walk 1 $at-1]]
        set path [list [lindex $walk 0]]
        foreach {edge net} [lrange $walk 1 end] {
            if {$edge >= $first} {
                lappend result [names $path $ends]
                set path [list $net]
            } else {
                lappend path $edge $net
            }
        }
        lappend result [names $path $ends]
        incr index
    }

    # the path from -start first and the path to -end last; the other paths between
    # them keep their component order
    if {($start ne "" || $end ne "") && [llength $result] > 1} {
        set head {}
        set tail {}
        set middle {}
        foreach path $result {
            if {$start ne "" && ![llength $head] && [lindex $path 0] eq $start} {
                set head [list $path]
            } elseif {$end ne "" && [lindex $path end] eq $end} {
                set tail [list $path]
            } else {
                lappend middle $path
            }
        }
        if {($start ne "" && ![llength $head]) || ($end ne "" && ![llength $tail])} {
            fail "-start '$start' and -end '$end' fall on one path, but [llength $result] paths are needed"
        }
        set result [concat $head $middle $tail]
    }
    return $result
}

# Hierholzer: a closed walk from s over every edge id in ADJACENT, as {net id net ... id s}
proc ::lineslice::euler::circuit {s ends adjacent} {
    set used [dict create]
    dict for {net list} $adjacent {
        dict set adjacent $net [lsort -integer $list]
    }
    set stack [list [list $s ""]]
    set out {}
    while {[llength $stack]} {
        lassign [lindex $stack end] here
        set next ""
        foreach edge [dict get $adjacent $here] {
            if {![dict exists $used $edge]} {
                set next $edge
                break
            }
        }
        if {$next eq ""} {
            lappend out [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            continue
        }
        dict set used $next 1
        dict set adjacent $here [lrange [dict get $adjacent $here] [lsearch -exact [dict get $adjacent $here] $next]+1 end]
        lassign [dict get $ends $next] -> a b
        lappend stack [list [expr {$a eq $here ? $b : $a}] $next]
    }
    set walk {}
    foreach step [lreverse $out] {
        lassign $step net edge
        if {$edge ne ""} {
            lappend walk $edge
        }
        lappend walk $net
    }
    return $walk
}

# index of edge id EDGE in a walk, looking only at the edge places
proc ::lineslice::euler::find {walk edge} {
    for {set at 1} {$at < [llength $walk]} {incr at 2} {
        if {[lindex $walk $at] == $edge} {
            return $at
        }
    }
    fail "internal: edge $edge is not in the walk"
}

# edge ids of a walk to device names
proc ::lineslice::euler::names {walk ends} {
    set path {}
    foreach {net edge} $walk {
        lappend path $net
        if {$edge ne ""} {
            lappend path [lindex [dict get $ends $edge] 0]
        }
    }
    return $path
}
