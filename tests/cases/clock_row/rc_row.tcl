# The clock-driver row with the straps' resistance; run from the project's root, outside CI
# after make library (tclsh tests/cases/clock_row/rc_row.tcl), not in CI

set root [pwd]
source [file join $root tcl lineslice clock_row.tcl]
set chain $::lineslice::clock_row::chain
set work [file join $root build clock_row_rc]
file mkdir $work

# library and corners of chains.toml, then the row alone with resistance
set text [::lineslice::clock_row::read_text [file join $root signoff chains.toml]]
set cut [regexp -inline -indices -line {^\[\[(cell|bench|spec)\]\]} $text]
if {![llength $cut]} {
    error "signoff/chains.toml has no cell, bench or spec entry to cut at"
}
set header [string range $text 0 [expr {[lindex $cut 0 0] - 1}]]
set config [file join $work clock_row_rc.toml]
set channel [open $config w]
puts $channel $header
puts $channel "\[\[cell\]\]\nname = \"$chain\"\nparasitics = \"rc\"\n"
puts $channel "\[\[bench\]\]\nname = \"clock_driver_row_rc\"\ndeck = \"build/clock_row_rc/pieces.sp\"\ncell = \"$chain\"\nminutes = 20"
close $channel

exec signoff extract $config $chain >@ stdout 2>@ stderr
set netlist [::lineslice::clock_row::read_text [file join $root build extracted $chain.spice]]
set pieces [lsort -unique [lmap name [regexp -all -inline -nocase {\mck[1-3](?:__\w+)?\M} $netlist] {string tolower $name}]]
puts "rc row: [llength $pieces] pieces of CK1 to CK3"

# the bench's sources and measurement, once a piece
set deck [split [::lineslice::clock_row::read_text [file join $root benches clock_driver_row.sp]] \n]
set lines [lrange $deck 0 [expr {[lsearch -exact $deck ".control"] - 1}]]
lappend lines ".control" "set num_threads=1" "tran 1p 3600p" "meas tran supply find v(VDD) at=3000p" \
    "let low = 0.2 * supply" "let high = 0.8 * supply"
set index 0
foreach piece $pieces {
    incr index
    lappend lines \
        "meas tran r$index trig v(xrow.$piece) val=\$&low rise=3 targ v(xrow.$piece) val=\$&high rise=3" \
        "meas tran f$index trig v(xrow.$piece) val=\$&high fall=3 targ v(xrow.$piece) val=\$&low fall=3" \
        "let rise$index = r$index * 1e12" "let fall$index = f$index * 1e12" \
        "echo \"${piece}_rise = \$&rise$index\"" "echo \"${piece}_fall = \$&fall$index\""
}
lappend lines ".endc" ".end"
set channel [open [file join $work pieces.sp] w]
puts $channel [join $lines \n]
close $channel

set status [catch {exec signoff sim $config clock_driver_row_rc --corner typ 2>@1} output]
set log [file join $root build signoff clock_row_rc.sim.clock_driver_row_rc spec clock_driver_row_rc typ run.log]

# Both extractions write build/extracted/chain_doe4_k3_s16.spice, so the C-only netlist
# is put back for the bench and make clock-row.
exec signoff extract [file join $root signoff chains.toml] $chain >@ stdout 2>@ stderr
if {$status} {
    error "signoff sim failed: $output"
}

set slowest [dict create]
foreach {- piece edge value} [regexp -all -inline -line {^(ck[1-3](?:__\w+)?)_(rise|fall) = (\S+)$} [::lineslice::clock_row::read_text $log]] {
    if {![string is double -strict $value]} {
        error "$log: $piece $edge is '$value'"
    }
    set key "[string toupper [string range $piece 0 2]] $edge"
    if {![dict exists $slowest $key] || $value > [lindex [dict get $slowest $key] 0]} {
        dict set slowest $key [list $value $piece]
    }
}
if {[dict size $slowest] != 6} {
    error "$log holds [dict size $slowest] of the six edges"
}
foreach key [lsort [dict keys $slowest]] {
    lassign [dict get $slowest $key] value piece
    puts [format "rc row: %s slowest %.2f ps at %s" $key $value $piece]
}
