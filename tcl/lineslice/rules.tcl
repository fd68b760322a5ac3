# Design rules: the dump of the kit's Magic DRC section, and lookups by deck name

namespace eval ::lineslice::rules {
    # kinds the study probes, and what each takes after its layers
    variable probed_kinds {width spacing surround overhang extend area widespacing}
    variable not_probed_reasons {
        cifmaxwidth   {works on a CIF layer that Magic derives, not on painted types}
        cifwidth      {works on a CIF layer that Magic derives, not on painted types}
        cifspacing    {works on a CIF layer that Magic derives, not on painted types}
        cifarea       {works on a CIF layer that Magic derives, not on painted types}
        edge4way      {an edge rule with conditions on both sides of the edge, not a plain distance}
        exact_overlap {a condition on how contacts overlap, with no distance}
        angles        {a condition on edge angles, with no distance}
        rect_only     {a condition on shape, with no distance}
        maxwidth      {a greatest width, where the study probes least values}
        off_grid      {a grid condition, with no distance}
        no_overlap    {a condition that two types do not overlap, with no distance}
    }
    # the statements of the table that the package loads, and the corrections over them
    variable statements {}
    variable corrections {}
    variable names {}
}

# Every line inside a section of a main tech file and the files it includes, in the
# order Magic reads them, as {path section words}
proc ::lineslice::rules::tech_sections {main} {
    if {![file readable $main]} {
        error "rules: cannot read tech file $main"
    }
    set result {}
    set channel [open $main]
    set text [read $channel]
    close $channel
    set section ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {#.*} $line {}]]
        if {![llength $words]} {
            continue
        }
        set keyword [lindex $words 0]
        if {$section eq "" && $keyword eq "include"} {
            set path [file join [file dirname $main] [lindex $words 1]]
            if {![file exists $path]} {
                set path $path.tech
            }
            if {![file readable $path]} {
                error "rules: $main includes [lindex $words 1], which cannot be read"
            }
            lappend result {*}[tech_sections $path]
        } elseif {$section eq ""} {
            set section $keyword
            lappend result [list $main $section $words]
        } elseif {$keyword eq "end"} {
            set section ""
        } else {
            lappend result [list $main $section $words]
        }
    }
    return $result
}

# The DRC file that a main tech file includes, and the size of Magic's internal unit in
# um, from the first cifoutput style's scale factor
proc ::lineslice::rules::tech_files {main} {
    set drc ""
    set unit ""
    foreach entry [tech_sections $main] {
        lassign $entry path section words
        if {$section eq "drc" && $drc eq ""} {
            set drc $path
        } elseif {$section eq "cifoutput" && $unit eq "" && [lindex $words 0] eq "scalefactor"} {
            lassign $words - factor scale
            if {![string is integer -strict $factor] || $scale ni {nanometers angstroms}} {
                error "rules: $path has a cifoutput scalefactor '[lrange $words 1 end]' that is not a count of nanometers or angstroms"
            }
            set unit [expr {$factor * ($scale eq "nanometers" ? 0.001 : 0.0001)}]
        }
    }
    if {$drc eq ""} {
        error "rules: no drc section in $main or the files it includes"
    }
    if {$unit eq ""} {
        error "rules: no cifoutput scalefactor in $main or the files it includes"
    }
    return [list $drc $unit]
}

# Logical lines of a tech file: comments dropped, continuations joined, each with the
# number of its first physical line
proc ::lineslice::rules::logical_lines {path} {
    if {![file readable $path]} {
        error "rules: cannot read DRC file $path"
    }
    set channel [open $path]
    set physical [split [read $channel] \n]
    close $channel
    set lines {}
    set text ""
    set first 0
    set number 0
    foreach line $physical {
        incr number
        if {$text eq "" && [regexp {^\s*#} $line]} {
            continue
        }
        if {$text eq ""} {
            set first $number
        }
        if {[regexp {^(.*)\\\s*$} $line -> head]} {
            append text $head " "
            continue
        }
        append text $line
        if {[string trim $text] ne ""} {
            lappend lines [list $first [string trim $text]]
        }
        set text ""
    }
    if {$text ne ""} {
        lappend lines [list $first [string trim $text]]
    }
    return $lines
}

# The rule names in a message: the text of its last parentheses, split at commas into
# terms that are deck names or expressions of them
proc ::lineslice::rules::message_names {message} {
    if {![regexp {\(([^()]*)\)[^()]*$} $message -> inside]} {
        return {}
    }
    set names {}
    foreach part [split $inside ,] {
        set part [string trim $part]
        if {$part ne ""} {
            lappend names $part
        }
    }
    return $names
}

proc ::lineslice::rules::distance {raw scale path number} {
    if {![string is integer -strict $raw] || $raw < 0} {
        error "rules: $path:$number: value '$raw' is not a distance"
    }
    return [expr {round($raw * $scale * 1e6) / 1e6}]
}

# One statement of a probed kind: layers, value in um (um2 for an area) and the
# statement's further numbers and keywords
proc ::lineslice::rules::statement {kind words scale path number} {
    set entry [dict create kind $kind]
    switch -- $kind {
        width {
            set words [lassign $words layers raw]
            dict set entry layers [list $layers]
            dict set entry value [distance $raw $scale $path $number]
        }
        area {
            set words [lassign $words layers raw edge]
            dict set entry layers [list $layers]
            if {![string is integer -strict $raw] || $raw < 0} {
                error "rules: $path:$number: value '$raw' is not an area"
            }
            dict set entry value [expr {round($raw * $scale * $scale * 1e6) / 1e6}]
            dict set entry horizon [distance $edge $scale $path $number]
        }
        widespacing {
            set words [lassign $words first wide]
            dict set entry wide [distance $wide $scale $path $number]
            if {[string is integer -strict [lindex $words 0]]} {
                set words [lassign $words run]
                dict set entry runlength [distance $run $scale $path $number]
            }
            set words [lassign $words second raw]
            dict set entry layers [list $first $second]
            dict set entry value [distance $raw $scale $path $number]
        }
        default {
            set words [lassign $words first second raw]
            dict set entry layers [list $first $second]
            dict set entry value [distance $raw $scale $path $number]
        }
    }
    if {[llength $words] && [string is integer -strict [lindex $words 0]]} {
        error "rules: $path:$number: $kind has a second value '[lindex $words 0]' that the dump does not read"
    }
    dict set entry options $words
    return $entry
}

# Every statement of style drc, variant full (or another), in file order. Kinds the
# study probes carry their values in um; other kinds and statements that cannot be read
# stand with their line and a reason.
proc ::lineslice::rules::parse {path unit {style drc} {variant full}} {
    variable probed_kinds
    variable not_probed_reasons
    set in_section 0
    set in_style 0
    set active 1
    set scale ""
    set result {}
    foreach entry [logical_lines $path] {
        lassign $entry number text
        set message ""
        if {[set quote [string first \" $text]] >= 0} {
            set message [string trim [string range $text $quote end] "\" "]
            set text [string range $text 0 [expr {$quote - 1}]]
        }
        set words [regexp -all -inline {\S+} $text]
        set keyword [lindex $words 0]
        if {!$in_section} {
            if {$keyword eq "drc"} {
                set in_section 1
            }
            continue
        }
        switch -- $keyword {
            end {
                break
            }
            style {
                set in_style [expr {[lindex $words 1] eq $style}]
                set active 1
                continue
            }
            scalefactor {
                if {$in_style} {
                    set factor [lindex $words 1]
                    if {![string is integer -strict $factor] || $factor <= 0} {
                        error "rules: $path:$number: scalefactor '$factor' is not a positive count"
                    }
                    set scale [expr {$unit / $factor}]
                }
                continue
            }
            variants {
                set chosen [lindex $words 1]
                set active [expr {$chosen eq "*" || "($variant)" in [split $chosen ,]}]
                continue
            }
            cifstyle - stepsize {
                continue
            }
        }
        if {!$in_style || !$active} {
            continue
        }
        if {$scale eq ""} {
            error "rules: $path:$number: a statement before the style's scalefactor"
        }
        set names [message_names $message]
        set base [dict create line $number names $names message $message]
        if {$keyword in $probed_kinds} {
            set least [dict get {width 3 spacing 4 surround 4 overhang 4 extend 4 area 4 widespacing 5} $keyword]
            if {[llength $words] < $least} {
                lappend result [dict merge $base [dict create kind $keyword status unread \
                    reason "too few words for the $keyword statement" text $text]]
                continue
            }
            set entry [statement $keyword [lrange $words 1 end] $scale $path $number]
            lappend result [dict merge $base $entry [dict create status kept]]
        } elseif {[dict exists $not_probed_reasons $keyword]} {
            lappend result [dict merge $base [dict create kind $keyword status not_probed \
                reason [dict get $not_probed_reasons $keyword] text $text]]
        } else {
            lappend result [dict merge $base [dict create kind $keyword status unread \
                reason "'$keyword' is not a DRC statement that the dump knows" text $text]]
        }
    }
    if {!$in_section} {
        error "rules: $path has no drc section"
    }
    if {$scale eq ""} {
        error "rules: $path has no style $style with a scalefactor"
    }
    return $result
}

# Message name to deck rule. A plain name is its own deck rule; the map gives the rest,
# each as {deck RULE offset UM reason TEXT}, or {deck {} reason TEXT} for none.
proc ::lineslice::rules::deck_name {name map} {
    if {[dict exists $map $name]} {
        return [dict get $map $name]
    }
    if {[regexp {^[A-Za-z][A-Za-z0-9]*\.[a-z][A-Za-z0-9]*$} $name]} {
        return [dict create deck $name offset 0.0 reason ""]
    }
    return [dict create deck {} offset 0.0 reason "message name '$name' is not in the name map"]
}

proc ::lineslice::rules::read_map {path} {
    if {![file readable $path]} {
        error "rules: cannot read name map $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set map [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4} {
            error "rules: $path: '$line' is not NAME DECK OFFSET REASON"
        }
        lassign $line name deck offset reason
        if {![string is double -strict $offset]} {
            error "rules: $path: offset '$offset' of $name is not a number"
        }
        if {$deck ne "-" && ![regexp {^[A-Za-z][A-Za-z0-9]*\.[a-zA-Z0-9]+$} $deck]} {
            error "rules: $path: deck rule '$deck' of $name is not a rule name"
        }
        dict set map $name [dict create deck [expr {$deck eq "-" ? "" : $deck}] offset $offset reason $reason]
    }
    return $map
}

# The dump: every statement with its deck rule from the map
proc ::lineslice::rules::dump_statements {main map_path} {
    lassign [tech_files $main] drc unit
    set map [read_map $map_path]
    set result {}
    foreach entry [parse $drc $unit] {
        set deck {}
        foreach name [dict get $entry names] {
            lappend deck [deck_name $name $map]
        }
        dict set entry deck $deck
        lappend result $entry
    }
    return [list [file tail $drc] $result]
}

proc ::lineslice::rules::write_dump {main map_path out} {
    lassign [dump_statements $main $map_path] source entries
    set lines {}
    lappend lines "# Generated by lineslice rules -dump from $source (style drc, variant full); do not edit"
    lappend lines "set ::lineslice::rules::source [list $source]"
    lappend lines "set ::lineslice::rules::statements \{"
    foreach entry $entries {
        lappend lines "    [list $entry]"
    }
    lappend lines "\}"
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return [llength $entries]
}

# Lookups by deck name

proc ::lineslice::rules::layer_types {layers} {
    set types {}
    foreach argument $layers {
        foreach word [split [string map {( "" ) "" * "" / ,} $argument] ,] {
            if {$word ne "" && $word ni $types} {
                lappend types $word
            }
        }
    }
    return $types
}

# The value of a deck rule in the deck's terms (the statement's value plus its map
# offset), or the corrected value where the study found Magic's looser
proc ::lineslice::rules::lookup {name {layers {}}} {
    variable statements
    variable corrections
    if {[dict exists $corrections $name]} {
        return [dict get $corrections $name value]
    }
    set values {}
    set seen 0
    foreach entry $statements {
        if {[dict get $entry status] ne "kept"} {
            continue
        }
        foreach deck [dict get $entry deck] {
            if {[dict get $deck deck] ne $name} {
                continue
            }
            incr seen
            set types [layer_types [dict get $entry layers]]
            set matched 1
            foreach layer $layers {
                if {$layer ni $types} {
                    set matched 0
                }
            }
            if {$matched} {
                set value [expr {round(([dict get $entry value] + [dict get $deck offset]) * 1e6) / 1e6}]
                if {$value ni $values} {
                    lappend values $value
                }
            }
        }
    }
    if {!$seen} {
        error "rule $name: no such rule in the rules table"
    }
    if {![llength $values]} {
        error "rule $name: no statement on layers [join $layers {, }]"
    }
    if {[llength $values] > 1} {
        error "rule $name has values [join [lsort -real $values] { and }]; name the layers with -layers"
    }
    return [lindex $values 0]
}

proc ::lineslice::rules::rule {name args} {
    set layers {}
    if {[llength $args] == 2 && [lindex $args 0] eq "-layers"} {
        set layers [lindex $args 1]
    } elseif {[llength $args]} {
        error "rule: usage: rule NAME ?-layers LAYERS?"
    }
    return [lookup $name $layers]
}

# Corrections: one line a rule, NAME VALUE REASON
proc ::lineslice::rules::read_corrections {path} {
    set corrections [dict create]
    if {![file readable $path]} {
        error "rules: cannot read corrections $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "rules: $path: '$line' is not NAME VALUE REASON"
        }
        lassign $line name value reason
        if {![string is double -strict $value] || $value <= 0} {
            error "rules: $path: value '$value' of $name is not a distance"
        }
        dict set corrections $name [dict create value $value reason $reason]
    }
    return $corrections
}

# Load a table and its corrections, then hold the template's derived numbers to them
proc ::lineslice::rules::load {table corrections_path} {
    variable statements
    variable corrections
    if {![file readable $table]} {
        error "rules: cannot read rules table $table"
    }
    set kept [list $statements $corrections]
    if {[catch {
        namespace eval ::lineslice::rules [list source $table]
        set corrections [read_corrections $corrections_path]
        check_template
    } message]} {
        lassign $kept statements corrections
        error $message
    }
}

proc ::lineslice::rules::check_template {} {
    variable ::lineslice::template::stack_gate_pitch
    variable ::lineslice::template::track_pitch
    set least [expr {[rule Gat.a] + 2 * [rule Cnt.f] + [rule Cnt.a]}]
    if {$stack_gate_pitch < $least - 1e-9} {
        error "rules: stack gate pitch $stack_gate_pitch um is less than Gat.a + 2 x Cnt.f + Cnt.a = [format %.3f $least] um"
    }
    set least [expr {[rule M1.a] + [rule M1.b]}]
    if {$track_pitch < $least - 1e-9} {
        error "rules: track pitch $track_pitch um is less than M1.a + M1.b = [format %.3f $least] um"
    }
}

namespace eval ::lineslice {
    namespace export rule
}
proc ::lineslice::rule {name args} {
    return [rules::rule $name {*}$args]
}
