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
# junctions and overlaps, and the noise of R1, R2, M1 and M2 through their
# node and gm of the buffer. M1 and M2 act through the mean of both
# converter outputs' impedances. Resistances come from the operating point,
# gm, gds and the capacitances of every finger from @m...[...], CF and CB
# from the MIM devices. The channel noise is BSIM4's tnoiMod 1 with the
# kit's rnoia and rnoib, read from the model file. At tt and 27 C the
# simulator's noise summary of the 9.83 nV gives the size of what is left
# out. The noise of vcm, which reaches M2's gate from res_vcm and the
# mirror that pulls vcm, is 1.7 % of the power, the tails 0.12 %, and RB,
# flicker noise and the FETs' series and body resistances 0.2 % together.
# The velocity saturation terms of rnoia and rnoib put M4 and M5 2 to 3 %
# low in amplitude, and the resistors' end capacitance and the feedback of
# the outputs through Cgd of the buffer put R1 and R2 up to 2.6 % high.
# The hand value lands within 1.5 % of the bench at all six points, so 5 %
# in amplitude catches a factor of 2 in power and a missing or doubled M1
# or M2 term.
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

test noise-hand-unchanged {the log read again gives the same hand value} -constraints ngspice -body {
    expr {abs([noise_test::hand_from_log unchanged {list $line}] - [dict get [noise_test::hand] hand_nv]) < 1e-9}
} -result 1

# A buffer coupled through capacitors has its gates on nets of their own,
# biased through resistors whose noise the hand value has no term for.
test noise-hand-coupled {a buffer whose gates are not on op1 and on1 is refused} -body {
    set netlist [string map {"Xbuffer outn outp op1 on1" "Xbuffer outn outp gate_p gate_n"} [noise_hand::schematic]]
    noise_test::error_of {noise_hand::elements $netlist noise.spice}
} -match glob -result {no M4 finger: no FET has its gate on xdut.op1 and its drain on outn;*}

test noise-hand-no-model {a model that the kit's file does not hold fails} -body {
    noise_test::error_of {noise_hand::noise_parameters sky130_fd_pr__nfet_nokit}
} -match glob -result {sky130_fd_pr__nfet_nokit gives * nowhere in *}

test noise-hand-parameters {the kit's lvt nFET has rnoia 0.912 and rnoib 0.26 in every bin} -body {
    noise_hand::noise_parameters sky130_fd_pr__nfet_01v8_lvt
} -result {rnoia 0.912 rnoib 0.26}

cleanupTests
