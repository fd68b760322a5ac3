# Rules study: the deck's markers credited to Magic's probes, a verdict on every statement, doc/rules.md

package require json

# rules.tcl sets the loaded table back to empty, so it is read only where lineslice
# has not loaded it already
if {[info commands ::lineslice::rules::read_corrections] eq ""} {
    source [file join [file dirname [file normalize [info script]]] rules.tcl]
}

namespace eval ::lineslice::study {
    variable levels {at below corrected_at corrected_below}
    variable probe_fields {id statement line kind layers rules value offset level drawn box magic magic_own}
    variable unprobed_fields {statement line kind names reason}

    # Markers carry 1e-4 um and boxes 1e-3 um, so a centre within 1e-6 um of an edge
    # is on it and counts as inside
    variable tolerance 1e-6

    variable result_names {
        pass     pass
        pass_at  {pass at the rule}
        looser   {Magic looser}
        stricter {Magic stricter}
        broken   {broken probe}
    }
    variable level_names {
        {}              {any level}
        at              {the rule}
        below           {one step below}
        corrected_at    {the corrected value}
        corrected_below {one step below the corrected value}
    }
}

proc ::lineslice::study::fail {message} {
    return -code error -errorcode {LINESLICE STUDY} "rules study: $message"
}

proc ::lineslice::study::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Variables that a generated Tcl file sets, read in a safe interpreter so that the file
# can only set data
proc ::lineslice::study::read_variables {path what names} {
    set text [read_text $path $what]
    set interp [interp create -safe]
    $interp eval {namespace eval ::lineslice::rules {}}
    set code [catch {$interp eval $text} message]
    set values {}
    if {!$code} {
        foreach name $names {
            if {![$interp eval [list info exists $name]]} {
                set code 1
                set message "it sets no $name"
                break
            }
            lappend values [$interp eval [list set $name]]
        }
    }
    interp delete $interp
    if {$code} {
        fail "$what $path cannot be read: $message"
    }
    return $values
}

proc ::lineslice::study::number {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    if {$text in {"" -0}} {
        return 0
    }
    return $text
}

proc ::lineslice::study::is_number {value} {
    return [string is double -strict $value]
}

# rules table and probe list

proc ::lineslice::study::read_table {path} {
    lassign [read_variables $path "rules table" {::lineslice::rules::source ::lineslice::rules::statements}] source statements
    return [dict create source $source statements $statements]
}

proc ::lineslice::study::read_probes {path} {
    variable levels
    variable probe_fields
    variable unprobed_fields
    lassign [read_variables $path "probe list" {probes unprobed}] probes unprobed
    set ids {}
    set seen {}
    foreach probe $probes {
        if {[catch {dict size $probe}]} {
            fail "probe list $path: '[string range $probe 0 60]' is not a probe"
        }
        foreach field $probe_fields {
            if {![dict exists $probe $field]} {
                fail "probe list $path: a probe has no $field ([string range $probe 0 60])"
            }
        }
        set id [dict get $probe id]
        if {$id in $ids} {
            fail "probe list $path: probe $id comes twice"
        }
        lappend ids $id
        set box [dict get $probe box]
        if {[llength $box] != 4 || ![is_number [lindex $box 0]] || ![is_number [lindex $box 1]]
                || ![is_number [lindex $box 2]] || ![is_number [lindex $box 3]]
                || [lindex $box 0] >= [lindex $box 2] || [lindex $box 1] >= [lindex $box 3]} {
            fail "probe list $path: probe $id has the box '$box'"
        }
        set level [dict get $probe level]
        if {$level ni $levels} {
            fail "probe list $path: probe $id has the level '$level'; allowed: [join $levels {, }]"
        }
        if {[dict get $probe magic_own] ni {0 1}} {
            fail "probe list $path: probe $id has magic_own '[dict get $probe magic_own]'"
        }
        foreach field {value offset drawn} {
            if {![is_number [dict get $probe $field]]} {
                fail "probe list $path: probe $id has the $field '[dict get $probe $field]'"
            }
        }
        if {![llength [dict get $probe rules]]} {
            fail "probe list $path: probe $id (line [dict get $probe line]) names no deck rule to fire"
        }
        set key [list [dict get $probe statement] $level]
        if {$key in $seen} {
            fail "probe list $path: statement [dict get $probe statement] (line [dict get $probe line]) has two probes at level $level"
        }
        lappend seen $key
    }
    foreach entry $unprobed {
        if {[catch {dict size $entry}]} {
            fail "probe list $path: '[string range $entry 0 60]' is not an unprobed statement"
        }
        foreach field $unprobed_fields {
            if {![dict exists $entry $field]} {
                fail "probe list $path: an unprobed statement has no $field ([string range $entry 0 60])"
            }
        }
        if {[dict exists $entry level] && [dict get $entry level] ni $levels} {
            fail "probe list $path: statement [dict get $entry statement] is unprobed at level '[dict get $entry level]'"
        }
    }
    return [dict create probes $probes unprobed $unprobed]
}

# Every statement of the table must stand in the probe list, with the same line, so a
# list drawn from an older table is refused
proc ::lineslice::study::check_coverage {table probe_list} {
    set statements [dict get $table statements]
    set covered {}
    foreach entry [concat [dict get $probe_list probes] [dict get $probe_list unprobed]] {
        set index [dict get $entry statement]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $statements]} {
            fail "the probe list names statement $index, which the rules table does not hold"
        }
        set line [dict get [lindex $statements $index] line]
        if {$line != [dict get $entry line]} {
            fail "the probe list puts statement $index on line [dict get $entry line], the rules table on line $line; draw the probes again"
        }
        lappend covered $index
    }
    set missing {}
    for {set index 0} {$index < [llength $statements]} {incr index} {
        if {$index ni $covered} {
            lappend missing "$index (line [dict get [lindex $statements $index] line])"
        }
    }
    if {[llength $missing]} {
        fail "the probe list neither probes nor lists statement[expr {[llength $missing] > 1 ? "s" : ""}] [join $missing {, }]"
    }
}

# markers

proc ::lineslice::study::read_markers {path} {
    set text [read_text $path "marker file"]
    set markers {}
    set number 0
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    foreach line $lines {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 5} {
            fail "$path:$number: '$line' is not CATEGORY, x1, y1, x2, y2 separated by tabs"
        }
        lassign $fields category x1 y1 x2 y2
        if {![regexp {^\S+$} $category]} {
            fail "$path:$number: '$category' is not a category name"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![is_number $value]} {
                fail "$path:$number: '$value' is not a coordinate"
            }
        }
        if {$x1 > $x2 || $y1 > $y2} {
            fail "$path:$number: the box $x1 $y1 $x2 $y2 is inside out"
        }
        lappend markers [list $category $x1 $y1 $x2 $y2]
    }
    return $markers
}

proc ::lineslice::study::describe_marker {marker} {
    lassign $marker category x1 y1 x2 y2
    return "$category at ($x1, $y1) to ($x2, $y2)"
}

# Each marker goes to the probe whose box holds its centre. Returns the categories of
# every probe that was hit, by id, and the markers that no box holds.
proc ::lineslice::study::assign {probes markers} {
    variable tolerance
    set hits [dict create]
    set stray {}
    foreach marker $markers {
        lassign $marker category x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set owners {}
        foreach probe $probes {
            lassign [dict get $probe box] left bottom right top
            if {$x >= $left - $tolerance && $x <= $right + $tolerance
                    && $y >= $bottom - $tolerance && $y <= $top + $tolerance} {
                lappend owners [dict get $probe id]
            }
        }
        if {[llength $owners] > 1} {
            fail "the marker [describe_marker $marker] lies in the boxes of probes [join $owners { and }]"
        }
        if {[llength $owners]} {
            dict lappend hits [lindex $owners 0] $category
        } else {
            lappend stray $marker
        }
    }
    return [list $hits $stray]
}

# A category counts for a rule when it is the rule, or the rule with a suffix after a
# dot or an underscore (Slt.c.M1, NW.c1.dig, Seal.a_Activ)
proc ::lineslice::study::fired {rule categories} {
    set length [string length $rule]
    foreach category $categories {
        if {$category eq $rule} {
            return 1
        }
        if {[string equal -length $length $rule $category] && [string index $category $length] in {. _}} {
            return 1
        }
    }
    return 0
}

# What the deck and Magic said about one probe
proc ::lineslice::study::outcome {probe categories} {
    set own {}
    set other {}
    foreach category [lsort -unique $categories] {
        set counted 0
        foreach rule [dict get $probe rules] {
            if {[fired $rule [list $category]]} {
                set counted 1
            }
        }
        if {$counted} {
            lappend own $category
        } else {
            lappend other $category
        }
    }
    return [dict create id [dict get $probe id] drawn [dict get $probe drawn] \
        categories [lsort -unique $categories] own $own other $other \
        magic [lsort [dict get $probe magic]] magic_own [dict get $probe magic_own]]
}

proc ::lineslice::study::deck_clean {outcome} {
    return [expr {![llength [dict get $outcome categories]]}]
}

# judging

proc ::lineslice::study::judge_corrected {rules levels missing} {
    set notes {}
    set reasons {}
    if {![dict exists $levels corrected_at]} {
        set reason [expr {[dict exists $missing corrected_at] ? [dict get $missing corrected_at] : "no probe"}]
        return [dict create result unprobed reasons [list "Not probed at the corrected value: $reason"] notes {} at {} below {}]
    }
    set at [dict get $levels corrected_at]
    set below {}
    if {[dict exists $levels corrected_below]} {
        set below [dict get $levels corrected_below]
    } elseif {![dict exists $missing corrected_below]} {
        return [dict create result unprobed reasons [list "No probe one step below the corrected value, and no reason given"] notes {} at $at below {}]
    }
    if {![deck_clean $at]} {
        lappend reasons "The deck flags the corrected value with [join [dict get $at categories] {, }]"
    }
    if {$below ne "" && ![llength [dict get $below own]]} {
        set fired [dict get $below categories]
        lappend reasons "The deck does not flag one step below the corrected value with [join $rules { or }][expr {[llength $fired] ? " (it fires [join $fired {, }])" : ""}]"
    }
    if {[llength [dict get $at magic]]} {
        lappend notes "Magic flags the corrected value: [join [dict get $at magic] {, }]"
    }
    if {$below ne "" && [llength [dict get $below magic]]} {
        lappend notes "Magic flags one step below the corrected value: [join [dict get $below magic] {, }]"
    }
    set result [expr {[llength $reasons] ? "fail" : ($below eq "" ? "pass_at" : "pass")}]
    return [dict create result $result reasons $reasons notes $notes at $at below $below]
}

# One statement from the outcomes of its probes, by level, and the reasons given for
# the levels it was not probed at
proc ::lineslice::study::judge_statement {probe levels missing} {
    set rules [dict get $probe rules]
    set result [dict create statement [dict get $probe statement] line [dict get $probe line] \
        kind [dict get $probe kind] layers [dict get $probe layers] rules $rules \
        value [dict get $probe value] offset [dict get $probe offset] \
        at {} below {} below_reason {} reasons {} finding_rules {} corrected {}]
    if {[dict exists $levels corrected_at] || [dict exists $levels corrected_below]
            || [dict exists $missing corrected_at] || [dict exists $missing corrected_below]} {
        dict set result corrected [judge_corrected $rules $levels $missing]
    }
    if {![dict exists $levels at]} {
        if {![dict exists $missing at]} {
            fail "statement [dict get $probe statement] (line [dict get $probe line]) has no probe at the rule and no reason"
        }
        dict set result result unprobed_at
        dict set result reasons [list [dict get $missing at]]
        return $result
    }
    set at [dict get $levels at]
    dict set result at $at
    set below {}
    if {[dict exists $levels below]} {
        set below [dict get $levels below]
        dict set result below $below
    } elseif {[dict exists $missing below]} {
        dict set result below_reason [dict get $missing below]
    } else {
        fail "statement [dict get $probe statement] (line [dict get $probe line]) has no probe one step below the rule and no reason"
    }

    # a probe that does not exercise its rule, or is not isolated, decides nothing
    set reasons {}
    if {$below ne "" && ![dict get $below magic_own]} {
        set said [dict get $below magic]
        lappend reasons "Magic does not flag the probe one step below with its own rule[expr {[llength $said] ? " (it reports [join $said {, }])" : ""}]"
    }
    if {[llength [dict get $at magic]]} {
        lappend reasons "Magic flags the probe at the rule: [join [dict get $at magic] {, }]"
    }
    if {[llength [dict get $at other]]} {
        lappend reasons "Deck rules other than [join $rules { or }] fire at the rule: [join [dict get $at other] {, }]"
    }
    if {[llength $reasons]} {
        dict set result result broken
        dict set result reasons $reasons
        return $result
    }

    if {[llength [dict get $at own]]} {
        dict set result result looser
        set fired_rules {}
        foreach rule $rules {
            if {[fired $rule [dict get $at own]]} {
                lappend fired_rules $rule
            }
        }
        dict set result finding_rules $fired_rules
        return $result
    }
    if {$below eq ""} {
        dict set result result pass_at
    } elseif {[llength [dict get $below own]]} {
        dict set result result pass
    } else {
        dict set result result stricter
        dict set result finding_rules $rules
    }
    return $result
}

# A stricter finding where the deck flags the probe below under another name is
# Magic's message naming the wrong rule rather than a value of its own
proc ::lineslice::study::finding_text {level fired} {
    if {$level eq "at"} {
        return "the deck flags Magic's value"
    }
    if {[llength $fired]} {
        return "the deck flags one step below only under another rule"
    }
    return "the deck passes one step below"
}

# Verdicts on every probed statement, in line order. Fails on a stray marker.
proc ::lineslice::study::judge {probe_list markers} {
    set probes [dict get $probe_list probes]
    lassign [assign $probes $markers] hits stray
    if {[llength $stray]} {
        fail "[llength $stray] deck marker[expr {[llength $stray] > 1 ? "s lie" : " lies"}] in no probe's box: [join [lmap marker $stray {describe_marker $marker}] {; }]"
    }

    # the statement's own value comes from its probe at the rule, since a corrected
    # probe carries the corrected value
    set by_statement [dict create]
    set base [dict create]
    foreach probe $probes {
        set index [dict get $probe statement]
        set categories [expr {[dict exists $hits [dict get $probe id]] ? [dict get $hits [dict get $probe id]] : {}}]
        dict set by_statement $index [dict get $probe level] [outcome $probe $categories]
        if {![dict exists $base $index]} {
            dict set base $index $probe
            continue
        }
        set other [dict get $base $index]
        foreach field {line kind layers rules offset} {
            if {[dict get $other $field] ne [dict get $probe $field]} {
                fail "probes [dict get $other id] and [dict get $probe id] of statement $index differ in their $field"
            }
        }
        if {[dict get $probe level] eq "at" || ([dict get $probe level] eq "below" && [dict get $other level] ne "at")} {
            dict set base $index $probe
        }
    }
    set missing [dict create]
    foreach entry [dict get $probe_list unprobed] {
        if {[dict exists $entry level]} {
            dict set missing [dict get $entry statement] [dict get $entry level] [dict get $entry reason]
        }
    }

    set results {}
    foreach index [dict keys $by_statement] {
        set reasons [expr {[dict exists $missing $index] ? [dict get $missing $index] : {}}]
        lappend results [judge_statement [dict get $base $index] [dict get $by_statement $index] $reasons]
    }
    return [lsort -command compare_results $results]
}

proc ::lineslice::study::compare_results {a b} {
    foreach key {line statement} {
        set difference [expr {[dict get $a $key] - [dict get $b $key]}]
        if {$difference} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}

# Statements by verdict. A statement counts as not probed when it has no verdict,
# whether it was left out whole or only lost its probe at the rule.
proc ::lineslice::study::counts {results unprobed} {
    set counts [dict create pass 0 findings 0 broken 0 unprobed 0]
    set judged {}
    foreach result $results {
        switch -- [dict get $result result] {
            pass - pass_at {dict incr counts pass}
            looser - stricter {dict incr counts findings}
            broken {dict incr counts broken}
            unprobed_at {continue}
        }
        lappend judged [dict get $result statement]
    }
    set left {}
    foreach entry $unprobed {
        set index [dict get $entry statement]
        if {$index ni $judged && $index ni $left} {
            lappend left $index
        }
    }
    dict set counts unprobed [llength $left]
    return $counts
}

proc ::lineslice::study::summary {results unprobed} {
    set counts [counts $results $unprobed]
    return "rules study: [dict get $counts pass] pass, [dict get $counts findings] findings, [dict get $counts broken] broken, [dict get $counts unprobed] not probed"
}

# deck values

# The deck's rule table, keys in lower case
proc ::lineslice::study::read_deck_table {path} {
    set text [read_text $path "deck rule table"]
    if {[catch {::json::json2dict $text} data] || [catch {dict get $data drc_rules} rules] || [catch {dict size $rules}]} {
        fail "deck rule table $path holds no drc_rules object"
    }
    set table [dict create]
    dict for {key value} $rules {
        dict set table [string tolower $key] $value
    }
    return $table
}

# A rule's value from the deck's table, with Mn and Vn standing for Metal2 to Metal5
# and Via2 to Via4 where the layer has no key of its own; empty when there is none
proc ::lineslice::study::deck_value {table rule} {
    set key [string tolower [string map {. _} $rule]]
    if {![dict exists $table $key]} {
        if {[regexp {^m[2-5]_(.*)$} $key -> rest]} {
            set key mn_$rest
        } elseif {[regexp {^v[2-4]_(.*)$} $key -> rest]} {
            set key vn_$rest
        }
    }
    if {[dict exists $table $key] && [is_number [dict get $table $key]]} {
        return [dict get $table $key]
    }
    return ""
}

# pending rows

# The rows that signoff/pending must hold, each with what raised it
proc ::lineslice::study::expected_rows {results} {
    set by_rule [dict create]
    foreach result $results {
        foreach rule [dict get $result rules] {
            dict lappend by_rule $rule $result
        }
    }
    set rows [dict create]
    foreach result $results {
        set where "line [dict get $result line]"
        switch -- [dict get $result result] {
            stricter {
                foreach rule [dict get $result finding_rules] {
                    dict lappend rows project:rules:$rule "Magic stricter at $where"
                }
            }
            looser {
                foreach rule [dict get $result finding_rules] {
                    if {![corrections_hold [dict get $by_rule $rule]]} {
                        dict lappend rows project:rules:$rule "Magic looser at $where"
                    }
                }
            }
            broken {
                foreach rule [dict get $result rules] {
                    dict lappend rows project:rules:probe:$rule "broken probe at $where"
                }
            }
        }
        # a corrected value that the deck does not confirm is as open as the finding
        set corrected [dict get $result corrected]
        if {$corrected ne "" && [dict get $corrected result] eq "fail"} {
            foreach rule [dict get $result rules] {
                dict lappend rows project:rules:$rule "corrected value fails at $where"
            }
        }
    }
    return $rows
}

proc ::lineslice::study::corrections_hold {results} {
    foreach result $results {
        set corrected [dict get $result corrected]
        if {$corrected eq "" || [dict get $corrected result] ni {pass pass_at}} {
            return 0
        }
    }
    return 1
}

proc ::lineslice::study::pending_rows {path} {
    set rows {}
    foreach line [split [read_text $path "pending list"] \n] {
        set key [lindex [regexp -inline {^\S+} [string trim $line]] 0]
        if {$key eq "" || [string match #* $key]} {
            continue
        }
        if {[string match project:rules:* $key] && $key ni $rows} {
            lappend rows $key
        }
    }
    return $rows
}

proc ::lineslice::study::check_pending {path results} {
    set expected [expected_rows $results]
    set listed [pending_rows $path]
    set problems {}
    foreach key [lsort [dict keys $expected]] {
        if {$key ni $listed} {
            lappend problems "$path does not list $key ([join [dict get $expected $key] {, }])"
        }
    }
    foreach key [lsort $listed] {
        if {![dict exists $expected $key]} {
            lappend problems "$path lists $key, which no longer occurs"
        }
    }
    if {[llength $problems]} {
        fail [join $problems "\nrules study: "]
    }
    return [llength $listed]
}

# deck run

# What run_drc.py printed: the KLayout version and the rules it names as violated.
# The run must have ended in its own verdict with no error on the way, because a table
# that throws is logged and skipped, and the merged report is then written without it.
proc ::lineslice::study::read_run_log {text} {
    set version ""
    set verdict ""
    set violated {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {KLayout version detected: (\S+)} $line -> found]} {
            set version $found
        }
        if {[string match "*KLayout DRC Check Passed*" $line]} {
            set verdict passed
        } elseif {[string match "*KLayout DRC Check Failed: Violations were detected*" $line]} {
            set verdict violations
        } elseif {[regexp {Violated rules are : \{(.*)\}} $line -> names]} {
            foreach name [split $names ,] {
                lappend violated [string trim $name " '"]
            }
        } elseif {[string match "*Total DRC Run time:*" $line]} {
            set ended 1
        } elseif {[string match "*Traceback (most recent call last)*" $line]} {
            fail "run_drc.py crashed: [string trim $line]"
        } elseif {[regexp {\|\s*ERROR\s*\|\s*(.*)$} $line -> error] && ![regexp {^=+$} [string trim $error]]} {
            fail "run_drc.py reports an error: [string trim $error]"
        }
    }
    if {$version eq ""} {
        fail "run_drc.py names no KLayout version"
    }
    if {$verdict eq "" || !$ended} {
        fail "run_drc.py did not finish its run"
    }
    if {$verdict eq "violations" && ![llength $violated]} {
        fail "run_drc.py reports violations but names no rule"
    }
    return [dict create version $version verdict $verdict violated [lsort -unique $violated]]
}

# Every table's own log must end in its completion line
proc ::lineslice::study::check_table_logs {folder} {
    set logs [glob -nocomplain -directory $folder *_lineslice_probes_*.log]
    if {![llength $logs]} {
        fail "run_drc.py wrote no table log in $folder"
    }
    foreach log [lsort $logs] {
        if {![regexp {completed in [0-9.]+ seconds} [read_text $log "table log"]]} {
            fail "the deck's table log $log has no completion line"
        }
    }
}

proc ::lineslice::study::run_deck {gds work jobs python pdk_root} {
    set script [file join $pdk_root ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file readable $script]} {
        fail "cannot read $script"
    }
    if {![file readable $gds]} {
        fail "cannot read the probe GDS $gds"
    }
    set folder [file join $work drc]
    file delete -force $folder
    file mkdir $folder
    set log [file join $work run_drc.log]
    set command [list $python $script --path=[file normalize $gds] --run_dir=[file normalize $folder] \
        --topcell=lineslice_probes --run_mode=flat --no_density --mp=$jobs]

    # run_drc.py exits 1 on violations as well as on failure, so the log decides
    set code [catch {exec {*}$command >& $log} message]
    if {$code && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        fail "cannot run run_drc.py: $message"
    }
    if {$code && [lindex $::errorCode 2] != 1} {
        fail "run_drc.py exited with [lindex $::errorCode 2]; see $log"
    }
    set run [read_run_log [read_text $log "deck log"]]
    check_table_logs $folder
    set report [file join $folder [file rootname [file tail $gds]]_lineslice_probes_full.lyrdb]
    if {![file isfile $report]} {
        fail "run_drc.py wrote no report $report"
    }
    dict set run report $report
    dict set run log $log
    return $run
}

proc ::lineslice::study::convert_report {report markers python script} {
    if {[catch {exec $python $script $report > $markers} message]} {
        fail "cannot read the deck's report: [lindex [split [string trim $message] \n] end]"
    }
}

# The categories that the run names as violated must be those that the markers carry
proc ::lineslice::study::check_run_markers {run markers} {
    set categories [lsort -unique [lmap marker $markers {lindex $marker 0}]]
    if {$categories ne [dict get $run violated]} {
        fail "the report's markers carry [expr {[llength $categories] ? [join $categories {, }] : "no rule"}], but run_drc.py names [expr {[llength [dict get $run violated]] ? [join [dict get $run violated] {, }] : "none"}] as violated"
    }
}

# report

proc ::lineslice::study::code {words} {
    return [join [lmap word $words {string cat ` $word `}] " "]
}

proc ::lineslice::study::magic_value {result} {
    set text [number [dict get $result value]]
    set offset [dict get $result offset]
    if {$offset > 0} {
        append text " + " [number $offset]
    } elseif {$offset < 0} {
        append text " - " [number [expr {-$offset}]]
    }
    return $text
}

proc ::lineslice::study::deck_values {table rules} {
    set values {}
    foreach rule $rules {
        set value [deck_value $table $rule]
        lappend values [expr {$value eq "" ? "none" : [number $value]}]
    }
    return [join $values ", "]
}

proc ::lineslice::study::flagged {outcome} {
    if {$outcome eq ""} {
        return "not probed"
    }
    set deck [llength [dict get $outcome categories]]
    set magic [llength [dict get $outcome magic]]
    if {$deck && $magic} {
        return "deck and Magic"
    }
    if {$deck} {
        return deck
    }
    if {$magic} {
        return Magic
    }
    return clean
}

proc ::lineslice::study::fired_rules {result} {
    set categories {}
    foreach level {at below} {
        if {[dict get $result $level] ne ""} {
            lappend categories {*}[dict get $result $level categories]
        }
    }
    if {![llength $categories]} {
        return none
    }
    return [join [lsort -unique $categories] ", "]
}

proc ::lineslice::study::row {cells} {
    return "| [join [lmap cell $cells {string map {| \\|} $cell}] { | }] |"
}

proc ::lineslice::study::table_head {cells} {
    return [list [row $cells] [row [lmap cell $cells {string cat ---}]]]
}

proc ::lineslice::study::with_result {results condition} {
    set chosen {}
    foreach result $results {
        if $condition {
            lappend chosen $result
        }
    }
    return $chosen
}

proc ::lineslice::study::report {results unprobed corrections deck_table deck_name source version} {
    variable result_names
    variable level_names
    set counts [counts $results $unprobed]
    set lines {}
    lappend lines "<!-- Generated by scripts/rules_study.tcl from the probe run of $source with the kit's run_drc.py and KLayout $version; do not edit. -->"
    lappend lines "" "# Rules study" ""
    lappend lines "We check every DRC statement of the kit's Magic tech file ($source, style drc, variant full) against the kit's KLayout deck.\
        For each statement Magic draws a probe at the statement's value and another one grid step (0.005 um) below it, each in a box of its own in the cell `lineslice_probes`, and runs its own DRC on each.\
        The deck (`run_drc.py`, flat, without density rules) then checks the whole GDS once, and every marker it writes is credited to the probe whose box holds the marker's centre.\
        A statement passes when the deck and Magic leave the probe at the rule clean, and both flag the probe below it, the deck with the statement's deck rule (or that rule with a suffix, such as `Slt.c.M1` for `Slt.c`) and Magic with the statement's own message."
    lappend lines ""
    lappend lines "A finding is a statement whose probes the deck judges differently from Magic.\
        Magic is looser when the deck flags the probe drawn at Magic's value, and stricter when Magic flags the probe below the rule and the deck does not flag it with the same rule. A finding can also come from a probe that draws a device more simply than the deck expects, such as a resistor without its terminals, so each is a question about the tech file rather than an answer.\
        A probe is broken when Magic does not flag it below the rule, so the probe does not exercise the rule, or when something other than the statement's rule fires at the rule, so the probe is not isolated.\
        A broken probe decides nothing and is never counted as a pass or a finding.\
        Contact and via sizes are probed at the rule only, because Magic's GDS output fills a contact or via area with whole cuts, and a smaller area holds none."
    lappend lines ""
    lappend lines "Values are in um (um2 for areas).\
        Where a message is an expression of deck rules, the Magic value is followed by the offset that turns it into the deck's terms (0.18 + 0.01).\
        Deck values come from the deck's rule table `$deck_name`."
    lappend lines "" {*}[table_head {result statements}]
    foreach {key name} {pass "pass or pass at the rule" findings "Magic looser or stricter" broken "broken probe" unprobed "not probed"} {
        lappend lines [row [list $name [dict get $counts $key]]]
    }

    lappend lines "" "## Statements" ""
    lappend lines {*}[table_head {line kind layers "Magic value" "deck rule" "deck value" "at the rule" "one step below" "deck rules fired" result}]
    foreach result $results {
        if {[dict get $result result] eq "unprobed_at"} {
            continue
        }
        lappend lines [row [list [dict get $result line] [dict get $result kind] [code [dict get $result layers]] \
            [magic_value $result] [join [dict get $result rules] ", "] [deck_values $deck_table [dict get $result rules]] \
            [flagged [dict get $result at]] [flagged [dict get $result below]] [fired_rules $result] \
            [dict get $result_names [dict get $result result]]]]
    }

    lappend lines "" "## Findings" ""
    set findings [with_result $results {[dict get $result result] in {looser stricter}}]
    if {![llength $findings]} {
        lappend lines "The study finds no statement whose value differs from the deck's."
    } else {
        lappend lines "Each finding is a row of `signoff/pending`, a looser one until the probes of its corrected value pass, a stricter one for as long as the tech file keeps its value."
        lappend lines "" {*}[table_head {line kind "deck rule" "Magic value" "deck value" finding "deck rules fired"}]
        foreach result $findings {
            set level [expr {[dict get $result result] eq "looser" ? "at" : "below"}]
            set fired [dict get $result $level categories]
            lappend lines [row [list [dict get $result line] [dict get $result kind] [join [dict get $result finding_rules] ", "] \
                [magic_value $result] [deck_values $deck_table [dict get $result finding_rules]] \
                [finding_text $level $fired] \
                [expr {[llength $fired] ? [join $fired ", "] : "none"}]]]
        }
    }

    lappend lines "" "## Broken probes" ""
    set broken [with_result $results {[dict get $result result] eq "broken"}]
    if {![llength $broken]} {
        lappend lines "Every probe exercises its rule and is isolated."
    } else {
        lappend lines {*}[table_head {line kind "deck rule" reason}]
        foreach result $broken {
            lappend lines [row [list [dict get $result line] [dict get $result kind] [join [dict get $result rules] ", "] \
                [join [dict get $result reasons] ". "]]]
        }
    }

    lappend lines "" "## Corrected values" ""
    # statements with corrected probes, and those of a corrected rule that have none
    set corrected {}
    foreach result $results {
        set listed [expr {[dict get $result corrected] ne ""}]
        foreach rule [dict get $result rules] {
            if {[dict exists $corrections $rule]} {
                set listed 1
            }
        }
        if {$listed} {
            lappend corrected $result
        }
    }
    if {![dict size $corrections]} {
        lappend lines "No value is corrected, so `tcl/lineslice/rules_corrected.tcl` is empty and `gen` uses Magic's values throughout."
    } else {
        lappend lines "Where Magic is looser, `gen` uses the deck's value from `tcl/lineslice/rules_corrected.tcl`.\
            The deck alone judges a corrected value, which must be clean at the value and flagged one step below it. Magic, whose own value is looser, is expected to be clean on both."
        lappend lines "" {*}[table_head {rule "corrected value" reason}]
        foreach rule [lsort -dictionary [dict keys $corrections]] {
            lappend lines [row [list $rule [number [dict get $corrections $rule value]] [dict get $corrections $rule reason]]]
        }
        lappend lines "" {*}[table_head {line "deck rule" "probed at" "at the value" "one step below" result Magic}]
        foreach result $corrected {
            set check [dict get $result corrected]
            if {$check eq ""} {
                set check [dict create result unprobed reasons {{The corrected value has no probe}} notes {} at {} below {}]
            }
            set at [dict get $check at]
            set below [dict get $check below]
            lappend lines [row [list [dict get $result line] [join [dict get $result rules] ", "] \
                [expr {$at eq "" ? "none" : [number [expr {[dict get $at drawn] + [dict get $result offset]}]]}] \
                [flagged $at] [flagged $below] \
                [expr {[dict get $check result] in {pass pass_at} ? "pass" : [join [dict get $check reasons] ". "]}] \
                [expr {$at eq "" ? "not probed" : [llength [dict get $check notes]] ? [join [dict get $check notes] ". "] : "clean on both"}]]]
        }
    }

    lappend lines "" "## Statements not probed" ""
    lappend lines "These statements, or some levels of them, have no probe."
    lappend lines "" {*}[table_head {line kind names "not probed at" reason}]
    foreach entry [lsort -command compare_unprobed $unprobed] {
        set level [expr {[dict exists $entry level] ? [dict get $entry level] : ""}]
        lappend lines [row [list [dict get $entry line] [dict get $entry kind] [code [dict get $entry names]] \
            [dict get $level_names $level] [dict get $entry reason]]]
    }
    return [join $lines \n]\n
}

proc ::lineslice::study::compare_unprobed {a b} {
    variable level_names
    set order [dict keys $level_names]
    set keys {}
    foreach entry [list $a $b] {
        set level [expr {[dict exists $entry level] ? [dict get $entry level] : ""}]
        lappend keys [list [dict get $entry line] [dict get $entry statement] [lsearch -exact $order $level]]
    }
    foreach x [lindex $keys 0] y [lindex $keys 1] {
        if {$x != $y} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

proc ::lineslice::study::write_report {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}
