package require tcltest 2
namespace import tcltest::*

namespace eval port_capacitance_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases port_capacitance]
}
source [file join $port_capacitance_test::root scripts port_capacitance.tcl]

proc port_capacitance_test::pairs {name} {
    variable cases
    set result [port_capacitance::pairs [operating_point::read_text [file join $cases $name]]]
    return [dict map {key value} [dict get $result pairs] {format %.3f $value}]
}

test port-capacitance-sums {lines of one pair add in either order, inner to inner is left out} -body {
    port_capacitance_test::pairs cell.spice
} -result {{bottom top} 2.000 {inner top} 2.000 {bottom substrate} 3.000 {b top} 0.250}

test port-capacitance-report {the report names the cell and gives fF} -body {
    port_capacitance::report [port_capacitance::pairs [operating_point::read_text \
        [file join $port_capacitance_test::cases cell.spice]]]
} -result [list \
    [format "%-20s %-14s %-14s %9.2f" cell b top 0.25] \
    [format "%-20s %-14s %-14s %9.2f" cell bottom substrate 3.00] \
    [format "%-20s %-14s %-14s %9.2f" cell bottom top 2.00] \
    [format "%-20s %-14s %-14s %9.2f" cell inner top 2.00]]

test port-capacitance-garbled {a capacitor line without its value is refused} -body {
    port_capacitance_test::pairs garbled.spice
} -returnCodes error -result {capacitor line without two nets and a value: cw0 top bottom}

test port-capacitance-not-number {a value that is no number is refused} -body {
    port_capacitance_test::pairs not_number.spice
} -returnCodes error -result {one_femto is no SPICE number}

test port-capacitance-two {a netlist of two cells is refused} -body {
    port_capacitance_test::pairs two.spice
} -returnCodes error -result {the netlist defines 2 subcircuits, not one}

test port-capacitance-inner-only {a cell whose wiring touches no port is refused} -body {
    port_capacitance_test::pairs inner_only.spice
} -returnCodes error -result {cell has no wiring capacitance on a port}

test port-capacitance-missing {a missing netlist is refused} -body {
    port_capacitance_test::pairs absent.spice
} -returnCodes error -match glob -result {missing file */absent.spice}

cleanupTests
