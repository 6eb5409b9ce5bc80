package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] operating_point.tcl]

namespace eval route_resistance {
    variable kinds {fet {nfet pfet} resistor {res_}}
}

proc route_resistance::piece_of {node net} {
    return [expr {$node eq $net || [string match ${net}__* $node]}]
}

# The resistors among the pieces of net and the device terminals of a kind
# on them, from a flat subcircuit that Magic extracted with wire
# resistance. A resistor whose value is no positive number fails.
proc route_resistance::read {text cell net kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "kind $kind is neither fet nor resistor"
    }
    set subcircuits [operating_point::subcircuits $text]
    if {![dict exists $subcircuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    if {$net ni [dict get $subcircuits $cell ports]} {
        error "$net is no port of $cell"
    }
    set resistors {}
    set terminals {}
    foreach line [dict get $subcircuits $cell body] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            r* {
                lassign $words name a b value
                if {![piece_of $a $net] && ![piece_of $b $net]} {
                    continue
                }
                if {![piece_of $a $net] || ![piece_of $b $net]} {
                    error "$name joins $a to $b, another net"
                }
                if {![string is double -strict $value] || $value <= 0} {
                    error "$name has no positive value: $line"
                }
                lappend resistors [list $a $b $value]
            }
            x* {
                set positional [lsearch -all -inline -not [lrange $words 1 end] *=*]
                set model [lindex $positional end]
                set matched 0
                foreach part [dict get $kinds $kind] {
                    if {[string first $part $model] >= 0} {
                        set matched 1
                    }
                }
                if {!$matched} {
                    continue
                }
                foreach node [lrange $positional 0 end-1] {
                    if {[piece_of $node $net] && $node ni $terminals} {
                        lappend terminals $node
                    }
                }
            }
        }
    }
    if {[llength $terminals] == 0} {
        error "no $kind terminal lies on $net"
    }
    return [dict create resistors $resistors terminals $terminals]
}

# The resistance from the port node to all terminals joined into one node,
# by nodal analysis with a current of 1 A into the port.
proc route_resistance::effective {net resistors terminals} {
    if {$net in $terminals} {
        return 0.0
    }
    set index [dict create]
    foreach node [concat [list $net] [lmap resistor $resistors {lrange $resistor 0 1}]] {
        foreach piece $node {
            if {$piece in $terminals || [dict exists $index $piece]} {
                continue
            }
            dict set index $piece [dict size $index]
        }
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach resistor $resistors {
        lassign $resistor a b value
        set conductance [expr {1.0 / $value}]
        set ends {}
        foreach node [list $a $b] {
            lappend ends [expr {$node in $terminals ? -1 : [dict get $index $node]}]
        }
        lassign $ends i j
        if {$i == $j} {
            continue
        }
        foreach {p q} [list $i $j $j $i] {
            if {$p < 0} {
                continue
            }
            lset matrix $p $p [expr {[lindex $matrix $p $p] + $conductance}]
            if {$q >= 0} {
                lset matrix $p $q [expr {[lindex $matrix $p $q] - $conductance}]
            }
        }
    }
    lset matrix 0 $size 1.0

    # Gaussian elimination with partial pivoting. A node that no resistor
    # ties to the terminals leaves the matrix singular.
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-15} {
            error "a piece of $net has no resistive path to the terminals"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set lead [lindex $matrix $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $lead $column]}]
            if {$factor == 0} {
                continue
            }
            set line [lindex $matrix $row]
            for {set k $column} {$k <= $size} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $lead $k]}]
            }
            lset matrix $row $line
        }
    }
    set voltages [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $voltages $k]}]
        }
        lset voltages $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return [lindex $voltages 0]
}

proc route_resistance::run {path cell net kind} {
    set found [read [operating_point::read_text $path] $cell $net $kind]
    return [effective $net [dict get $found resistors] [dict get $found terminals]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh scripts/route_resistance.tcl NETLIST CELL NET fet|resistor"
        exit 2
    }
    if {[catch {route_resistance::run {*}$::argv} result]} {
        puts stderr "route_resistance: $result"
        exit 1
    }
    lassign $::argv path cell net kind
    puts "$net to its $kind terminals = [format %.4f $result] ohm"
}
