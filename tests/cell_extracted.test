package require tcltest 2
namespace import tcltest::*

namespace eval cell_extracted_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases cell_extracted]
}
source [file join $cell_extracted_test::root scripts cell_extracted.tcl]

proc cell_extracted_test::netlist {extracted {kept {}} {design design.spice}} {
    variable cases
    set subcircuits [cell_extracted::design [list [file join $cases $design]]]
    return [cell_extracted::netlist $subcircuits top [file join $cases $extracted] \
                [file join $cases schematic] $kept]
}

# subcircuit names of a netlist text in their order
proc cell_extracted_test::defined {text} {
    return [lmap line [split $text \n] {
        expr {[regexp {^\.subckt (\S+)} $line -> name] ? $name : [continue]}
    }]
}

test cell-extracted-order {designs in the order reached, then library cells in the order of first use} -body {
    cell_extracted_test::defined [cell_extracted_test::netlist extracted]
} -result {top inner alpha beta}

test cell-extracted-wiring {each library cell comes with its extracted wiring} -body {
    set text [cell_extracted_test::netlist extracted]
    list [regexp -all {(?n)^Cw0 } $text] [regexp {Cw0 p b 1.5e-15} $text] [regexp {Cw0 bottom dummy 2.5e-15} $text]
} -result {2 1 1}

test cell-extracted-kept {a kept cell is its schematic, the other extracted} -body {
    set text [cell_extracted_test::netlist extracted alpha]
    list [cell_extracted_test::defined $text] [regexp {XR1 p n b} $text] [regexp {Cw0 p b} $text] \
        [regexp {Cw0 bottom dummy} $text] [lindex [split $text \n] 0]
} -result {{top inner alpha beta} 1 0 1 {* top with every library cell but alpha replaced by its extracted netlist}}

test cell-extracted-swapped-ports {an extraction whose ports are in another order is refused} -body {
    cell_extracted_test::netlist extracted_swapped
} -returnCodes error -match glob -result {alpha: *has ports {n p b}, the schematic {p n b}}

test cell-extracted-two {an extraction that defines a second subcircuit is refused} -body {
    cell_extracted_test::netlist extracted_two
} -returnCodes error -match glob -result {*defines {alpha alpha_stray}, not alpha alone}

test cell-extracted-garbled {an extraction cut short before its end is refused} -body {
    cell_extracted_test::netlist extracted_garbled
} -returnCodes error -result {subcircuit alpha has no .ends}

test cell-extracted-missing {a cell without an extraction is refused, not taken from its schematic} -body {
    cell_extracted_test::netlist schematic_only
} -returnCodes error -match glob -result {missing file */schematic_only/alpha.spice}

# A block is a cell whose schematic is a design file of its own, here the
# schematic folder's alpha.spice standing in for one.
test cell-extracted-block {a block takes its ports from its design file, the other cells from the schematic folder} -body {
    set cases $cell_extracted_test::cases
    set subcircuits [cell_extracted::design [list [file join $cases design.spice]]]
    cell_extracted::netlist $subcircuits top [file join $cases extracted] \
        [file join $cases no_schematics] {} [list alpha [file join $cases schematic alpha.spice]]
} -returnCodes error -match glob -result {missing file */no_schematics/beta.spice}

test cell-extracted-block-header {the header names the blocks that are extracted whole} -body {
    set cases $cell_extracted_test::cases
    set subcircuits [cell_extracted::design [list [file join $cases design.spice]]]
    set text [cell_extracted::netlist $subcircuits top [file join $cases extracted] \
                  [file join $cases schematic] {} [list alpha [file join $cases schematic alpha.spice]]]
    list [regexp {Cw0 p b 1.5e-15} $text] [lindex [split $text \n] 0]
} -result {1 {* top with every library cell and alpha replaced by its extracted netlist}}

test cell-extracted-block-ports {a block whose extraction has its ports in another order is refused} -body {
    set cases $cell_extracted_test::cases
    set subcircuits [cell_extracted::design [list [file join $cases design.spice]]]
    cell_extracted::netlist $subcircuits top [file join $cases extracted_swapped] \
        [file join $cases schematic] {} [list alpha [file join $cases schematic alpha.spice]]
} -returnCodes error -match glob -result {alpha: *has ports {n p b}, the schematic {p n b}}

test cell-extracted-no-model {an instance line without a model is refused} -body {
    cell_extracted_test::netlist extracted {} design_unknown.spice
} -returnCodes error -result {instance line without nets and model: xfirst a}

test cell-extracted-twice {a design subcircuit defined in two files is refused} -body {
    set path [file join $cell_extracted_test::cases design.spice]
    cell_extracted::design [list $path $path]
} -returnCodes error -match glob -result {*design.spice defines top a second time}

test cell-extracted-no-top {a top that no design file defines is refused} -body {
    cell_extracted::needed [dict create] balun
} -returnCodes error -result {no design subcircuit balun}

test cell-extracted-balun-cells {the balun and its reference use the same library cells but the compensation} -body {
    cd $cell_extracted_test::root
    set subcircuits [cell_extracted::design $cell_extracted::designs]
    set balun [lsort [dict get [cell_extracted::needed $subcircuits balun] cells]]
    set uncomp [lsort [dict get [cell_extracted::needed $subcircuits balun_uncomp] cells]]
    list [expr {[lsearch -all -inline -not -exact $balun mim_compensation] eq $uncomp}] \
        [expr {"mim_compensation" in $balun}] [expr {"mim_compensation" in $uncomp}]
} -result {1 1 0}

test cell-extracted-two-tops {two tops that share cells define every subcircuit once, the first top's first} -body {
    set subcircuits [cell_extracted::design [list [file join $cell_extracted_test::cases design.spice]]]
    set text [cell_extracted::netlist $subcircuits {inner top} [file join $cell_extracted_test::cases extracted] \
                  [file join $cell_extracted_test::cases schematic]]
    list [cell_extracted_test::defined $text] [lindex [split $text \n] 0]
} -result {{inner top beta alpha} {* inner and top with every library cell replaced by its extracted netlist}}

test cell-extracted-two-tops-unknown {a second top that no design file defines is refused} -body {
    set subcircuits [cell_extracted::design [list [file join $cell_extracted_test::cases design.spice]]]
    cell_extracted::netlist $subcircuits {top balun} [file join $cell_extracted_test::cases extracted] \
        [file join $cell_extracted_test::cases schematic]
} -returnCodes error -result {no design subcircuit balun}

cleanupTests
