package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require keaprim

namespace eval assembly_test {
    variable root $::root
    variable cases [file join $::root tests cases assembly]
    variable scratch [file join $::root build tests assembly]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}
testConstraint magic [expr {[auto_execok magic] ne ""}]

proc assembly_test::sample {{x 10} {y 20} {orientation 0}} {
    variable cases
    keaprim::assembly_reset
    return [keaprim::place Xsample sample_mirror $x $y $cases $orientation]
}

# shapes of one layer, in um
proc assembly_test::shapes {layer} {
    set found {}
    foreach shape $keaprim::shapes {
        lassign $shape name x1 y1 x2 y2
        if {$name eq $layer} {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] {format %.3f [keaprim::tech::um $value]}]
        }
    }
    return $found
}

# placing

test assembly-place {a placed cell's box, ports, ring and rows move with its corner} -body {
    set placed [assembly_test::sample]
    list [dict get $placed bbox] [keaprim::port_box $placed s] [dict get $placed ring outer] \
        [dict get [lindex [dict get $placed rows] 0] y] [dict get $placed origin]
} -result {{10.000 20.000 31.000 27.000} {11.000 21.000 30.000 22.000} {10.000 20.000 31.000 27.000} {21.000 25.000} {11.0 21.0}}

test assembly-place-twice {an instance name is placed once} -body {
    assembly_test::sample
    keaprim::place Xsample sample_mirror 50 0 $assembly_test::cases
} -returnCodes error -result {place: instance Xsample is placed twice}

test assembly-no-port {a port that the cell lacks is refused} -body {
    keaprim::port_box [assembly_test::sample] out2
} -returnCodes error -result {place: sample_mirror has no port out2}

test assembly-missing-report {a cell without a report is refused} -body {
    keaprim::cell_report absent_cell $assembly_test::cases
} -returnCodes error -match glob -result {report: missing file *absent_cell.tcl}

test assembly-report-key {a report without its rows is refused} -body {
    keaprim::cell_report no_rows $assembly_test::cases
} -returnCodes error -result {report: the report of no_rows has no rows}

test assembly-report-cell {a report that describes another cell is refused} -body {
    keaprim::cell_report renamed $assembly_test::cases
} -returnCodes error -result {report: the report of renamed describes sample_mirror}

# landing on buses

test assembly-land {a via 2 lands in the middle of a bus as tall as the contact} -body {
    set placed [assembly_test::sample]
    list [keaprim::land 15 $placed in] [assembly_test::shapes via2]
} -result {25.14 {{14.860 25.000 15.140 25.280}}}

test assembly-land-narrow {a bus 5 nm lower than the contact is refused} -body {
    keaprim::land 15 [assembly_test::sample] out1
} -returnCodes error -result {land: a via 2 at x 15 um does not fit on port out1 of sample_mirror}

test assembly-land-end {a via 2 fits one contact side from the bus end and not 5 nm closer} -body {
    set placed [assembly_test::sample]
    set fits [keaprim::land 11.28 $placed s]
    list $fits [catch {keaprim::land 11.275 $placed s} message] $message
} -result {21.5 1 {land: a via 2 at x 11.275 um does not fit on port s of sample_mirror}}

test assembly-land-layer {a bus on metal 1 takes no via 2} -body {
    keaprim::land 15 [assembly_test::sample] vcas
} -returnCodes error -result {land: port vcas of sample_mirror is not on metal 2}

# ring ties

test assembly-tie-ring {a ring tie is a via 1 and a via 2 on one pad over the bottom side} -body {
    set placed [assembly_test::sample]
    list [format %.3f [keaprim::tie_ring 15 $placed]] [assembly_test::shapes via1] \
        [assembly_test::shapes via2] [assembly_test::shapes m2]
} -result {20.190 {{14.430 20.060 14.690 20.320}} {{14.860 20.050 15.140 20.330}} {{14.370 20.000 15.200 20.380}}}

test assembly-tie-ring-narrow {a ring side 5 nm narrower than the pad is refused} -body {
    keaprim::assembly_reset
    keaprim::tie_ring 15 [keaprim::place Xnarrow narrow_ring 0 0 $assembly_test::cases]
} -returnCodes error -result {tie_ring: the ring of narrow_ring is too narrow for a via 2 on its pad}

test assembly-tie-no-ring {a cell without a ring takes no tie} -body {
    keaprim::assembly_reset
    keaprim::tie_ring 5 [keaprim::place Xplain no_ring 0 0 $assembly_test::cases]
} -returnCodes error -result {tie_ring: no_ring has no guard ring}

# gate taps

test assembly-tap-gate {a tap at the right end runs down without passing the contact's upper edge} -body {
    set placed [assembly_test::sample]
    list [keaprim::tap_gate $placed vcas right 20] [assembly_test::shapes via1] [assembly_test::shapes m2]
} -result {28.84 {{28.710 26.000 28.970 26.260}} {{28.650 20.000 29.030 26.260}}}

test assembly-tap-gate-up {a tap at the left end runs up without passing the contact's lower edge} -body {
    set placed [assembly_test::sample]
    list [keaprim::tap_gate $placed vcas left 30] [assembly_test::shapes m2]
} -result {12.16 {{11.970 26.000 12.350 30.000}}}

test assembly-tap-narrow {a gate bus 5 nm lower than a via 1 is refused} -body {
    keaprim::tap_gate [assembly_test::sample] bias right 20
} -returnCodes error -result {tap_gate: port bias of sample_mirror is narrower than a via 1}

test assembly-tap-end {a tap is at the left or the right end} -body {
    keaprim::tap_gate [assembly_test::sample] vcas middle 20
} -returnCodes error -result {tap_gate: end middle is neither left nor right}

test assembly-tap-layer {a metal 2 bus takes no gate tap} -body {
    keaprim::tap_gate [assembly_test::sample] s right 20
} -returnCodes error -result {tap_gate: port s of sample_mirror is not on metal 1}

test assembly-place-mirrored {a cell mirrored top to bottom keeps its lower left corner where asked} -body {
    set placed [assembly_test::sample 10 20 v]
    list [dict get $placed bbox] [keaprim::port_box $placed vcas] [dict get [lindex [dict get $placed rows] 0] y] \
        [dict get $placed origin]
} -result {{10.000 20.000 31.000 27.000} {12.000 20.740 29.000 21.000} {22.000 26.000} {11.0 26.0}}

test assembly-place-diagonal {a cell mirrored about its diagonal turns its rows upright} -body {
    set placed [assembly_test::sample 10 20 90v]
    set row [lindex [dict get $placed rows] 0]
    list [dict get $placed bbox] [keaprim::port_box $placed vcas] [dict get $row x] [dict exists $row y]
} -result {{10.000 20.000 17.000 41.000} {16.000 22.000 16.260 39.000} {11.000 15.000} 0}

test assembly-place-orientation {an orientation that Magic has not is refused} -body {
    assembly_test::sample 10 20 45
} -returnCodes error -result {place: orientation 45 is none of 0 h v 180 90 270 90v 90h}

test assembly-orient-both-ways {each orientation and its inverse bring a point back} -body {
    set inverse {0 0 h h v v 180 180 90 270 270 90 90v 90v 90h 90h}
    lmap {orientation back} $inverse {
        keaprim::orient_point $back {*}[keaprim::orient_point $orientation 3 7]
    }
} -result {{3 7} {3 7} {3 7} {3 7} {3 7} {3 7} {3 7} {3 7}}

# blocks inside blocks and their pins

test assembly-inner-port {a port of an instance inside a placed block moves with the block} -body {
    keaprim::assembly_reset
    set bias [keaprim::place Xbias bias_tree 5 10 [file join $root build]]
    dict get [keaprim::inner_port $bias Xtail_converter out1 [file join $root build]] box
} -result {6.000 51.140 42.740 52.140}

test assembly-inner-port-missing {an instance that the block lacks, and a cell that is no block, are refused} -body {
    keaprim::assembly_reset
    set bias [keaprim::place Xbias bias_tree 0 0 [file join $root build]]
    set pair [keaprim::place Xpair pair_buffer 0 60 [file join $root build]]
    list [catch {keaprim::inner_port $bias Xnone out1 [file join $root build]} first] $first \
        [catch {keaprim::inner_port $pair Xnone out1 [file join $root build]} second] $second
} -result {1 {place: bias_tree has no instance Xnone} 1 {place: pair_buffer is no assembled block}}

test assembly-block-pins {pins become the ports of the report, and a pin not drawn is refused} -body {
    keaprim::reset
    set ports [keaprim::block_pins {a {m2 0 0 1 1}} {a}]
    list $ports [catch {keaprim::block_pins {a {m2 0 0 1 1}} {a b}} message] $message
} -result {{a {layer m2 box {0.000 0.000 1.000 1.000}}} 1 {pins: no pin drawn for b}}

# the bias tree

# a scratch copy of the built layouts and reports
proc assembly_test::copy_build {} {
    variable root
    variable scratch
    file delete -force $scratch
    foreach folder {mag report} {
        file mkdir [file join $scratch $folder]
        foreach path [glob [file join $root build $folder *]] {
            file copy $path [file join $scratch $folder]
        }
    }
}

proc assembly_test::bias_tree_build {drop} {
    variable root
    variable scratch
    variable magicrc
    assembly_test::copy_build
    file delete [file join $scratch mag bias_tree.mag] [file join $scratch report bias_tree.tcl]
    foreach path $drop {
        file delete [file join $scratch $path]
    }
    set ::env(BUILD) $scratch
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root design bias bias_tree.tcl] \
            2> [file join $scratch stderr.txt] > /dev/null
    }]
    unset ::env(BUILD)
    set channel [open [file join $scratch stderr.txt]]
    set errors [string trim [read $channel]]
    close $channel
    return [list $status $errors [file exists [file join $scratch mag bias_tree.mag]]]
}

test assembly-bias-tree-missing-cell {the bias tree is not written when one cell has no report} -constraints magic -body {
    assembly_test::bias_tree_build [list [file join report res_vcm.tcl]]
} -match glob -result {1 {bias_tree: report: missing file */report/res_vcm.tcl} 0}

test assembly-bias-tree-ports {the bias tree labels its ports on metal in the order of its subcircuit} -body {
    set channel [open [file join $root build mag bias_tree.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set label ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "flabel"} {
            set label [list [lindex $words end] [lindex $words 1]]
        } elseif {[lindex $words 0] eq "port"} {
            lappend ports [list [lindex $words 1] {*}$label]
        }
    }
    lsort -integer -index 0 $ports
} -result {{1 vdd metal3} {2 vss metal2} {3 iref metal3} {4 tail_converter metal3} {5 tail_buffer metal3} {6 vcm metal3} {7 tail_gate metal3} {8 vcas metal3}}

# the balun

proc assembly_test::labels {block} {
    variable root
    set channel [open [file join $root build mag $block.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set label ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "flabel"} {
            set label [list [lindex $words end] [lindex $words 1]]
        } elseif {[lindex $words 0] eq "port"} {
            lappend ports [list [lindex $words 1] {*}$label]
        }
    }
    return [lsort -integer -index 0 $ports]
}

# the instances of a block, each with its transform and box
proc assembly_test::uses {block} {
    variable root
    set channel [open [file join $root build mag $block.mag]]
    set text [read $channel]
    close $channel
    return [lsort [regexp -all -inline -line {^use .*\n(?:timestamp .*\n)?transform .*\nbox .*} $text]]
}

test assembly-balun-ports {both blocks label their six pins on metal in the order of the subcircuit} -body {
    list [assembly_test::labels balun] [assembly_test::labels balun_uncomp]
} -result [lrepeat 2 {{1 vdd metal4} {2 vss metal2} {3 iref metal3} {4 in metal3} {5 outp metal3} {6 outn metal3}}]

test assembly-balun-uncomp {balun_uncomp places every instance of balun but the compensation, in the same place} -body {
    set balun [assembly_test::uses balun]
    set uncomp [assembly_test::uses balun_uncomp]
    set left [lsearch -all -inline $balun "use mim_compensation *"]
    list [llength $left] [expr {[lsearch -all -inline -not $balun "use mim_compensation *"] eq $uncomp}] [llength $uncomp]
} -result {1 1 10}

# The balun built in a scratch folder, with the bounding boxes of some cell
# reports widened by the given amounts in um, so that the fit checks of the
# floorplan can be tried just inside and just past their limits.
proc assembly_test::balun_build {widen} {
    variable root
    variable scratch
    variable magicrc
    assembly_test::copy_build
    foreach block {balun balun_uncomp} {
        file delete [file join $scratch mag $block.mag] [file join $scratch report $block.tcl]
    }
    dict for {cell amount} $widen {
        set path [file join $scratch report $cell.tcl]
        set report [keaprim::read_dict $path report]
        lassign [dict get $report bbox] x1 y1 x2 y2
        dict set report bbox [list $x1 $y1 [format %.3f [expr {$x2 + $amount}]] $y2]
        keaprim::write_report $cell [file join $scratch report] $report
    }
    set ::env(BUILD) $scratch
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root design balun balun.tcl] \
            2> [file join $scratch stderr.txt] > /dev/null
    }]
    unset ::env(BUILD)
    # Magic warns about the zero timestamps of the subcells, so only the
    # script's own lines are kept.
    set channel [open [file join $scratch stderr.txt]]
    set errors [join [lsearch -all -inline -regexp [split [read $channel] \n] {^balun}] \n]
    close $channel
    return [list $status $errors [file exists [file join $scratch mag balun.mag]]]
}

# The site is 18.6 um wide and the compensation array 18.58 um.
test assembly-balun-site {a compensation array 0.02 um wider still fits its site, 0.03 um wider does not} -constraints magic -body {
    list [assembly_test::balun_build {mim_compensation 0.02}] [assembly_test::balun_build {mim_compensation 0.03}]
} -result {{0 {} 1} {1 {balun: mim_compensation is 18.61 by 22.23 um, larger than its 18.6 by 22.25 um site
balun_uncomp: mim_compensation is 18.61 by 22.23 um, larger than its 18.6 by 22.25 um site} 0}}

# The vdd riser right of the coupling row leaves 0.265 um to the decoupling
# array, and each coupling array widens the row by its own growth.
test assembly-balun-coupling {coupling arrays 0.26 um wider still clear the decoupling array, 0.27 um wider do not} -constraints magic -body {
    set inside [assembly_test::balun_build {mim_coupling 0.26}]
    set past [assembly_test::balun_build {mim_coupling 0.27}]
    list [lindex $inside 0] [lindex $inside 2] [lindex $past 0] \
        [regexp {^balun: the coupling row reaches 79\.635 um, too near the decoupling array at 81\.130 um} [lindex $past 1]] \
        [lindex $past 2]
} -result {0 1 1 1 0}

test assembly-balun-missing-cell {the balun is not written when one cell has no report} -constraints magic -body {
    assembly_test::balun_build {}
    file delete [file join $assembly_test::scratch report res_gate_bias.tcl] \
        [file join $assembly_test::scratch mag balun.mag] [file join $assembly_test::scratch mag balun_uncomp.mag]
    set ::env(BUILD) $assembly_test::scratch
    set status [catch {
        exec magic -dnull -noconsole -rcfile $assembly_test::magicrc [file join $root design balun balun.tcl] \
            2> [file join $assembly_test::scratch stderr.txt] > /dev/null
    }]
    unset ::env(BUILD)
    list $status [file exists [file join $assembly_test::scratch mag balun.mag]]
} -result {1 0}

cleanupTests
