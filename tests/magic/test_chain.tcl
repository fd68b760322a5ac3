# chain inside batch Magic: short chains read back from their saved layout, and refusals

source [file join $::lineslice::root tests harness.tcl]

set ::lineslice::build [file join $::lineslice::root build magic_chain]
file delete -force $::lineslice::build

proc chain_files {} {
    return [lsort [glob -nocomplain -directory $::lineslice::build -join * chain_*]]
}

# The saved top cell: its subcells left to right as {cell x}, and its Via1 cuts as
# centres, all in um
proc read_chain {cell} {
    set channel [open [file join $::lineslice::build mag $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set scale 100.0
    set layer ""
    set uses {}
    set cuts {}
    set current ""
    foreach line $lines {
        if {$line eq "magscale 1 2"} {
            set scale 200.0
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^use (\S+) } $line -> current]} {
            set layer ""
        } elseif {[regexp {^transform 1 0 (-?[0-9]+) 0 1 0$} $line -> offset] && $current ne ""} {
            lappend uses [list $current [expr {$offset / $scale}]]
            set current ""
        } elseif {[regexp {^transform } $line]} {
            error "$cell: subcell $current is not placed R0: $line"
        } elseif {$layer eq "via1" && [regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
            lappend cuts [list [format %.3f [expr {($x1 + $x2) / 2.0 / $scale}]] [format %.3f [expr {($y1 + $y2) / 2.0 / $scale}]]]
        }
    }
    return [list [lsort -real -index 1 $uses] $cuts]
}

# The Via1 cuts a chain of slice must hold, found from the subcells' places and the
# slice's own description: one under track (s mod 3) + 1 at y = 1.68 on stage s, and
# one at the foot of each pin other than A
proc expected_cuts {uses slice} {
    set description [::lineslice::char::read_description [file join $::lineslice::build cells $slice.tcl]]
    set expected {}
    set stage 0
    foreach use $uses {
        lassign $use cell x
        if {$cell ne $slice} {
            continue
        }
        incr stage
        set track [lindex $::lineslice::template::track_x [expr {$stage % 3}]]
        lappend expected [list [format %.3f [expr {$x + $track}]] 1.680]
        dict for {port info} [dict get $description ports] {
            if {$port eq "A" || [dict get $info use] ne "signal" || [dict get $info class] ne "input"} {
                continue
            }
            lassign [lindex [dict get $description pins $port] 0] layer x1 y1 x2 y2
            lappend expected [list [format %.3f [expr {$x + ($x1 + $x2) / 2.0}]] [format %.3f [expr {$y1 + 0.10}]]]
        }
    }
    return [list $stage $expected]
}

foreach step {
    {lineslice gen tap_end}
    {lineslice gen clkdrv3}
    {lineslice gen dom_or -fanin 4 -keeper K3}
    {lineslice gen doe_nor -fanin 4 -keeper K3}
} {
    test "slices for the chains: $step" {
        uplevel #0 $step
    }
}

foreach {style stages cell slice sequence} {
    dom 4 chain_dom4_k3_s4 dom_or4_k3 {tap_end clkdrv3 dom_or4_k3 dom_or4_k3 dom_or4_k3 tap_end dom_or4_k3 dom_or4_k3 tap_end}
    doe 2 chain_doe4_k3_s2 doe_nor4_k3 {tap_end clkdrv3 doe_nor4_k3 doe_nor4_k3 doe_nor4_k3 tap_end}
} {
    test "$cell passes Magic's DRC, is saved and reads back with its slices in order" {
        expect_equal [lineslice chain -style $style -fanin 4 -stages $stages -phases 3] $cell
        foreach {kind extension} {mag mag spice spice cells tcl} {
            expect_equal [file exists [file join $::lineslice::build $kind $cell.$extension]] 1
        }
        lassign [read_chain $cell] uses cuts
        expect_equal [lmap use $uses {lindex $use 0}] $sequence
        set x 0.0
        foreach use $uses {
            expect_equal [format %.3f [lindex $use 1]] [format %.3f $x]
            set x [expr {$x + [::lineslice::cell_width [::lineslice::topology_of [lindex $use 0]]]}]
        }
    }

    test "$cell holds a Via1 under its phase's track on every stage and on every unused input's tab, and no other" {
        lassign [read_chain $cell] uses cuts
        lassign [expected_cuts $uses $slice] count expected
        expect_equal $count [expr {$stages + 1}]
        expect_equal [llength $expected] [expr {4 * ($stages + 1)}]
        expect_equal [lsort $cuts] [lsort $expected]
    }
}

test "the saved chain's schematic joins each stage's CK to its phase and its unused inputs to VSS" {
    set channel [open [file join $::lineslice::build spice chain_dom4_k3_s4.spice]]
    set lines [split [read $channel] \n]
    close $channel
    expect_equal [lindex $lines 1] ".subckt chain_dom4_k3_s4 IN OUT PH1 PH2 PH3 VDD VSS"
    expect_equal [lsearch -inline $lines {X2 *}] "X2 IN VSS VSS VSS CK2 N1 CK1 CK2 CK3 VDD VSS dom_or4_k3"
    expect_equal [lsearch -inline $lines {X6 *}] "X6 N3 VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS dom_or4_k3"
    expect_equal [lsearch -inline $lines {X7 *}] "X7 OUT VSS VSS VSS CK3 N5 CK1 CK2 CK3 VDD VSS dom_or4_k3"
}

test "views writes the chain's LEF with its seven pins and its structural Verilog" {
    set saved_views $::lineslice::views
    set ::lineslice::views [file join $::lineslice::build views]
    file mkdir [file join $::lineslice::build lib]
    foreach library [glob [file join $::lineslice::root views lib *.lib]] {
        file copy -force $library [file join $::lineslice::build lib]
    }
    try {
        lineslice views chain_doe4_k3_s2
    } finally {
        set ::lineslice::views $saved_views
    }
    set channel [open [file join $::lineslice::build lef chain_doe4_k3_s2.lef]]
    set pins [regexp -all -inline -line {^  PIN (\S+)$} [read $channel]]
    close $channel
    expect_equal [lmap {line pin} $pins {set pin}] {IN OUT PH1 PH2 PH3 VDD VSS}
    set channel [open [file join $::lineslice::build verilog chain_doe4_k3_s2.v]]
    set text [read $channel]
    close $channel
    expect_equal [regexp -line {^    doe_nor4_k3 X4 \(\.A\(OUT\), \.B\(1'b0\), \.C\(1'b0\), \.D\(1'b0\), \.CK\(CK1\), \.Y\(N3\), \.CK1\(CK1\), \.CK2\(CK2\), \.CK3\(CK3\)\);$} $text] 1
}

test "each bad option is refused in one line and writes nothing" {
    set before [chain_files]
    foreach {words pattern} {
        {-style nor -fanin 4 -stages 4 -phases 3} "lineslice: chain: unknown style 'nor'*"
        {-style dom -fanin 17 -stages 4 -phases 3} "lineslice: chain: fan-in '17' out of range*"
        {-style dom -fanin 0 -stages 4 -phases 3} "lineslice: chain: fan-in '0' out of range*"
        {-style dom -fanin x -stages 4 -phases 3} "lineslice: chain: fan-in 'x' out of range*"
        {-style dom -fanin 4 -stages 0 -phases 3} "lineslice: chain: stages '0' out of range*"
        {-style dom -fanin 4 -stages 4 -phases 2} "lineslice: chain: phases '2' not drawn*"
        {-style dom -fanin 4 -stages 4 -phases 3 -keeper K6} "lineslice: chain: unknown keeper 'K6'*"
        {-style dom -fanin 8 -stages 4 -phases 3} "lineslice: chain chain_dom8_k3_s4: dom_or8_k3 is not built; run gen first"
        {-style doe -fanin 4 -stages 4 -phases 3 -keeper K5} "lineslice: chain chain_doe4_k5_s4: doe_nor4_k5 is not built; run gen first"
    } {
        expect_error [list lineslice chain {*}$words] $pattern
        catch {lineslice chain {*}$words} message
        expect_equal [llength [split $message \n]] 1
        expect_equal [chain_files] $before
    }
}

test "a chain without clkdrv3 or tap_end built is refused and writes nothing" {
    set before [chain_files]
    foreach slice {clkdrv3 tap_end} {
        set path [file join $::lineslice::build mag $slice.mag]
        file rename $path $path.kept
        try {
            expect_error {lineslice chain -style dom -fanin 4 -stages 5 -phases 3} \
                "lineslice: chain chain_dom4_k3_s5: $slice is not built; run gen first"
        } finally {
            file rename $path.kept $path
        }
        expect_equal [chain_files] $before
    }
}

test "a chain that fails Magic's DRC is not saved, and its older files go too" {
    set request [::lineslice::chain_request {-style dom -fanin 4 -stages 4 -phases 3}]
    set plan [::lineslice::chain_plan $request [::lineslice::chain_slices $request]]
    # a Metal1 sliver narrower than M1.a in the top cell
    dict lappend plan shapes {metal1 30.00 3.00 30.10 3.10}
    expect_error {::lineslice::chain_draw $plan} "lineslice: gen chain_dom4_k3_s4: * Magic DRC errors, cell not saved:*"
    foreach {kind extension} {mag mag spice spice cells tcl} {
        expect_equal [file exists [file join $::lineslice::build $kind chain_dom4_k3_s4.$extension]] 0
    }
}

file delete -force $::lineslice::build

summary
