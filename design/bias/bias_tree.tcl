set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require keaprim

namespace eval bias_tree {
    variable build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]

    # clearances between cells and wire widths, in um
    variable channel 3.0
    variable gap 3.0
    variable trunk 0.5
    variable track 0.5
    variable rail 1.0
    variable strap 1.0
    variable clearance 0.5
}

proc bias_tree::build {} {
    variable build
    variable channel
    variable gap
    variable trunk
    variable track
    variable rail
    variable strap
    variable clearance

    keaprim::assembly_reset
    set pins [dict create]

    # sizes of the cells
    foreach cell {mirror_cascode_bias mirror_reference mirror_pfet mirror_tail_converter
                  mirror_tail_buffer res_vcm mim_tail_bias} {
        lassign [dict get [keaprim::cell_report $cell $build] bbox] x1 y1 x2 y2
        set width($cell) [expr {$x2 - $x1}]
        set height($cell) [expr {$y2 - $y1}]
    }

    # rows from the bottom: vss rail, vcas strap, cascode bias, reference
    # with res_vcm beside the pFET mirror, pFET mirror, both tails
    set rail_y [expr {$rail / 2.0}]
    set strap_y [expr {$rail + $clearance + $strap / 2.0}]
    set row_y [expr {$rail + 2 * $clearance + $strap}]
    set cascode [keaprim::place Xcascode_bias mirror_cascode_bias 0 $row_y $build]
    set row_y [expr {[keaprim::top [dict get $cascode bbox]] + $channel}]
    set reference [keaprim::place Xreference mirror_reference 0 $row_y $build]
    set vcm_row_y $row_y
    set row_y [expr {[keaprim::top [dict get $reference bbox]] + $channel}]
    set source [keaprim::place Xsource mirror_pfet 0 $row_y $build]
    set row_y [expr {[keaprim::top [dict get $source bbox]] + $channel}]
    set converter [keaprim::place Xtail_converter mirror_tail_converter 0 $row_y $build]
    set buffer [keaprim::place Xtail_buffer mirror_tail_buffer \
                    [expr {[lindex [dict get $converter bbox] 2] + $gap}] $row_y $build]
    set drop [keaprim::place Xvcm_drop res_vcm \
                  [expr {[lindex [dict get $source bbox] 2] + $gap}] $vcm_row_y $build]
    set stack_right [expr {max([lindex [dict get $cascode bbox] 2], [lindex [dict get $drop bbox] 2])}]
    set decoupling [keaprim::place Xtail_decoupling mim_tail_bias \
                        [expr {$stack_right + $gap}] [expr {$rail + 2 * $clearance + $strap}] $build]

    set block_top [tcl::mathfunc::max {*}[lmap placed [list $converter $buffer $decoupling] {
        keaprim::top [dict get $placed bbox]
    }]]
    set block_right [expr {[lindex [dict get $decoupling bbox] 2] + 2 * $clearance + $track}]

    # vss rail along the bottom edge
    keaprim::horizontal m2 $rail_y [expr {$rail / 2.0}] [expr {$block_right - $rail / 2.0}] $rail
    dict set pins vss [list m2 0 0 $rail $rail]

    # Two vss trunks tie every nFET mirror's source bus and ring: one
    # through the converter tail's left end, one through the buffer tail.
    set converter_s [keaprim::port_box $converter s]
    set buffer_s [keaprim::port_box $buffer s]
    set trunks [list [expr {[lindex $converter_s 0] + 2.0}] [expr {[lindex $buffer_s 2] - 4.0}]]
    foreach x $trunks tail [list $converter $buffer] {
        set ys [list $rail_y]
        keaprim::contact via2 $x $rail_y
        foreach placed [list $cascode $reference $tail] {
            lappend ys [keaprim::land $x $placed s] [keaprim::tie_ring $x $placed]
        }
        keaprim::vertical m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $trunk
    }

    # res_vcm's ring, and both plates of the decoupling array, to the rail
    set drop_x [expr {[lindex [dict get $drop bbox] 2] - 1.2}]
    set ring_y [keaprim::tie_ring $drop_x $drop]
    keaprim::contact via2 $drop_x $rail_y
    keaprim::vertical m3 $drop_x $rail_y $ring_y $trunk
    lassign [keaprim::port_box $decoupling bottom1] x1 y1 x2 y2
    keaprim::draw m1 $x1 [expr {$rail_y - $rail / 2.0}] $x2 $y2
    keaprim::contact via1 [expr {($x1 + $x2) / 2.0}] $rail_y
    lassign [keaprim::port_box $decoupling bottom2] x1 y1 x2 y2
    set x [expr {$x2 + $clearance + $track / 2.0}]
    keaprim::draw m1 $x1 $y1 [expr {$x + $track / 2.0}] $y2
    keaprim::vertical m1 $x $rail_y [expr {($y1 + $y2) / 2.0}] $track
    keaprim::contact via1 $x $rail_y

    # vdd: a trunk at the pFET mirror's right end to its source bus and
    # ring, and over the top of res_vcm to its upper end
    set source_s [keaprim::port_box $source s]
    set vdd_x [expr {[lindex $source_s 2] - 1.5}]
    set ys [list [expr {$trunk / 2.0}] [keaprim::land $vdd_x $source s] [keaprim::tie_ring $vdd_x $source]]
    lassign [keaprim::port_box $drop p1] x1 y1 x2 y2
    set over_y [expr {[keaprim::top [dict get $drop bbox]] + $clearance + $track / 2.0}]
    keaprim::draw m2 $x1 $y1 $x2 [expr {$over_y + $track / 2.0}]
    set p1_x [expr {($x1 + $x2) / 2.0}]
    keaprim::contact via2 $p1_x $over_y
    keaprim::horizontal m3 $over_y $vdd_x $p1_x $track
    lappend ys $over_y
    keaprim::vertical m3 $vdd_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $trunk
    dict set pins vdd [list m3 [expr {$vdd_x - $trunk / 2.0}] 0 [expr {$vdd_x + $trunk / 2.0}] $rail]

    # iref from the reference's diode down to the bottom edge
    set iref_x [expr {[lindex [keaprim::port_box $reference in] 0] + 10.0}]
    set y [keaprim::land $iref_x $reference in]
    keaprim::vertical m3 $iref_x [expr {$trunk / 2.0}] $y $trunk
    dict set pins iref [list m3 [expr {$iref_x - $trunk / 2.0}] 0 [expr {$iref_x + $trunk / 2.0}] $rail]

    # pfet_gate from the reference's 40 uA output up to the pFET diode
    set gate_x [expr {$iref_x + 10.0}]
    set y1 [keaprim::land $gate_x $reference out1]
    set y2 [keaprim::land $gate_x $source in]
    keaprim::vertical m3 $gate_x $y1 $y2 $trunk
    set label_y [expr {[keaprim::top [dict get $reference bbox]] + $channel / 2.0}]
    set inner [list [list pfet_gate m3 [expr {$gate_x - $trunk / 2.0}] [expr {$label_y - 0.25}] \
                         [expr {$gate_x + $trunk / 2.0}] [expr {$label_y + 0.25}]]]

    # vcm: the reference's 20 uA output through the channel under the
    # reference to res_vcm, and up past the decoupling array to the top edge
    set vcm_x [expr {[lindex [keaprim::port_box $reference out2] 2] - 1.5}]
    set vcm_y [expr {[keaprim::top [dict get $cascode bbox]] + $channel / 2.0}]
    set y [keaprim::land $vcm_x $reference out2]
    keaprim::contact via2 $vcm_x $vcm_y
    keaprim::vertical m3 $vcm_x $vcm_y $y $trunk
    set rise_x [expr {[lindex [dict get $decoupling bbox] 0] - $gap / 2.0}]
    keaprim::horizontal m2 $vcm_y $vcm_x $rise_x $track
    lassign [keaprim::port_box $drop n1] x1 y1 x2 y2
    keaprim::draw m2 $x1 $vcm_y $x2 $y2
    keaprim::contact via2 $rise_x $vcm_y
    keaprim::vertical m3 $rise_x $vcm_y [expr {$block_top - $trunk / 2.0}] $trunk
    dict set pins vcm [list m3 [expr {$rise_x - $trunk / 2.0}] [expr {$block_top - $rail}] \
                           [expr {$rise_x + $trunk / 2.0}] $block_top]

    # tail_gate and vcas come down the gap between the tails, so that no
    # wire of either runs beside the converter tail's drain bus
    set gap_x1 [lindex [dict get $converter bbox] 2]
    set gap_x2 [lindex [dict get $buffer bbox] 0]
    set step [expr {($gap_x2 - $gap_x1) / 3.0}]
    set gate_trunk [expr {$gap_x1 + $step}]
    set cascode_trunk [expr {$gap_x1 + 2 * $step}]

    # tail_gate: the converter tail's gate bus from below, the buffer
    # tail's diode from the left, the pFET mirror's 100 uA output and the
    # decoupling array's first top plate
    set ys {}
    set below_y [expr {[keaprim::bottom [dict get $converter bbox]] - $channel / 2.0}]
    set x [keaprim::tap_gate $converter in right $below_y]
    keaprim::horizontal m2 $below_y $x $gate_trunk $track
    keaprim::contact via2 $gate_trunk $below_y
    lappend ys $below_y
    lassign [keaprim::port_box $buffer in] x1 y1 x2 y2
    keaprim::draw m2 [expr {$gate_trunk - $track / 2.0}] $y1 [expr {$x1 + 0.1}] $y2
    set y [expr {($y1 + $y2) / 2.0}]
    keaprim::contact via2 $gate_trunk $y
    lappend ys $y [keaprim::land $gate_trunk $source out1]
    lassign [keaprim::port_box $decoupling top1] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    keaprim::contact via3 $gate_trunk $y
    keaprim::draw m4 [expr {$gate_trunk - $trunk / 2.0}] $y1 $x2 $y2
    lappend ys $y
    keaprim::vertical m3 $gate_trunk [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $trunk
    dict set pins tail_gate [list m3 [expr {$gate_trunk - $trunk / 2.0}] [expr {$below_y - 0.25}] \
                        [expr {$gate_trunk + $trunk / 2.0}] [expr {$below_y + 0.25}]]

    # vcas: both tails' cascode gate buses from above, the pFET mirror's
    # 20 uA output, the cascode bias diode and, along the bottom, the
    # decoupling array's second top plate
    set above_y [expr {max([keaprim::top [dict get $converter bbox]], [keaprim::top [dict get $buffer bbox]]) \
                           + $clearance + $track / 2.0}]
    set x1 [keaprim::tap_gate $converter vcas right $above_y]
    set x2 [keaprim::tap_gate $buffer vcas left $above_y]
    keaprim::horizontal m2 $above_y $x1 $x2 $track
    keaprim::contact via2 $cascode_trunk $above_y
    set ys [list $above_y [keaprim::land $cascode_trunk $source out2] \
                [keaprim::land $cascode_trunk $cascode in] [keaprim::land $cascode_trunk $cascode out1] $strap_y]
    keaprim::contact via3 $cascode_trunk $strap_y
    keaprim::vertical m3 $cascode_trunk [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $trunk
    lassign [keaprim::port_box $decoupling top2] x1 y1 x2 y2
    set plate_x [expr {($x1 + $x2) / 2.0}]
    keaprim::horizontal m4 $strap_y [expr {$cascode_trunk}] $plate_x $strap
    keaprim::draw m4 $x1 [expr {$strap_y - $strap / 2.0}] $x2 [expr {$y1 + 0.1}]
    dict set pins vcas [list m3 [expr {$cascode_trunk - $trunk / 2.0}] [expr {$above_y - 0.25}] \
                           [expr {$cascode_trunk + $trunk / 2.0}] [expr {$above_y + 0.25}]]

    # both tail outputs rise straight to the top edge
    foreach placed [list $converter $buffer] net {tail_converter tail_buffer} {
        set box [keaprim::port_box $placed out1]
        set x [lindex [keaprim::middle $box] 0]
        set y [keaprim::land $x $placed out1]
        keaprim::vertical m3 $x $y [expr {$block_top - $trunk / 2.0}] $trunk
        dict set pins $net [list m3 [expr {$x - $trunk / 2.0}] [expr {$block_top - $rail}] \
                                [expr {$x + $trunk / 2.0}] $block_top]
    }

    # ports in the order of the subcircuit
    set ports [keaprim::block_pins $pins {vdd vss iref tail_converter tail_buffer vcm tail_gate vcas}]
    return [dict create inner $inner ports $ports]
}

set status 0
if {[catch {
    set drawn [bias_tree::build]
    keaprim::assembly_write bias_tree [dict get $drawn inner] $bias_tree::build
    keaprim::assembly_report bias_tree [file join $bias_tree::build report] \
        [dict create schematic design/bias/bias_tree.spice ports [dict get $drawn ports]]
} message]} {
    puts stderr "bias_tree: $message"
    set status 1
}
exit $status
