# Device order along a diffusion strip: Euler paths, fewest paths otherwise

set euler_tests [file dirname [file normalize [info script]]]
if {![info exists ::harness::in_runner]} {
    source [file join $euler_tests harness.tcl]
}
source [file join $euler_tests .. tcl lineslice euler.tcl]

set euler_or4 {{MFOOT1 VSS foot} {MA dynamic foot} {MB dynamic foot} {MC dynamic foot} {MD dynamic foot}}
set euler_and2 {{MFOOT1 VSS foot} {MB foot middle} {MA middle dynamic}}
set euler_star {{M1 hub n1} {M2 hub n2} {M3 hub n3} {M4 hub n4}}

# Every path a walk NET DEVICE NET ... NET over the devices' own nets, every device once;
# returns the number of paths
proc euler_check {edges paths} {
    set left [dict create]
    foreach edge $edges {
        dict set left [lindex $edge 0] [lrange $edge 1 2]
    }
    foreach path $paths {
        if {[llength $path] < 3 || [llength $path] % 2 == 0} {
            error "path '$path' is not NET DEVICE NET ..."
        }
        for {set at 1} {$at < [llength $path]} {incr at 2} {
            lassign [lrange $path $at-1 $at+1] from device to
            if {![dict exists $left $device]} {
                error "device '$device' unknown or used twice in '$paths'"
            }
            set nets [dict get $left $device]
            if {[list $from $to] ne $nets && [list $to $from] ne $nets} {
                error "device '$device' between $from and $to, but its nets are $nets"
            }
            dict unset left $device
        }
    }
    if {[dict size $left]} {
        error "devices left out: [dict keys $left]"
    }
    return [llength $paths]
}

proc euler_error {body pattern} {
    expect_error [list uplevel 1 $body] $pattern
    expect_equal $::errorCode LINESLICE
}

test "parallel network: footed OR4 NMOS in one path" {
    set paths [::lineslice::euler::paths $euler_or4]
    expect_equal [euler_check $euler_or4 $paths] 1
    set paths [::lineslice::euler::paths $euler_or4 -start VSS]
    expect_equal [euler_check $euler_or4 $paths] 1
    expect_equal [lrange [lindex $paths 0] 0 2] {VSS MFOOT1 foot}
    expect_equal [lindex $paths 0 end] foot
    expect_equal $paths {{VSS MFOOT1 foot MA dynamic MB foot MC dynamic MD foot}}
}

test "parallel network with the output inverter's NMOS" {
    set edges [linsert $euler_or4 end {MNOUT Y VSS}]
    set paths [::lineslice::euler::paths $edges]
    expect_equal [euler_check $edges $paths] 1
    expect_equal [lsort [list [lindex $paths 0 0] [lindex $paths 0 end]]] {Y foot}
    set paths [::lineslice::euler::paths $edges -start foot]
    expect_equal [euler_check $edges $paths] 1
    expect_equal [lindex $paths 0 0] foot
    expect_equal [lrange [lindex $paths 0] end-2 end] {VSS MNOUT Y}
}

test "series network: footed AND2 from VSS to dynamic" {
    set paths [::lineslice::euler::paths $euler_and2 -start VSS]
    expect_equal [euler_check $euler_and2 $paths] 1
    expect_equal $paths {{VSS MFOOT1 foot MB middle MA dynamic}}
    set paths [::lineslice::euler::paths $euler_and2 -end VSS]
    expect_equal $paths {{dynamic MA middle MB foot MFOOT1 VSS}}
    set paths [::lineslice::euler::paths $euler_and2 -start VSS -end dynamic]
    expect_equal $paths {{VSS MFOOT1 foot MB middle MA dynamic}}
}

test "a star with four leaves needs two paths" {
    set paths [::lineslice::euler::paths $euler_star]
    expect_equal [euler_check $euler_star $paths] 2
    set paths [::lineslice::euler::paths $euler_star -start n3 -end n1]
    expect_equal [euler_check $euler_star $paths] 2
    expect_equal [lindex $paths 0 0] n3
    expect_equal [lindex $paths end end] n1
}

test "disconnected components: the sum of their fewest paths" {
    # a star (2), a circuit (1) and a self-loop (1)
    set edges [concat $euler_star {{MX p q} {MY q p} {MZ loop loop}}]
    set paths [::lineslice::euler::paths $edges]
    expect_equal [euler_check $edges $paths] 4
    set paths [::lineslice::euler::paths {{M1 a b} {M2 c d}} -start d -end b]
    expect_equal $paths {{d M2 c} {a M1 b}}
}

test "a self-loop is a device like any other" {
    set edges {{MA x y} {MB y y} {MC y z}}
    expect_equal [::lineslice::euler::paths $edges -start x] {{x MA y MB y MC z}}
    expect_equal [::lineslice::euler::paths {{MS n n}}] {{n MS n}}
}

test "a net that cannot begin or end a path fails, naming the net" {
    euler_error {::lineslice::euler::paths $euler_and2 -start foot} "*-start net 'foot' has even degree*"
    euler_error {::lineslice::euler::paths $euler_or4 -end dynamic} "*-end net 'dynamic' has even degree*"
    euler_error {::lineslice::euler::paths $euler_or4 -start nowhere} "*-start net 'nowhere' is on no device"
    euler_error {::lineslice::euler::paths $euler_and2 -start VSS -end VSS} "*both 'VSS'*"
    euler_error {::lineslice::euler::paths {{M1 a b} {M2 b a}} -start a -end b} "*-start 'a' and -end 'b'*"
    euler_error {::lineslice::euler::paths {{M1 a b} {M2 c d}} -start a -end b} "*-start 'a' and -end 'b' fall on one path*"
    euler_error {::lineslice::euler::paths $euler_or4 -begin VSS} "*usage*"
}

test "the same edges in another order give the same paths" {
    set shuffled {}
    foreach edge [lreverse $euler_or4] {
        lassign $edge device a b
        lappend shuffled [list $device $b $a]
    }
    lappend shuffled {MNOUT VSS Y}
    expect_equal [::lineslice::euler::paths $shuffled] [::lineslice::euler::paths [linsert $euler_or4 end {MNOUT Y VSS}]]
    set edges [concat $euler_star {{MX p q} {MY q p}}]
    expect_equal [::lineslice::euler::paths [lreverse $edges]] [::lineslice::euler::paths $edges]
}

test "garbled input fails" {
    euler_error {::lineslice::euler::paths {{MA dynamic foot} {MB foot}}} "lineslice euler: '*MB foot*' is not a {DEVICE NET1 NET2} triple"
    euler_error {::lineslice::euler::paths {{MA dynamic foot} {MB foot {}}}} "lineslice euler: *empty device or net name"
    euler_error {::lineslice::euler::paths {{MA dynamic foot} {MA foot VSS}}} "lineslice euler: device 'MA' appears twice"
    euler_error {::lineslice::euler::paths {}} "lineslice euler: no devices*"
    set unbalanced "\{MA a b"
    euler_error {::lineslice::euler::paths $unbalanced} "lineslice euler: the edge list is not a Tcl list"
}

if {!$::harness::in_runner} {
    summary
}
