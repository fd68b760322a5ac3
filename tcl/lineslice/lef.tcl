# LEF text: Magic's output tidied for routers, and the OpenROAD read test

namespace eval ::lineslice::lef {}

proc ::lineslice::lef::kit_tech_lef {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "lef: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

proc ::lineslice::lef::read_text {path} {
    if {![file isfile $path]} {
        error "lef: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Names of the ROUTING layers that a tech LEF defines, in its order
proc ::lineslice::lef::routing_layers {path} {
    set layers {}
    set layer {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> name]} {
            set layer $name
        } elseif {$layer ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $layer} {
            set layer {}
        } elseif {$layer ne "" && [regexp {^\s*TYPE\s+(\S+)\s*;} $line -> type] && $type eq "ROUTING"} {
            lappend layers $layer
        }
    }
    if {![llength $layers]} {
        error "lef: $path defines no routing layer"
    }
    return $layers
}

# Magic lists a pin's gate poly in its port, but no via of the kit reaches GatPoly, so a
# router can neither use that poly nor be blocked by it. We drop every port shape on a
# layer outside ROUTING rather than move it to OBS, and drop NOWIREEXTENSIONATPIN, which
# LEF 5.6 made obsolete. OBS is passed on as written. Anything not laid out the way Magic
# writes it is an error.
proc ::lineslice::lef::clean {text routing} {
    set num {-?[0-9]+(?:\.[0-9]+)?}
    set rect "^RECT( $num){4} ;\$"
    set polygon "^POLYGON( $num $num){3,} ;\$"
    set out {}
    set state top
    set macro {}
    set pin {}
    set number 0
    set finished 0

    foreach line [split $text \n] {
        incr number
        set statement [string trim $line]
        set keep 1
        set bad 0

        if {$finished} {
            set bad [expr {$statement ne "" && [string index $statement 0] ne "#"}]
        } elseif {$statement eq "" || [string index $statement 0] eq "#"} {
            # blank lines and comments pass
        } elseif {$state eq "top"} {
            if {[regexp {^NOWIREEXTENSIONATPIN (ON|OFF) ;$} $statement]} {
                set keep 0
            } elseif {[regexp {^MACRO (\S+)$} $statement -> macro]} {
                set state macro
            } elseif {$statement eq "END LIBRARY"} {
                set finished 1
            } elseif {![regexp {^(VERSION|DIVIDERCHAR|BUSBITCHARS) \S+ ;$} $statement]} {
                set bad 1
            }
        } elseif {$state eq "macro"} {
            if {[regexp {^PIN (\S+)$} $statement -> pin]} {
                set state pin
                set ports 0
            } elseif {$statement eq "OBS"} {
                set state obs
                set layer {}
            } elseif {$statement eq "END $macro"} {
                set state top
            } elseif {![regexp {^[A-Z]+ .* ;$} $statement]} {
                set bad 1
            }
        } elseif {$state eq "pin"} {
            if {$statement eq "PORT"} {
                set state port
                set layer {}
                set kept 0
                set pending {}
                incr ports
            } elseif {$statement eq "END $pin"} {
                if {!$ports} {
                    error "lef: pin $pin of $macro has no PORT"
                }
                set state macro
            } elseif {![regexp {^[A-Z]+ .* ;$} $statement]} {
                set bad 1
            }
        } elseif {$state eq "port"} {
            if {[regexp {^LAYER (\S+) ;$} $statement -> layer]} {
                set pending $line
                set keep 0
            } elseif {[regexp $rect $statement] || [regexp $polygon $statement]} {
                if {$layer eq ""} {
                    set bad 1
                } elseif {$layer in $routing} {
                    if {$pending ne ""} {
                        lappend out $pending
                        set pending {}
                    }
                    incr kept
                } else {
                    set keep 0
                }
            } elseif {$statement eq "END"} {
                if {!$kept} {
                    error "lef: pin $pin of $macro has no shape on a routing layer ([join $routing {, }]), so it cannot be reached"
                }
                set state pin
            } else {
                set bad 1
            }
        } else {
            if {$statement eq "END"} {
                set state macro
            } elseif {![regexp {^LAYER (\S+) ;$} $statement -> layer]} {
                set shape [expr {[regexp $rect $statement] || [regexp $polygon $statement]}]
                set bad [expr {$layer eq "" || !$shape}]
            }
        }

        if {$bad} {
            error "lef: line $number not understood: $statement"
        }
        if {$keep} {
            lappend out $line
        }
    }

    if {!$finished} {
        error "lef: text ends without END LIBRARY"
    }
    if {$macro eq ""} {
        error "lef: text holds no MACRO"
    }
    return [join $out \n]
}

# OpenROAD read test

proc ::lineslice::lef::read_script {tech lefs} {
    set lines {}
    foreach path [list $tech {*}$lefs] {
        lappend lines [list read_lef $path]
    }
    lappend lines {puts "lef-read: done"}
    return "[join $lines \n]\n"
}

# Problems in OpenROAD's output: every warning or error with the lines that follow it,
# a file without its "LEF file" line, a missing last line and a non-zero status
proc ::lineslice::lef::read_problems {output paths status} {
    set problems {}
    set lines [split $output \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string match {\[INFO *} $line] || ![regexp -nocase {\m(warning|error|critical)\M} $line]} {
            continue
        }

        # OpenROAD wraps a LEF parser message over more lines
        set message $line
        while {$index + 1 < [llength $lines]} {
            set next [lindex $lines $index+1]
            if {[string trim $next] eq "" || [string index $next 0] eq "\[" || $next eq "lef-read: done"} {
                break
            }
            append message " " [string trim $next]
            incr index
        }
        lappend problems $message
    }

    set reported {}
    foreach line $lines {
        if {[regexp {^\[INFO ODB-0227\] LEF file: (.*?)(?:, created .*)?$} $line -> path]} {
            lappend reported $path
        }
    }
    foreach path $paths {
        if {$path ni $reported} {
            lappend problems "OpenROAD did not report reading $path"
        }
    }
    if {[lsearch -exact $lines "lef-read: done"] < 0} {
        lappend problems "OpenROAD stopped before the end of the script"
    }
    if {$status != 0} {
        lappend problems "OpenROAD exited with status $status"
    }
    return $problems
}

# Reads TECH and then LEFS in OpenROAD and returns the problems, none for a clean read.
# OpenROAD's output is kept in WORK/openroad.log.
proc ::lineslice::lef::read_in_openroad {tech lefs work {openroad openroad}} {
    set paths [lmap path [list $tech {*}$lefs] {file normalize $path}]
    foreach path $paths {
        if {![file isfile $path]} {
            error "lef-read: no file $path"
        }
    }

    file mkdir $work
    set script [file join $work read_lef.tcl]
    set channel [open $script w]
    puts -nonewline $channel [read_script [lindex $paths 0] [lrange $paths 1 end]]
    close $channel

    set status 0
    if {[catch {exec $openroad -exit -no_init $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "lef-read: OpenROAD did not run ($openroad): $output"
        }
        set status [lindex $code 2]
    }
    set channel [open [file join $work openroad.log] w]
    puts $channel $output
    close $channel
    return [read_problems $output $paths $status]
}
