package require tcltest 2
namespace import tcltest::*

namespace eval noise_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests noise]
    variable cases [file join $root tests cases]
}
source [file join $noise_test::root scripts noise_hand.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc noise_test::error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc noise_test::figure {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $output -> value]} {
        return none
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return "no number: $value"
    }
    return $value
}

# Runs the noise bench at 27 C on a stand-in balun of tests/cases with the
# given parameters, started as signoff starts ngspice; returns the output.
proc noise_test::run_stand_in {name case parameters} {
    variable root
    variable scratch
    variable cases
    set folder [file join $scratch $name]
    file delete -force $folder
    set body [lrange [split [operating_point::read_text [file join $root benches noise.spice]] \n] 1 end]
    sizing::write_file [file join $folder deck.spice] [join [list "* noise bench, $name" \
        ".param vdd=1.5 $parameters" ".temp 27" ".include [file join $cases $case]" {*}$body] \n]
    sizing::write_file [file join $folder .spiceinit] [operating_point::spice_init]
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.spice 2>@1} output
    cd $here
    return $output
}

proc noise_test::relative_error {value expected} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [expr {abs($value / $expected - 1)}]
}

# stand-in

# Each output sees its resistor R in parallel with the 500 fF load, so its
# noise density is 4kTR / (1 + (w R C)^2), and the two add in power across
# the outputs. At 27 C 4kT is 1.657607e-20 J, and at 500 MHz w R C is
# 1.570796 for 1 kohm and 4.712389 for 3 kohm. With 1 kohm on each side the
# figure is sqrt(2 x 4.780546e-18) = 3.092102 nV, with 1 and 3 kohm
# sqrt(4.780546e-18 + 2.142847e-18) = 2.631234 nV. Power instead of
# amplitude, one output alone, V instead of nV or 400 MHz would give
# 9.56e-18, 2.186 or 3.585 with 1 kohm on each side.
test noise-stand-in-equal {a resistor of 1 kohm on each output gives the hand density} -constraints ngspice -body {
    set output [noise_test::run_stand_in equal noise_balun.spice "rplus=1k rminus=1k"]
    expr {[noise_test::relative_error [noise_test::figure $output onoise_nv] 3.092102] < 1e-4}
} -result 1

test noise-stand-in-unequal {1 kohm on outp and 3 kohm on outn give the hand density} -constraints ngspice -body {
    set output [noise_test::run_stand_in unequal noise_balun.spice "rplus=1k rminus=3k"]
    expr {[noise_test::relative_error [noise_test::figure $output onoise_nv] 2.631234] < 1e-4}
} -result 1

test noise-stand-in-swapped {3 kohm on outp and 1 kohm on outn give the same} -constraints ngspice -body {
    set output [noise_test::run_stand_in swapped noise_balun.spice "rplus=3k rminus=1k"]
    expr {[noise_test::relative_error [noise_test::figure $output onoise_nv] 2.631234] < 1e-4}
} -result 1

# missing and garbled figures

test noise-failed-analysis {a balun with no operating point prints no figure} -constraints ngspice -body {
    noise_test::figure [noise_test::run_stand_in failing noise_balun_failing.spice ""] onoise_nv
} -result none

# A negative resistor has a negative noise density, whose root ngspice
# prints as -NAN.
test noise-negative-density {a negative noise density prints no number} -constraints ngspice -body {
    string match "no number:*" [noise_test::figure [noise_test::run_stand_in negative noise_balun_negative.spice ""] onoise_nv]
} -result 1

# hand value of the balun

# The hand value sums, in power at the differential output at 500 MHz, the
# thermal noise of R4 and R5 and the channel noise of M4 and M5 through the
# output node, R4 or R5 in parallel with gds and the 500 fF load, the drain
# junctions and overlaps, and the noise of R1, R2, M1 and M2 and of the gate
# bias resistors RG4 and RG5 through gm Zout of the buffer. A coupled gate
# and its converter output are two nodes joined by the coupling MIM, whose
# admittance matrix gives the transfer to the gate of a current into either.
# M1 and M2 act through the mean of both sides' transfers. Resistances of
# the loads come from the operating point's drops and currents, that of the
# gate bias chains from their segments, gm, gds and the capacitances of
# every finger from @m...[...], the MIM devices from @c...[capacitance].
# The channel noise is BSIM4's tnoiMod 1 with the kit's rnoia and rnoib,
# read from the model file. At tt and 27 C the hand value is 3.1 % above
# the bench, and every term within 10 % of the simulator's noise summary,
# M1 the farthest at 9.7 %, because vcm and in are no perfect AC grounds.
# The simulator's other sources, mostly vcm through M2's gate, are 4.8 % of
# its power. So 5 % on the whole catches a factor of 2 in power and a
# missing or doubled M1 or M2 term, and 10 % on each term catches a factor
# of 2 in any of them, RG4 and RG5 included, which together are only 0.17 %
# of the power and would not move the whole.
proc noise_test::hand {} {
    variable scratch
    variable hand
    if {![info exists hand]} {
        set hand [noise_hand::run [file join $scratch hand] tt 27]
    }
    return $hand
}

test noise-hand {the bench's figure at tt and 27 C agrees with the hand value within 5 %} -constraints ngspice -body {
    set result [noise_test::hand]
    set ratio [expr {[dict get $result onoise_nv] / [dict get $result hand_nv]}]
    expr {abs($ratio - 1) <= 0.05 ? 1 : "onoise_nv [dict get $result onoise_nv], hand [dict get $result hand_nv]"}
} -result 1

# terms further than 10 % in amplitude from the simulator's
proc noise_test::far_terms {terms simulator} {
    set far {}
    foreach term {R4 R5 M4 M5 RG4 RG5 R1 R2 M1 M2} {
        set ratio [expr {sqrt([dict get $simulator $term] / [dict get $terms $term output])}]
        if {abs($ratio - 1) > 0.1} {
            lappend far $term [format %.3f $ratio]
        }
    }
    return $far
}

test noise-hand-terms {each term agrees with the simulator's summary within 10 %} -constraints ngspice -body {
    set result [noise_test::hand]
    noise_test::far_terms [dict get $result terms] [dict get $result simulator]
} -result {}

test noise-hand-terms-doubled {a gate bias term of twice the power is found} -constraints ngspice -body {
    set result [noise_test::hand]
    set terms [dict get $result terms]
    dict set terms RG5 output [expr {2 * [dict get $terms RG5 output]}]
    noise_test::far_terms $terms [dict get $result simulator]
} -match glob -result {RG5 0.6??}

test noise-hand-terms-halved {a gate bias term of half the power is found} -constraints ngspice -body {
    set result [noise_test::hand]
    set terms [dict get $result terms]
    dict set terms RG4 output [expr {[dict get $terms RG4 output] / 2}]
    noise_test::far_terms $terms [dict get $result simulator]
} -match glob -result {RG4 1.3??}

# The hand value with a log line removed or garbled, from the operating
# point of noise-hand.
proc noise_test::hand_from_log {name edit} {
    variable scratch
    noise_test::hand
    set folder [file join $scratch hand]
    set elements [noise_hand::elements [operating_point::read_text [file join $folder netlist.spice]] noise.spice]
    set lines {}
    foreach line [split [operating_point::read_text [file join $folder op run.out]] \n] {
        lappend lines {*}[apply [list line $edit] $line]
    }
    set log [sizing::write_file [file join $scratch $name.out] [join $lines \n]]
    return [noise_hand::total_nv [noise_hand::terms $elements $log 27]]
}

test noise-hand-missing {an operating point without the voltage of on1 fails} -constraints ngspice -body {
    noise_test::error_of {
        noise_test::hand_from_log missing {expr {[string match "v_on1 =*" $line] ? {} : [list $line]}}
    }
} -result {the log has no v_on1}

test noise-hand-garbled {a gm that is no number fails} -constraints ngspice -body {
    string match "*gives f0_gm as nan, which is no number" [noise_test::error_of {
        noise_test::hand_from_log garbled {list [regsub {^f0_gm = .*} $line {f0_gm = nan}]}
    }]
} -result 1

test noise-hand-missing-segment {an operating point without a segment of a gate bias chain fails} -constraints ngspice -body {
    noise_test::error_of {
        noise_test::hand_from_log missing_segment {expr {[string match "m5_chain_0_1 =*" $line] ? {} : [list $line]}}
    }
} -result {the log has no m5_chain_0_1}

test noise-hand-unchanged {the log read again gives the same hand value} -constraints ngspice -body {
    expr {abs([noise_test::hand_from_log unchanged {list $line}] - [dict get [noise_test::hand] hand_nv]) < 1e-9}
} -result 1

# The simulator's terms with a summary line removed or garbled, from the
# summary of noise-hand.
proc noise_test::summary_from_log {name edit} {
    variable scratch
    noise_test::hand
    set folder [file join $scratch hand]
    set elements [noise_hand::elements [operating_point::read_text [file join $folder netlist.spice]] noise.spice]
    set lines {}
    foreach line [split [operating_point::read_text [file join $folder summary run.out]] \n] {
        lappend lines {*}[apply [list line $edit] $line]
    }
    set log [sizing::write_file [file join $scratch $name.out] [join $lines \n]]
    return [noise_hand::simulator_terms $elements [noise_hand::read_summary $log]]
}

test noise-summary-missing {a summary without a part of a gate bias resistor fails} -constraints ngspice -body {
    noise_test::error_of {
        noise_test::summary_from_log summary_missing {
            expr {[string match "onoise_r.xdut.xgate_bias.xb2.x0.rbody =*" $line] ? {} : [list $line]}
        }
    }
} -result {the noise summary has no onoise_r.xdut.xgate_bias.xb2.x0.rbody}

test noise-summary-garbled {a summary value that is no number fails} -constraints ngspice -body {
    string match "*gives onoise_spectrum as -nan, which is no number" [noise_test::error_of {
        noise_test::summary_from_log summary_garbled {list [regsub {^onoise_spectrum = .*} $line {onoise_spectrum = -nan}]}
    }]
} -result 1

test noise-summary-none {a log without a summary fails} -constraints ngspice -body {
    string match "*holds no noise summary" [noise_test::error_of {
        noise_test::summary_from_log summary_none {expr {[string match "onoise*" $line] ? {} : [list $line]}}
    }]
} -result 1

# netlists

# The schematic with the given instance lines replaced, or removed where
# the replacement is empty.
proc noise_test::variant {replacements} {
    set text [noise_hand::schematic]
    foreach {instance line} $replacements {
        set count [regsub -line "^$instance .*\$" $text $line text]
        if {$count != 1} {
            error "the schematic has $count instances $instance"
        }
    }
    return $text
}

proc noise_test::sides {text} {
    set elements [noise_hand::elements $text noise.spice]
    set found {}
    dict for {group side} [dict get $elements sides] {
        lappend found $group [dict get $side gate] [llength [dict get $side coupling]] \
            [lmap chain [dict get $side chains] {llength $chain}]
    }
    return $found
}

# Each side has a mim_coupling instance of its own, so a gate is coupled
# through that cell's units alone, two capacitors for a stacked unit.
test noise-hand-coupled {each buffer gate is coupled through the units of its own mim_coupling and biased through the segments of its res_gate_bias resistor} -body {
    set params [keaprim::read_cell [file join $noise_test::root cells mim_coupling.tcl]]
    set stacked [expr {[dict exists $params stack] && [dict get $params stack] ? 2 : 1}]
    set capacitors [expr {$stacked * [lindex [dict get $params units] 0]}]
    set segments [dict get [keaprim::read_cell [file join $noise_test::root cells res_gate_bias.tcl]] segments]
    set found [noise_test::sides [noise_hand::schematic]]
    expr {$found eq [list m4 xdut.buffer_gate_p $capacitors $segments m5 xdut.buffer_gate_n $capacitors $segments] ? "as the cell" : $found}
} -result {as the cell}

test noise-hand-direct-found {a buffer with its gates on op1 and on1 has neither coupling nor bias chains} -body {
    noise_test::sides [noise_test::variant {
        Xbuffer "Xbuffer outn outp op1 on1 buffer_tail vss pair_buffer" Xcoupling_p "" Xcoupling_n "" Xgate_bias ""
    }]
} -result {m4 xdut.op1 0 {} m5 xdut.on1 0 {}}

test noise-hand-direct {the directly coupled buffer's bench figure agrees with its hand value within 5 %} -constraints ngspice -body {
    set result [noise_hand::run [file join $noise_test::scratch direct] tt 27 [noise_test::variant {
        Xbuffer "Xbuffer outn outp op1 on1 buffer_tail vss pair_buffer" Xcoupling_p "" Xcoupling_n "" Xgate_bias ""
    }]]
    set ratio [expr {[dict get $result onoise_nv] / [dict get $result hand_nv]}]
    expr {abs($ratio - 1) <= 0.05 ? 1 : "onoise_nv [dict get $result onoise_nv], hand [dict get $result hand_nv]"}
} -result 1

test noise-hand-coupled-swapped {gates coupled to the other converter output are refused} -body {
    noise_test::error_of {
        noise_hand::elements [noise_test::variant {
            Xcoupling_p "Xcoupling_p on1 buffer_gate_p mim_coupling"
            Xcoupling_n "Xcoupling_n op1 buffer_gate_n mim_coupling"
        }] noise.spice
    }
} -match glob -result {the gate of M4 is on xdut.buffer_gate_p, which is neither xdut.op1 nor coupled to it*}

test noise-hand-coupled-one-side {a buffer gate whose coupling instance is missing is refused} -body {
    noise_test::error_of {
        noise_hand::elements [noise_test::variant {Xcoupling_n ""}] noise.spice
    }
} -match glob -result {the gate of M5 is on xdut.buffer_gate_n, which is neither xdut.on1 nor coupled to it*}

test noise-hand-bias-elsewhere {a gate biased from vcm is refused} -body {
    noise_test::error_of {
        noise_hand::elements [noise_test::variant {
            Xgate_bias "Xgate_bias vdd buffer_gate_p vcm buffer_gate_n vss res_gate_bias"
        }] noise.spice
    }
} -match glob -result {xdut.xgate_bias.xb* leads from xdut.buffer_gate_n to xdut.vcm, which is not the inner net*}

test noise-hand-gate-load {a capacitor from a buffer gate to an output is refused} -body {
    noise_test::error_of {
        noise_hand::elements [noise_test::variant {
            Xdecoupling "Xdecoupling vcm vss vss mim_decoupling\nXstray buffer_gate_p outp vss mim_coupling_stray"
        }][join {".subckt mim_coupling_stray a b dummy" "XA1 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1" ".ends"} \n]\n noise.spice
    }
} -match glob -result {xdut.xstray.xa1 is from xdut.buffer_gate_p to outp;*}

test noise-hand-bias-model {a gate bias segment of a resistor whose parts the script does not know fails} -body {
    set text [noise_hand::schematic]
    regexp {\.subckt res_gate_bias .*?\.ends} $text cell
    set text [string map [list $cell [string map {_res_high_po_ _res_xhigh_po_} $cell]] $text]
    noise_test::error_of {noise_hand::print_lines [noise_hand::elements $text noise.spice]}
} -match glob -result {xdut.xgate_bias.x* is a sky130_fd_pr__res_xhigh_po_0p35; the hand value knows the parts of*}

test noise-hand-no-model {a model that the kit's file does not hold fails} -body {
    noise_test::error_of {noise_hand::noise_parameters sky130_fd_pr__nfet_nokit}
} -match glob -result {sky130_fd_pr__nfet_nokit gives * nowhere in *}

test noise-hand-parameters {the kit's lvt nFET has rnoia 0.912 and rnoib 0.26 in every bin} -body {
    noise_hand::noise_parameters sky130_fd_pr__nfet_01v8_lvt
} -result {rnoia 0.912 rnoib 0.26}

cleanupTests
