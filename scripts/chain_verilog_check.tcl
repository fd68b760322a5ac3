# Chain check: the chain's structural Verilog with its slices' models, against the bench's expected OUT

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice chain_bench.tcl]

proc usage {} {
    puts stderr "usage: chain_verilog_check.tcl ?-model FILE.v ...? ?-netlist FILE.v? ?-views DIR? ?-work DIR? CHAIN ..."
    exit 2
}

set models {}
set netlist ""
set views [file join $root build verilog]
set work [file join $root build chain_check]
set chains {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -model - -netlist - -views - -work {
            if {![llength $argv]} {
                puts stderr "chain check: option '$word' needs a value"
                usage
            }
            set argv [lassign $argv value]
            switch -- $word {
                -model {lappend models $value}
                -netlist {set netlist $value}
                -views {set views $value}
                -work {set work $value}
            }
        }
        default {
            if {[string match -* $word]} {
                puts stderr "chain check: unknown option '$word'; allowed: -model, -netlist, -views, -work"
                usage
            }
            lappend chains $word
        }
    }
}
if {![llength $chains]} {
    usage
}
if {$netlist ne "" && [llength $chains] != 1} {
    puts stderr "chain check: -netlist names the Verilog of one chain"
    exit 2
}

set status 0
foreach chain $chains {
    set path [expr {$netlist ne "" ? $netlist : [file join $views $chain.v]}]
    if {[catch {
        set run [::lineslice::chain_bench::from_name $chain]
        set levels [::lineslice::chain_bench::simulate $run $chain $path $models $views [file join $work $chain]]
        set differing [::lineslice::chain_bench::compare $run $levels]
    } message]} {
        puts "chain check: $chain cannot run: [regsub {^chain bench: } $message {}]"
        set status 2
        continue
    }
    foreach line [::lineslice::chain_bench::report $chain $differing] {
        puts $line
    }
    set count [dict size $levels]
    if {[llength $differing]} {
        puts "chain check: $chain [llength $differing] of $count samples differ"
        set status [expr {max($status, 1)}]
    } else {
        puts "chain check: $chain $count samples as expected"
    }
}
exit $status
