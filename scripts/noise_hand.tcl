package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] size_balun.tcl]

namespace eval noise_hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 500e6
    variable boltzmann 1.380649e-23
    variable models [file join $sizing::kit continuous models_fet.spice]
    # FET values that the operating point prints for each finger
    variable values {id gm gds gmbs vdsat capbd capbs cgdo cgso cgg}
}

# complex numbers as {re im}

proc noise_hand::add {a b} {
    lassign $a p q
    lassign $b r s
    return [list [expr {$p + $r}] [expr {$q + $s}]]
}

proc noise_hand::scale {a factor} {
    lassign $a p q
    return [list [expr {$p * $factor}] [expr {$q * $factor}]]
}

proc noise_hand::inverse {a} {
    lassign $a p q
    set square [expr {$p * $p + $q * $q}]
    if {$square == 0} {
        error "no impedance: the admittance is zero"
    }
    return [list [expr {$p / $square}] [expr {-$q / $square}]]
}

proc noise_hand::magnitude_squared {a} {
    lassign $a p q
    return [expr {$p * $p + $q * $q}]
}

# netlist

# Every library cell's subcircuit, the compensation's included, and the
# balun's and the bias tree's.
proc noise_hand::schematic {} {
    variable root
    set params [keaprim::read_cell [file join $root cells $sizing::cell.tcl]]
    set generator [dict get $params generator]
    set p [keaprim::${generator}_check [dict remove $params generator]]
    return "[sizing::schematic][keaprim::spice::text [keaprim::${generator}_spice $sizing::cell $p]]"
}

# The one net that the given terminal of every device of a list is on.
proc noise_hand::common_net {devices terminal what} {
    set nets [lsort -unique [lmap device $devices {lindex [dict get $device nets] $terminal}]]
    if {[llength $nets] != 1} {
        error "$what is on [llength $nets] nets: [join $nets {, }]"
    }
    return [lindex $nets 0]
}

# The elements that the hand value is made of, found by their nets: M1 and
# M2 by their gates and x, the converter outputs as their drains, M4 and M5
# by their gates on op1 and on1 and their drains on outn and outp, and
# every FET, MIM device and bench capacitor with a terminal on one of the
# four nodes. A buffer coupled through capacitors has its gates on other
# nets, and is refused, because the hand value has no term for its bias
# resistors yet.
proc noise_hand::elements {netlist bench} {
    variable root
    set subcircuits [operating_point::subcircuits $netlist]
    set devices [operating_point::flatten $subcircuits balun xdut {vdd 0 iref in outp outn}]
    set found [operating_point::fingers $devices xdut.x in xdut.vcm]
    set on1 [common_net [dict get $found m1] 0 "the drain of M1"]
    set op1 [common_net [dict get $found m2] 0 "the drain of M2"]
    set nodes [dict create on1 $on1 op1 $op1 outn outn outp outp]
    set buffer [dict create m4 {} m5 {}]
    foreach device $devices {
        if {[dict get $device kind] ne "fet"} {
            continue
        }
        lassign [dict get $device nets] drain gate
        if {$gate eq $op1 && $drain eq "outn"} {
            dict lappend buffer m4 $device
        }
        if {$gate eq $on1 && $drain eq "outp"} {
            dict lappend buffer m5 $device
        }
    }
    foreach {name gate drain} [list M4 $op1 outn M5 $on1 outp] {
        if {[llength [dict get $buffer [string tolower $name]]] == 0} {
            error "no $name finger: no FET has its gate on $gate and its drain on $drain;\
                the hand value has no term for a buffer coupled otherwise"
        }
    }
    set on_nodes {}
    set capacitors {}
    foreach device $devices {
        set touches 0
        foreach net [dict get $device nets] {
            if {$net in [dict values $nodes]} {
                set touches 1
            }
        }
        if {!$touches} {
            continue
        }
        set path [dict get $device path]
        switch -- [dict get $device kind] {
            fet {
                set gate [lindex [dict get $device nets] 1]
                if {$gate in [dict values $nodes] && $device ni [concat [dict get $buffer m4] [dict get $buffer m5]]} {
                    error "$path has its gate on $gate, and the hand value has no term for it"
                }
                lappend on_nodes $device
            }
            capacitor {
                if {[llength [lsearch -all -inline -not -regexp [dict get $device nets] {^(0|in|vdd)$}]] != 1} {
                    error "$path is from [join [dict get $device nets] { to }]; the hand value takes a capacitor\
                        on one of its nodes only to vss, vdd or in"
                }
                lappend capacitors $device
            }
            resistor {
                if {[lsort [lrange [dict get $device nets] 0 1]] ni [lmap net [dict values $nodes] {lsort [list vdd $net]}]} {
                    error "$path is from [join [lrange [dict get $device nets] 0 1] { to }]; the hand value takes\
                        a resistor on one of its nodes only from vdd"
                }
            }
            default {
                error "[dict get $device path] ([dict get $device model]) is on a node of the hand value,\
                    which has no term for it"
            }
        }
    }
    set loads {}
    foreach line [operating_point::bench_elements $root balun $bench] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] eq "c" && [llength $words] >= 4} {
            lappend loads [dict create path [lindex $words 0] nets [lrange $words 1 2] \
                               value [operating_point::spice_number [lindex $words 3]]]
        }
    }
    return [dict create nodes $nodes m1 [dict get $found m1] m2 [dict get $found m2] \
                m4 [dict get $buffer m4] m5 [dict get $buffer m5] fets $on_nodes \
                capacitors $capacitors loads $loads]
}

# deck

proc noise_hand::fets {elements} {
    set paths {}
    set fets {}
    foreach device [concat [dict get $elements fets] [dict get $elements m1] [dict get $elements m2] \
                        [dict get $elements m4] [dict get $elements m5]] {
        if {[dict get $device path] ni $paths} {
            lappend paths [dict get $device path]
            lappend fets $device
        }
    }
    return $fets
}

# The kit's MIM subcircuit holds one capacitor, c1.
proc noise_hand::print_lines {elements} {
    variable values
    set lines {}
    set index 0
    foreach device [fets $elements] {
        foreach value $values {
            lappend lines "let f${index}_$value = [operating_point::vector $device $value]" \
                "echo \"f${index}_$value = \$&f${index}_$value\""
        }
        incr index
    }
    set index 0
    foreach device [dict get $elements capacitors] {
        lappend lines "let c$index = @c.[dict get $device path].c1\[capacitance\]" "echo \"c$index = \$&c$index\""
        incr index
    }
    foreach {name net} [concat vdd vdd [dict get $elements nodes]] {
        lappend lines "let v_$name = v($net)" "echo \"v_$name = \$&v_$name\""
    }
    return $lines
}

proc noise_hand::op_deck {header netlist elements} {
    variable root
    set lines [list "* operating point of the noise hand value" ".include $header" ".include $netlist"]
    lappend lines {*}[operating_point::bench_elements $root balun noise.spice] ".control" "op"
    lappend lines {*}[print_lines $elements] ".endc" ".end"
    return "[join $lines \n]\n"
}

# The noise bench as signoff runs it, after the header and the netlist.
proc noise_hand::noise_deck {header netlist} {
    variable root
    set text [operating_point::read_text [file join $root benches noise.spice]]
    set body [lrange [split $text \n] 1 end]
    return "[join [list "* noise bench" ".include $header" ".include $netlist" {*}$body] \n]\n"
}

# kit

# rnoia and rnoib of the holistic thermal noise model (BSIM4 tnoiMod 1) of
# a FET model of the kit, which must be the same in every bin.
proc noise_hand::noise_parameters {model} {
    variable models
    set inside 0
    set found [dict create tnoimod {} rnoia {} rnoib {}]
    foreach line [operating_point::spice_lines [operating_point::read_text $models]] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $model}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match .ends* $line]} {
            break
        }
        foreach key [dict keys $found] {
            foreach {-> value} [regexp -all -inline "\\m$key\\s*=\\s*(\\S+)" $line] {
                dict set found $key [lsort -unique [concat [dict get $found $key] [expr {double($value)}]]]
            }
        }
    }
    dict for {key list} $found {
        if {[llength $list] != 1} {
            error "$model gives $key [expr {[llength $list] ? "as [join $list {, }] in its bins" : "nowhere"}]\
                in $models"
        }
    }
    if {[dict get $found tnoimod] != 1} {
        error "$model has tnoimod [dict get $found tnoimod]; the hand value knows tnoimod 1 only"
    }
    return [dict remove $found tnoimod]
}

# figures

# The values of a finger from the log, by its index in the printed order.
proc noise_hand::finger {figures index} {
    variable values
    set finger [dict create]
    foreach value $values {
        dict set finger $value [operating_point::value $figures f${index}_$value]
    }
    return $finger
}

# Channel noise current density of a finger in A^2/Hz, as BSIM4 tnoiMod 1
# gives it between drain and source, 4kT (Vdseff / Id) ((rnoia (gm + gmbs)
# + gds)^2 - rnoib^2 (gm + gmbs + gds)^2), with Vdseff taken as Vdsat and
# the velocity saturation terms of rnoia and rnoib (tnoia, tnoib) left out.
proc noise_hand::channel {finger parameters kt4} {
    dict with finger {}
    set beta [dict get $parameters rnoia]
    set theta [dict get $parameters rnoib]
    if {$id <= 0 || $vdsat <= 0} {
        error "a finger has Id $id A and Vdsat $vdsat V, so it carries no channel noise that the hand value knows"
    }
    return [expr {$kt4 * $vdsat / $id * (pow($beta * ($gm + $gmbs) + $gds, 2) - pow($theta * ($gm + $gmbs + $gds), 2))}]
}

# Every term of the hand value from the operating point's log: its noise
# density at its node, the transfer to the differential output and the
# output density that they give, in V^2/Hz.
proc noise_hand::terms {elements log temperature} {
    variable frequency
    variable boltzmann
    set figures [operating_point::read_log $log]
    set kt4 [expr {4 * $boltzmann * ($temperature + 273.15)}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set nodes [dict get $elements nodes]
    set vdd [operating_point::value $figures v_vdd]

    # fingers by path
    set fingers [dict create]
    set index 0
    foreach device [fets $elements] {
        dict set fingers [dict get $device path] [finger $figures $index]
        incr index
    }
    set sums [dict create]
    foreach group {m1 m2 m4 m5} {
        set model [lsort -unique [lmap device [dict get $elements $group] {dict get $device model}]]
        if {[llength $model] != 1} {
            error "[string toupper $group] has fingers of [llength $model] models: [join $model {, }]"
        }
        set parameters [noise_parameters $model]
        set gm 0.0
        set noise 0.0
        foreach device [dict get $elements $group] {
            set finger [dict get $fingers [dict get $device path]]
            set gm [expr {$gm + [dict get $finger gm]}]
            set noise [expr {$noise + [channel $finger $parameters $kt4]}]
        }
        dict set sums $group [dict create gm $gm noise $noise]
    }

    # load, output conductance and current of every node
    set node_values [dict create]
    dict for {name net} $nodes {
        set current 0.0
        set conductance 0.0
        set capacitance 0.0
        foreach device [dict get $elements fets] {
            lassign [dict get $device nets] drain gate source
            set finger [dict get $fingers [dict get $device path]]
            if {$drain eq $net} {
                set current [expr {$current + [dict get $finger id]}]
                set conductance [expr {$conductance + [dict get $finger gds]}]
                set capacitance [expr {$capacitance + [dict get $finger capbd] + [dict get $finger cgdo]}]
            }
            if {$source eq $net} {
                set current [expr {$current - [dict get $finger id]}]
                set conductance [expr {$conductance + [dict get $finger gds]}]
                set capacitance [expr {$capacitance + [dict get $finger capbs] + [dict get $finger cgso]}]
            }
        }
        set index 0
        foreach device [dict get $elements capacitors] {
            if {$net in [dict get $device nets]} {
                set capacitance [expr {$capacitance + [operating_point::value $figures c$index]}]
            }
            incr index
        }
        foreach load [dict get $elements loads] {
            if {$net in [dict get $load nets]} {
                set capacitance [expr {$capacitance + [dict get $load value]}]
            }
        }
        set drop [expr {$vdd - [operating_point::value $figures v_$name]}]
        if {$current <= 0 || $drop <= 0} {
            error "the load of $net carries [format %.4g $current] A with [format %.4g $drop] V across it"
        }
        dict set node_values $name [dict create resistance [expr {$drop / $current}] \
                                        conductance $conductance capacitance $capacitance]
    }

    # the outputs
    set impedance [dict create]
    foreach name {outn outp} {
        dict with node_values $name {}
        dict set impedance $name [inverse [list [expr {1 / $resistance + $conductance}] [expr {$omega * $capacitance}]]]
    }

    # The buffer's gates load the converter outputs with their gate
    # capacitance and the Miller multiple of their drain overlap, with
    # the sources at the differential AC ground.
    foreach {name group output} {op1 m4 outn on1 m5 outp} {
        set gm [dict get $sums $group gm]
        set miller [expr {1 + $gm * [lindex [dict get $impedance $output] 0]}]
        foreach device [dict get $elements $group] {
            set finger [dict get $fingers [dict get $device path]]
            dict with node_values $name {
                set capacitance [expr {$capacitance + [dict get $finger cgg] + [dict get $finger cgso] \
                                           + $miller * [dict get $finger cgdo]}]
            }
        }
        dict with node_values $name {}
        dict set impedance $name [inverse [list [expr {1 / $resistance + $conductance}] [expr {$omega * $capacitance}]]]
    }

    set buffer_gm [expr {([dict get $sums m4 gm] + [dict get $sums m5 gm]) / 2}]
    set output [expr {([magnitude_squared [dict get $impedance outn]] + [magnitude_squared [dict get $impedance outp]]) / 2}]
    set buffer [expr {$buffer_gm * $buffer_gm * $output}]
    set pair [magnitude_squared [scale [add [dict get $impedance on1] [dict get $impedance op1]] 0.5]]

    # term, its density at its node in A^2/Hz and its transfer in V^2/A^2
    set terms {}
    foreach {term node} {R4 outn R5 outp} {
        lappend terms $term [expr {$kt4 / [dict get $node_values $node resistance]}] \
            [magnitude_squared [dict get $impedance $node]]
    }
    foreach {term group node} {M4 m4 outn M5 m5 outp} {
        lappend terms $term [dict get $sums $group noise] [magnitude_squared [dict get $impedance $node]]
    }
    foreach {term node} {R1 on1 R2 op1} {
        lappend terms $term [expr {$kt4 / [dict get $node_values $node resistance]}] \
            [expr {[magnitude_squared [dict get $impedance $node]] * $buffer}]
    }
    foreach {term group} {M1 m1 M2 m2} {
        lappend terms $term [dict get $sums $group noise] [expr {$pair * $buffer}]
    }
    set result [dict create]
    foreach {term density transfer} $terms {
        dict set result $term [dict create density $density transfer $transfer output [expr {$density * $transfer}]]
    }
    dict set result nodes $node_values
    dict set result impedance $impedance
    dict set result buffer_gm $buffer_gm
    return $result
}

# the hand value in nV/rtHz
proc noise_hand::total_nv {terms} {
    set sum 0.0
    dict for {term values} $terms {
        if {[dict exists $values output]} {
            set sum [expr {$sum + [dict get $values output]}]
        }
    }
    return [expr {1e9 * sqrt($sum)}]
}

# run

# Runs the operating point and the noise bench on the schematic at one
# point in the folder; returns the terms and the bench's figure.
proc noise_hand::run {folder corner temperature} {
    variable root
    file delete -force $folder
    set netlist [sizing::write_file [file join $folder netlist.spice] [schematic]]
    sizing::write_file [file join $folder header.spice] [sizing::header $corner $temperature]
    set elements [elements [operating_point::read_text $netlist] noise.spice]
    set op_log [sizing::run_batch [file join $folder op] [op_deck ../header.spice ../netlist.spice $elements]]
    set noise_log [sizing::run_batch [file join $folder noise] [noise_deck ../header.spice ../netlist.spice]]
    set terms [terms $elements $op_log $temperature]
    return [dict create terms $terms hand_nv [total_nv $terms] \
                onoise_nv [operating_point::value [operating_point::read_log $noise_log] onoise_nv]]
}

proc noise_hand::report {result} {
    set terms [dict get $result terms]
    set sum 0.0
    foreach term {R4 R5 M4 M5 R1 R2 M1 M2} {
        set sum [expr {$sum + [dict get $terms $term output]}]
    }
    puts [format "%-6s %14s %14s %12s %8s" term "density A2/Hz" "transfer V2/A2" "output nV" "share %"]
    foreach term {R4 R5 M4 M5 R1 R2 M1 M2} {
        dict with terms $term {}
        puts [format "%-6s %14.5g %14.5g %12.4f %8.2f" $term $density $transfer \
                  [expr {1e9 * sqrt($output)}] [expr {100 * $output / $sum}]]
    }
    puts ""
    puts [format "%-30s %12s %12s %10s" node "R, ohm" "C, fF" "|Z|, ohm"]
    foreach name {outn outp on1 op1} {
        dict with terms nodes $name {}
        puts [format "%-30s %12.2f %12.2f %10.2f" $name $resistance [expr {$capacitance * 1e15}] \
                  [expr {sqrt([magnitude_squared [dict get $terms impedance $name]])}]]
    }
    puts ""
    puts "hand_nv = [format %.5g [dict get $result hand_nv]]"
    puts "onoise_nv = [format %.5g [dict get $result onoise_nv]]"
    puts "ratio = [format %.4f [expr {[dict get $result onoise_nv] / [dict get $result hand_nv]}]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh scripts/noise_hand.tcl tt|ss|ff TEMP"
        exit 1
    }
    lassign $::argv corner temperature
    if {[catch {noise_hand::report [noise_hand::run [file join $noise_hand::root build noise_hand ${corner}_$temperature] \
                                        $corner $temperature]} message]} {
        puts stderr "noise_hand: $message"
        exit 1
    }
}
