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

proc noise_hand::multiply {a b} {
    lassign $a p q
    lassign $b r s
    return [list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]]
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

# The other end of a resistor or capacitor from the given net.
proc noise_hand::other_end {device net} {
    lassign [dict get $device nets] a b
    return [expr {$a eq $net ? $b : $a}]
}

# Chains of resistors in series from a buffer gate to vdd, each a list of
# its segments from the gate. A net inside a chain must join its two
# segments and nothing else.
proc noise_hand::bias_chains {devices gate} {
    set chains {}
    foreach device $devices {
        if {[dict get $device kind] ne "resistor" || $gate ni [lrange [dict get $device nets] 0 1]} {
            continue
        }
        set chain [list $device]
        set net [other_end $device $gate]
        while {$net ne "vdd"} {
            set paths [lmap segment $chain {dict get $segment path}]
            set touching {}
            foreach other $devices {
                if {$net in [dict get $other nets] && [dict get $other path] ni $paths} {
                    lappend touching $other
                }
            }
            set next [lindex $touching 0]
            if {[llength $touching] != 1 || [dict get $next kind] ne "resistor" \
                    || $net ni [lrange [dict get $next nets] 0 1] || $net eq [lindex [dict get $next nets] 2]} {
                error "[dict get [lindex $chain end] path] leads from $gate to $net, which is not the inner net\
                    of a resistor chain to vdd; the hand value takes a resistor on a buffer gate only in such a chain"
            }
            lappend chain $next
            set net [other_end $next $net]
        }
        lappend chains $chain
    }
    return $chains
}

# The elements that the hand value is made of, found by their nets: M1 and
# M2 by their gates and x, the converter outputs as their drains, M4 and M5
# by their drains on outn and outp, and every FET, MIM device and bench
# capacitor with a terminal on one of these nodes. The gate of M4 must be
# on op1 or coupled to it through capacitors, that of M5 likewise to on1.
# A coupled gate is a node of its own, biased from vdd through resistor
# chains.
proc noise_hand::elements {netlist bench} {
    variable root
    set subcircuits [operating_point::subcircuits $netlist]
    set devices [operating_point::flatten $subcircuits balun xdut {vdd 0 iref in outp outn}]
    set found [operating_point::fingers $devices xdut.x in xdut.vcm]
    set on1 [common_net [dict get $found m1] 0 "the drain of M1"]
    set op1 [common_net [dict get $found m2] 0 "the drain of M2"]
    set nodes [dict create on1 $on1 op1 $op1 outn outn outp outp]

    # buffer by its drains
    set buffer [dict create m4 {} m5 {}]
    foreach device $devices {
        if {[dict get $device kind] eq "fet"} {
            switch -- [lindex [dict get $device nets] 0] {
                outn {dict lappend buffer m4 $device}
                outp {dict lappend buffer m5 $device}
            }
        }
    }

    # each gate on its converter output or coupled to it
    set sides [dict create]
    set gates [dict create]
    foreach {group output converter gate_name} {m4 outn op1 gate_p m5 outp on1 gate_n} {
        set name [string toupper $group]
        if {[llength [dict get $buffer $group]] == 0} {
            error "no $name finger: no FET has its drain on $output"
        }
        set gate [common_net [dict get $buffer $group] 1 "the gate of $name"]
        set net [dict get $nodes $converter]
        set coupling {}
        set chains {}
        if {$gate ne $net} {
            foreach device $devices {
                if {[dict get $device kind] eq "capacitor" && [lsort [dict get $device nets]] eq [lsort [list $gate $net]]} {
                    lappend coupling $device
                }
            }
            if {[llength $coupling] == 0 || $gate in [dict values $nodes] || $gate in [dict values $gates]} {
                error "the gate of $name is on $gate, which is neither $net nor coupled to it through a capacitor;\
                    the hand value has no term for a buffer driven otherwise"
            }
            set chains [bias_chains $devices $gate]
            dict set gates $gate_name $gate
        }
        dict set sides $group [dict create gate $gate node $gate_name converter $converter output $output \
                                   coupling $coupling chains $chains]
    }

    # every other element on a node
    set buffer_paths [lmap device [concat [dict get $buffer m4] [dict get $buffer m5]] {dict get $device path}]
    set known {}
    dict for {group side} $sides {
        foreach device [concat [dict get $side coupling] {*}[dict get $side chains]] {
            lappend known [dict get $device path]
        }
    }
    set all [concat [dict values $nodes] [dict values $gates]]
    set on_nodes {}
    set capacitors {}
    set resistors {}
    foreach device $devices {
        set touches 0
        foreach net [dict get $device nets] {
            if {$net in $all} {
                set touches 1
            }
        }
        set path [dict get $device path]
        if {!$touches || $path in $known} {
            continue
        }
        switch -- [dict get $device kind] {
            fet {
                lassign [dict get $device nets] drain gate source
                if {$gate in $all && $path ni $buffer_paths} {
                    error "$path has its gate on $gate, and the hand value has no term for it"
                }
                foreach net [list $drain $source] {
                    if {$net in [dict values $gates]} {
                        error "$path has its drain or source on the buffer gate $net, and the hand value has no term for it"
                    }
                }
                lappend on_nodes $device
            }
            capacitor {
                if {[llength [lsearch -all -inline -not -regexp [dict get $device nets] {^(0|in|vdd)$}]] != 1} {
                    error "$path is from [join [dict get $device nets] { to }]; the hand value takes a capacitor\
                        on one of its nodes only to vss, vdd or in, or from a converter output to its buffer gate"
                }
                lappend capacitors $device
            }
            resistor {
                if {[lsort [lrange [dict get $device nets] 0 1]] ni [lmap net [dict values $nodes] {lsort [list vdd $net]}]} {
                    error "$path is from [join [lrange [dict get $device nets] 0 1] { to }]; the hand value takes\
                        a resistor on one of its nodes only from vdd"
                }
                lappend resistors $device
            }
            default {
                error "$path ([dict get $device model]) is on a node of the hand value, which has no term for it"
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
    return [dict create nodes $nodes gates $gates sides $sides m1 [dict get $found m1] m2 [dict get $found m2] \
                m4 [dict get $buffer m4] m5 [dict get $buffer m5] fets $on_nodes \
                capacitors $capacitors resistors $resistors loads $loads]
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

# The kit's fixed-width poly resistors hold one sky130_fd_pr__res_high_po,
# x0, whose head and body are in series.
proc noise_hand::resistor_parts {device} {
    set model [dict get $device model]
    if {![string match sky130_fd_pr__res_high_po_* $model]} {
        error "[dict get $device path] is a $model; the hand value knows the parts of sky130_fd_pr__res_high_po_* only"
    }
    return {x0.rhead x0.rbody}
}

# ngspice gives the resistance of each part without the body's temperature
# coefficient, which is 1.8 % at 65 C.
proc noise_hand::resistance {device} {
    set path [dict get $device path]
    return [join [lmap part [resistor_parts $device] {string cat "@r.$path.$part\[resistance\]"}] " + "]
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
    dict for {group side} [dict get $elements sides] {
        set index 0
        foreach device [dict get $side coupling] {
            set name ${group}_coupling_$index
            lappend lines "let $name = @c.[dict get $device path].c1\[capacitance\]" "echo \"$name = \$&$name\""
            incr index
        }
        set index 0
        foreach chain [dict get $side chains] {
            set segment 0
            foreach device $chain {
                set name ${group}_chain_${index}_$segment
                lappend lines "let $name = [resistance $device]" "echo \"$name = \$&$name\""
                incr segment
            }
            incr index
        }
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

# The noise bench with one summary point, whose plot then holds the output
# density of every noise source, printed in full.
proc noise_hand::summary_deck {header netlist} {
    set text [noise_deck $header $netlist]
    set count [regsub -all -line {^(noise\s.*\S)\s*$} $text "\\1 1\nsetplot noise1\nprint all" text]
    if {$count != 1} {
        error "the noise bench has $count noise lines"
    }
    return $text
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
    set sides [dict get $elements sides]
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

    # load, output conductance and current of every node but the gates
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
        set capacitance [expr {$capacitance + [grounded_capacitance $elements $figures $net]}]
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
        dict set impedance $name [inverse [admittance [dict get $node_values $name] $omega]]
    }

    # The buffer's gates take their gate capacitance and the Miller multiple
    # of their drain overlap, with the sources at the differential AC
    # ground. A gate on its converter output adds them there.
    set gate_capacitance [dict create]
    dict for {group side} $sides {
        set gm [dict get $sums $group gm]
        set miller [expr {1 + $gm * [lindex [dict get $impedance [dict get $side output]] 0]}]
        set capacitance 0.0
        foreach device [dict get $elements $group] {
            set finger [dict get $fingers [dict get $device path]]
            set capacitance [expr {$capacitance + [dict get $finger cgg] + [dict get $finger cgso] \
                                       + $miller * [dict get $finger cgdo]}]
        }
        dict set gate_capacitance $group $capacitance
        if {[llength [dict get $side coupling]] == 0} {
            set converter [dict get $side converter]
            dict set node_values $converter capacitance \
                [expr {[dict get $node_values $converter capacitance] + $capacitance}]
        }
    }
    foreach name {on1 op1} {
        dict set impedance $name [inverse [admittance [dict get $node_values $name] $omega]]
    }

    # A coupled gate and its converter output form two nodes joined by the
    # coupling capacitance, each loaded to AC ground. The transfers to the
    # gate voltage of a current into the converter output and of one into
    # the gate come from the inverse of their admittance matrix.
    set transfers [dict create]
    dict for {group side} $sides {
        set converter [dict get $side converter]
        if {[llength [dict get $side coupling]] == 0} {
            set z [dict get $impedance $converter]
            dict set transfers $group [dict create converter $z gate $z conductance 0.0]
            continue
        }
        set coupling 0.0
        set index 0
        foreach device [dict get $side coupling] {
            set coupling [expr {$coupling + [operating_point::value $figures ${group}_coupling_$index]}]
            incr index
        }
        set conductance 0.0
        set index 0
        foreach chain [dict get $side chains] {
            set resistance 0.0
            for {set segment 0} {$segment < [llength $chain]} {incr segment} {
                set resistance [expr {$resistance + [operating_point::value $figures ${group}_chain_${index}_$segment]}]
            }
            if {$resistance <= 0} {
                error "the bias chain $index of [dict get $side gate] has [format %.4g $resistance] ohm"
            }
            set conductance [expr {$conductance + 1 / $resistance}]
            incr index
        }
        set gate [dict create conductance $conductance capacitance [expr {[dict get $gate_capacitance $group] \
                      + [grounded_capacitance $elements $figures [dict get $side gate]]}]]
        set series [list 0.0 [expr {$omega * $coupling}]]
        set converter_side [add [admittance [dict get $node_values $converter] $omega] $series]
        set gate_side [add [admittance $gate $omega] $series]
        set determinant [add [multiply $converter_side $gate_side] [scale [multiply $series $series] -1]]
        set inverse [inverse $determinant]
        dict set transfers $group [dict create converter [multiply $series $inverse] \
                                       gate [multiply $converter_side $inverse] conductance $conductance]
        dict set impedance $converter [multiply $gate_side $inverse]
        dict set node_values [dict get $side node] [dict merge $gate [dict create coupling $coupling]]
        dict set impedance [dict get $side node] [dict get $transfers $group gate]
    }

    # the buffer's gain from its gate voltage to its output, gm Zout
    set gains [dict create]
    dict for {group side} $sides {
        dict set gains $group [scale [dict get $impedance [dict get $side output]] [dict get $sums $group gm]]
    }
    set through [dict create]
    dict for {group side} $sides {
        foreach path {converter gate} {
            dict set through $group $path [multiply [dict get $transfers $group $path] [dict get $gains $group]]
        }
    }

    # term, its density at its node in A^2/Hz and its transfer in V^2/A^2
    set terms {}
    foreach {term node} {R4 outn R5 outp} {
        lappend terms $term [expr {$kt4 / [dict get $node_values $node resistance]}] \
            [magnitude_squared [dict get $impedance $node]]
    }
    foreach {term group node} {M4 m4 outn M5 m5 outp} {
        lappend terms $term [dict get $sums $group noise] [magnitude_squared [dict get $impedance $node]]
    }
    foreach {term group} {RG4 m4 RG5 m5} {
        set conductance [dict get $transfers $group conductance]
        if {$conductance > 0} {
            lappend terms $term [expr {$kt4 * $conductance}] [magnitude_squared [dict get $through $group gate]]
        }
    }
    foreach {term node group} {R1 on1 m5 R2 op1 m4} {
        lappend terms $term [expr {$kt4 / [dict get $node_values $node resistance]}] \
            [magnitude_squared [dict get $through $group converter]]
    }
    set pair [magnitude_squared [scale [add [dict get $through m4 converter] [dict get $through m5 converter]] 0.5]]
    foreach {term group} {M1 m1 M2 m2} {
        lappend terms $term [dict get $sums $group noise] $pair
    }
    set result [dict create]
    foreach {term density transfer} $terms {
        dict set result $term [dict create density $density transfer $transfer output [expr {$density * $transfer}]]
    }
    dict set result nodes $node_values
    dict set result impedance $impedance
    return $result
}

# Y = 1/R + gds + j w C of a node's values; a node without resistance has
# its conductance only.
proc noise_hand::admittance {values omega} {
    set real [dict get $values conductance]
    if {[dict exists $values resistance]} {
        set real [expr {$real + 1 / [dict get $values resistance]}]
    }
    return [list $real [expr {$omega * [dict get $values capacitance]}]]
}

# The MIM devices and bench loads from a net to AC ground.
proc noise_hand::grounded_capacitance {elements figures net} {
    set capacitance 0.0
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
    return $capacitance
}

# The output densities of the noise sources in a log of the summary deck,
# in V/rtHz by the name that ngspice gives them.
proc noise_hand::read_summary {path} {
    set sources [dict create]
    foreach line [split [operating_point::read_text $path] \n] {
        if {![regexp {^\s*(onoise[._]\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path gives $name as $value, which is no number"
        }
        if {[dict exists $sources $name]} {
            error "$path gives $name twice"
        }
        dict set sources $name $value
    }
    if {![dict exists $sources onoise_spectrum]} {
        error "$path holds no noise summary"
    }
    return $sources
}

# The simulator's output density in V^2/Hz of each term, summed over the
# fingers or the resistor parts of its devices, and of the whole output.
# A FET's entry sums all its sources, a resistor part's its thermal and
# flicker noise.
proc noise_hand::simulator_terms {elements sources} {
    set devices [dict create]
    foreach {term group} {M4 m4 M5 m5 M1 m1 M2 m2} {
        dict set devices $term [lmap device [dict get $elements $group] {
            string cat "onoise.m.[dict get $device path].m[dict get $device model]"
        }]
    }
    foreach {term net} [list R4 outn R5 outp R1 [dict get $elements nodes on1] R2 [dict get $elements nodes op1]] {
        dict set devices $term {}
        foreach device [dict get $elements resistors] {
            if {$net in [dict get $device nets]} {
                foreach part [resistor_parts $device] {
                    dict lappend devices $term "onoise_r.[dict get $device path].$part"
                }
            }
        }
    }
    foreach {term group} {RG4 m4 RG5 m5} {
        foreach chain [dict get $elements sides $group chains] {
            foreach device $chain {
                foreach part [resistor_parts $device] {
                    dict lappend devices $term "onoise_r.[dict get $device path].$part"
                }
            }
        }
    }
    set result [dict create]
    dict for {term names} $devices {
        if {[llength $names] == 0} {
            continue
        }
        set sum 0.0
        foreach name $names {
            if {![dict exists $sources $name]} {
                error "the noise summary has no $name"
            }
            set sum [expr {$sum + pow([dict get $sources $name], 2)}]
        }
        dict set result $term $sum
    }
    dict set result total [expr {pow([dict get $sources onoise_spectrum], 2)}]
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

# Runs the operating point and the noise bench on the schematic, or on the
# given netlist text, at one point in the folder; returns the terms, the
# bench's figure and the simulator's terms.
proc noise_hand::run {folder corner temperature {text {}}} {
    variable root
    file delete -force $folder
    if {$text eq ""} {
        set text [schematic]
    }
    set netlist [sizing::write_file [file join $folder netlist.spice] $text]
    sizing::write_file [file join $folder header.spice] [sizing::header $corner $temperature]
    set elements [elements [operating_point::read_text $netlist] noise.spice]
    set op_log [sizing::run_batch [file join $folder op] [op_deck ../header.spice ../netlist.spice $elements]]
    set noise_log [sizing::run_batch [file join $folder noise] [noise_deck ../header.spice ../netlist.spice]]
    set summary_log [sizing::run_batch [file join $folder summary] [summary_deck ../header.spice ../netlist.spice]]
    set terms [terms $elements $op_log $temperature]
    return [dict create terms $terms hand_nv [total_nv $terms] \
                onoise_nv [operating_point::value [operating_point::read_log $noise_log] onoise_nv] \
                simulator [simulator_terms $elements [read_summary $summary_log]]]
}

proc noise_hand::report {result} {
    set terms [dict get $result terms]
    set names [lmap term {R4 R5 M4 M5 RG4 RG5 R1 R2 M1 M2} {expr {[dict exists $terms $term] ? $term : [continue]}}]
    set sum 0.0
    foreach term $names {
        set sum [expr {$sum + [dict get $terms $term output]}]
    }
    set simulator [dict get $result simulator]
    puts [format "%-6s %14s %14s %12s %8s %14s" term "density A2/Hz" "transfer V2/A2" "output nV" "share %" "simulator nV"]
    foreach term $names {
        dict with terms $term {}
        puts [format "%-6s %14.5g %14.5g %12.4f %8.3f %14.4f" $term $density $transfer \
                  [expr {1e9 * sqrt($output)}] [expr {100 * $output / $sum}] \
                  [expr {1e9 * sqrt([dict get $simulator $term])}]]
    }
    set covered [tcl::mathop::+ {*}[lmap term $names {dict get $simulator $term}]]
    puts [format "%-6s %14s %14s %12.4f %8s %14.4f" total "" "" [dict get $result hand_nv] "" \
              [expr {1e9 * sqrt([dict get $simulator total])}]]
    puts [format "the simulator's other sources: %.3f %% of its output power" \
              [expr {100 * (1 - $covered / [dict get $simulator total])}]]
    puts ""
    puts [format "%-8s %12s %12s %12s %10s" node "R, ohm" "C, fF" "Ccoupling, fF" "|Z|, ohm"]
    dict for {name values} [dict get $terms nodes] {
        set resistance [expr {[dict exists $values resistance] ? [dict get $values resistance] \
                                  : 1 / [dict get $values conductance]}]
        set coupling [expr {[dict exists $values coupling] ? [dict get $values coupling] * 1e15 : 0}]
        puts [format "%-8s %12.2f %12.2f %12.2f %10.2f" $name $resistance \
                  [expr {[dict get $values capacitance] * 1e15}] $coupling \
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
