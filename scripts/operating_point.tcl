package require Tcl 8.6

namespace eval operating_point {
    # FET values that the decks print for each finger on x or in the pair
    variable values {capbs capbd cbs cbd gm gmbs cgdo cgso cgd}
    # Decks run outside signoff take the start-up settings that signoff gives
    # ngspice for sky130, because the HSPICE compatibility mode alone moves
    # the converter's phase at 850 MHz by 0.27 deg at ss, 65 C.
    variable spice_init {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
    # The kit's MIM subcircuits each hold one capacitor c1 between their two
    # ports. The deck reads the value of no other kit capacitor.
    variable capacitor_elements {sky130_fd_pr__cap_mim_m3_1 c1 sky130_fd_pr__cap_mim_m3_2 c1}
}

proc operating_point::spice_init {} {
    variable spice_init
    return "[join $spice_init \n]\n"
}

# netlist

# Lines of a SPICE text with continuations joined and comments dropped, in
# lower case as ngspice reads them.
proc operating_point::spice_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim [regsub {[;$].*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Subcircuits of a netlist text: name, then ports and body lines.
proc operating_point::subcircuits {text} {
    set subcircuits [dict create]
    set current {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                dict set subcircuits $current [dict create ports $ports body {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends without a subcircuit"
                }
                set current {}
            }
            default {
                if {$current ne ""} {
                    dict with subcircuits $current {
                        lappend body $line
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $subcircuits
}

# The deck's name of a net of a cell instance. A port takes the net that
# connect maps it to, a piece of a port after resistance extraction
# (PORT__N) a piece of that net, and an inner net is named path.net, so
# that the pieces of x keep the form x__N.
proc operating_point::net_name {map path net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    set cut [string first __ $net]
    if {$cut > 0 && [dict exists $map [string range $net 0 $cut-1]]} {
        return "[dict get $map [string range $net 0 $cut-1]][string range $net $cut end]"
    }
    return $path.$net
}

# Every device of a cell with its hierarchy expanded: kind (fet, capacitor,
# resistor or other), path as ngspice names the instance, model and nets in
# the deck's names as net_name gives them.
proc operating_point::flatten {subcircuits cell path connect} {
    if {![dict exists $subcircuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set ports [dict get $subcircuits $cell ports]
    if {[llength $connect] != [llength $ports]} {
        error "$cell has [llength $ports] ports, the instance $path gives [llength $connect] nets"
    }
    set map [dict create]
    foreach port $ports net $connect {
        dict set map $port $net
    }
    set devices {}
    foreach line [dict get $subcircuits $cell body] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set positional [lsearch -all -inline -not [lrange $words 1 end] *=*]
        switch -- [string index $name 0] {
            x {
                set model [lindex $positional end]
                set nets {}
                foreach net [lrange $positional 0 end-1] {
                    lappend nets [net_name $map $path $net]
                }
                if {[dict exists $subcircuits $model]} {
                    lappend devices {*}[flatten $subcircuits $model $path.$name $nets]
                    continue
                }
                set kind other
                if {[string match *fet* $model]} {
                    set kind fet
                } elseif {[string match *cap* $model]} {
                    set kind capacitor
                } elseif {[string match *res* $model]} {
                    set kind resistor
                }
                lappend devices [dict create kind $kind path $path.$name model $model nets $nets]
            }
            c {
                set nets {}
                foreach net [lrange $positional 0 1] {
                    lappend nets [net_name $map $path $net]
                }
                lappend devices [dict create kind wiring path $path.$name model {} nets $nets \
                                     value [spice_number [lindex $positional 2]]]
            }
        }
    }
    return $devices
}

# A SPICE number with its scale suffix, in SI units.
proc operating_point::spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?[a-z]*$} \
              [string tolower $word] -> mantissa suffix]} {
        error "$word is no SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# whether a net is the given one or a piece of it after resistance extraction
proc operating_point::on_net {net name} {
    return [expr {$net eq $name || [string match ${name}__* $net]}]
}

# FET fingers found by their nets: those with a drain or source on x, and
# the pair's fingers, M1 with its gate on the input and M2 with its gate on
# vcm, each with a terminal on x. An extracted netlist names drain and
# source of a finger either way, so the terminal on x may be either, and
# each of the three nets may be in pieces.
proc operating_point::fingers {devices x input vcm} {
    set on_x {}
    set m1 {}
    set m2 {}
    foreach device $devices {
        if {[dict get $device kind] ne "fet"} {
            continue
        }
        lassign [dict get $device nets] drain gate source
        if {![on_net $drain $x] && ![on_net $source $x]} {
            continue
        }
        lappend on_x $device
        if {[on_net $gate $input]} {
            lappend m1 $device
        }
        if {[on_net $gate $vcm]} {
            lappend m2 $device
        }
    }
    if {[llength $on_x] == 0} {
        error "no FET has its drain or source on $x"
    }
    foreach {name list} [list M1 $m1 M2 $m2] {
        if {[llength $list] == 0} {
            error "no $name finger: no FET has its drain or source on $x and its gate on\
                [expr {$name eq "M1" ? $input : $vcm}]"
        }
    }
    return [dict create on_x $on_x m1 $m1 m2 $m2]
}

# wiring capacitance from the netlist's capacitors on x or its pieces
proc operating_point::wiring {devices x} {
    set sum 0.0
    foreach device $devices {
        if {[dict get $device kind] ne "wiring"} {
            continue
        }
        lassign [dict get $device nets] a b
        if {[on_net $a $x] != [on_net $b $x]} {
            set sum [expr {$sum + [dict get $device value]}]
        }
    }
    return $sum
}

# Capacitor devices with one terminal on x or its pieces, which load x as
# its wiring does. A device on x whose capacitance the deck cannot read is
# refused rather than left out of Cx.
proc operating_point::capacitors {devices x} {
    variable capacitor_elements
    set found {}
    foreach device $devices {
        if {[dict get $device kind] ne "capacitor"} {
            continue
        }
        set on_x [lmap net [dict get $device nets] {on_net $net $x}]
        if {1 ni $on_x || 0 ni $on_x} {
            continue
        }
        set model [dict get $device model]
        if {![dict exists $capacitor_elements $model] || [llength $on_x] != 2} {
            error "Cx cannot read the capacitance of [dict get $device path], a $model on\
                [join [dict get $device nets] {, }], because it reads [join [dict keys $capacitor_elements] { and }]\
                of two terminals only"
        }
        lappend found $device
    }
    return $found
}

# deck

# The ngspice vector of one value of a FET finger, whose model is a kit
# subcircuit around one M device.
proc operating_point::vector {device value} {
    return "@m.[dict get $device path].m[dict get $device model]\[$value\]"
}

# The ngspice vector of the capacitance of a capacitor device, that of the
# kit's capacitor inside it, which holds any multiplier m of the instance.
proc operating_point::capacitor_vector {device} {
    variable capacitor_elements
    return "@c.[dict get $device path].[dict get $capacitor_elements [dict get $device model]]\[capacitance\]"
}

# Control lines that print every value of every finger, as fK_VALUE, and
# the capacitance of every capacitor device on x, as cK_capacitance.
proc operating_point::print_lines {found} {
    variable values
    set lines {}
    set seen {}
    set index 0
    foreach group {on_x m1 m2} {
        foreach device [dict get $found $group] {
            set path [dict get $device path]
            if {$path in $seen} {
                continue
            }
            lappend seen $path
            foreach value $values {
                lappend lines "let f${index}_$value = [vector $device $value]" \
                    "echo \"f${index}_$value = \$&f${index}_$value\""
            }
            incr index
        }
    }
    set index 0
    foreach device [dict get $found capacitors] {
        lappend lines "let c${index}_capacitance = [capacitor_vector $device]" \
            "echo \"c${index}_capacitance = \$&c${index}_capacitance\""
        incr index
    }
    return $lines
}

# The finger paths in the order that print_lines numbers them.
proc operating_point::finger_order {found} {
    set seen {}
    foreach group {on_x m1 m2} {
        foreach device [dict get $found $group] {
            if {[dict get $device path] ni $seen} {
                lappend seen [dict get $device path]
            }
        }
    }
    return $seen
}

# log

proc operating_point::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# whether a word is a decimal number of finite value
proc operating_point::finite {word} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word] && abs($word) != Inf}]
}

# Values printed as "name = number"; a value that is no finite number, or a
# name printed twice, is an error.
proc operating_point::read_log {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![finite $value]} {
            error "$path gives $name as $value, which is no number"
        }
        if {[dict exists $figures $name]} {
            error "$path gives $name twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc operating_point::value {figures name} {
    if {![dict exists $figures $name]} {
        error "the log has no $name"
    }
    return [dict get $figures $name]
}

# Cx, gm, gmb, Cgd and the overlap on x from a log. Cx sums the junction
# capacitance of every finger terminal on x, capbs for a source and capbd
# for a drain, the capacitor devices on x and the wiring. The names of the
# junction values can be changed to show what an intrinsic capacitance such
# as cbs would give instead. The overlap is the gate overlap capacitance to
# x of every finger on x outside the pair, which equation 2-6 leaves out.
proc operating_point::figures {found figures x wiring {source_value capbs} {drain_value capbd}} {
    set order [finger_order $found]
    set index [dict create]
    foreach path $order {
        dict set index $path [lsearch -exact $order $path]
    }
    set pair [lmap device [concat [dict get $found m1] [dict get $found m2]] {dict get $device path}]
    set capacitors 0.0
    set number 0
    foreach device [dict get $found capacitors] {
        set capacitance [value $figures c${number}_capacitance]
        if {$capacitance <= 0} {
            error "[dict get $device path] on $x has a capacitance of $capacitance F"
        }
        set capacitors [expr {$capacitors + $capacitance}]
        incr number
    }
    set cx [expr {$wiring + $capacitors}]
    set gate_overlap 0.0
    foreach device [dict get $found on_x] {
        set k [dict get $index [dict get $device path]]
        lassign [dict get $device nets] drain gate source
        if {[on_net $source $x]} {
            set cx [expr {$cx + [value $figures f${k}_$source_value]}]
        }
        if {[on_net $drain $x]} {
            set cx [expr {$cx + [value $figures f${k}_$drain_value]}]
        }
        # gate overlap to x of the tail and of any dummy on x
        if {[dict get $device path] ni $pair} {
            if {[on_net $drain $x]} {
                set gate_overlap [expr {$gate_overlap + [value $figures f${k}_cgdo]}]
            }
            if {[on_net $source $x]} {
                set gate_overlap [expr {$gate_overlap + [value $figures f${k}_cgso]}]
            }
        }
    }
    set sums [dict create]
    foreach group {m1 m2} {
        foreach name {gm gmbs cgd} {
            dict set sums $group $name 0.0
        }
        foreach device [dict get $found $group] {
            set k [dict get $index [dict get $device path]]
            dict set sums $group gm [expr {[dict get $sums $group gm] + [value $figures f${k}_gm]}]
            dict set sums $group gmbs [expr {[dict get $sums $group gmbs] + [value $figures f${k}_gmbs]}]
            # Take the drain overlap from cgso for a finger whose drain is
            # named on x, because ngspice gives cgdo for the terminal named
            # drain but cgd, dQg/dVd, for the terminal that conducts as drain.
            set overlap cgdo
            if {[on_net [lindex [dict get $device nets] 0] $x]} {
                set overlap cgso
            }
            set cgd [expr {[value $figures f${k}_$overlap] - [value $figures f${k}_cgd]}]
            dict set sums $group cgd [expr {[dict get $sums $group cgd] + $cgd}]
        }
    }
    set gm [dict get $sums m2 gm]
    if {$gm <= 0} {
        error "M2 has no transconductance"
    }
    return [dict create cx $cx wiring $wiring capacitors $capacitors gm $gm gmb_over_gm [expr {[dict get $sums m2 gmbs] / $gm}] \
                cgd [dict get $sums m1 cgd] overlap $gate_overlap fingers [llength [dict get $found on_x]]]
}

proc operating_point::degrees {radians} {
    return [expr {$radians * 180 / acos(-1)}]
}

# Equation 2-6 of the thesis, the phase error that Cx gives, w Cx / gm.
proc operating_point::predicted_deg {cx gm frequency} {
    return [degrees [expr {2 * acos(-1) * $frequency * $cx / $gm}]]
}

# Equation 2-10, the phase error of the gate-drain feed-forward, 2 w Cgd / gm.
proc operating_point::gate_drain_deg {cgd gm frequency} {
    return [degrees [expr {2 * 2 * acos(-1) * $frequency * $cgd / $gm}]]
}

# bench

# The element lines of a bench, the ac bench unless told, before its
# control block, with the device under test made an instance of the given
# cell.
proc operating_point::bench_elements {root cell {bench ac.spice}} {
    set channel [open [file join $root benches $bench] r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[string match .control* $line]} {
            break
        }
        if {[regexp -nocase {^xdut\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set line [join [lreplace $words end end $cell]]
        }
        lappend lines $line
    }
    return $lines
}

# Control lines that print the converter's phase error at one frequency as
# conv_phase_deg, Phase(op1) - Phase(on1) + 180 deg wrapped into (-180, 180].
proc operating_point::converter_phase_lines {frequency} {
    return [list "ac lin 1 $frequency $frequency" \
                "let conv_phase = (ph(v(xdut.op1)) - ph(v(xdut.on1))) * 180 / pi + 180" \
                "let conv_phase = conv_phase - 360 * ceil((conv_phase - 180) / 360)" \
                "let conv_phase_deg = conv_phase" \
                {echo "conv_phase_deg = $&conv_phase_deg"}]
}
