# Rules study: the kit's deck on Magic's probes, judged into doc/rules.md and held against signoff/pending

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice study.tcl]

proc usage {} {
    puts stderr "usage: rules_study.tcl -probes FILE (-gds FILE -work DIR ?-jobs N? | -markers FILE) -pending FILE -out FILE ?-table FILE? ?-corrections FILE? ?-deck_table FILE?"
    exit 2
}

proc stop {message} {
    puts stderr $message
    exit 1
}

set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

set options [dict create jobs 2 \
    table [file join $root tcl lineslice rules_ihp_sg13g2.tcl] \
    corrections [file join $root tcl lineslice rules_corrected.tcl] \
    deck_table [file join $pdk_root ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]]
set allowed {-probes -gds -work -pending -out -jobs -markers -table -corrections -deck_table}
if {[llength $argv] % 2} {
    usage
}
foreach {option value} $argv {
    if {$option ni $allowed} {
        puts stderr "rules study: unknown option '$option'; allowed: [join $allowed {, }]"
        exit 2
    }
    dict set options [string range $option 1 end] $value
}
foreach needed {probes pending out} {
    if {![dict exists $options $needed]} {
        usage
    }
}
set from_deck [expr {![dict exists $options markers]}]
if {$from_deck && (![dict exists $options gds] || ![dict exists $options work])} {
    usage
}
if {!$from_deck && [dict exists $options gds]} {
    usage
}
if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
    stop "rules study: -jobs '[dict get $options jobs]' is not a count of processes"
}

# inputs
if {[catch {
    set table [::lineslice::study::read_table [dict get $options table]]
    set probe_list [::lineslice::study::read_probes [dict get $options probes]]
    ::lineslice::study::check_coverage $table $probe_list
    set corrections [::lineslice::rules::read_corrections [dict get $options corrections]]
    set deck_table [::lineslice::study::read_deck_table [dict get $options deck_table]]
} message]} {
    stop $message
}

# deck run, or markers given
if {$from_deck} {
    set work [dict get $options work]
    file mkdir $work
    set marker_file [file join $work markers.tsv]
    file delete $marker_file
    if {[catch {
        set run [::lineslice::study::run_deck [dict get $options gds] $work [dict get $options jobs] $python $pdk_root]
        ::lineslice::study::convert_report [dict get $run report] $marker_file $python [file join $root scripts rdb_markers.py]
        set markers [::lineslice::study::read_markers $marker_file]
        ::lineslice::study::check_run_markers $run $markers
        set version [dict get $run version]
    } message]} {
        stop $message
    }
} else {
    if {[catch {
        set markers [::lineslice::study::read_markers [dict get $options markers]]
    } message]} {
        stop $message
    }
    # without a run, the version is the one run_drc.py would use
    if {[catch {exec klayout -b -v} banner] || ![regexp {KLayout (\S+)} $banner -> version]} {
        stop "rules study: cannot read KLayout's version"
    }
}

# verdicts, report and pending rows
if {[catch {
    set results [::lineslice::study::judge $probe_list $markers]
    set unprobed [dict get $probe_list unprobed]
    ::lineslice::study::write_report [dict get $options out] [::lineslice::study::report $results $unprobed \
        $corrections $deck_table [file tail [dict get $options deck_table]] [dict get $table source] $version]
} message]} {
    stop $message
}
puts [::lineslice::study::summary $results $unprobed]
if {[catch {::lineslice::study::check_pending [dict get $options pending] $results} message]} {
    stop $message
}
