# Runs a chain deck in plain ngspice on the stand-in chains of chain_standin.spice and the
# slices that signoff extract wrote; run from the project's root after make library and
# signoff extract of tap_end, dom_or4_k3 and doe_nor4_k3. Not run in CI.
#   tclsh tests/cases/chain/try_deck.tcl CHAIN ?CORNER?

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root tcl lineslice chain_bench.tcl]
source [file join $root tcl lineslice char.tcl]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

lassign $argv chain corner_name
if {$corner_name eq ""} {
    set corner_name typ
}
set corner [::lineslice::char::corner $corner_name]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
set supplied [list ".lib $models [dict get $corner models]" ".temp [dict get $corner temp]" \
    ".param vdd=[dict get $corner vdd]"]
foreach cell {tap_end dom_or4_k3 doe_nor4_k3} {
    lappend supplied ".include [file join $root build extracted $cell.spice]"
}
lappend supplied ".include [file join $root tests cases chain chain_standin.spice]"

set folder [file join $root build chain_try $chain $corner_name]
file mkdir $folder
set deck [::lineslice::chain_bench::read_text [file join $root benches $chain.sp]]
::lineslice::chain_bench::write_text [file join $folder bench.sp] [::lineslice::chain_bench::standalone $deck $supplied]
::lineslice::chain_bench::write_text [file join $folder .spiceinit] [::lineslice::char::spiceinit]
set text [::lineslice::chain_bench::execute $folder bench.log ngspice -b bench.sp]
foreach line [split $text \n] {
    if {[regexp {^(out_\d+|wrong_samples|worst_margin_mv)\s+=} $line]} {
        puts $line
    }
}
puts [::lineslice::chain_bench::figures $text]
