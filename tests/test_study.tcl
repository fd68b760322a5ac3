# Rules study: markers to probes, verdicts, pending rows and the report, without Magic or the deck

set study_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $study_tests harness.tcl]
}
source [file join $study_tests .. tcl lineslice study.tcl]
set study_cases [file join $study_tests cases rules study]
set study_script [file join $study_tests .. scripts rules_study.tcl]
set study_converter [file join $study_tests .. scripts rdb_markers.py]
set study_python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set study_work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lineslice_study_[pid]]
file delete -force $study_work
file mkdir $study_work

proc study_case {name} {
    return [file join $::study_cases $name]
}

proc study_fixture {} {
    return [::lineslice::study::read_probes [study_case probes.tcl]]
}

proc study_markers {} {
    return [::lineslice::study::read_markers [study_case markers.tsv]]
}

proc study_results {{markers ""} {probe_list ""}} {
    if {$markers eq ""} {
        set markers [study_markers]
    }
    if {$probe_list eq ""} {
        set probe_list [study_fixture]
    }
    return [::lineslice::study::judge $probe_list $markers]
}

proc study_at_line {results line} {
    foreach result $results {
        if {[dict get $result line] == $line} {
            return $result
        }
    }
    error "no result on line $line"
}

proc study_verdicts {results} {
    return [lmap result $results {list [dict get $result line] [dict get $result result]}]
}

# A metal1 width probe of statement STATEMENT; one below the rule is flagged by Magic
proc study_probe {id statement level box args} {
    set below [expr {$level in {below corrected_below}}]
    set probe [dict create id $id statement $statement line [expr {100 + $statement}] kind width \
        layers allm1 rules M1.a value 0.16 offset 0.0 level $level drawn [expr {$below ? 0.155 : 0.16}] \
        box $box message {Metal1 width < %d (M1.a)} \
        magic [expr {$level eq "below" ? {{Metal1 width < 0.16um (M1.a)}} : {}}] magic_own [expr {$level eq "below"}]]
    foreach {key value} $args {
        dict set probe $key $value
    }
    return $probe
}

# the fixture with PROBE's fields changed
proc study_changed {id args} {
    set probe_list [study_fixture]
    set probes {}
    foreach probe [dict get $probe_list probes] {
        if {[dict get $probe id] == $id} {
            foreach {key value} $args {
                dict set probe $key $value
            }
        }
        lappend probes $probe
    }
    dict set probe_list probes $probes
    return $probe_list
}

proc study_run {args} {
    set code [catch {exec [info nameofexecutable] $::study_script {*}$args 2>@1} output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

proc study_fixture_options {} {
    return [list -table [study_case table.tcl] -corrections [study_case corrected.tcl] \
        -deck_table [study_case deck_table.json] -probes [study_case probes.tcl]]
}

proc study_convert {name} {
    set out [file join $::study_work $name.tsv]
    set err [file join $::study_work $name.err]
    set code [catch {exec $::study_python $::study_converter [study_case $name] > $out 2> $err}]
    set channel [open $out]
    set text [read $channel]
    close $channel
    set channel [open $err]
    set message [string trim [read $channel]]
    close $channel
    return [list $code $text $message]
}

# markers and probe boxes

test "a marker centred on a probe's edge or just inside it is credited to the probe" {
    set probes [list [study_probe 1 0 at {0.0 0.0 10.0 10.0}]]
    foreach marker {{M1.a 9.995 4 10.005 6} {M1.a 9.99 4 10.0 6} {M1.a -0.005 0 0.005 0}} {
        lassign [::lineslice::study::assign $probes [list $marker]] hits stray
        expect_equal $stray {}
        expect_equal [dict get $hits 1] M1.a
    }
}

test "a marker centred just outside a probe's box is stray and fails the study, naming it" {
    set probes [list [study_probe 1 0 at {0.0 0.0 10.0 10.0}] [study_probe 2 0 below {20.0 0.0 30.0 10.0}]]
    lassign [::lineslice::study::assign $probes {{M1.a 10.0 4 10.01 6}}] hits stray
    expect_equal [dict size $hits] 0
    expect_equal $stray {{M1.a 10.0 4 10.01 6}}
    expect_error {::lineslice::study::judge [dict create probes $probes unprobed {}] {{M1.a 10.0 4 10.01 6}}} \
        "rules study: 1 deck marker lies in no probe's box: M1.a at (10.0, 4) to (10.01, 6)"
    expect_error {::lineslice::study::judge [dict create probes $probes unprobed {}] {{M1.a 0 -0.02 1 0} {M1.b 19 0 19.99 1}}} \
        "rules study: 2 deck markers lie in no probe's box: M1.a at*; M1.b at (19, 0) to (19.99, 1)"
}

test "a marker on the shared edge of two boxes fails rather than going to either" {
    set probes [list [study_probe 1 0 at {0.0 0.0 10.0 10.0}] [study_probe 2 0 below {10.0 0.0 20.0 10.0}]]
    expect_error {::lineslice::study::assign $probes {{M1.a 9.9 4 10.1 6}}} "*lies in the boxes of probes 1 and 2"
}

test "a missing or garbled marker file fails with its name and line" {
    expect_error {::lineslice::study::read_markers [study_case no_markers.tsv]} "rules study: cannot read marker file */no_markers.tsv"
    expect_error {::lineslice::study::read_markers [study_case garbled_columns.tsv]} "rules study: */garbled_columns.tsv:2: *is not CATEGORY, x1, y1, x2, y2*"
    expect_error {::lineslice::study::read_markers [study_case garbled_number.tsv]} "rules study: */garbled_number.tsv:2: '45.47x0' is not a coordinate"
}

test "an empty marker file holds no markers" {
    set path [file join $::study_work empty.tsv]
    close [open $path w]
    expect_equal [::lineslice::study::read_markers $path] {}
}

test "fired counts a rule's suffixed categories and not a longer rule name" {
    expect_equal [::lineslice::study::fired Slt.c {Slt.c.M1}] 1
    expect_equal [::lineslice::study::fired Slt.c.M1 {Slt.c}] 0
    expect_equal [::lineslice::study::fired M1.c {M1.c1}] 0
    expect_equal [::lineslice::study::fired M1.c1 {M1.c}] 0
    expect_equal [::lineslice::study::fired M1.c {M1.c}] 1
    expect_equal [::lineslice::study::fired M1.c {M1.c1 M1.c}] 1
    expect_equal [::lineslice::study::fired M1.c {M1.c M1.c1}] 1
    expect_equal [::lineslice::study::fired NW.c1 {NW.c1.dig}] 1
    expect_equal [::lineslice::study::fired Seal.a {Seal.a_Activ}] 1
    expect_equal [::lineslice::study::fired Seal.a {Seal.ab}] 0
    expect_equal [::lineslice::study::fired M1.a {}] 0
}

# report databases, through rdb_markers.py

test "the real report of a metal1 width and spacing pair gives one marker each" {
    lassign [study_convert real_m1.lyrdb] code text message
    expect_equal $code 0
    expect_equal $text "M1.a\t15.0000\t0.0000\t15.1550\t2.0000\nM1.b\t45.3000\t0.0000\t45.4750\t2.0000\n"
}

test "every shape of an item goes into its box, and the markers come out sorted" {
    lassign [study_convert shapes.lyrdb] code text message
    expect_equal $code 0
    expect_equal [split [string trim $text] \n] [list \
        "M1.c\t10.0000\t0.0000\t10.0500\t1.0000" \
        "M1.c1\t20.0000\t0.9000\t20.6000\t1.2000" \
        "M1.d\t-5.0000\t-1.0000\t-4.8000\t-0.7000" \
        "Slt.c.M1\t100.0000\t0.0000\t131.0000\t40.0000"]
}

test "a report with no items gives no markers" {
    lassign [study_convert empty.lyrdb] code text message
    expect_equal [list $code $text] {0 {}}
}

test "a missing, garbled or foreign report fails and prints no markers" {
    foreach {name pattern} {
        no_report.lyrdb  "rdb_markers: no report database */no_report.lyrdb"
        garbled.lyrdb    "rdb_markers: */garbled.lyrdb is not a report database (no element found*"
        not_rdb.lyrdb    "rdb_markers: */not_rdb.lyrdb is not a report database (its root is <layer-properties>)"
        other_cell.lyrdb "rdb_markers: */other_cell.lyrdb: item 2 of M1.a is in cell probe_0002, not in the top cell lineslice_probes"
        no_shape.lyrdb   "rdb_markers: */no_shape.lyrdb: item 1 of M1.a has no shape"
    } {
        lassign [study_convert $name] code text message
        expect_equal [list $code $text] {1 {}}
        if {![string match $pattern $message]} {
            error "$name: '$message' does not match '$pattern'"
        }
    }
}

test "the study's converter fails on a report that cannot be read" {
    expect_error {::lineslice::study::convert_report [study_case garbled.lyrdb] [file join $::study_work garbled.tsv] \
        $::study_python $::study_converter} "rules study: cannot read the deck's report: rdb_markers: *garbled.lyrdb is not a report database*"
}

test "markers converted from the real report credit the fixture's probes one step below" {
    set path [file join $::study_work real.tsv]
    ::lineslice::study::convert_report [study_case real_m1.lyrdb] $path $::study_python $::study_converter
    lassign [::lineslice::study::assign [dict get [study_fixture] probes] [::lineslice::study::read_markers $path]] hits stray
    expect_equal $stray {}
    expect_equal [lsort -stride 2 -integer $hits] {2 M1.a 4 M1.b}
}

# verdicts

test "the fixture gives every outcome" {
    expect_equal [study_verdicts [study_results]] {{35 pass} {36 pass} {40 pass_at} {50 stricter} {55 looser} {60 broken} {65 broken}}
}

test "reversed markers and probes give the same verdicts" {
    set probe_list [study_fixture]
    dict set probe_list probes [lreverse [dict get $probe_list probes]]
    expect_equal [study_results [lreverse [study_markers]] $probe_list] [study_results]
}

test "the statement's value comes from its probe at the rule, whichever probe is listed first" {
    set probe_list [study_fixture]
    set probes [dict get $probe_list probes]
    set corrected [lsearch -all -inline -regexp $probes {level corrected_}]
    set others [lsearch -all -inline -not -regexp $probes {level corrected_}]
    foreach order [list [concat $corrected $others] [concat $others $corrected]] {
        dict set probe_list probes $order
        expect_equal [dict get [study_at_line [study_results "" $probe_list] 55] value] 0.2
    }
}

test "probes of one statement that disagree on the rule fail" {
    expect_error {study_results "" [study_changed 2 rules M1.b]} "rules study: probes 1 and 2 of statement 0 differ in their rules"
}

test "a pass needs the deck and Magic on the probe below and neither at the rule" {
    set result [study_at_line [study_results] 35]
    expect_equal [dict get $result result] pass
    expect_equal [dict get $result at categories] {}
    expect_equal [dict get $result below own] M1.a
}

test "a contact size with no probe below passes at the rule alone" {
    set result [study_at_line [study_results] 40]
    expect_equal [dict get $result result] pass_at
    expect_equal [dict get $result below] {}
    expect_equal [string match "*no cut*" [dict get $result below_reason]] 1
    set markers [concat [study_markers] {{Cnt.a 60 0 60.16 2}}]
    set result [study_at_line [study_results $markers] 40]
    expect_equal [list [dict get $result result] [dict get $result finding_rules]] {looser Cnt.a}
}

test "the deck flagging Magic's own value is a looser finding" {
    set result [study_at_line [study_results] 55]
    expect_equal [dict get $result result] looser
    expect_equal [dict get $result finding_rules] V2.b
}

test "the deck passing one step below where Magic flags is a stricter finding that names what fired" {
    set result [study_at_line [study_results] 50]
    expect_equal [dict get $result result] stricter
    expect_equal [dict get $result below categories] {}
    set markers [concat [study_markers] {{Gat.b 88 0 88.1 2}}]
    set result [study_at_line [study_results $markers] 50]
    expect_equal [list [dict get $result result] [dict get $result below other]] {stricter Gat.b}
}

test "a probe below the rule that Magic does not flag is broken, never a pass" {
    set result [study_at_line [study_results] 60]
    expect_equal [dict get $result result] broken
    expect_equal [dict get $result reasons] {{Magic does not flag the probe one step below with its own rule}}
    set result [study_at_line [study_results "" [study_changed 13 magic {{Metal3 spacing < 0.21um (M3.b)}}]] 60]
    expect_equal [dict get $result reasons] {{Magic does not flag the probe one step below with its own rule (it reports Metal3 spacing < 0.21um (M3.b))}}
}

test "another deck rule firing at the rule breaks the probe, naming the rule" {
    set result [study_at_line [study_results] 65]
    expect_equal [dict get $result result] broken
    expect_equal [dict get $result reasons] {{Deck rules other than Act.b fire at the rule: Act.a}}
}

test "a marker of a rule that the dump lacks breaks the probe it lands in, naming that rule" {
    set markers [concat [study_markers] {{Xq.z 1 0 1.5 2}}]
    set result [study_at_line [study_results $markers] 35]
    expect_equal [dict get $result result] broken
    expect_equal [dict get $result reasons] {{Deck rules other than M1.a fire at the rule: Xq.z}}
}

test "Magic flagging its own probe at the rule breaks it, even where the deck flags it too" {
    set probe_list [study_changed 8 magic {{via2 spacing < 0.2um (V2.b - 2 * V2.c)}}]
    set result [study_at_line [study_results "" $probe_list] 55]
    expect_equal [dict get $result result] broken
    expect_equal [dict get $result reasons] {{Magic flags the probe at the rule: via2 spacing < 0.2um (V2.b - 2 * V2.c)}}
}

test "a looser value is not a finding when Magic does not flag one step below" {
    set result [study_at_line [study_results "" [study_changed 9 magic_own 0]] 55]
    expect_equal [dict get $result result] broken
}

test "every reason of a broken probe is given, in the same order whatever the marker order" {
    set probe_list [study_changed 15 magic_own 0 magic {}]
    set markers [concat [study_markers] {{Gat.a 195 0 195.1 2}}]
    set expected {{Magic does not flag the probe one step below with its own rule} {Deck rules other than Act.b fire at the rule: Act.a, Gat.a}}
    expect_equal [dict get [study_at_line [study_results $markers $probe_list] 65] reasons] $expected
    expect_equal [dict get [study_at_line [study_results [lreverse $markers] $probe_list] 65] reasons] $expected
}

test "a statement with no probe below and no reason fails the study" {
    set probe_list [study_fixture]
    dict set probe_list probes [lsearch -all -inline -not -regexp [dict get $probe_list probes] {^id 2 }]
    set markers [lrange [study_markers] 1 end]
    expect_error {study_results $markers $probe_list} "rules study: statement 0 (line 35) has no probe one step below the rule and no reason"
}

test "a statement that lost its probe at the rule is not probed, with its reason" {
    set probe_list [study_fixture]
    dict set probe_list probes [lsearch -all -inline -not -regexp [dict get $probe_list probes] {^id 1 }]
    dict lappend probe_list unprobed {statement 0 line 35 kind width names M1.a rules M1.a level at message {} reason {the probe would not draw}}
    set results [study_results "" $probe_list]
    expect_equal [dict get [study_at_line $results 35] result] unprobed_at
    expect_equal [::lineslice::study::summary $results [dict get $probe_list unprobed]] \
        "rules study: 2 pass, 2 findings, 2 broken, 2 not probed"
}

# corrected values

test "corrected probes pass when the deck alone is clean at the value and flags one step below" {
    set corrected [dict get [study_at_line [study_results] 55] corrected]
    expect_equal [dict get $corrected result] pass
    expect_equal [dict get $corrected notes] {}
}

test "Magic flagging a corrected probe is noted and does not fail it" {
    set probe_list [study_changed 11 magic {{via2 spacing < 0.2um (V2.b - 2 * V2.c)}} magic_own 1]
    set corrected [dict get [study_at_line [study_results "" $probe_list] 55] corrected]
    expect_equal [dict get $corrected result] pass
    expect_equal [dict get $corrected notes] {{Magic flags one step below the corrected value: via2 spacing < 0.2um (V2.b - 2 * V2.c)}}
}

test "corrected probes fail when the deck flags the value or passes one step below" {
    set markers [concat [study_markers] {{V2.b 134 0 134.21 2}}]
    set corrected [dict get [study_at_line [study_results $markers] 55] corrected]
    expect_equal [dict get $corrected result] fail
    expect_equal [dict get $corrected reasons] {{The deck flags the corrected value with V2.b}}

    set markers [lsearch -all -inline -not -glob [study_markers] {V2.b 149.6*}]
    set corrected [dict get [study_at_line [study_results $markers] 55] corrected]
    expect_equal [dict get $corrected result] fail
    expect_equal [dict get $corrected reasons] {{The deck does not flag one step below the corrected value with V2.b}}
}

test "a corrected rule's statement without corrected probes is listed as having none" {
    set probe_list [study_fixture]
    set corrections [dict create M1.a {value 0.17 reason {a test correction}}]
    set text [::lineslice::study::report [study_results] [dict get $probe_list unprobed] $corrections \
        [::lineslice::study::read_deck_table [study_case deck_table.json]] deck_table.json test-drc.tech 0.30.8]
    expect_equal [string match "*\n| 35 | M1.a | none | not probed | not probed | The corrected value has no probe | not probed |\n*" $text] 1
    expect_equal [string match "*\n| 55 | V2.b | 0.22 | clean | deck | pass | clean on both |\n*" $text] 1
}

# pending rows

test "the fixture expects a row for the stricter finding and each broken probe, none for the corrected looser one" {
    expect_equal [lsort [dict keys [::lineslice::study::expected_rows [study_results]]]] \
        {project:rules:Gat.a project:rules:probe:Act.b project:rules:probe:M3.a}
}

test "a looser finding keeps its row while its corrected probes fail" {
    set markers [concat [study_markers] {{V2.b 134 0 134.21 2}}]
    set rows [::lineslice::study::expected_rows [study_results $markers]]
    expect_equal [dict get $rows project:rules:V2.b] {{Magic looser at line 55} {corrected value fails at line 55}}
}

test "a looser finding keeps its row unless every statement of its rule has passing corrected probes" {
    set probe_list [study_fixture]
    set probes [dict get $probe_list probes]
    lappend probes \
        [study_probe 20 8 at {300 -3 306.6 5} rules V2.b line 70 offset 0.01 value 0.2 kind spacing layers {v2 v2}] \
        [study_probe 21 8 below {320 -3 326.6 5} rules V2.b line 70 offset 0.01 value 0.2 kind spacing layers {v2 v2}]
    dict set probe_list probes $probes
    set markers [concat [study_markers] {{V2.b 302 0 302.2 2} {V2.b 322 0 322.195 2}}]
    set results [study_results $markers $probe_list]
    expect_equal [dict get [study_at_line $results 70] result] looser
    expect_equal [dict get [::lineslice::study::expected_rows $results] project:rules:V2.b] {{Magic looser at line 55} {Magic looser at line 70}}
}

test "pending rows that match the findings pass, and project:rules is not a study row" {
    expect_equal [::lineslice::study::check_pending [study_case pending_match] [study_results]] 3
}

test "a finding that pending does not list fails, naming it" {
    expect_error {::lineslice::study::check_pending [study_case pending_unlisted] [study_results]} \
        "rules study: */pending_unlisted does not list project:rules:Gat.a (Magic stricter at line 50)"
}

test "a listed row that no longer occurs fails, naming it" {
    expect_error {::lineslice::study::check_pending [study_case pending_stale] [study_results]} \
        "rules study: */pending_stale lists project:rules:M1.a, which no longer occurs"
}

test "a missing pending list fails" {
    expect_error {::lineslice::study::check_pending [study_case no_pending] [study_results]} "rules study: cannot read pending list*"
}

# deck values

test "deck values are found without regard to case, with Mn and Vn standing for layers without keys" {
    set table [::lineslice::study::read_deck_table [study_case deck_table.json]]
    expect_equal [::lineslice::study::deck_value $table Act.b] 0.21
    expect_equal [::lineslice::study::deck_value $table MIM.a] 1.14
    expect_equal [::lineslice::study::deck_value $table M3.a] 0.2
    expect_equal [::lineslice::study::deck_value $table V4.b] 0.22
    expect_equal [::lineslice::study::deck_value $table V1.b] 0.22
    expect_equal [::lineslice::study::deck_value $table M3.c1] 0.07
    expect_equal [::lineslice::study::deck_value $table M6.a] ""
    expect_equal [::lineslice::study::deck_value $table V5.b] ""
    expect_equal [::lineslice::study::deck_value $table LBE.h] ""
    expect_equal [::lineslice::study::deck_value $table Xq.z] ""
}

test "a deck table that is not the deck's JSON fails" {
    expect_error {::lineslice::study::read_deck_table [study_case probes.tcl]} "rules study: deck rule table * holds no drc_rules object"
    expect_error {::lineslice::study::read_deck_table [study_case no_table.json]} "rules study: cannot read deck rule table*"
}

# probe list against the rules table

test "the fixture's probe list covers its rules table" {
    ::lineslice::study::check_coverage [::lineslice::study::read_table [study_case table.tcl]] [study_fixture]
}

test "a probe list that misses a statement or puts it on another line fails" {
    set table [::lineslice::study::read_table [study_case table.tcl]]
    set probe_list [study_fixture]
    dict set probe_list unprobed [lrange [dict get $probe_list unprobed] 0 0]
    expect_error {::lineslice::study::check_coverage $table $probe_list} "rules study: the probe list neither probes nor lists statement 3 (line 45)"
    expect_error {::lineslice::study::check_coverage $table [study_changed 1 line 34]} \
        "rules study: the probe list puts statement 0 on line 34, the rules table on line 35; draw the probes again"
}

test "a probe list with a bad box, level or field, or a command in it, fails" {
    set path [file join $::study_work probes.tcl]
    foreach {change pattern} {
        {box {3 0 1 2}}      "*probe 1 has the box '3 0 1 2'"
        {level above}        "*probe 1 has the level 'above'; allowed: at, below, corrected_at, corrected_below"
        {magic_own yes}      "*probe 1 has magic_own 'yes'"
        {drawn {}}           "*probe 1 has the drawn ''"
        {rules {}}           "*probe 1 (line 35) names no deck rule to fire"
        {level below}        "*statement 0 (line 35) has two probes at level below"
    } {
        set probes [dict get [study_changed 1 {*}$change] probes]
        set channel [open $path w]
        puts $channel "set probes [list $probes]\nset unprobed {}"
        close $channel
        expect_error {::lineslice::study::read_probes $path} "rules study: probe list $pattern"
    }
    set channel [open $path w]
    puts $channel "exec touch [file join $::study_work touched]\nset probes {}\nset unprobed {}"
    close $channel
    expect_error {::lineslice::study::read_probes $path} "rules study: probe list * cannot be read: invalid command name \"exec\""
    expect_equal [file exists [file join $::study_work touched]] 0
    expect_error {::lineslice::study::read_probes [study_case no_probes.tcl]} "rules study: cannot read probe list*"
}

# run_drc.py's log

test "a finished run with violations gives KLayout's version and the violated rules" {
    set run [::lineslice::study::read_run_log [::lineslice::study::read_text [study_case run_violations.txt] log]]
    expect_equal $run {version 0.30.8 verdict violations violated {M1.a M1.b}}
}

test "a finished clean run names no rule" {
    set run [::lineslice::study::read_run_log [::lineslice::study::read_text [study_case run_passed.txt] log]]
    expect_equal $run {version 0.30.8 verdict passed violated {}}
}

test "a run with a table that threw, an unfinished run and a crash fail" {
    expect_error {::lineslice::study::read_run_log [::lineslice::study::read_text [study_case run_exception.txt] log]} \
        "rules study: run_drc.py reports an error: metal1 generated an exception*"
    expect_error {::lineslice::study::read_run_log [::lineslice::study::read_text [study_case run_unfinished.txt] log]} \
        "rules study: run_drc.py did not finish its run"
    set text "[::lineslice::study::read_text [study_case run_passed.txt] log]Traceback (most recent call last):\n"
    expect_error {::lineslice::study::read_run_log $text} "rules study: run_drc.py crashed*"
    expect_error {::lineslice::study::read_run_log ""} "rules study: run_drc.py names no KLayout version"
}

test "the markers must carry exactly the rules that the run names as violated" {
    set run {version 0.30.8 verdict violations violated {M1.a M1.b}}
    ::lineslice::study::check_run_markers $run {{M1.b 0 0 1 1} {M1.a 0 0 1 1} {M1.a 2 0 3 1}}
    expect_error {::lineslice::study::check_run_markers $run {{M1.a 0 0 1 1}}} \
        "rules study: the report's markers carry M1.a, but run_drc.py names M1.a, M1.b as violated"
    expect_error {::lineslice::study::check_run_markers {violated {}} {{M1.a 0 0 1 1}}} \
        "rules study: the report's markers carry M1.a, but run_drc.py names none as violated"
}

# report

proc study_report {{markers ""}} {
    set probe_list [study_fixture]
    return [::lineslice::study::report [study_results $markers] [dict get $probe_list unprobed] \
        [::lineslice::rules::read_corrections [study_case corrected.tcl]] \
        [::lineslice::study::read_deck_table [study_case deck_table.json]] deck_table.json test-drc.tech 0.30.8]
}

test "the fixture's report is the committed one, byte for byte, whatever the marker order" {
    set expected [::lineslice::study::read_text [study_case expected_rules.md] report]
    expect_equal [expr {[study_report] eq $expected}] 1
    expect_equal [expr {[study_report [lreverse [study_markers]]] eq $expected}] 1
}

test "the report names what made it and gives both values of a finding" {
    set text [study_report]
    expect_equal [lindex [split $text \n] 0] \
        "<!-- Generated by scripts/rules_study.tcl from the probe run of test-drc.tech with the kit's run_drc.py and KLayout 0.30.8; do not edit. -->"
    expect_equal [string match "*| 55 | spacing | V2.b | 0.2 + 0.01 | 0.22 | the deck flags Magic's value | V2.b |*" $text] 1
    expect_equal [string match "*| 50 | width | Gat.a | 0.14 | 0.13 | the deck passes one step below | none |*" $text] 1
}

# the script

test "the script judges given markers, writes the report and prints the summary" {
    set out [file join $::study_work rules.md]
    lassign [study_run {*}[study_fixture_options] -markers [study_case markers.tsv] -pending [study_case pending_match] -out $out] code output
    expect_equal [list $code $output] {0 {rules study: 3 pass, 2 findings, 2 broken, 1 not probed}}
    set text [::lineslice::study::read_text $out report]
    set expected [::lineslice::study::read_text [study_case expected_rules.md] report]
    expect_equal [string match "<!-- Generated by scripts/rules_study.tcl * KLayout *; do not edit. -->" [lindex [split $text \n] 0]] 1
    expect_equal [lrange [split $text \n] 1 end] [lrange [split $expected \n] 1 end]
}

test "the script fails on a pending mismatch after its summary" {
    set out [file join $::study_work rules.md]
    lassign [study_run {*}[study_fixture_options] -markers [study_case markers.tsv] -pending [study_case pending_stale] -out $out] code output
    expect_equal $code 1
    set lines [split $output \n]
    expect_equal [llength $lines] 2
    expect_equal [lindex $lines 0] "rules study: 3 pass, 2 findings, 2 broken, 1 not probed"
    expect_equal [string match "rules study: */pending_stale lists project:rules:M1.a, which no longer occurs" [lindex $lines 1]] 1
}

test "the script fails on a stray marker and writes no report" {
    set out [file join $::study_work stray.md]
    set markers [file join $::study_work stray.tsv]
    set channel [open $markers w]
    puts -nonewline $channel [::lineslice::study::read_text [study_case markers.tsv] markers]
    puts $channel "M1.a\t3.1600\t0.0000\t3.1700\t2.0000"
    close $channel
    lassign [study_run {*}[study_fixture_options] -markers $markers -pending [study_case pending_match] -out $out] code output
    expect_equal [list $code $output] {1 {rules study: 1 deck marker lies in no probe's box: M1.a at (3.1600, 0.0000) to (3.1700, 2.0000)}}
    expect_equal [file exists $out] 0
}

test "the script refuses given markers together with a GDS" {
    lassign [study_run {*}[study_fixture_options] -markers [study_case markers.tsv] -gds x.gds -work x \
        -pending [study_case pending_match] -out [file join $::study_work x.md]] code output
    expect_equal [list $code [string match "usage: rules_study.tcl*" $output]] {1 1}
}

test "the script refuses unknown options and a missing probe list" {
    lassign [study_run -probes x -pending y -out z -deck json] code output
    expect_equal $code 1
    expect_equal [string match "rules study: unknown option '-deck'*" $output] 1
    lassign [study_run -markers [study_case markers.tsv] -pending [study_case pending_match] -out [file join $::study_work x.md] \
        -probes [study_case no_probes.tcl]] code output
    expect_equal [list $code [string match "rules study: cannot read probe list*" $output]] {1 1}
}

file delete -force $study_work

if {!$::harness::in_runner} {
    summary
}
