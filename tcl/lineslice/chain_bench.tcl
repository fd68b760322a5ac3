# chain bench: clock, input pattern, samples and expected OUT of one chain run

namespace eval ::lineslice::chain_bench {
    # ps
    variable period 1000.0
    variable edge 20.0
    variable lead 100.0
    # OUT is read this long before the bench's PH source of the last stage starts to
    # fall. The clock driver delays CK behind PH, so the stage still evaluates then.
    variable guard 5.0
    variable fill 4
    variable observed 8
    variable phases 3

    # figures of the deck, as the chain's rows name them
    variable wrong_figure wrong_samples
    variable margin_figure worst_margin_mv

    # print step of the transient, ps; the internal step is left to ngspice
    variable print_step 20
}

proc ::lineslice::chain_bench::fail {message} {
    return -code error -errorcode {LINESLICE CHAIN_BENCH} "chain bench: $message"
}

proc ::lineslice::chain_bench::round_time {ps} {
    return [expr {round($ps * 1000.0) / 1000.0}]
}

# definition

# The run of one chain: its style (dom or doe), stage count and timing
proc ::lineslice::chain_bench::definition {style stages args} {
    set run [dict create style $style stages $stages]
    foreach key {period edge lead guard fill observed} {
        dict set run $key [set [namespace current]::$key]
    }
    if {[llength $args] % 2} {
        fail "option '[lindex $args end]' needs a value"
    }
    foreach {option value} $args {
        set key [string range $option 1 end]
        if {$key ni {period edge lead guard fill observed} || ![string match -* $option]} {
            fail "unknown option '$option'; allowed: -period, -edge, -lead, -guard, -fill, -observed"
        }
        dict set run $key $value
    }

    if {$style ni {dom doe}} {
        fail "unknown style '$style'; allowed: dom, doe"
    }
    foreach key {stages fill observed} {
        set value [dict get $run $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$key must be a whole number above 0, not '$value'"
        }
    }
    foreach key {period edge lead guard} {
        set value [dict get $run $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$key must be a positive number of ps, not '$value'"
        }
    }

    set length [dict get $run period]
    set ramp [dict get $run edge]
    if {$ramp >= $length / 4.0} {
        fail "edges of $ramp ps take a quarter of the $length ps period or more"
    }
    if {[dict get $run guard] >= $length / 2.0 - $ramp} {
        fail "a guard of [dict get $run guard] ps reaches back past the rising edge"
    }
    set whole [expr {[dict get $run stages] / [set [namespace current]::phases]}]
    if {$whole > [dict get $run fill]} {
        fail "[dict get $run stages] stages lag IN by $whole whole cycles, more than the [dict get $run fill] fill cycles"
    }
    return $run
}

# chain_dom4_k3 is ten stages, chain_doe4_k3_s16 sixteen
proc ::lineslice::chain_bench::from_name {chain} {
    if {![regexp {^chain_(dom|doe)([0-9]+)_k([0-9]+)(?:_s([0-9]+))?$} $chain -> style fanin keeper stages]} {
        fail "'$chain' is not a chain name (chain_dom4_k3, chain_doe4_k3_s16)"
    }
    if {$stages eq ""} {
        set stages 10
    }
    return [definition $style $stages]
}

proc ::lineslice::chain_bench::stage_phase {stage} {
    variable phases
    return [expr {$stage % $phases + 1}]
}

proc ::lineslice::chain_bench::cycles {run} {
    return [expr {[dict get $run fill] + [dict get $run observed]}]
}

# IN of cycle n is n mod 2, so the first cycle carries a 0
proc ::lineslice::chain_bench::bits {run} {
    set result {}
    for {set cycle 0} {$cycle < [cycles $run]} {incr cycle} {
        lappend result [expr {$cycle % 2}]
    }
    return $result
}

# start of phase k's rising edge in a cycle, ps
proc ::lineslice::chain_bench::rise_start {run phase cycle} {
    variable phases
    set period [dict get $run period]
    return [round_time [expr {[dict get $run lead] + $cycle * $period + ($phase - 1) * $period / double($phases)}]]
}

proc ::lineslice::chain_bench::fall_start {run phase cycle} {
    return [round_time [expr {[rise_start $run $phase $cycle] + [dict get $run period] / 2.0}]]
}

# Edges of PH1, PH2, PH3 or the pattern as {start level}, in time order; each ramp
# lasts one edge
proc ::lineslice::chain_bench::edges {run signal} {
    set result {}
    if {[regexp {^PH([1-3])$} $signal -> phase]} {
        for {set cycle 0} {$cycle < [cycles $run]} {incr cycle} {
            lappend result [list [rise_start $run $phase $cycle] 1] [list [fall_start $run $phase $cycle] 0]
        }
        return $result
    }
    if {$signal ne "pattern"} {
        fail "no signal '$signal'; the bench drives PH1, PH2, PH3 and the pattern"
    }

    # a new bit a quarter period before phase 1 rises, while CK1 is surely low
    set level 0
    set cycle 0
    foreach bit [bits $run] {
        if {$bit != $level} {
            lappend result [list [round_time [expr {[rise_start $run 1 $cycle] - [dict get $run period] / 4.0}]] $bit]
            set level $bit
        }
        incr cycle
    }
    return $result
}

# True while the phase is fully high: its rising ramp is over and its falling one has
# not begun
proc ::lineslice::chain_bench::evaluating {run phase time} {
    set period [dict get $run period]
    set cycle [expr {int(floor(($time - [rise_start $run $phase 0]) / $period))}]
    if {$cycle < 0 || $cycle >= [cycles $run]} {
        return 0
    }
    set high [expr {[rise_start $run $phase $cycle] + [dict get $run edge]}]
    return [expr {$time >= $high && $time < [fall_start $run $phase $cycle]}]
}

# Stage S evaluates IN of cycle n in the phase that starts S phases after IN's own, so
# OUT lags IN by S phases, S/3 cycles
proc ::lineslice::chain_bench::latency {run} {
    return [dict get $run stages]
}

# Samples of the observed cycles, each a dict: index (from 1), cycle, source (the
# cycle of IN it carries), phase, time (ps) and expected OUT
proc ::lineslice::chain_bench::samples {run} {
    variable phases
    set stages [dict get $run stages]
    set phase [stage_phase $stages]
    set whole [expr {[latency $run] / $phases}]
    set inverting [expr {[dict get $run style] eq "doe" && $stages % 2}]
    set bits [bits $run]
    set result {}
    set index 0
    for {set cycle [dict get $run fill]} {$cycle < [cycles $run]} {incr cycle} {
        set source [expr {$cycle - $whole}]
        set time [round_time [expr {[fall_start $run $phase $cycle] - [dict get $run guard]}]]
        if {![evaluating $run $phase $time]} {
            fail "sample at $time ps lies outside the evaluation of PH$phase"
        }
        set expected [expr {[lindex $bits $source] ^ $inverting}]
        lappend result [dict create index [incr index] cycle $cycle source $source phase $phase \
            time $time expected $expected]
    }
    return $result
}

# ps at which the run stops, once the last sample is taken
proc ::lineslice::chain_bench::stop_time {run} {
    set last [dict get [lindex [samples $run] end] time]
    return [round_time [expr {$last + 2 * [dict get $run guard]}]]
}

# ngspice deck

# to the femtosecond, as the Verilog testbench has it
proc ::lineslice::chain_bench::ps {value} {
    set text [string trimright [format %.3f $value] 0]
    return [string trimright $text .]p
}

proc ::lineslice::chain_bench::pwl {run signal high} {
    set edge [dict get $run edge]
    set points [list "0 0"]
    set level 0
    foreach change [edges $run $signal] {
        lassign $change start next
        set end [round_time [expr {$start + $edge}]]
        set from [expr {$level ? $high : 0}]
        set to [expr {$next ? $high : 0}]
        lappend points "[ps $start] $from [ps $end] $to"
        set level $next
    }
    set lines {}
    for {set first 0} {$first < [llength $points]} {incr first 4} {
        lappend lines "+ [join [lrange $points $first [expr {$first + 3}]]]"
    }
    return [list "V[string tolower $signal] [string toupper $signal] 0 PWL(" {*}$lines "+ )"]
}

proc ::lineslice::chain_bench::deck {run chain} {
    variable wrong_figure
    variable margin_figure
    variable print_step
    set stages [dict get $run stages]
    set gigahertz [format %g [expr {1000.0 / [dict get $run period]}]]
    set lines [list \
        "* $chain chain bench at $gigahertz GHz, OUT of stage $stages sampled at the end of each observed evaluation phase" \
        "* Written by make chain-decks (tclsh scripts/chain_deck.tcl $chain) from tcl/lineslice/chain_bench.tcl; edits are overwritten." \
        "xchain IN OUT PH1 PH2 PH3 VDD VSS $chain" \
        "Vdd VDD 0 {vdd}" \
        "Vss VSS 0 0" \
        "" \
        "* three overlapped phases, each high for half the period" \
        {*}[pwl $run PH1 {{vdd}}] {*}[pwl $run PH2 {{vdd}}] {*}[pwl $run PH3 {{vdd}}] \
        "" \
        "* IN is a domino output of phase 1: CK1 of the chain itself, in the cycles that carry a 1." \
        "* Timed from PH1 instead, it would fall early by the clock driver's delay and cut stage 1's overlap." \
        {*}[pwl $run pattern 1] \
        "Bin IN 0 V = v(PATTERN) * v(xchain.CK1)"]

    set samples [samples $run]
    lappend lines "" ".control" "set num_threads=1" "tran ${print_step}p [ps [stop_time $run]]" \
        "meas tran supply find v(VDD) at=[ps [dict get [lindex $samples 0] time]]" "let half = supply / 2"
    set wrong {}
    foreach sample $samples {
        dict with sample {
            set name [format out_%02d $index]
            lappend lines "* cycle $cycle, IN of cycle $source, OUT expected $expected" \
                "meas tran $name find v(OUT) at=[ps $time]"
            set margin [format margin_%02d $index]
            if {$expected} {
                lappend lines "let $margin = $name - half"
            } else {
                lappend lines "let $margin = half - $name"
            }
            lappend wrong "($margin le 0)"
        }
    }

    # a sample on the wrong side of VDD/2, or on it, counts as wrong
    lappend lines "let wrong = [join $wrong { + }]" "let worst = margin_01"
    foreach sample [lrange $samples 1 end] {
        set margin [format margin_%02d [dict get $sample index]]
        lappend lines "if $margin lt worst" "let worst = $margin" "end"
    }
    lappend lines "let worst_mv = worst * 1000" \
        "echo \"$wrong_figure = \$&wrong\"" \
        "echo \"$margin_figure = \$&worst_mv\"" \
        ".endc" ".end" ""
    return [join $lines \n]
}

# The deck as plain ngspice runs it: the lines that signoff supplies (models, corner,
# netlists) go after the title line
proc ::lineslice::chain_bench::standalone {deck supplied} {
    set lines [split $deck \n]
    return [join [list [lindex $lines 0] {*}$supplied {*}[lrange $lines 1 end]] \n]
}

# The figures a plain ngspice run of the deck printed. An error line, a missing, doubled
# or garbled figure fails.
proc ::lineslice::chain_bench::figures {text} {
    variable wrong_figure
    variable margin_figure
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|\mfailed!} $line]} {
            fail "ngspice: [string trim $line]"
        }
        foreach name [list $wrong_figure $margin_figure] {
            if {![regexp "^$name\\M" $line]} {
                continue
            }
            if {![regexp "^$name = (\\S+)\$" [string trim $line] -> value] || ![string is double -strict $value]} {
                fail "unreadable figure line '$line'"
            }
            if {[dict exists $found $name]} {
                fail "$name is printed twice"
            }
            dict set found $name $value
        }
    }
    foreach name [list $wrong_figure $margin_figure] {
        if {![dict exists $found $name]} {
            fail "the run printed no $name"
        }
    }
    if {[dict get $found $wrong_figure] != int([dict get $found $wrong_figure]) || [dict get $found $wrong_figure] < 0} {
        fail "$wrong_figure is [dict get $found $wrong_figure], not a count"
    }
    return $found
}

# Verilog testbench

# Every edge at its 50 % point and every sample, in time order, as {time order text}.
# A sample sorts ahead of an edge at the same time.
proc ::lineslice::chain_bench::events {run} {
    set half [expr {[dict get $run edge] / 2.0}]
    set events {}
    foreach signal {PH1 PH2 PH3 pattern} {
        foreach change [edges $run $signal] {
            lassign $change start level
            lappend events [list [round_time [expr {$start + $half}]] 1 "$signal = 1'b$level;"]
        }
    }
    foreach sample [samples $run] {
        set index [dict get $sample index]
        lappend events [list [dict get $sample time] 0 "\$display(\"sample $index OUT %b\", OUT);"]
    }
    return [lsort -real -index 0 [lsort -integer -index 1 $events]]
}

proc ::lineslice::chain_bench::testbench {run chain} {
    set lines [list "// $chain chain bench, written by lineslice chain_bench" \
        "`timescale 1ps/1fs" "" "module chain_bench;" \
        "    reg pattern, PH1, PH2, PH3;" "    wire IN, OUT;" "" \
        "    $chain dut (.IN(IN), .OUT(OUT), .PH1(PH1), .PH2(PH2), .PH3(PH3));" \
        "    assign IN = pattern & dut.CK1;" "" \
        "    initial begin" "        pattern = 1'b0;" "        PH1 = 1'b0;" "        PH2 = 1'b0;" "        PH3 = 1'b0;"]
    set now 0.0
    foreach event [events $run] {
        lassign $event time order text
        if {$time > $now} {
            lappend lines [format "        #%.3f;" [expr {$time - $now}]]
            set now $time
        }
        lappend lines "        $text"
    }
    lappend lines "        \$display(\"sample end\");" "        \$finish;" "    end" "endmodule" ""
    return [join $lines \n]
}

# Levels of OUT that the testbench printed, index to 0, 1, x or z. Every line must be a
# sample, the end, or the note of \$finish; a sample out of range, doubled or missing fails.
proc ::lineslice::chain_bench::parse_levels {run text} {
    set count [llength [samples $run]]
    set levels [dict create]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9a-z]+\)$} $line]} {
            continue
        }
        if {$ended} {
            fail "the testbench printed '$line' after its end"
        }
        if {$line eq "sample end"} {
            set ended 1
            continue
        }
        if {![regexp {^sample ([0-9]+) OUT ([01xXzZ])$} $line -> index level]} {
            fail "unreadable line of the testbench: '$line'"
        }
        set index [scan $index %d]
        if {$index < 1 || $index > $count} {
            fail "the testbench printed sample $index, and the run has $count"
        }
        if {[dict exists $levels $index]} {
            fail "the testbench printed sample $index twice"
        }
        dict set levels $index [string tolower $level]
    }
    if {!$ended} {
        fail "the testbench stopped before its last sample"
    }
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $levels $index]} {
            fail "the testbench has no sample $index"
        }
    }
    return $levels
}

# Samples whose level is not the expected one, as the sample dicts with the level added
proc ::lineslice::chain_bench::compare {run levels} {
    set differing {}
    foreach sample [samples $run] {
        set index [dict get $sample index]
        if {![dict exists $levels $index]} {
            fail "no level for sample $index"
        }
        set level [dict get $levels $index]
        if {$level ne [dict get $sample expected]} {
            dict set sample level $level
            lappend differing $sample
        }
    }
    return $differing
}

# running the testbench in Icarus

proc ::lineslice::chain_bench::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::lineslice::chain_bench::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Modules that a structural netlist instantiates, in order of first use
proc ::lineslice::chain_bench::instantiated {text} {
    set keywords {module endmodule input output inout wire reg assign specify endspecify}
    set found {}
    foreach {- module instance} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(} $text] {
        if {$module ni $keywords && $module ni $found} {
            lappend found $module
        }
    }
    return $found
}

proc ::lineslice::chain_bench::defined {path} {
    set names [regexp -all -inline -line {^\s*module\s+([A-Za-z_]\w*)} [read_text $path]]
    if {[llength $names] != 2} {
        fail "$path must define exactly one module"
    }
    return [lindex $names 1]
}

proc ::lineslice::chain_bench::execute {folder log args} {
    set command {cd "$1" && shift && exec "$@" > "$0" 2>&1}
    if {[catch {exec sh -c $command $log $folder {*}$args} message]} {
        set tail [lrange [split [string trim [read_text [file join $folder $log]]] \n] end-4 end]
        fail "[lindex $args 0] failed in $folder: [join $tail {; }]"
    }
    return [read_text [file join $folder $log]]
}

# Runs the chain's structural Verilog with a model for every module it instantiates:
# the file in models that defines it, or else views/MODULE.v. Returns the levels of
# OUT by sample index.
proc ::lineslice::chain_bench::simulate {run chain netlist models views folder} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the path"
        }
    }
    if {![file exists $netlist]} {
        fail "$chain: no file $netlist"
    }
    if {[defined $netlist] ne $chain} {
        fail "$netlist defines [defined $netlist], not $chain"
    }
    set given [dict create]
    foreach path $models {
        if {![file exists $path]} {
            fail "$chain: no model $path"
        }
        dict set given [defined $path] [file normalize $path]
    }
    set files {}
    foreach module [instantiated [read_text $netlist]] {
        if {[dict exists $given $module]} {
            lappend files [dict get $given $module]
            dict unset given $module
        } elseif {[file exists [file join $views $module.v]]} {
            lappend files [file normalize [file join $views $module.v]]
        } else {
            fail "$chain: no model of $module in $views"
        }
    }
    if {[dict size $given]} {
        fail "$chain instantiates no [join [dict keys $given] {, }]"
    }

    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder bench.v] [testbench $run $chain]
    execute $folder iverilog.log iverilog -g2005 -o bench.vvp bench.v [file normalize $netlist] {*}$files
    return [parse_levels $run [execute $folder vvp.log vvp -n bench.vvp]]
}

# One line a differing sample
proc ::lineslice::chain_bench::report {chain differing} {
    set lines {}
    foreach sample $differing {
        dict with sample {
            lappend lines [format "chain check: %s differs at %.3f ns, sample %d (cycle %d, IN of cycle %d): OUT=%s, expected %s" \
                $chain [expr {$time / 1000.0}] $index $cycle $source $level $expected]
        }
    }
    return $lines
}
