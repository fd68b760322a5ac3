# Rules table: the DRC dump, the name map, lookups and the template check

set rules_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $rules_tests harness.tcl]
}
set rules_source [file join $rules_tests .. tcl lineslice]
source [file join $rules_source template.tcl]
source [file join $rules_source rules.tcl]

set rules_cases [file join $rules_tests cases rules]
set rules_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_rules_[pid]]
file delete -force $rules_scratch
file mkdir $rules_scratch
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# The tests load tables of their own, so the template pitches are kept here and the
# committed table is loaded again at the end, for the test files that follow.
set rules_saved_pitches [list $::lineslice::template::stack_gate_pitch $::lineslice::template::track_pitch]

proc rules_case {name} {
    return [file join $::rules_cases $name]
}

proc rules_mini {{variant full}} {
    return [::lineslice::rules::parse [rules_case mini-drc.tech] 0.01 drc $variant]
}

proc rules_at_line {entries line} {
    foreach entry $entries {
        if {[dict get $entry line] == $line} {
            return $entry
        }
    }
    error "no statement on line $line"
}

proc rules_lines {entries} {
    return [lmap entry $entries {dict get $entry line}]
}

proc rules_expect_fields {entry fields} {
    foreach {key value} $fields {
        if {![dict exists $entry $key]} {
            error "statement on line [dict get $entry line] has no $key"
        }
        expect_equal [list [dict get $entry $key]] [list $value]
    }
}

# mini table straight into the lookups, without the template check
proc rules_use_mini {} {
    lassign [::lineslice::rules::dump_statements [rules_case mini.tech] [rules_case mini_names.tcl]] source entries
    set ::lineslice::rules::statements $entries
    set ::lineslice::rules::corrections {}
}

# mini table through a dump file and load, against pitches that its rules meet exactly
proc rules_load_mini {corrections} {
    set ::lineslice::template::stack_gate_pitch 0.54
    set ::lineslice::template::track_pitch 0.42
    set table [file join $::rules_scratch mini_table.tcl]
    ::lineslice::rules::write_dump [rules_case mini.tech] [rules_case mini_names.tcl] $table
    ::lineslice::rules::load $table [rules_case $corrections]
}

# Tech files

test "tech files give the included DRC file and the first cifoutput unit" {
    lassign [::lineslice::rules::tech_files [rules_case mini.tech]] drc unit
    expect_equal [file tail $drc] mini-drc.tech
    expect_equal $unit 0.01
}

test "a main tech file that is missing fails" {
    expect_error {::lineslice::rules::tech_files [rules_case absent.tech]} "rules: cannot read tech file */absent.tech"
}

test "an included DRC file that is missing fails" {
    expect_error {::lineslice::rules::tech_files [rules_case missing_drc.tech]} "rules: */missing_drc.tech includes absent-drc, which cannot be read"
    expect_error {::lineslice::rules::parse [rules_case absent-drc.tech] 0.01} "rules: cannot read DRC file */absent-drc.tech"
}

test "a main tech file with no drc section fails" {
    expect_error {::lineslice::rules::tech_files [rules_case no_drc.tech]} "rules: no drc section in */no_drc.tech or the files it includes"
}

test "a drc section in the main file after an include is found" {
    lassign [::lineslice::rules::tech_files [rules_case inline.tech]] drc unit
    expect_equal [file tail $drc] inline.tech
    expect_equal $unit 0.01
}

# Probed kinds

test "width in um" {
    rules_expect_fields [rules_at_line [rules_mini] 12] {
        kind width layers m1 value 0.16 options {} names M1.a status kept
    }
}

test "spacing in um with its option" {
    rules_expect_fields [rules_at_line [rules_mini] 13] {
        kind spacing layers {m1 m1} value 0.26 options touching_ok names M1.b status kept
    }
}

test "surround in um with its option" {
    rules_expect_fields [rules_at_line [rules_mini] 14] {
        kind surround layers {v1 m1} value 0.05 options absence_illegal names M1.c status kept
    }
}

test "overhang in um" {
    rules_expect_fields [rules_at_line [rules_mini] 15] {
        kind overhang layers {*poly nfet} value 0.18 options {} names Gat.c status kept
    }
}

test "extend in um" {
    rules_expect_fields [rules_at_line [rules_mini] 16] {
        kind extend layers {ndiff nfet} value 0.22 options {} names Act.c status kept
    }
}

test "area in um2 with its horizon in um" {
    rules_expect_fields [rules_at_line [rules_mini] 17] {
        kind area layers m1 value 0.09 horizon 0.16 options {} names M1.d status kept
    }
}

test "widespacing without a runlength" {
    set entry [rules_at_line [rules_mini] 18]
    rules_expect_fields $entry {
        kind widespacing layers {m1 m1} wide 0.3 value 0.22 options touching_ok names M1.e status kept
    }
    expect_equal [dict exists $entry runlength] 0
}

test "widespacing with a runlength" {
    rules_expect_fields [rules_at_line [rules_mini] 19] {
        kind widespacing layers {m1 m1} wide 1.0 runlength 1.5 value 0.6 options touching_ok names M1.f status kept
    }
}

test "every statement of the full variant, in file order" {
    expect_equal [rules_lines [rules_mini]] {12 13 14 15 16 17 18 19 22 23 24 27 31 32 33 36 37 40 41 47 49 52 54 55}
}

# Lines and messages

test "a statement over two lines takes its first line" {
    set entries [rules_mini]
    rules_expect_fields [rules_at_line $entries 27] {
        kind spacing layers {m2 m2} value 0.21 options touching_ok names M2.b message {Metal2 spacing < %d (M2.b)}
    }
    expect_error {rules_at_line $entries 28} "no statement on line 28"
}

test "a message without a rule name gives no names" {
    rules_expect_fields [rules_at_line [rules_mini] 31] {
        kind width value 0.2 names {} message {Metal3 too narrow} status kept
    }
    lassign [::lineslice::rules::dump_statements [rules_case mini.tech] [rules_case mini_names.tcl]] source entries
    expect_equal [dict get [rules_at_line $entries 31] deck] {}
}

test "a message without a closing quote runs to the end of its line" {
    set entries [rules_mini]
    rules_expect_fields [rules_at_line $entries 32] {
        kind width layers m4 value 0.2 names M4.a message {Metal4 width < %d (M4.a)} status kept
    }
    rules_expect_fields [rules_at_line $entries 33] {
        kind width layers m5 value 0.2 names M5.a message {Metal5 width < %d (M5.a)} status kept
    }
}

# Variants

test "a fast-only statement is absent from full, and variants * brings statements back" {
    set full [rules_mini]
    expect_error {rules_at_line $full 45} "no statement on line 45"
    rules_expect_fields [rules_at_line $full 47] {names M7.a value 0.3}
    rules_expect_fields [rules_at_line $full 49] {names M6.a value 0.4}
    set fast [rules_mini fast]
    rules_expect_fields [rules_at_line $fast 45] {names M6.a value 0.15}
    rules_expect_fields [rules_at_line $fast 49] {names M6.a value 0.4}
    expect_error {rules_at_line $fast 47} "no statement on line 47"
}

# Kinds that are not probed or not known

test "edge4way and cifmaxwidth are kept as not probed, with their reasons" {
    set entries [rules_mini]
    rules_expect_fields [rules_at_line $entries 52] {
        kind edge4way names Gat.e status not_probed
        reason {an edge rule with conditions on both sides of the edge, not a plain distance}
    }
    rules_expect_fields [rules_at_line $entries 54] {
        kind cifmaxwidth names M1.h status not_probed
        reason {works on a CIF layer that Magic derives, not on painted types}
    }
}

test "an unknown keyword is kept as unread with its line" {
    rules_expect_fields [rules_at_line [rules_mini] 55] {
        kind notch names M1.g status unread
        reason {'notch' is not a DRC statement that the dump knows}
    }
}

test "a width with no value is kept as unread" {
    set entries [::lineslice::rules::parse [rules_case short-drc.tech] 0.01]
    expect_equal [rules_lines $entries] {7 8}
    rules_expect_fields [rules_at_line $entries 8] {
        kind width names M2.a status unread reason {too few words for the width statement}
    }
}

test "a spacing with one layer is kept as unread" {
    set entries [::lineslice::rules::parse [rules_case short_spacing-drc.tech] 0.01]
    rules_expect_fields [rules_at_line $entries 8] {
        kind spacing names M1.b status unread reason {too few words for the spacing statement}
    }
}

test "an area with no horizon is kept as unread" {
    set entries [::lineslice::rules::parse [rules_case short_area-drc.tech] 0.01]
    set entry [rules_at_line $entries 8]
    rules_expect_fields $entry {kind area names M1.d status unread}
    expect_equal [string match "too few words for the area statement" [dict get $entry reason]] 1
}

test "a garbled value fails naming the file and line" {
    expect_error {::lineslice::rules::parse [rules_case garbled-drc.tech] 0.01} "rules: */garbled-drc.tech:8: value '16x0' is not a distance"
}

# Name map

test "the name map fails on a line that is not four fields" {
    expect_error {::lineslice::rules::read_map [rules_case names_three_fields.tcl]} "rules: */names_three_fields.tcl: '*Gta.d*' is not NAME DECK OFFSET REASON"
}

test "the name map fails on an offset that is not a number" {
    expect_error {::lineslice::rules::read_map [rules_case names_offset.tcl]} "rules: */names_offset.tcl: offset '0.0l' of V1.b - 2 \\* M2.c is not a number"
}

# Lookups

test "a name on two values asks for the layers" {
    rules_use_mini
    expect_error {::lineslice::rules::rule NW.d} "rule NW.d has values 0.31 and 0.62; name the layers with -layers"
    expect_equal [::lineslice::rules::rule NW.d -layers {ndiff}] 0.31
    expect_equal [::lineslice::rule NW.d -layers {hvndiff}] 0.62
    expect_error {::lineslice::rules::rule NW.d -layers {pdiff}} "rule NW.d: no statement on layers pdiff"
}

test "an expression name gives its deck rule with the offset" {
    rules_use_mini
    expect_equal [::lineslice::rules::rule V1.b] 0.22
    expect_error {::lineslice::rules::rule {V1.b - 2 * M2.c}} "rule V1.b - 2 \\* M2.c: no such rule in the rules table"
}

test "a misspelt name gives the right deck rule" {
    rules_use_mini
    expect_equal [::lineslice::rules::rule Gat.d] 0.07
    expect_error {::lineslice::rules::rule Gta.d} "rule Gta.d: no such rule in the rules table"
}

test "lookups read kept statements only" {
    rules_use_mini
    expect_equal [::lineslice::rules::rule M6.a] 0.4
    expect_error {::lineslice::rules::rule Gat.e} "rule Gat.e: no such rule in the rules table"
    expect_error {::lineslice::rules::rule M1.g} "rule M1.g: no such rule in the rules table"
}

# Corrections

test "a correction overrides the table value" {
    rules_load_mini corrections_m2_b.tcl
    expect_equal [::lineslice::rules::rule M2.b] 0.23
    expect_equal [::lineslice::rules::rule M1.b] 0.26
}

test "a garbled correction line fails" {
    expect_error {::lineslice::rules::read_corrections [rules_case corrections_garbled.tcl]} "rules: */corrections_garbled.tcl: value '0,265' of M1.b is not a distance"
    expect_error {::lineslice::rules::read_corrections [rules_case corrections_fields.tcl]} "rules: */corrections_fields.tcl: 'M2.b 0.23' is not NAME VALUE REASON"
}

# Template check

test "rules that meet both pitches exactly load" {
    rules_load_mini no_corrections.tcl
    expect_equal [format %.3f [expr {[::lineslice::rule Gat.a] + 2 * [::lineslice::rule Cnt.f] + [::lineslice::rule Cnt.a]}]] 0.540
    expect_equal [format %.3f [expr {[::lineslice::rule M1.a] + [::lineslice::rule M1.b]}]] 0.420
}

test "Cnt.a one grid step over the stack gate pitch fails the load" {
    expect_error {rules_load_mini corrections_cnt_a_over.tcl} "rules: stack gate pitch 0.54 um is less than Gat.a + 2 x Cnt.f + Cnt.a = 0.545 um"
}

test "M1.b one grid step over the track pitch fails the load" {
    expect_error {rules_load_mini corrections_m1_b_over.tcl} "rules: track pitch 0.42 um is less than M1.a + M1.b = 0.425 um"
}

# Committed table

lassign $rules_saved_pitches ::lineslice::template::stack_gate_pitch ::lineslice::template::track_pitch
set rules_table [file join $rules_source rules_ihp_sg13g2.tcl]
set rules_corrections [file join $rules_source rules_corrected.tcl]

test "the committed table loads with its statements" {
    ::lineslice::rules::load $rules_table $rules_corrections
    expect_equal [llength $::lineslice::rules::statements] 358
    set count 0
    foreach entry $::lineslice::rules::statements {
        if {"Cnt.a" in [dict get $entry names]} {
            incr count
        }
    }
    expect_equal $count 12
}

test "known values of the committed table" {
    expect_equal [::lineslice::rule Cnt.a] 0.16
    expect_error {::lineslice::rule PWB.f} "rule PWB.f has values 0.24 and 0.62; name the layers with -layers"
    expect_equal [::lineslice::rule PWB.f -layers {psd}] 0.24
    expect_equal [::lineslice::rule PWB.f -layers {hvpsd}] 0.62
    expect_equal [::lineslice::rule Cnt.d] 0.07
    expect_equal [::lineslice::rule V1.b] 0.22
}

test "the dump of the kit's tech file is the committed table" {
    set main [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
    set out [file join $rules_scratch rules_ihp_sg13g2.tcl]
    ::lineslice::rules::write_dump $main [file join $rules_source rules_names.tcl] $out
    set texts {}
    foreach path [list $out $rules_table] {
        set channel [open $path rb]
        lappend texts [read $channel]
        close $channel
    }
    expect_equal [expr {[lindex $texts 0] eq [lindex $texts 1]}] 1
}

test "the committed table is loaded again" {
    lassign $rules_saved_pitches ::lineslice::template::stack_gate_pitch ::lineslice::template::track_pitch
    ::lineslice::rules::load $rules_table $rules_corrections
    expect_equal [::lineslice::rule Cnt.a] 0.16
}

file delete -force $rules_scratch

if {!$::harness::in_runner} {
    summary
}
