package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] operating_point.tcl]

namespace eval port_capacitance {
    # Magic ties the substrate of a cell without a substrate port to
    # ground through this node.
    variable substrate untied_substrate
}

# Wiring capacitance of an extracted cell summed over each pair of ports,
# in fF. Nets that are no port count as inner, the substrate node as
# substrate, and capacitance between two inner nets is left out.
proc port_capacitance::pairs {text} {
    variable substrate
    set subcircuits [operating_point::subcircuits $text]
    if {[dict size $subcircuits] != 1} {
        error "the netlist defines [dict size $subcircuits] subcircuits, not one"
    }
    set cell [lindex [dict keys $subcircuits] 0]
    set ports [dict get $subcircuits $cell ports]
    set sums [dict create]
    set count 0
    foreach line [dict get $subcircuits $cell body] {
        if {![string match c* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "capacitor line without two nets and a value: $line"
        }
        lassign $words name first second value
        set farads [operating_point::spice_number $value]
        if {$farads < 0} {
            error "negative capacitance in $line"
        }
        set ends {}
        foreach net [list $first $second] {
            if {$net in $ports} {
                lappend ends $net
            } elseif {$net eq $substrate} {
                lappend ends substrate
            } else {
                lappend ends inner
            }
        }
        if {$ends eq {inner inner}} {
            continue
        }
        incr count
        set key [lsort $ends]
        if {![dict exists $sums $key]} {
            dict set sums $key 0.0
        }
        dict set sums $key [expr {[dict get $sums $key] + $farads * 1e15}]
    }
    if {$count == 0} {
        error "$cell has no wiring capacitance on a port"
    }
    return [dict create cell $cell ports $ports pairs $sums]
}

proc port_capacitance::report {result} {
    set lines {}
    dict for {key value} [dict get $result pairs] {
        lappend lines [format "%-20s %-14s %-14s %9.2f" [dict get $result cell] {*}$key $value]
    }
    return [lsort $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/port_capacitance.tcl EXTRACTED.spice ..."
        exit 2
    }
    puts [format "%-20s %-14s %-14s %9s" cell net net fF]
    foreach path $argv {
        if {[catch {port_capacitance::pairs [operating_point::read_text $path]} result]} {
            puts stderr "port_capacitance: $path: $result"
            exit 1
        }
        puts [join [port_capacitance::report $result] \n]
    }
}
