# lineslice char from tclsh: extract, simulate, write the libraries

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl lineslice char.tcl]

proc usage {} {
    puts stderr "usage: char_cli.tcl ?-corner typ|slow|fast|all? ?-config FILE? ?-extracted DIR? ?-build DIR? CELL ..."
    exit 2
}

set corners {typ slow fast}
set config signoff/lineslice.toml
set extracted ""
set build [file join $root build]
set cells {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -corner {
            set argv [lassign $argv value]
            set corners [expr {$value eq "all" ? {typ slow fast} : [list $value]}]
        }
        -config {set argv [lassign $argv config]}
        -extracted {set argv [lassign $argv extracted]}
        -build {set argv [lassign $argv build]}
        default {
            if {[string match -* $word]} {
                puts stderr "char: unknown option '$word'"
                usage
            }
            lappend cells $word
        }
    }
}
if {![llength $cells]} {
    usage
}

# the netlists signoff simulates, unless a test hands its own
if {$extracted eq ""} {
    cd $root
    if {[catch {exec signoff extract $config {*}$cells 2>@1} output]} {
        puts stderr "char: signoff extract failed\n$output"
        exit 1
    }
    set extracted [file join $root build extracted]
}

set started [clock milliseconds]
if {[catch {::lineslice::char::run $cells $corners $build $extracted} result]} {
    puts stderr $result
    exit 1
}
foreach path $result {
    puts "char: wrote $path"
}
puts [format "char: %d cells at %s in %.1f s" [llength $cells] [join $corners {, }] \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
