# Liberty reader, table lookup and the accessors the datasheets use

namespace eval ::lineslice::liberty {
    # a string, a comment, a continuation, punctuation, a word, or one stray character
    variable token_pattern {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t\r]*\n|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}
    variable number_pattern {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable slew_variables {input_net_transition input_transition_time}
    variable load_variables {total_output_net_capacitance}

    # relative distance beyond a table edge still taken as on the edge, for rounding only
    variable edge_rounding 1e-12
}

proc ::lineslice::liberty::read {path} {
    if {![file isfile $path]} {
        error "liberty: cannot read $path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "liberty: cannot read $path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Line number of a character offset, from the sorted offsets of the newlines
proc ::lineslice::liberty::line_at {newlines offset} {
    return [expr {[lsearch -sorted -integer -bisect $newlines $offset] + 2}]
}

proc ::lineslice::liberty::argument_text {items} {
    return [join [lmap item $items {expr {[string is wordchar -strict $item] ? $item : "\"$item\""}}] {, }]
}

# A table attribute's strings as lists of numbers
proc ::lineslice::liberty::numbers {text name where} {
    variable number_pattern
    if {[regexp "^\\s*$number_pattern\\s*(?:,\\s*$number_pattern\\s*)*\$" $text]} {
        return [regexp -all -inline {[^\s,]+} $text]
    }
    foreach entry [split $text ,] {
        set entry [string trim $entry]
        if {![regexp "^$number_pattern\$" $entry]} {
            error "liberty: $where: '$entry' in $name is not a number"
        }
    }
    error "liberty: $where: $name \"$text\" is not a list of numbers"
}

proc ::lineslice::liberty::parse {text path} {
    variable token_pattern
    set newlines [lmap span [regexp -all -inline -indices \n $text] {lindex $span 0}]

    # tokens
    set kinds {}
    set values {}
    set offsets {}
    foreach span [regexp -all -inline -indices $token_pattern $text] {
        lassign $span first last
        set token [string range $text $first $last]
        set head [string index $token 0]
        if {$head eq "\""} {
            if {$first == $last} {
                error "liberty: $path:[line_at $newlines $first]: string is not closed"
            }
            lappend kinds s
            regsub -all {\\[ \t\r]*\n} [string range $token 1 end-1] {} token
            lappend values $token
        } elseif {$head eq "/" && [string index $text $first+1] eq "*"} {
            if {$first == $last} {
                error "liberty: $path:[line_at $newlines $first]: comment is not closed"
            }
            continue
        } elseif {$head eq "\\"} {
            if {$first == $last} {
                error "liberty: $path:[line_at $newlines $first]: stray backslash"
            }
            continue
        } elseif {$first == $last && $head in {\{ \} ( ) ; : ,}} {
            lappend kinds p
            lappend values $token
        } else {
            lappend kinds w
            lappend values $token
        }
        lappend offsets $first
    }

    # statements, with the members of the open group at depth d kept in arrays until it closes
    set count [llength $kinds]
    set position 0
    set depth 0
    set library {}
    set templates [dict create]
    while {$position < $count} {
        set kind [lindex $kinds $position]
        set value [lindex $values $position]
        set line [line_at $newlines [lindex $offsets $position]]
        set where $path:$line

        if {$kind eq "p" && $value eq "\}"} {
            if {$depth == 0} {
                error "liberty: $where: '\}' closes no group"
            }
            set group [dict create type $type($depth) args $arguments($depth) \
                file $path line $opened($depth) attributes $attributes($depth) \
                complex $complex($depth) groups $groups($depth)]
            if {$has_values($depth)} {
                dict set group table [make_table $group $templates]
            }
            incr depth -1
            incr position
            if {$depth == 0} {
                set library $group
                continue
            }
            lappend groups($depth) $group
            if {$depth == 1 && [string match *_template $type(2)]} {
                dict set templates [lindex $arguments(2) 0] $group
            }
            continue
        }

        if {$kind ne "w"} {
            error "liberty: $where: expected an attribute or group name, found '$value'"
        }
        set name $value
        if {$position + 1 >= $count} {
            error "liberty: $where: file ends after '$name'"
        }
        set separator [lindex $values $position+1]
        if {[lindex $kinds $position+1] ne "p" || $separator ni {: (}} {
            error "liberty: $where: expected ':' or '(' after '$name', found '$separator'"
        }
        incr position 2

        # simple attribute
        if {$separator eq ":"} {
            if {$depth == 0} {
                error "liberty: $where: attribute '$name' outside the library group"
            }
            if {$position + 1 >= $count || [lindex $kinds $position] eq "p"} {
                error "liberty: $where: attribute '$name' has no value"
            }
            set attribute [lindex $values $position]
            if {[lindex $kinds $position+1] ne "p" || [lindex $values $position+1] ne ";"} {
                error "liberty: $where: expected ';' after '$name : $attribute'"
            }
            if {[dict exists $attributes($depth) $name]} {
                error "liberty: $where: attribute '$name' is given twice in $type($depth) ([argument_text $arguments($depth)])"
            }
            dict set attributes($depth) $name $attribute
            incr position 2
            continue
        }

        # arguments
        set items {}
        set item_lines {}
        while 1 {
            if {$position >= $count} {
                error "liberty: $where: file ends inside the arguments of '$name'"
            }
            set kind [lindex $kinds $position]
            set value [lindex $values $position]
            if {$kind eq "p" && $value eq ")" && ![llength $items]} {
                break
            }
            if {$kind eq "p"} {
                error "liberty: $path:[line_at $newlines [lindex $offsets $position]]: expected a value in the arguments of '$name', found '$value'"
            }
            lappend items $value
            lappend item_lines [line_at $newlines [lindex $offsets $position]]
            incr position
            set value [lindex $values $position]
            if {[lindex $kinds $position] eq "p" && $value eq ","} {
                incr position
                continue
            }
            if {[lindex $kinds $position] eq "p" && $value eq ")"} {
                break
            }
            error "liberty: $path:[line_at $newlines [lindex $offsets $position-1]]: expected ',' or ')' in the arguments of '$name'"
        }
        incr position
        set closer [lindex $values $position]
        if {[lindex $kinds $position] ne "p" || $closer ni {; \{}} {
            error "liberty: $where: expected ';' or '\{' after '$name ([argument_text $items])'"
        }
        incr position

        # complex attribute
        if {$closer eq ";"} {
            if {$depth == 0} {
                error "liberty: $where: attribute '$name' outside the library group"
            }
            if {$name eq "values" || [regexp {^index_[0-9]$} $name]} {
                set items [lmap item $items item_line $item_lines {numbers $item $name $path:$item_line}]
                if {$name eq "values"} {
                    set has_values($depth) 1
                }
            }
            lappend complex($depth) [list $name $items $line]
            continue
        }

        # group
        if {$depth == 0 && $library ne ""} {
            error "liberty: $where: a second group '$name' after the library"
        }
        if {$depth == 0 && $name ne "library"} {
            error "liberty: $where: expected the library group, found '$name'"
        }
        incr depth
        set type($depth) $name
        set arguments($depth) $items
        set opened($depth) $line
        set attributes($depth) [dict create]
        set complex($depth) {}
        set groups($depth) {}
        set has_values($depth) 0
    }

    if {$depth > 0} {
        error "liberty: $path:$opened($depth): $type($depth) ([argument_text $arguments($depth)]) is not closed before the end of the file"
    }
    if {$library eq ""} {
        error "liberty: $path: no library group"
    }
    return $library
}

# Normalised table of a group with values: variables from its template, the template's
# indices unless the group gives its own, and a values matrix of the indices' size
proc ::lineslice::liberty::make_table {group templates} {
    set where "[dict get $group file]:[dict get $group line]"
    set kind [dict get $group type]
    set template_name [lindex [dict get $group args] 0]
    set own [dict create]
    foreach entry [dict get $group complex] {
        lassign $entry name items line
        if {[dict exists $own $name]} {
            error "liberty: [dict get $group file]:$line: $kind has $name twice"
        }
        dict set own $name $items
    }

    if {$template_name eq "scalar"} {
        set template [dict create attributes {} complex {}]
    } elseif {[dict exists $templates $template_name]} {
        set template [dict get $templates $template_name]
    } else {
        error "liberty: $where: $kind names template '$template_name', which is not defined before it"
    }
    set template_indices [dict create]
    foreach entry [dict get $template complex] {
        lassign $entry name items
        dict set template_indices $name $items
    }

    set variables {}
    foreach axis {1 2 3} {
        if {![dict exists $template attributes variable_$axis]} {
            break
        }
        lappend variables [dict get $template attributes variable_$axis]
    }
    if {[llength $variables] > 2} {
        error "liberty: $where: $kind ($template_name) has three variables, only tables of one or two are read"
    }
    set table [dict create index_1 {} index_2 {} values {} variables $variables where $where]
    foreach axis {1 2 3} {
        if {$axis > [llength $variables]} {
            if {[dict exists $own index_$axis]} {
                error "liberty: $where: $kind has index_$axis, but template '$template_name' has [llength $variables] variables"
            }
            continue
        }
        if {[dict exists $own index_$axis]} {
            set items [dict get $own index_$axis]
        } elseif {[dict exists $template_indices index_$axis]} {
            set items [dict get $template_indices index_$axis]
        } else {
            error "liberty: $where: $kind has no index_$axis and template '$template_name' gives none"
        }
        if {[llength $items] != 1} {
            error "liberty: $where: index_$axis of $kind must be one string"
        }
        set index [lindex $items 0]
        for {set step 1} {$step < [llength $index]} {incr step} {
            if {[lindex $index $step] <= [lindex $index $step-1]} {
                error "liberty: $where: index_$axis of $kind does not rise: $index"
            }
        }
        dict set table index_$axis $index
    }

    # size of the values matrix
    set rows [dict get $own values]
    switch [llength $variables] {
        0 {set expected {1 1}}
        1 {set expected [list 1 [llength [dict get $table index_1]]]}
        2 {set expected [list [llength [dict get $table index_1]] [llength [dict get $table index_2]]]}
    }
    lassign $expected row_count column_count
    if {[llength $rows] != $row_count} {
        error "liberty: $where: $kind has [llength $rows] rows of values, its indices need $row_count"
    }
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $column_count} {
            error "liberty: $where: row $number of $kind values has [llength $row] entries, its indices need $column_count"
        }
    }
    dict set table values $rows
    return $table
}

# group access

proc ::lineslice::liberty::describe {group} {
    return "[dict get $group type] ([argument_text [dict get $group args]]) at [dict get $group file]:[dict get $group line]"
}

proc ::lineslice::liberty::name {group} {
    return [lindex [dict get $group args] 0]
}

proc ::lineslice::liberty::has_attribute {group name} {
    return [dict exists $group attributes $name]
}

proc ::lineslice::liberty::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "liberty: [describe $group] has no attribute $name"
    }
    return [dict get $group attributes $name]
}

proc ::lineslice::liberty::number {group name} {
    variable number_pattern
    set value [attribute $group $name]
    if {![regexp "^$number_pattern\$" $value]} {
        error "liberty: [describe $group]: $name '$value' is not a number"
    }
    return $value
}

# Arguments of every complex attribute NAME, in file order
proc ::lineslice::liberty::complex_all {group name} {
    set found {}
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            lappend found [lindex $entry 1]
        }
    }
    return $found
}

proc ::lineslice::liberty::complex {group name} {
    set found [complex_all $group $name]
    if {[llength $found] != 1} {
        error "liberty: [describe $group] has [llength $found] complex attributes $name, expected one"
    }
    return [lindex $found 0]
}

proc ::lineslice::liberty::subgroups {group type} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }]
}

proc ::lineslice::liberty::cells {library} {
    return [lmap cell [subgroups $library cell] {name $cell}]
}

proc ::lineslice::liberty::cell {library name} {
    foreach cell [subgroups $library cell] {
        if {[name $cell] eq $name} {
            return $cell
        }
    }
    error "liberty: [dict get $library file]: library [name $library] has no cell $name"
}

# A pin group may name several pins
proc ::lineslice::liberty::pin {cell name} {
    foreach pin [subgroups $cell pin] {
        if {$name in [dict get $pin args]} {
            return $pin
        }
    }
    error "liberty: [describe $cell] has no pin $name"
}

proc ::lineslice::liberty::pins {cell direction} {
    set names {}
    foreach pin [subgroups $cell pin] {
        if {[has_attribute $pin direction] && [attribute $pin direction] eq $direction} {
            lappend names {*}[dict get $pin args]
        }
    }
    return $names
}

# related_pin can list several pins, separated by spaces
proc ::lineslice::liberty::related {pin type related_pin} {
    set found {}
    foreach group [subgroups $pin $type] {
        if {[has_attribute $group related_pin] && $related_pin in [split [attribute $group related_pin]]} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "liberty: [describe $pin] has [llength $found] $type groups for related pin $related_pin, expected one"
    }
    return [lindex $found 0]
}

proc ::lineslice::liberty::timing {pin related_pin} {
    return [related $pin timing $related_pin]
}

proc ::lineslice::liberty::internal_power {pin related_pin} {
    return [related $pin internal_power $related_pin]
}

# Pairs of when and value, in file order
proc ::lineslice::liberty::leakage_powers {cell} {
    set pairs {}
    foreach group [subgroups $cell leakage_power] {
        set when [expr {[has_attribute $group when] ? [attribute $group when] : ""}]
        lappend pairs $when [number $group value]
    }
    return $pairs
}

proc ::lineslice::liberty::cell_leakage_power {cell} {
    return [number $cell cell_leakage_power]
}

proc ::lineslice::liberty::area {cell} {
    return [number $cell area]
}

proc ::lineslice::liberty::capacitance {pin {kind capacitance}} {
    if {$kind ni {capacitance rise_capacitance fall_capacitance}} {
        error "liberty: '$kind' is not a pin capacitance; allowed: capacitance, rise_capacitance, fall_capacitance"
    }
    return [number $pin $kind]
}

# Unit of each quantity, in ns, pF, pW, V and uA. Internal power tables hold energy in
# capacitance times voltage squared (pJ for pF and V).
proc ::lineslice::liberty::units {library} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3}
    set scaled {}
    foreach {key attribute symbol base} {
        time time_unit s 1e-9
        leakage_power leakage_power_unit W 1e-12
        voltage voltage_unit V 1
        current current_unit A 1e-6
    } {
        set text [attribute $library $attribute]
        if {![regexp "^(1|10|100)(\[fpnumk\]?)$symbol\$" $text -> multiplier prefix]} {
            error "liberty: [describe $library]: $attribute '$text' is not a unit of $symbol"
        }
        dict set scaled $key [expr {double($multiplier) * [dict get $prefixes $prefix] / $base}]
    }
    lassign [complex $library capacitive_load_unit] multiplier unit
    set unit [string tolower $unit]
    if {![string is double -strict $multiplier] || ![regexp {^([fpnum]?)f$} $unit -> prefix]} {
        error "liberty: [describe $library]: capacitive_load_unit ($multiplier, $unit) is not a unit of capacitance"
    }
    dict set scaled capacitance [expr {$multiplier * [dict get $prefixes $prefix] / 1e-12}]
    dict set scaled energy [expr {[dict get $scaled capacitance] * [dict get $scaled voltage] ** 2}]
    return $scaled
}

# tables

proc ::lineslice::liberty::table {group kind} {
    set found [subgroups $group $kind]
    if {[llength $found] != 1} {
        error "liberty: [describe $group] has [llength $found] $kind tables, expected one"
    }
    set child [lindex $found 0]
    if {![dict exists $child table]} {
        error "liberty: [describe $child] has no values"
    }
    return [dict get $child table]
}

# Position of X on an index: the interval's first grid index and the weight of its end.
# A point beyond an edge by more than rounding fails, it is never extrapolated.
proc ::lineslice::liberty::locate {index x what where} {
    variable edge_rounding
    set first [lindex $index 0]
    set last [lindex $index end]
    set low [expr {$first - $edge_rounding * max(abs($first), 1e-30)}]
    set high [expr {$last + $edge_rounding * max(abs($last), 1e-30)}]
    if {$x < $low || $x > $high} {
        error "liberty: $what $x is outside the table at $where, which runs from $first to $last"
    }
    if {[llength $index] == 1} {
        return {0 0.0}
    }
    set x [expr {min(max($x, $first), $last)}]
    set lower [lsearch -sorted -real -bisect $index $x]
    if {$lower >= [llength $index] - 1} {
        return [list [expr {[llength $index] - 2}] 1.0]
    }
    set x0 [lindex $index $lower]
    set x1 [lindex $index $lower+1]
    return [list $lower [expr {($x - $x0) / ($x1 - $x0)}]]
}

proc ::lineslice::liberty::lookup {table slew load} {
    variable slew_variables
    variable load_variables
    set where [dict get $table where]
    set variables [dict get $table variables]
    set values [dict get $table values]
    if {![llength $variables]} {
        return [lindex $values 0 0]
    }

    # each axis takes the slew or the load, as its template variable says
    set axes {}
    set kinds {}
    set axis 0
    foreach variable $variables {
        incr axis
        if {$variable in $slew_variables} {
            set point $slew
            set what "input slew"
        } elseif {$variable in $load_variables} {
            set point $load
            set what load
        } else {
            error "liberty: table at $where: variable $variable is neither an input slew nor an output load"
        }
        if {$what in $kinds} {
            error "liberty: table at $where has two axes of the same kind: [join $variables {, }]"
        }
        lappend kinds $what
        if {![string is double -strict $point]} {
            error "liberty: $what '$point' is not a number"
        }
        lappend axes [locate [dict get $table index_$axis] $point "$what ($variable)" $where]
    }

    if {[llength $axes] == 1} {
        lassign [lindex $axes 0] column weight
        set row [lindex $values 0]
        if {$weight == 0.0} {
            return [lindex $row $column]
        }
        set v0 [lindex $row $column]
        set v1 [lindex $row $column+1]
        return [expr {$v0 * (1.0 - $weight) + $v1 * $weight}]
    }

    lassign [lindex $axes 0] row t
    lassign [lindex $axes 1] column u
    set v00 [lindex $values $row $column]
    if {$t == 0.0 && $u == 0.0} {
        return $v00
    }
    set v01 [expr {$u == 0.0 ? 0.0 : [lindex $values $row $column+1]}]
    set v10 [expr {$t == 0.0 ? 0.0 : [lindex $values $row+1 $column]}]
    set v11 [expr {$t == 0.0 || $u == 0.0 ? 0.0 : [lindex $values $row+1 $column+1]}]
    return [expr {$v00 * (1.0 - $t) * (1.0 - $u) + $v01 * (1.0 - $t) * $u
        + $v10 * $t * (1.0 - $u) + $v11 * $t * $u}]
}
