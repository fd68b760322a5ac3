# Numbers left in the placer files that equal a rule value

set place_rules_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $place_rules_tests harness.tcl]
}
set place_rules_source [file join $place_rules_tests .. tcl lineslice]
if {[info commands ::lineslice::rules::load] eq ""} {
    source [file join $place_rules_source template.tcl]
    source [file join $place_rules_source rules.tcl]
}
::lineslice::rules::load [file join $place_rules_source rules_ihp_sg13g2.tcl] \
    [file join $place_rules_source rules_corrected.tcl]

# The placers take their rule values from the table. A decimal in their code that equals
# the value of a rule they look up, of Cnt.f or of half a contact is either a layout
# choice, listed here with its count and reason, or a rule value that has escaped.
set place_rules_files {place.tcl place_domino.tcl place_doe.tcl place_driver.tcl frame.tcl draw.tcl}
set place_rules_left {
    place.tcl        0.20 2 {length of the A and Y pin shapes at the slice edges}
    place_domino.tcl 0.13 1 {domino_gate_length, the device length the placer accepts from the sizing}
    place_domino.tcl 0.20 2 {length of the A and Y pin shapes at the slice edges}
    place_domino.tcl 0.09 1 {the CK stub's end past the strip's left edge}
    place_domino.tcl 0.05 1 {room between the strip and the output inverter beyond Act.b}
    place_domino.tcl 0.31 1 {domino_tab_top, the top of an input pin's tab, which equals NW.d only by chance}
    place_doe.tcl    0.09 1 {the CK riser's centre past the stub's end}
    place_doe.tcl    0.01 1 {overlap of the CK riser's Metal1 onto the stub}
    place_doe.tcl    0.18 1 {the output gate pad's Metal1 above the NMOS, more than M1.b to the rail bars}
    place_doe.tcl    0.20 1 {length of the Y pin shape at the right edge}
    place_doe.tcl    0.31 1 {height of the first delay inverter's CK pad over its PMOS, which equals NW.d only by chance}
    place_driver.tcl 0.13 1 {driver_gate_length, the device length the placer accepts from the sizing}
    place_driver.tcl 0.20 1 {driver_input_bar, the height of the poly bar that joins the input gates}
    frame.tcl        0.09 3 {the pSD band's hole around the n+ tie; the table has no pSD rule}
    draw.tcl         0.20 1 {Magic's via size, a cut and its enclosure, which the table holds only as an offset}
}

proc place_rules_code {file} {
    set channel [open [file join $::place_rules_source $file]]
    set lines [split [read $channel] \n]
    close $channel
    return [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
}

# the rules that the placer files look up
proc place_rules_names {} {
    set names {}
    foreach file $::place_rules_files {
        foreach {- name} [regexp -all -inline {rule ([A-Za-z0-9]+\.[A-Za-z0-9]+)} [place_rules_code $file]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return $names
}

# rule values: those of the rules looked up and of Cnt.f, and half of Cnt.a
proc place_rules_values {} {
    set values [list [expr {[::lineslice::rule Cnt.a] / 2.0}]]
    foreach name [concat Cnt.f [place_rules_names]] {
        lappend values [::lineslice::rule $name]
    }
    return $values
}

# file and number to count, for each decimal in the code that equals a rule value
proc place_rules_found {} {
    set values [place_rules_values]
    set found [dict create]
    foreach file $::place_rules_files {
        foreach {- number} [regexp -all -inline {(?:^|[^0-9A-Za-z_.%$])([0-9]*\.[0-9]+)} [place_rules_code $file]] {
            foreach value $values {
                if {abs($number - $value) < 1e-9} {
                    dict incr found "$file $number"
                    break
                }
            }
        }
    }
    return $found
}

test "the placers look up contacts, enclosures, endcaps and spacings by rule name" {
    set names [place_rules_names]
    foreach name {Cnt.a Cnt.b Cnt.c Cnt.d Gat.c Gat.b M1.b M1.c1 Act.b} {
        expect_equal [expr {$name in $names}] 1
    }
}

test "every rule value left in the placer files is listed with its reason" {
    set listed [dict create]
    foreach {file number count reason} $place_rules_left {
        dict set listed "$file $number" $count
    }
    dict for {key count} [place_rules_found] {
        lassign $key file number
        if {![dict exists $listed $key]} {
            error "$file: $number appears $count times and is not listed; look it up by rule name or list it with its reason"
        }
        if {[dict get $listed $key] != $count} {
            error "$file: $number appears $count times, listed [dict get $listed $key] times"
        }
    }
}

test "every listed number is still in its placer file" {
    set found [place_rules_found]
    foreach {file number count reason} $place_rules_left {
        if {![dict exists $found "$file $number"]} {
            error "$file no longer has $number ($reason); take it off the list"
        }
    }
}
