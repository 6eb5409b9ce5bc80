package require tcltest 2
namespace import tcltest::*

namespace eval route_resistance_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases route_resistance]
}
source [file join $route_resistance_test::root scripts route_resistance.tcl]

proc route_resistance_test::run {name cell net kind} {
    variable cases
    return [format %.6f [route_resistance::run [file join $cases $name] $cell $net $kind]]
}

# the exit code and what the command printed
proc route_resistance_test::command {args} {
    variable root
    if {[catch {exec tclsh [file join $root scripts route_resistance.tcl] {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code [lindex [split $output \n] 0]]
    }
    return [list 0 $output]
}

# 2 ohm, then 3 and 6 ohm in parallel, by hand 4 ohm to the drains; the
# resistor's terminal sits after the first 2 ohm
test route-resistance-series-parallel {the drains joined lie 4 ohm from the port, the resistor 2 ohm} -body {
    list [route_resistance_test::run route.spice route out fet] \
        [route_resistance_test::run route.spice route out resistor]
} -result {4.000000 2.000000}

# solved by hand in fractions from the node equations: 61/21 ohm
test route-resistance-bridge {an unbalanced bridge gives 61/21 ohm} -body {
    route_resistance_test::run bridge.spice bridge out fet
} -result [format %.6f [expr {61.0 / 21.0}]]

test route-resistance-other-net {resistors of another net are left out} -body {
    route_resistance_test::run route.spice route in fet
} -result 5.000000

test route-resistance-command {the command prints the figure in ohm} -body {
    route_resistance_test::command [file join $route_resistance_test::cases route.spice] route out fet
} -result {0 {out to its fet terminals = 4.0000 ohm}}

test route-resistance-garbled {a resistor without a number fails} -body {
    route_resistance_test::run garbled.spice route out fet
} -returnCodes error -result {r1 has no positive value: r1 out out__1 two}

test route-resistance-short {a resistor from the net to another net fails} -body {
    route_resistance_test::run other_net.spice route out fet
} -returnCodes error -result {r2 joins out__1 to vss, another net}

test route-resistance-island {pieces with no path to the terminals fail} -body {
    route_resistance_test::run island.spice route out fet
} -returnCodes error -result {a piece of out has no resistive path to the terminals}

test route-resistance-no-terminal {a net without a terminal of the kind fails} -body {
    route_resistance_test::run no_terminal.spice route out fet
} -returnCodes error -result {no fet terminal lies on out}

test route-resistance-kind {an unknown kind fails} -body {
    route_resistance_test::run route.spice route out diode
} -returnCodes error -result {kind diode is neither fet nor resistor}

test route-resistance-not-port {a net that is no port fails} -body {
    route_resistance_test::run route.spice route out__1 fet
} -returnCodes error -result {out__1 is no port of route}

test route-resistance-missing {a missing netlist fails, and the command exits 1} -body {
    set missing [file join $route_resistance_test::cases absent.spice]
    list [catch {route_resistance::run $missing route out fet} message] [string match "missing file *" $message] \
        [lindex [route_resistance_test::command $missing route out fet] 0]
} -result {1 1 1}

test route-resistance-usage {a call without four arguments exits 2} -body {
    route_resistance_test::command route.spice
} -result {2 {usage: tclsh scripts/route_resistance.tcl NETLIST CELL NET fet|resistor}}

cleanupTests
