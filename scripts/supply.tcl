package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] operating_point.tcl]

namespace eval supply {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell balun
    variable x xdut.x
    variable outputs {outp outn}
    # M1 and M2, the fingers on x that are not the converter's tail
    variable pair_gates {in xdut.vcm}
}

# A net without the piece suffix that resistance extraction gives it.
proc supply::whole_net {net} {
    set start [expr {[string last . $net] + 1}]
    set cut [string first __ $net $start]
    if {$cut > $start} {
        return [string range $net 0 $cut-1]
    }
    return $net
}

proc supply::on_any {net names} {
    foreach name $names {
        if {[operating_point::on_net $net $name]} {
            return 1
        }
    }
    return 0
}

# Every FET finger with its drain or source on the net, leaving out those
# whose path is in skip and those whose gate is on one of gates.
proc supply::fingers_on {devices net skip gates} {
    set found {}
    foreach device $devices {
        if {[dict get $device kind] ne "fet" || [dict get $device path] in $skip} {
            continue
        }
        lassign [dict get $device nets] drain gate source
        if {![operating_point::on_net $drain $net] && ![operating_point::on_net $source $net]} {
            continue
        }
        if {[on_any $gate $gates]} {
            continue
        }
        lappend found $device
    }
    return $found
}

# The buffer pair, every FET finger with its drain or source on an output,
# and the one net that holds their other terminals. A finger whose gate is
# on that other net is a dummy and is left out.
proc supply::buffer_pair {devices} {
    variable outputs
    set pair {}
    set tails {}
    set sides [dict create]
    foreach device $devices {
        if {[dict get $device kind] ne "fet"} {
            continue
        }
        lassign [dict get $device nets] drain gate source
        set output {}
        foreach {near far} [list $drain $source $source $drain] {
            foreach name $outputs {
                if {[operating_point::on_net $near $name] && ![on_any $far $outputs]} {
                    set output $name
                    set other $far
                }
            }
        }
        if {$output eq "" || [whole_net $gate] eq [whole_net $other]} {
            continue
        }
        lappend pair $device
        dict set sides $output 1
        if {[whole_net $other] ni $tails} {
            lappend tails [whole_net $other]
        }
    }
    foreach name $outputs {
        if {![dict exists $sides $name]} {
            error "no buffer pair: no FET has its drain or source on $name"
        }
    }
    if {[llength $tails] != 1} {
        error "the buffer pair's sources are on [llength $tails] nets, [join $tails {, }]"
    }
    set tail [lindex $tails 0]
    if {$tail in {0 vdd}} {
        error "the buffer pair's sources are on $tail, which is no tail"
    }
    return [list $pair $tail]
}

# The fingers of both tails, found in the netlist by their nets.
proc supply::fingers {netlist} {
    variable cell
    variable x
    variable pair_gates
    set subcircuits [operating_point::subcircuits $netlist]
    set devices [operating_point::flatten $subcircuits $cell xdut {vdd 0 iref in outp outn}]
    set converter [fingers_on $devices $x {} $pair_gates]
    if {[llength $converter] == 0} {
        error "no tail finger: every FET with its drain or source on $x has its gate on\
            [join $pair_gates { or }]"
    }
    lassign [buffer_pair $devices] pair tail
    set buffer [fingers_on $devices $tail [lmap device $pair {dict get $device path}] {}]
    if {[llength $buffer] == 0} {
        error "no tail finger: no FET but the buffer pair has its drain or source on $tail"
    }
    return [dict create converter [dict create net $x fingers $converter] \
                buffer [dict create net $tail fingers $buffer]]
}

# Deck of one operating point that prints id and vds of every tail finger
# and the current of the vdd source. The values are printed with print
# rather than echo, because echo gives six digits and print the numdgt of
# signoff's start-up lines, so that tests can hold the sums to the current
# of a 0 V source closer than six digits allow.
proc supply::deck {header netlist found} {
    variable root
    variable cell
    set lines [list "* supply current of $cell by tails" ".include $header" ".include $netlist"]
    lappend lines {*}[operating_point::bench_elements $root $cell] ".control" "op"
    foreach group {converter buffer} {
        set index 0
        foreach device [dict get $found $group fingers] {
            foreach value {id vds} {
                set name ${group}_${index}_$value
                lappend lines "let $name = [operating_point::vector $device $value]" "print $name"
            }
            incr index
        }
    }
    lappend lines "let vdd_current = i(vdd)" "print vdd_current" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The current that a finger draws from the net. ngspice gives id in the
# sense in which the finger conducts, so it stays positive when drain and
# source are named the other way round, while vds changes sign. The current
# into the named drain is therefore id with the sign of vds.
proc supply::drawn {device net id vds} {
    lassign [dict get $device nets] drain gate source
    set into_drain [expr {$vds < 0 ? -$id : $id}]
    set current 0.0
    if {[operating_point::on_net $drain $net]} {
        set current [expr {$current + $into_drain}]
    }
    if {[operating_point::on_net $source $net]} {
        set current [expr {$current - $into_drain}]
    }
    return $current
}

proc supply::figures {found log} {
    set figures [operating_point::read_log $log]
    set tails [dict create]
    foreach group {converter buffer} {
        set sum 0.0
        set index 0
        foreach device [dict get $found $group fingers] {
            set id [operating_point::value $figures ${group}_${index}_id]
            set vds [operating_point::value $figures ${group}_${index}_vds]
            set sum [expr {$sum + [drawn $device [dict get $found $group net] $id $vds]}]
            incr index
        }
        dict set tails $group $sum
    }
    set idd [expr {-[operating_point::value $figures vdd_current]}]
    set converter [dict get $tails converter]
    set buffer [dict get $tails buffer]
    return [dict create converter_tail_ma [expr {$converter * 1e3}] buffer_tail_ma [expr {$buffer * 1e3}] \
                rest_ma [expr {($idd - $converter - $buffer) * 1e3}] idd_ma [expr {$idd * 1e3}]]
}

proc supply::run {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; run this from signoff or give a netlist and a log"
        }
    }
    if {![file isfile $env(SIGNOFF_HEADER)]} {
        error "missing file $env(SIGNOFF_HEADER)"
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        error "missing folder $env(SIGNOFF_DIR)"
    }
    set found [fingers [operating_point::read_text $env(SIGNOFF_NETLIST)]]
    set deck [file join $env(SIGNOFF_DIR) supply.spice]
    set channel [open $deck w]
    puts -nonewline $channel [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $found]
    close $channel
    # ngspice writes errors unbuffered, so they go apart from the values
    set log [file join $env(SIGNOFF_DIR) supply.out]
    set errors [file join $env(SIGNOFF_DIR) supply.err]
    if {[catch {exec ngspice -b $deck > $log 2> $errors}]} {
        error "ngspice failed on $deck, see $errors"
    }
    return [figures $found $log]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [llength $::argv] {
            0 {
                set result [supply::run]
            }
            2 {
                lassign $::argv netlist log
                set result [supply::figures [supply::fingers [operating_point::read_text $netlist]] $log]
            }
            default {
                error "usage: tclsh scripts/supply.tcl ?NETLIST LOG?"
            }
        }
    } message]
    if {$status} {
        puts stderr "supply: $message"
        exit 1
    }
    dict for {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
