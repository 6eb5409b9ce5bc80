package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] operating_point.tcl]

namespace eval balance {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 850e6
    # bench, cell and the names of its ratio and sign
    variable modes {
        uncomp {cell balun_uncomp ratio uncomp_over_pred sign uncomp_sign}
        comp {cell balun ratio comp_over_pred sign comp_sign}
    }
}

# The fingers, the wiring and the capacitor devices on x of the cell, found
# in its netlist by their nets.
proc balance::fingers {netlist cell} {
    set subcircuits [operating_point::subcircuits $netlist]
    set devices [operating_point::flatten $subcircuits $cell xdut {vdd 0 iref in outp outn}]
    set found [operating_point::fingers $devices xdut.x in xdut.vcm]
    dict set found wiring [operating_point::wiring $devices xdut.x]
    dict set found capacitors [operating_point::capacitors $devices xdut.x]
    return $found
}

# Deck of one operating point and the converter's phase at 850 MHz.
proc balance::deck {header netlist cell found} {
    variable root
    variable frequency
    set lines [list "* balance of $cell at 850 MHz" ".include $header" ".include $netlist"]
    lappend lines {*}[operating_point::bench_elements $root $cell] ".control" "op"
    lappend lines {*}[operating_point::print_lines $found]
    lappend lines {*}[operating_point::converter_phase_lines $frequency] ".endc" ".end"
    return "[join $lines \n]\n"
}

# The ratio of the measured phase error to the prediction, both as
# magnitudes (finding R4 of the design review), and the sign of the error.
proc balance::figures {mode found log} {
    variable modes
    variable frequency
    if {![dict exists $modes $mode]} {
        error "mode $mode is neither uncomp nor comp"
    }
    set figures [operating_point::read_log $log]
    set point [operating_point::figures $found $figures xdut.x [dict get $found wiring]]
    set predicted [operating_point::predicted_deg [dict get $point cx] [dict get $point gm] $frequency]
    set measured [operating_point::value $figures conv_phase_deg]
    if {$predicted <= 0} {
        error "the prediction is $predicted deg, from Cx [dict get $point cx] F"
    }
    set names [dict get $modes $mode]
    return [dict create cx_ff [expr {[dict get $point cx] * 1e15}] gm_ms [expr {[dict get $point gm] * 1e3}] \
                overlap_ff [expr {[dict get $point overlap] * 1e15}] pred_deg $predicted \
                [dict get $names ratio] [expr {abs($measured) / $predicted}] \
                [dict get $names sign] [expr {$measured < 0 ? -1 : 1}]]
}

proc balance::run {mode} {
    variable modes
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; run this from signoff or give a netlist and a log"
        }
    }
    if {![dict exists $modes $mode]} {
        error "mode $mode is neither uncomp nor comp"
    }
    set cell [dict get $modes $mode cell]
    set found [fingers [operating_point::read_text $env(SIGNOFF_NETLIST)] $cell]
    set deck [file join $env(SIGNOFF_DIR) balance.spice]
    set channel [open $deck w]
    puts -nonewline $channel [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cell $found]
    close $channel
    # ngspice writes errors unbuffered, so they go apart from the values
    set log [file join $env(SIGNOFF_DIR) balance.out]
    set errors [file join $env(SIGNOFF_DIR) balance.err]
    if {[catch {exec ngspice -b $deck > $log 2> $errors}]} {
        error "ngspice failed on $deck, see $errors"
    }
    return [figures $mode $found $log]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [llength $::argv] {
            1 {
                set result [balance::run [lindex $::argv 0]]
            }
            4 {
                lassign $::argv mode netlist cell log
                set found [balance::fingers [operating_point::read_text $netlist] $cell]
                set result [balance::figures $mode $found $log]
            }
            default {
                error "usage: tclsh scripts/balance.tcl uncomp|comp ?NETLIST CELL LOG?"
            }
        }
    } message]
    if {$status} {
        puts stderr "balance: $message"
        exit 1
    }
    dict for {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
