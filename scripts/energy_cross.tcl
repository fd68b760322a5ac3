# Energy per transition of inv_1 at typ: the datasheet's figure against a second simulation

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lineslice liberty.tcl]
source [file join $root tcl lineslice datasheet.tcl]

set sim_path ""
set library_path [file join $root views lib lineslice_typ_1p20V_25C.lib]
foreach {option value} $argv {
    switch -- $option {
        -sim {set sim_path $value}
        -library {set library_path $value}
        default {
            puts stderr "energy cross-check: unknown option '$option'; allowed: -sim, -library"
            exit 2
        }
    }
}

# a factor of 2 or a load counted twice must show, the leakage left in the bench must not
set tolerance 0.03

if {[catch {open $sim_path r} channel]} {
    puts stderr "energy cross-check: cannot read the output of signoff sim '$sim_path'"
    exit 1
}
set text [read $channel]
close $channel
if {![regexp -line {^inv_energy typ: .*\me_transition_fj=(\S+)} $text -> simulated]} {
    puts stderr "energy cross-check: $sim_path has no e_transition_fj of inv_energy at typ"
    exit 1
}
if {![string is double -strict $simulated] || $simulated <= 0} {
    puts stderr "energy cross-check: e_transition_fj '$simulated' is not a positive number"
    exit 1
}

if {[catch {
    set library [::lineslice::datasheet::library $library_path]
    set cell [::lineslice::liberty::cell $library inv_1]
    ::lineslice::datasheet::energy $library $cell Y A 1
} datasheet]} {
    puts stderr "energy cross-check: $datasheet"
    exit 1
}

set ratio [expr {$datasheet / $simulated}]
set verdict [expr {abs($ratio - 1.0) <= $tolerance ? "agrees" : "DIFFERS"}]
puts [format "inv_1 energy per transition at typ: datasheet %.4f fJ, second simulation %.4f fJ (ratio %.4f): %s" \
    $datasheet $simulated $ratio $verdict]
exit [expr {$verdict ne "agrees"}]
