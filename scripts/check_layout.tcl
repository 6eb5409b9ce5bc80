package require Tcl 8.6

namespace eval check_layout {}

foreach part {read ring rows mim assembly} {
    source [file join [file dirname [file normalize [info script]]] check $part.tcl]
}
unset part

proc check_layout::units {mag ext} {
    set ports [dict get $ext ports]
    if {[llength $ports] == 0} {
        error "[dict get $ext path] has no port to compare with the .mag labels"
    }
    set extraction_unit [ext_unit $ext]
    set layout_unit [dict get $mag unit]
    set tolerance [expr {min($extraction_unit, $layout_unit) / 2.0}]
    set misplaced {}
    foreach port $ports {
        set box [lmap value [lrange $port 1 4] {expr {$value * $extraction_unit}}]
        set matched 0
        foreach label [dict get $mag labels] {
            if {[lindex $label 5] ne [lindex $port 0]} {
                continue
            }
            set distance 0.0
            foreach value $box corner [lrange $label 1 4] {
                set distance [expr {max($distance, abs($value - $corner * $layout_unit))}]
            }
            if {$distance < $tolerance} {
                set matched 1
                break
            }
        }
        if {!$matched} {
            lappend misplaced "[lindex $port 0] at ([join [lmap value $box {um $value}] {, }]) um"
        }
    }
    if {[llength $misplaced] > 0} {
        return [list FAIL "with the .ext unit of [um $extraction_unit] um (lscale [dict get $ext lscale]),\
            no .mag label of the same name lies at port [join $misplaced {; }]"]
    }
    return [list pass ".ext unit [um $extraction_unit] um puts each of the [llength $ports] ports\
        on a .mag label of its name"]
}

proc check_layout::netlist {ext subckt_ports} {
    set problems {}
    set devices [dict get $ext devices]
    if {[llength $devices] > 0} {
        set first [lindex $devices 0]
        lappend problems "the extraction holds [llength $devices] devices, the first\
            [dict get $first model] at ([dict get $first x], [dict get $first y])"
    }
    set extracted [lsort -unique [lmap port [dict get $ext ports] {lindex $port 0}]]
    set expected [lsort -unique $subckt_ports]
    set extra {}
    foreach port $extracted {
        if {$port ni $expected} {
            lappend extra $port
        }
    }
    set missing {}
    foreach port $expected {
        if {$port ni $extracted} {
            lappend missing $port
        }
    }
    if {[llength $extra] > 0} {
        lappend problems "extracted ports not in the .subckt: [join $extra {, }]"
    }
    if {[llength $missing] > 0} {
        lappend problems ".subckt ports not extracted: [join $missing {, }]"
    }
    if {[llength $problems] > 0} {
        return [list FAIL [join $problems {; }]]
    }
    return [list pass "no device, ports [join $extracted {, }] match the .subckt"]
}

proc check_layout::run {cell {build build}} {
    set folder [file join $build check $cell]
    set mag_path [file join $folder ${cell}_flat.mag]
    set ext_path [file join $folder ${cell}_flat.ext]
    set report_path [file join $build report $cell.tcl]
    set spice_path [file join $build spice $cell.spice]

    if {[catch {read_report $report_path} report]} {
        puts "FAIL report $cell: cannot run: $report"
        return 1
    }
    if {[dict get $report cell] ne $cell} {
        puts "FAIL report $cell: cannot run: $report_path describes cell [dict get $report cell]"
        return 1
    }
    if {[dict get $report generator] eq "assembly"} {
        return [assembly $cell $report $build $mag_path $ext_path]
    }

    set inputs [dict create report [list 0 $report]]
    foreach {name command} [list mag [list read_mag $mag_path] ext [list read_ext $ext_path] \
                               spice [list read_subckt_ports $spice_path $cell]] {
        set failed [catch $command value]
        dict set inputs $name [list $failed $value]
    }

    set checks {{units mag ext}}
    if {[llength [dict get $report ring]] > 0} {
        lappend checks {ring mag report}
    }
    if {[llength [dict get $report rows]] > 0} {
        lappend checks {dummies ext report} {order ext report}
    } elseif {[dict exists $report mim]} {
        lappend checks {mim ext report}
    } else {
        lappend checks {netlist ext spice}
    }

    set failures 0
    foreach check $checks {
        set name [lindex $check 0]
        set arguments {}
        set problem ""
        foreach input [lrange $check 1 end] {
            lassign [dict get $inputs $input] failed value
            if {$failed} {
                set problem $value
                break
            }
            lappend arguments $value
        }
        if {$problem eq "" && [catch {$name {*}$arguments} result]} {
            set problem $result
        }
        if {$problem ne ""} {
            puts "FAIL $name $cell: cannot run: $problem"
            incr failures
            continue
        }
        lassign $result status message
        puts "$status $name $cell: $message"
        if {$status ne "pass"} {
            incr failures
        }
    }
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 0} {
        puts stderr "usage: tclsh scripts/check_layout.tcl CELL ..."
        exit 1
    }
    set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
    set failures 0
    foreach cell $::argv {
        incr failures [check_layout::run $cell $build]
    }
    exit [expr {$failures > 0}]
}
