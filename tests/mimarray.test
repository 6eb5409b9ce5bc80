package require tcltest 2
namespace import tcltest::*

namespace eval mimarray_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests]
    variable cases [file join $root tests cases]
    variable cells [file join $root cells]
}
lappend auto_path [file join $mimarray_test::root lib]
package require keaprim
source [file join $mimarray_test::root scripts check_layout.tcl]

file mkdir $mimarray_test::scratch
testConstraint magic [expr {[auto_execok magic] ne ""}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc mimarray_test::contents {path} {
    set in [open $path rb]
    set text [read $in]
    close $in
    return $text
}

proc mimarray_test::cell_params {cell} {
    variable cells
    set params [keaprim::read_cell [file join $cells $cell.tcl]]
    dict unset params generator
    return $params
}

proc mimarray_test::case_params {name} {
    variable cases
    set params [keaprim::read_cell [file join $cases $name.tcl]]
    dict unset params generator
    return $params
}

proc mimarray_test::library_cells {} {
    variable cells
    set names {}
    foreach path [lsort [glob -directory $cells *.tcl]] {
        if {[dict get [keaprim::read_cell $path] generator] eq "mimarray"} {
            lappend names [file rootname [file tail $path]]
        }
    }
    return $names
}

proc mimarray_test::check_error {params} {
    catch {keaprim::mimarray_check $params} message
    return $message
}

proc mimarray_test::grid {counts columns} {
    set pattern [keaprim::mim_pattern $counts $columns]
    return [lmap row [lreverse [dict get $pattern grid]] {join [lmap index $row {
        lindex {A B C} $index
    }] {}}]
}

# Sums of column and row index per capacitor, against the count times the
# centre, in half cells so that the sums stay integers.
proc mimarray_test::off_centre {pattern} {
    set rows [dict get $pattern rows]
    set columns [llength [lindex [dict get $pattern grid] 0]]
    set sums [dict create]
    set row 0
    foreach cells [dict get $pattern grid] {
        set column 0
        foreach index $cells {
            dict update sums $index sum {
                lassign [expr {[info exists sum] ? $sum : {0 0 0}}] x y n
                set sum [list [expr {$x + 2 * $column - ($columns - 1)}] \
                             [expr {$y + 2 * $row - ($rows - 1)}] [incr n]]
            }
            incr column
        }
        incr row
    }
    set off {}
    dict for {index sum} $sums {
        lassign $sum x y
        if {$x != 0 || $y != 0} {
            lappend off "capacitor $index by $x $y half cells"
        }
    }
    return $off
}

proc mimarray_test::rotation_faults {pattern} {
    set grid [dict get $pattern grid]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set faults {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set image [lindex $grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            if {[lindex $grid $row $column] ne $image} {
                lappend faults "$row $column"
            }
        }
    }
    return $faults
}

proc mimarray_test::crowded_rows {pattern} {
    set crowded {}
    set number 0
    foreach row [dict get $pattern grid] {
        if {[llength [lsort -unique $row]] > 2} {
            lappend crowded $number
        }
        incr number
    }
    return $crowded
}

# Channel j lies above row j - 1 of the active grid. A row's top plates
# leave up into the channel above it or down into the one below. Spines left
# of the grid nest, innermost first, so an outer capacitor's top plate
# tracks must stay out of every channel an inner spine spans.
proc mimarray_test::crossings {pattern} {
    set channels [dict create]
    set row 0
    foreach up [dict get $pattern up] down [dict get $pattern down] {
        if {$up ne ""} {
            dict lappend channels $up [expr {$row + 1}]
        }
        if {$down ne ""} {
            dict lappend channels $down $row
        }
        incr row
    }
    set crossings {}
    set left [dict get $pattern left]
    foreach inner $left {
        set spanned [dict get $channels $inner]
        set low [tcl::mathfunc::min {*}$spanned]
        set high [tcl::mathfunc::max {*}$spanned]
        foreach outer [lrange $left [expr {[lsearch $left $inner] + 1}] end] {
            foreach channel [dict get $channels $outer] {
                if {$channel >= $low && $channel <= $high} {
                    lappend crossings "$outer over $inner in channel $channel"
                }
            }
        }
    }
    return $crossings
}

proc mimarray_test::flatten {cell folder} {
    global env
    variable root
    variable scratch
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(CELL) $cell
    set env(BUILD) $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root scripts flatten.tcl] \
            2> [file join $scratch mimarray_flatten.txt] > /dev/null
    }]
    unset env(CELL) env(BUILD)
    return $status
}

# the own MIM check of a report case against an extraction case
proc mimarray_test::check_case {report ext} {
    variable cases
    return [check_layout::mim [check_layout::read_ext [file join $cases $ext]] \
                [check_layout::read_report [file join $cases $report]]]
}

proc mimarray_test::fresh {name} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    return $folder
}

proc mimarray_test::build {cells cell folder} {
    global env
    variable root
    variable scratch
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(CELL) $cell
    set env(CELLS) $cells
    set env(BUILD) $folder
    set stderr [file join $scratch mimarray_stderr.txt]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root scripts build_cell.tcl] \
            2> $stderr > /dev/null
    }]
    unset env(CELL) env(CELLS) env(BUILD)
    return [list $status [string trim [contents $stderr]]]
}

# pattern

test mim-pattern-compensation {two capacitors of four units interleave as a checkerboard} -body {
    mimarray_test::grid {4 4} 4
} -result {BABA ABAB}

test mim-pattern-checkerboard-rows {row groups start alternately, so four rows stay a checkerboard} -body {
    mimarray_test::grid {8 8} 4
} -result {BABA ABAB BABA ABAB}

test mim-pattern-odd-centre {an odd count takes the centre cell of an odd grid} -body {
    mimarray_test::grid {3 2 4} 3
} -result {CBC AAA CBC}

test mim-pattern-three-unequal {three unequal counts: the largest spreads, the smallest fills the middle band} -body {
    mimarray_test::grid {2 4 6} 4
} -result {CBCB CAAC BCBC}

test mim-pattern-library {every library cell has each centroid at the grid centre, a symmetric grid and at most two capacitors in a row} -body {
    set faults {}
    foreach cell [mimarray_test::library_cells] {
        set params [keaprim::mimarray_check [mimarray_test::cell_params $cell]]
        set pattern [dict get $params pattern]
        foreach {kind list} [list centroid [mimarray_test::off_centre $pattern] \
                                 rotation [mimarray_test::rotation_faults $pattern] \
                                 rows [mimarray_test::crowded_rows $pattern]] {
            if {[llength $list] > 0} {
                lappend faults "$cell $kind $list"
            }
        }
    }
    list [expr {[llength [mimarray_test::library_cells]] >= 3}] $faults
} -result {1 {}}

# A in the bottom row and B in the top row of a two by two grid: each
# centroid is half a cell off the centre, one in each direction.
test mim-centroid-found {a grid with its capacitors off the centre fails the pattern checks} -body {
    set pattern {rows 2 grid {{0 0} {1 1}}}
    list [mimarray_test::off_centre $pattern] [llength [mimarray_test::rotation_faults $pattern]] \
        [mimarray_test::crowded_rows {grid {{0 1 2}}}]
} -result {{{capacitor 0 by 0 -2 half cells} {capacitor 1 by 0 2 half cells}} 4 0}

test mim-pattern-sweep {every pattern that is taken has its centroids at the centre and its top plate tracks never cross} -body {
    set faults {}
    set taken 0
    foreach counts {
        {1} {2} {4} {9} {1 2} {2 2} {2 6} {6 2} {3 6} {5 4} {1 1 2} {2 2 2} {1 2 6} {6 2 1}
        {3 2 4} {4 2 3} {2 4 6} {6 4 2} {4 6 2} {2 2 12} {12 2 2} {5 2 2} {2 5 2} {2 2 5} {4 4 4}
        {8 2 6} {2 8 6} {6 8 2}
    } {
        set total [tcl::mathop::+ {*}$counts]
        for {set columns 1} {$columns <= $total} {incr columns} {
            if {$total % $columns} {
                continue
            }
            set params [list unit_side 1 units $counts columns $columns]
            if {[catch {keaprim::mimarray_check $params} p]} {
                if {![regexp {^(units|columns): } $p]} {
                    lappend faults "$counts/$columns $p"
                }
                continue
            }
            incr taken
            set pattern [dict get $p pattern]
            foreach {kind list} [list centroid [mimarray_test::off_centre $pattern] \
                                     rotation [mimarray_test::rotation_faults $pattern] \
                                     rows [mimarray_test::crowded_rows $pattern] \
                                     crossing [mimarray_test::crossings $pattern]] {
                if {[llength $list] > 0} {
                    lappend faults "$counts/$columns $kind $list"
                }
            }
        }
    }
    list [expr {$taken > 40}] $faults
} -result {1 {}}

# Were the inner capacitor A to leave its middle row upwards and the outer
# capacitor B its upper row downwards, both would use the channel between.
test mim-crossing-found {a pattern whose tracks would cross is caught} -body {
    mimarray_test::crossings {up {2 0 2} down {1 2 1} left {0 1}}
} -result {{1 over 0 in channel 2}}

test mim-interleave-both-orders {the larger count takes the outer cells whichever capacitor is listed first} -body {
    list [keaprim::mim_interleave {0 1 1 2} {0 1}] [keaprim::mim_interleave {0 1 1 2} {1 0}] \
        [keaprim::mim_interleave {0 2 1 1} {0 1}] [keaprim::mim_interleave {0 2 1 1} {1 0}]
} -result {{1 0 1} {1 0 1} {0 1 0} {0 1 0}}

test mim-interleave-tie {equal counts tie, and the tie goes to the first of the preference} -body {
    list [keaprim::mim_interleave {0 2 1 2} {0 1}] [keaprim::mim_interleave {0 2 1 2} {1 0}]
} -result {{0 1 0 1} {1 0 1 0}}

test mim-roles-both-orders {the largest count spreads and the smaller of the others is inner, in any order} -body {
    list [keaprim::mim_roles {6 2 4}] [keaprim::mim_roles {4 2 6}] \
        [keaprim::mim_roles {2 6 4}] [keaprim::mim_roles {4 6 2}]
} -result {{0 1 2} {2 1 0} {1 0 2} {1 2 0}}

test mim-roles-odd-inner {an odd count is inner even when it is the larger of the two} -body {
    list [keaprim::mim_roles {8 5 2}] [keaprim::mim_roles {8 2 5}]
} -result {{0 1 2} {0 2 1}}

# Five rows of two columns make groups of 2, 2 and 1 pairs. A boundary after
# the first group leaves the outer capacitor 2 pairs of room and the inner
# one 3, a boundary after the second 4 and 1. Counts 4, 2 and 4 give the
# spread capacitor A 2 pairs, the inner B 1 and the outer C 2, scored
# |1 x 2 - 2 x 3| = 4 and |1 x 4 - 2 x 1| = 2, so the later boundary wins.
# Counts 6, 2 and 2 give B 1 pair and C 1, scored |1 x 2 - 1 x 3| = 1 and
# |1 x 4 - 1 x 1| = 3, so the first one wins.
test mim-band-both-orders {the band boundary with the lower score wins whether it comes first or last} -body {
    set later [lindex [keaprim::mim_plan {4 2 4} [keaprim::mim_groups 5 2] 5 2] 0]
    set first [lindex [keaprim::mim_plan {6 2 2} [keaprim::mim_groups 5 2] 5 2] 0]
    list $later $first
} -result {{{2 1 0 1} {2 1 0 1} {1 1 0 0}} {{2 1 0 1} {1 1 0 1} {1 0 0 1}}}

test mim-spread-rounding {shares follow the running total, rounded half up} -body {
    list [keaprim::mim_spread 3 {2 2 2}] [keaprim::mim_spread 1 {1 1}] [keaprim::mim_spread 5 {4 4 1}]
} -result {{1 1 1} {1 0} {2 2 1}}

# A single column leaves the middle row no pair of cells, only its centre.
test mim-spread-empty {nothing shared over bins without room gives zeros} -body {
    list [keaprim::mim_spread 0 {0}] [mimarray_test::grid {1 2 6} 1]
} -result {0 {C B C C A C C B C}}

test mim-refuse-two-odd {two odd counts are refused, since only one cell is the centre} -body {
    mimarray_test::check_error {unit_side 1 units {3 3 3} columns 3}
} -match glob -result {units: 3 and 3 and 3 are odd counts*}

test mim-refuse-not-filling {a count that does not fill the rows is refused} -body {
    mimarray_test::check_error {unit_side 1 units {4 4} columns 3}
} -result {columns: 8 units do not fill rows of 3 columns}

test mim-refuse-three-in-two-rows {three capacitors in two rows are refused} -body {
    mimarray_test::check_error {unit_side 1 units {2 2 4} columns 4}
} -match glob -result {columns: three capacitors need three rows or more*}

# In three rows of seven columns the middle row holds 3 pairs and the
# centre, but the odd count of 9 must be the inner capacitor and needs 4.
test mim-refuse-no-band {an inner capacitor too large for the middle band is refused} -body {
    mimarray_test::check_error {unit_side 1 units {10 9 2} columns 7}
} -match glob -result {columns: 3 rows of 7 columns leave no band of rows for capacitor 2*}

# bad parameters

test mim-check-side {a unit side of 0.99 um is refused and named} -body {
    mimarray_test::check_error {unit_side 0.99}
} -result {unit_side: 0.99 um is below the 1.0 um of rule capm.1}

test mim-check-side-limit {a unit side of exactly 1 um is taken} -body {
    dict get [keaprim::mimarray_check {unit_side 1}] side_units
} -result 200

test mim-check-side-large {a unit side of 30.01 um is refused and named} -body {
    mimarray_test::check_error {unit_side 30.01}
} -match glob -result {unit_side: 30.01 um is above the 30 um*}

test mim-check-side-grid {a unit side off the 5 nm grid is refused and named} -body {
    mimarray_test::check_error {unit_side 1.0025}
} -result {unit_side: 1.0025 um is off the 5 nm grid}

test mim-check-side-centre {a unit side of an odd number of grid steps is refused and named} -body {
    mimarray_test::check_error {unit_side 1.005}
} -result {unit_side: 1.005 um must be a multiple of 0.01 um}

test mim-check-side-garbled {a unit side that is no number is refused and named} -body {
    mimarray_test::check_error {unit_side 1um}
} -result {unit_side: 1um is not a number}

test mim-check-zero {a zero count is refused and named} -body {
    mimarray_test::check_error {units {4 0}}
} -result {units: 0 is not a unit count of one or more}

test mim-check-empty {an empty list of counts is refused and named} -body {
    mimarray_test::check_error {units {}}
} -result {units: the list of unit counts is empty}

test mim-check-four {four capacitors are refused and named} -body {
    mimarray_test::check_error {units {2 2 2 2}}
} -match glob -result {units: 4 capacitors, more than the 3*}

test mim-check-columns {a column count of zero is refused and named} -body {
    mimarray_test::check_error {columns 0}
} -result {columns: 0 is not a column count of one or more}

test mim-check-unknown {an unknown key is refused and named} -body {
    mimarray_test::check_error {unit_sides 2}
} -result {unit_sides: not a parameter of mimarray}

test mim-check-dummies {dummies other than 1 or 0 are refused and named} -body {
    lmap value {2 -1 yes {} 01 1.0} {mimarray_test::check_error [list dummies $value]}
} -result [lmap value {2 -1 yes {} 01 1.0} {
    string cat "dummies: $value is neither 1 (a ring of dummy units) nor 0 (a plain array)"
}]

test mim-check-dummies-taken {dummies of 1 and 0 are taken, and 1 is the default} -body {
    list [dict get [keaprim::mimarray_check {dummies 0}] dummies] \
        [dict get [keaprim::mimarray_check {dummies 1}] dummies] [dict get [keaprim::mimarray_check {}] dummies]
} -result {0 1 1}

foreach {case parameter} {
    bad_mim_small_side unit_side bad_mim_off_grid unit_side bad_mim_zero_count units
    bad_mim_empty units bad_mim_unknown_key unit_count bad_mim_two_odd units bad_mim_dummies dummies
    bad_mim_stack stack bad_mim_stack_side unit_side
} {
    test mim-build-$case "the build of $case stops, names $parameter and writes nothing" -constraints magic -body {
        set folder [mimarray_test::fresh $case]
        lassign [mimarray_test::build $mimarray_test::cases $case $folder] status message
        set named [lsearch -glob [split $message \n] "$case: $parameter: *"]
        list $status [expr {$named >= 0}] [file exists $folder]
    } -result {1 1 0}
}

# sizes by hand

# One unit side of 1 um and two capacitors of two units in two columns make
# a grid of four by four units with the dummies. The pitch across is 1 um of
# plate, 0.14 um of metal 3 on each side and 1.2 um between (capm.2b),
# 2.48 um. Up the page it is 1 um of plate, 0.405 um of margin on each side
# (0.14 + 0.2 + 0.065 for a via 2) and a channel of 1.7 um (0.4 + 0.3 +
# 0.3 + 0.3 + 0.4), 3.51 um. Left of the plates lies the metal 3 margin of
# 0.14 um, the top plate spine of A from -0.94 to -0.44 um, and the dummy
# ring from -1.84 to -1.34 um, held 1.34 um from the plates (capm.11).
# Right of the last plate at 3 x 2.48 + 1 = 8.44 um come 0.14 um of margin,
# 0.3 um of space, the spine of B, then the bottom plate spines of A and B,
# each 0.5 um wide and 0.3 um apart, ending at 10.98 um, and the ring from
# 11.28 to 11.78 um. The ring's bottom side lies from -1.84 to -1.34 um,
# its top side from 3 x 3.51 + 1 + 1.34 = 12.87 to 13.37 um.
test mim-size {a two by two array of 1 um units measures as calculated by hand} -body {
    keaprim::reset
    set p [keaprim::mimarray_check {unit_side 1 units {2 2} columns 2}]
    set report [keaprim::mimarray_shapes size $p]
    list [dict get $report bbox] [dict get $report mim pitch]
} -result {{-1.840 -1.840 11.780 13.370} {2.480 3.510}}

test mim-report {the report names the dummy net, the grid, the pitch and every capacitor} -body {
    keaprim::reset
    set p [keaprim::mimarray_check [mimarray_test::cell_params mim_minimum]]
    set mim [dict get [keaprim::mimarray_shapes mim_minimum $p] mim]
    list [dict get $mim net] [dict get $mim grid] [dict get $mim origin] \
        [dict get $mim capacitors C]
} -result {dummy {DDDDD DCBCD DAAAD DCBCD DDDDD} {0.000 0.000} {top top3 bottom bottom3 units 4 capacitance_fF 10.580}}

test mim-spice {the subcircuit holds one instance per unit, dummies on the dummy net, top plate first} -body {
    set p [keaprim::mimarray_check [mimarray_test::cell_params mim_minimum]]
    set netlist [keaprim::mimarray_spice mim_minimum $p]
    set nets [dict create]
    foreach device [dict get $netlist devices] {
        dict incr nets [join [dict get $device nets]]
    }
    list [dict get $netlist ports] [lsort -stride 2 [dict get $nets]] \
        [dict get [lindex [dict get $netlist devices] 0] params]
} -result {{top1 bottom1 top2 bottom2 top3 bottom3 dummy} {{dummy dummy} 16 {top1 bottom1} 3 {top2 bottom2} 2 {top3 bottom3} 4} {w 1 l 1}}

# plain arrays

test mim-plain-report {a plain array reports its active grid alone, no dummy net and no dummy port} -body {
    keaprim::reset
    set p [keaprim::mimarray_check [mimarray_test::cell_params mim_minimum]]
    dict set p dummies 0
    set report [keaprim::mimarray_shapes mim_minimum $p]
    set mim [dict get $report mim]
    list [dict get $mim dummies] [dict exists $mim net] [dict get $mim grid] [lsort [dict keys [dict get $report ports]]]
} -result {0 0 {CBC AAA CBC} {bottom1 bottom2 bottom3 top1 top2 top3}}

test mim-plain-spice {a plain array's subcircuit holds the active units alone and no dummy port} -body {
    set p [keaprim::mimarray_check [dict replace [mimarray_test::cell_params mim_minimum] dummies 0]]
    set netlist [keaprim::mimarray_spice mim_minimum $p]
    set nets [dict create]
    foreach device [dict get $netlist devices] {
        dict incr nets [join [dict get $device nets]]
    }
    list [dict get $netlist ports] [lsort -stride 2 [dict get $nets]]
} -result {{top1 bottom1 top2 bottom2 top3 bottom3} {{top1 bottom1} 3 {top2 bottom2} 2 {top3 bottom3} 4}}

# Without its ring the array loses one pitch each side, and its first unit
# moves to the origin, where the first dummy lay. The two by two array of
# 1 um units of mim-size then ends left at the top plate spine of A, at
# -0.94 um, and right at the bottom plate spine of B, 10.98 - 2 x 2.48 =
# 6.02 um. The outer channels keep only the tracks of the rows beside
# them. Below the grid the lowest is the metal 4 track of B's top plates,
# 0.405 + 0.4 + 0.3 = 1.105 um under the plates; above it the metal 4 track
# of B's top plates in the top row, ending 3.51 + 1 + 0.405 + 0.4 + 0.3 =
# 5.615 um above the origin.
test mim-plain-size {a plain two by two array of 1 um units measures as calculated by hand} -body {
    keaprim::reset
    set p [keaprim::mimarray_check {unit_side 1 units {2 2} columns 2 dummies 0}]
    dict get [keaprim::mimarray_shapes size $p] bbox
} -result {-0.940 -1.105 6.020 5.615}

test mim-dummies-default {dummies 1 draws and writes what the default does} -body {
    set params [mimarray_test::cell_params mim_minimum]
    set drawn {}
    set written {}
    foreach given [list $params [dict replace $params dummies 1]] {
        keaprim::reset
        set p [keaprim::mimarray_check $given]
        lappend drawn [list [keaprim::mimarray_shapes mim_minimum $p] $keaprim::shapes $keaprim::labels]
        lappend written [keaprim::mimarray_spice mim_minimum $p]
    }
    list [expr {[lindex $drawn 0] eq [lindex $drawn 1]}] [expr {[lindex $written 0] eq [lindex $written 1]}]
} -result {1 1}

test mim-plain-check {a plain array built from its case passes the own checks} -constraints magic -body {
    set folder [mimarray_test::fresh mim_plain]
    lassign [mimarray_test::build $mimarray_test::cases mim_plain $folder] status
    set flattened [mimarray_test::flatten mim_plain $folder]
    set check [file join $folder check mim_plain]
    set ext [check_layout::read_ext [file join $check mim_plain_flat.ext]]
    set report [check_layout::read_report [file join $folder report mim_plain.tcl]]
    list $status $flattened [check_layout::mim $ext $report] \
        [lindex [check_layout::units [check_layout::read_mag [file join $check mim_plain_flat.mag]] $ext] 0]
} -result {0 0 {pass {3 by 3 units (3 A, 6 B), each on its letter's plates, a plain array without dummies}} pass}

test mim-plain-case {units of a plain case on their letters' plates pass, capacitor units on the edge included} -body {
    mimarray_test::check_case mim_plain_case.tcl mim_plain_ok.ext
} -result {pass {2 by 2 units (2 A, 2 B), each on its letter's plates, a plain array without dummies}}

test mim-plain-missing {a plain grid that reports one unit more than is extracted fails there} -body {
    mimarray_test::check_case mim_plain_case.tcl mim_plain_missing.ext
} -result {FAIL {unit A at column 2, row 2 from the bottom holds 0 capacitors, not one}}

test mim-plain-wide {a plain grid reported a column wider than it is drawn fails on that column} -body {
    mimarray_test::check_case mim_plain_wide.tcl mim_plain_ok.ext
} -result {FAIL {unit A at column 3, row 1 from the bottom holds 0 capacitors, not one; unit B at column 3, row 2 from the bottom holds 0 capacitors, not one}}

test mim-plain-shorted {a plain unit with both plates on one net fails} -body {
    mimarray_test::check_case mim_plain_case.tcl mim_plain_shorted.ext
} -result {FAIL {unit B at column 2, row 1 from the bottom has its plates on bottom2 and bottom2}}

test mim-plain-repeatable {a plain cell's rebuild gives byte-identical files} -constraints magic -body {
    set first [mimarray_test::fresh mim_plain_first]
    set second [mimarray_test::fresh mim_plain_second]
    lassign [mimarray_test::build $mimarray_test::cells mim_coupling $first] status_first
    lassign [mimarray_test::build $mimarray_test::cells mim_coupling $second] status_second
    set differ {}
    foreach kind {mag/mim_coupling.mag spice/mim_coupling.spice report/mim_coupling.tcl} {
        if {[mimarray_test::contents [file join $first $kind]] ne [mimarray_test::contents [file join $second $kind]]} {
            lappend differ $kind
        }
    }
    list $status_first $status_second $differ
} -result {0 0 {}}

test mim-build-repeatable {the same parameters give byte-identical files} -constraints magic -body {
    set first [mimarray_test::fresh mim_first]
    set second [mimarray_test::fresh mim_second]
    lassign [mimarray_test::build $mimarray_test::cells mim_minimum $first] status_first
    lassign [mimarray_test::build $mimarray_test::cells mim_minimum $second] status_second
    set differ {}
    foreach kind {mag/mim_minimum.mag spice/mim_minimum.spice report/mim_minimum.tcl} {
        if {[mimarray_test::contents [file join $first $kind]] ne [mimarray_test::contents [file join $second $kind]]} {
            lappend differ $kind
        }
    }
    list $status_first $status_second $differ
} -result {0 0 {}}

# stacked arrays

test mim-check-stack {a stack other than 0 or 1 is refused and named} -body {
    lmap value {2 -1 yes {} 01 1.0} {mimarray_test::check_error [list unit_side 2 stack $value]}
} -result [lmap value {2 -1 yes {} 01 1.0} {
    string cat "stack: $value is neither 0 (one capacitor a unit) nor 1 (a sky130_fd_pr__cap_mim_m3_2\
        stacked on each sky130_fd_pr__cap_mim_m3_1)"
}]

test mim-check-stack-taken {stack of 0 and 1 are taken, and 0 is the default} -body {
    list [dict get [keaprim::mimarray_check {unit_side 2 stack 0}] stack] \
        [dict get [keaprim::mimarray_check {unit_side 2 stack 1}] stack] \
        [dict get [keaprim::mimarray_check {unit_side 2}] stack]
} -result {0 1 0}

# A stacked unit's metal 5 plate lies 0.06 um inside the plate on each side,
# so that the plates of two units 1.48 um apart keep m5.2 (1.6 um), and is
# at least 1.6 um wide (m5.1). The smallest side is 1.6 + 2 x 0.06 = 1.72 um.
test mim-stack-side {a stacked unit side of 1.71 um is refused and named} -body {
    mimarray_test::check_error {unit_side 1.71 stack 1}
} -result {unit_side: 1.71 um is below the 1.72 um that a stacked unit's metal 5 needs (m5.1, m5.2)}

test mim-stack-side-limit {a stacked unit side of exactly 1.72 um is taken, and 1.71 um without the stack} -body {
    list [dict get [keaprim::mimarray_check {unit_side 1.72 stack 1}] side_units] \
        [dict get [keaprim::mimarray_check {unit_side 1.71 stack 0}] side_units]
} -result {344 342}

test mim-stack-side-large {a stacked unit side of 30.01 um is refused and named} -body {
    mimarray_test::check_error {unit_side 30.01 stack 1}
} -match glob -result {unit_side: 30.01 um is above the 30 um*}

# Each capacitor of a stacked unit is the kit's 2 fF/um2 times the square
# of the side grown by 0.15 um, for sky130_fd_pr__cap_mim_m3_1 and
# sky130_fd_pr__cap_mim_m3_2 alike. At 1.72 um that is
# 2 x 2 x (1.72 + 0.15)^2 = 13.9876 fF a unit, twice the 6.9938 fF of a
# single capacitor. The 17.17 um unit of mim_coupling holds
# 2 x 2 x 17.32^2 = 1199.9296 fF, where the single 24.35 um unit held
# 2 x 24.5^2 = 1200.5 fF.
test mim-stack-capacitance {a stacked unit holds twice the capacitance of a single one, as calculated by hand} -body {
    list [format %.4f [keaprim::mim_unit_capacitance 1.72 1]] [format %.4f [keaprim::mim_unit_capacitance 1.72 0]] \
        [format %.4f [keaprim::mim_unit_capacitance 17.17 1]] [format %.4f [keaprim::mim_unit_capacitance 24.35 0]]
} -result {13.9876 6.9938 1199.9296 1200.5000}

# Units of 2 um in two columns of the stacked case, with their dummies,
# make a grid of four by four. Across, the pitch is the plate and 1.48 um
# between plates (0.14 um of metal 4 round each upper plate and 1.2 um
# between, cap2m.2b), 3.48 um. Up the page it is the plate, 0.405 um of
# margin on each side and a channel of 6.63 um: from each margin edge
# 2.415 um to a metal 4 track, which passes the join 1.34 + 1.18 + 0.3 um
# from the plate, then two tracks of 0.3 um, 1.2 um apart (cap2m.2b),
# 9.44 um in all. The top plate spine of A lies 1.34 um left of the plates
# (cap2m.11), from -1.84 to -1.34 um, and the dummy ring outside it ends
# at -2.64 um. Right of the last plate at 3 x 3.48 + 2 = 12.44 um the spine
# of B lies 1.34 um away, then the bottom plate spines of A and B, each
# 0.5 um wide and 0.3 um apart, up to 16.18 um, and the ring to 16.68 um.
# The ring's top side ends 3 x 9.44 + 2 + 1.34 + 0.5 = 32.16 um up.
test mim-stack-size {the stacked case measures as calculated by hand} -body {
    keaprim::reset
    set p [keaprim::mimarray_check [mimarray_test::case_params mim_stack]]
    set report [keaprim::mimarray_shapes mim_stack $p]
    list [dict get $report bbox] [dict get $report mim pitch]
} -result {{-2.640 -1.840 16.680 32.160} {3.480 9.440}}

# All 16 units of the stacked case hold both capacitors, each with its
# contact and a metal 5 plate. Every one has a metal 5 strip to a via 4 as
# well: the 4 active units to their join, which has a via 3 under it, and
# the 12 dummies to theirs, beside the via 3 that ties their plates.
test mim-stack-shapes {the stacked case draws both capacitors, a via 4 and a via 3 in every unit} -body {
    keaprim::reset
    set p [keaprim::mimarray_check [mimarray_test::case_params mim_stack]]
    keaprim::mimarray_shapes mim_stack $p
    set counts [dict create]
    foreach shape $keaprim::shapes {
        dict incr counts [lindex $shape 0]
    }
    lmap layer {mimcap mimcc mimcap2 mim2cc m5 via4 via3} {dict get $counts $layer}
} -result {16 16 16 16 32 16 16}

test mim-stack-report {a stacked report names the models of a unit from the bottom up and the stacked capacitance} -body {
    keaprim::reset
    set p [keaprim::mimarray_check [mimarray_test::case_params mim_stack]]
    set mim [dict get [keaprim::mimarray_shapes mim_stack $p] mim]
    list [dict get $mim models] [dict get $mim grid] [dict get $mim side] [dict get $mim capacitors A]
} -result {{sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2} {DDDD DBAD DABD DDDD} 2.000 {top top1 bottom bottom1 units 2 capacitance_fF 36.980}}

test mim-stack-unstacked {stack 0 draws and writes what the default does, and reports no models} -body {
    set params [mimarray_test::cell_params mim_minimum]
    set drawn {}
    set written {}
    foreach given [list $params [dict replace $params stack 0]] {
        keaprim::reset
        set p [keaprim::mimarray_check $given]
        lappend drawn [list [keaprim::mimarray_shapes mim_minimum $p] $keaprim::shapes $keaprim::labels]
        lappend written [keaprim::mimarray_spice mim_minimum $p]
    }
    list [expr {[lindex $drawn 0] eq [lindex $drawn 1]}] [expr {[lindex $written 0] eq [lindex $written 1]}] \
        [dict exists [lindex $drawn 0 0] mim models]
} -result {1 1 0}

test mim-stack-spice {a stacked unit is one instance of each model, the upper one with its top plate on the bottom plate net} -body {
    set p [keaprim::mimarray_check [mimarray_test::cell_params mim_coupling]]
    set netlist [keaprim::mimarray_spice mim_coupling $p]
    list [dict get $netlist ports] [lmap device [dict get $netlist devices] {
        list [dict get $device name] [dict get $device nets] [dict get $device model] [dict get $device params]
    }]
} -result {{top1 bottom1} {{XA1 {top1 bottom1} sky130_fd_pr__cap_mim_m3_1 {w 17.17 l 17.17}} {XA2 {bottom1 top1} sky130_fd_pr__cap_mim_m3_2 {w 17.17 l 17.17}}}}

test mim-stack-spice-dummies {a stacked array's subcircuit holds two instances for every unit, dummies included} -body {
    set p [keaprim::mimarray_check [mimarray_test::case_params mim_stack]]
    set netlist [keaprim::mimarray_spice mim_stack $p]
    set nets [dict create]
    foreach device [dict get $netlist devices] {
        dict incr nets "[dict get $device model] [join [dict get $device nets]]"
    }
    lsort -stride 2 [dict get $nets]
} -result {{sky130_fd_pr__cap_mim_m3_1 dummy dummy} 12 {sky130_fd_pr__cap_mim_m3_1 top1 bottom1} 2 {sky130_fd_pr__cap_mim_m3_1 top2 bottom2} 2 {sky130_fd_pr__cap_mim_m3_2 bottom1 top1} 2 {sky130_fd_pr__cap_mim_m3_2 bottom2 top2} 2 {sky130_fd_pr__cap_mim_m3_2 dummy dummy} 12}

test mim-stack-check {a stacked array built from its case passes the own checks} -constraints magic -body {
    set folder [mimarray_test::fresh mim_stack]
    lassign [mimarray_test::build $mimarray_test::cases mim_stack $folder] status
    set flattened [mimarray_test::flatten mim_stack $folder]
    set check [file join $folder check mim_stack]
    set ext [check_layout::read_ext [file join $check mim_stack_flat.ext]]
    set report [check_layout::read_report [file join $folder report mim_stack.tcl]]
    list $status $flattened [check_layout::mim $ext $report] \
        [lindex [check_layout::units [check_layout::read_mag [file join $check mim_stack_flat.mag]] $ext] 0]
} -result {0 0 {pass {4 by 4 units (2 A, 2 B, 12 D), each on its letter's plates as a stack of sky130_fd_pr__cap_mim_m3_1 under sky130_fd_pr__cap_mim_m3_2, dummies around the grid on dummy}} pass}

test mim-stack-case {units of a stacked case, each with both capacitors on its letter's plates, pass} -body {
    mimarray_test::check_case mim_stack_case.tcl mim_stack_ok.ext
} -result {pass {2 by 2 units (2 A, 2 B), each on its letter's plates as a stack of sky130_fd_pr__cap_mim_m3_1 under sky130_fd_pr__cap_mim_m3_2, a plain array without dummies}}

test mim-stack-single {a stacked unit that lost its upper capacitor fails there} -body {
    mimarray_test::check_case mim_stack_case.tcl mim_stack_single.ext
} -result {FAIL {unit B at column 2, row 1 from the bottom holds 1 capacitors, not 2}}

test mim-stack-same-model {a stacked unit of two lower capacitors fails there} -body {
    mimarray_test::check_case mim_stack_case.tcl mim_stack_same_model.ext
} -result {FAIL {unit B at column 2, row 1 from the bottom does not hold one capacitor of each of sky130_fd_pr__cap_mim_m3_1, sky130_fd_pr__cap_mim_m3_2}}

test mim-stack-unjoined {an upper capacitor whose top plate is not on the bottom plate net fails} -body {
    mimarray_test::check_case mim_stack_case.tcl mim_stack_unjoined.ext
} -result {FAIL {unit B at column 2, row 1 from the bottom has its sky130_fd_pr__cap_mim_m3_2 on top2 and bottom2, not bottom2 and top2}}

test mim-stack-both-orders {a stacked extraction fails a plain report, and a plain extraction a stacked report} -body {
    list [mimarray_test::check_case mim_plain_case.tcl mim_stack_ok.ext] \
        [mimarray_test::check_case mim_stack_case.tcl mim_plain_ok.ext]
} -result {{FAIL {unit A at column 1, row 1 from the bottom holds 2 capacitors, not one; unit B at column 2, row 1 from the bottom holds 2 capacitors, not one; unit B at column 1, row 2 from the bottom holds 2 capacitors, not one; unit A at column 2, row 2 from the bottom holds 2 capacitors, not one}} {FAIL {unit A at column 1, row 1 from the bottom holds 1 capacitors, not 2; unit B at column 2, row 1 from the bottom holds 1 capacitors, not 2; unit B at column 1, row 2 from the bottom holds 1 capacitors, not 2; unit A at column 2, row 2 from the bottom holds 1 capacitors, not 2}}}

# capacitance in ngspice

# An AC analysis at 1 MHz of a cell's subcircuit, with every top plate
# driven by 1 V and every other port grounded. Returns the ngspice log.
proc mimarray_test::simulate {cell p} {
    global env
    set netlist [keaprim::mimarray_spice $cell $p]
    set folder [fresh mimarray_ngspice_$cell]
    file mkdir $folder
    keaprim::spice::write [file join $folder $cell.spice] $netlist

    set nodes {}
    set sources {}
    set control {}
    foreach port [dict get $netlist ports] {
        if {![regexp {^top([0-9]+)$} $port -> index]} {
            lappend nodes 0
            continue
        }
        lappend nodes t$index
        lappend sources "vtop$index t$index 0 dc 0 ac 1"
        lappend control "let c$index = -imag(i(vtop$index)) / (2 * pi * 1e6)" \
            "echo capacitance $index \$&c$index"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [join [list "$cell capacitance" ".lib $library tt" ".include $cell.spice" \
                        "xarray [join $nodes] $cell" {*}$sources ".control" "set num_threads=1" \
                        "ac lin 1 1meg 1meg" {*}$control ".endc" ".end"] \n]
    set out [open [file join $folder deck.spice] w]
    puts $out $deck
    close $out
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    close $out

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.spice 2>@1} log]
    cd $here
    if {$failed} {
        error "ngspice failed on $cell: [lindex [split [string trim $log] \n] end]"
    }
    return $log
}

# the capacitance of each of count capacitors in fF, from the log
proc mimarray_test::capacitances {cell count log} {
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "ngspice reported on $cell: $line"
    }
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![regexp -line "^capacitance $index (\\S+)\$" $log -> value]
                || ![string is double -strict $value]} {
            error "ngspice gave no capacitance $index for $cell"
        }
        lappend values [expr {$value * 1e15}]
    }
    return $values
}

proc mimarray_test::measure {cell} {
    set p [keaprim::mimarray_check [cell_params $cell]]
    set count [llength [dict get $p units]]
    return [capacitances $cell $count [simulate $cell $p]]
}

proc mimarray_test::hand_faults {cell expected} {
    set faults {}
    foreach value [measure $cell] hand $expected {
        if {abs($value - $hand) > 0.01 * $hand} {
            lappend faults "[format %.3f $value] fF against [format %.3f $hand] fF"
        }
    }
    return $faults
}

# By hand, 2 fF/um2 x (1 + 0.15 um)^2 = 2.645 fF a unit. The unit counts
# of CF and CB come from the sizing script's file.
test mim-ngspice-compensation {CF and CB of mim_compensation are 2.645 fF a unit within 1 %} -constraints ngspice -body {
    set units [dict get [mimarray_test::cell_params mim_compensation] units]
    mimarray_test::hand_faults mim_compensation [lmap count $units {expr {2.645 * $count}}]
} -result {}

# 2 fF/um2 x (4.85 + 0.15 um)^2 = 50 fF a unit, 40 units make 2000 fF.
test mim-ngspice-decoupling {mim_decoupling is 2 pF within 1 %} -constraints ngspice -body {
    mimarray_test::hand_faults mim_decoupling {2000.0}
} -result {}

# Each of the two capacitors of the stacked unit is 2 fF/um2 x
# (17.17 + 0.15 um)^2 = 599.9648 fF, 1199.9296 fF together. The hand value
# follows the cell's side, count and stack, which the balun study sets.
test mim-ngspice-coupling {mim_coupling is its units' hand value within 1 %} -constraints ngspice -body {
    set params [mimarray_test::cell_params mim_coupling]
    set stacked [expr {[dict exists $params stack] && [dict get $params stack] ? 2 : 1}]
    set hand [expr {$stacked * 2.0 * ([dict get $params unit_side] + 0.15) ** 2 * [dict get $params units]}]
    list $stacked [mimarray_test::hand_faults mim_coupling [list $hand]]
} -result {2 {}}

# 2 fF/um2 x (22.2 + 0.15 um)^2 = 999.045 fF a unit, two units make
# 1998.09 fF on each of tail_gate and vcas.
test mim-ngspice-tail-bias {both capacitors of mim_tail_bias are 2 pF within 1 %} -constraints ngspice -body {
    mimarray_test::hand_faults mim_tail_bias {1998.09 1998.09}
} -result {}

# 2 fF/um2 x (1 + 0.15 um)^2 = 2.645 fF a unit, so 3, 2 and 4 units make
# 7.935, 5.29 and 10.58 fF.
test mim-ngspice-minimum {the three capacitors of mim_minimum match the hand values within 1 %} -constraints ngspice -body {
    mimarray_test::hand_faults mim_minimum {7.935 5.29 10.58}
} -result {}

# 2 x 2 fF/um2 x (1.72 + 0.15 um)^2 = 13.9876 fF a stacked unit, so 3, 2
# and 4 units make 41.9628, 27.9752 and 55.9504 fF.
test mim-ngspice-stack-minimum {the three stacked capacitors of mim_stack_minimum match the hand values within 1 %} -constraints ngspice -body {
    mimarray_test::hand_faults mim_stack_minimum {41.9628 27.9752 55.9504}
} -result {}

test mim-ngspice-report {the report's nominal values are those of the hand formula, twice over for a stacked unit} -body {
    set faults {}
    foreach cell [mimarray_test::library_cells] {
        keaprim::reset
        set p [keaprim::mimarray_check [mimarray_test::cell_params $cell]]
        set side [dict get $p unit_side]
        set stacked [expr {[dict get $p stack] ? 2 : 1}]
        dict for {letter capacitor} [dict get [keaprim::mimarray_shapes $cell $p] mim capacitors] {
            set hand [expr {$stacked * 2.0 * ($side + 0.15) ** 2 * [dict get $capacitor units]}]
            if {abs([dict get $capacitor capacitance_fF] - $hand) > 0.001} {
                lappend faults "$cell $letter"
            }
        }
    }
    set faults
} -result {}

test mim-ngspice-missing {a log without the second capacitance fails the measurement} -body {
    list [catch {mimarray_test::capacitances cell 2 "capacitance 1 5.29E-15\n"} message] $message
} -result {1 {ngspice gave no capacitance 2 for cell}}

test mim-ngspice-garbled {a garbled value or an error line in the log fails the measurement} -body {
    list [catch {mimarray_test::capacitances cell 1 "capacitance 1 5.29E-1x\n"} first] $first \
        [catch {mimarray_test::capacitances cell 1 "Error: no such vector c1\ncapacitance 1 5E-15\n"} second] \
        $second
} -result {1 {ngspice gave no capacitance 1 for cell} 1 {ngspice reported on cell: Error: no such vector c1}}

cleanupTests
