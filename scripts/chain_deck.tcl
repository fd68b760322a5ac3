# Chain bench decks for signoff, one a chain

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice chain_bench.tcl]

proc usage {} {
    puts stderr "usage: chain_deck.tcl ?-out DIR? CHAIN ..."
    exit 2
}

set out [file join $root benches]
set chains {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    if {$word eq "-out"} {
        if {![llength $argv]} {
            usage
        }
        set argv [lassign $argv out]
    } elseif {[string match -* $word]} {
        puts stderr "chain deck: unknown option '$word'; allowed: -out"
        usage
    } else {
        lappend chains $word
    }
}
if {![llength $chains]} {
    usage
}

foreach chain $chains {
    if {[catch {
        set run [::lineslice::chain_bench::from_name $chain]
        ::lineslice::chain_bench::write_text [file join $out $chain.sp] [::lineslice::chain_bench::deck $run $chain]
    } message]} {
        puts stderr "chain deck: $chain: [regsub {^chain bench: } $message {}]"
        exit 1
    }
}
