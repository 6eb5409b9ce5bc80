set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require keaprim

namespace eval balun {
    variable build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]

    # clearances between cells and wire widths, in um
    variable channel 3.0
    variable gap 1.0
    variable trunk_gap 3.5
    variable clearance 0.5
    variable track 0.5
    variable output 1.0
    variable rail 2.0
    variable drop 0.8

    # The compensation array stands in a fixed site, so that a new trim of
    # CF and CB moves no other cell. The site holds sixteen 1 um units with
    # their dummy ring.
    variable site_width 18.6
    variable site_height 22.25
}

# A stack of vias at x y from one metal to another, with a square pad of
# each metal above metal 1, because a lone via leaves too little metal 3
# and metal 4 for their minimum area.
proc balun::stack {x y from to} {
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high < 0 || $low == $high} {
        error "stack: no vias from $from to $to"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    for {set index $low} {$index <= $high} {incr index} {
        if {$index < $high} {
            keaprim::contact [lindex $vias $index] $x $y
        }
        if {$index > 0} {
            keaprim::draw [lindex $metals $index] [expr {$x - 0.25}] [expr {$y - 0.25}] \
                [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# Lands a metal 3 wire at x on a metal 2 bus of a placed cell through a
# pad of the given length along the bus, filled with via 2 cuts, because
# one cut is 3.4 ohm in series with the load behind the bus.
proc balun::land {x placed net length} {
    set box [keaprim::port_box $placed $net]
    if {[keaprim::port_layer $placed $net] ne "m2"} {
        error "land: port $net of [dict get $placed cell] is not on metal 2"
    }
    lassign $box x1 y1 x2 y2
    set half [expr {$length / 2.0}]
    if {$x - $half < $x1 - 1e-6 || $x + $half > $x2 + 1e-6} {
        error "land: a pad of $length um at x $x um leaves port $net of [dict get $placed cell]"
    }
    keaprim::draw m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    keaprim::draw via2 [expr {$x - $half + 0.1}] [expr {$y1 + 0.05}] [expr {$x + $half - 0.1}] [expr {$y2 - 0.05}]
    return [expr {($y1 + $y2) / 2.0}]
}

proc balun::centre_x {box} {
    return [lindex [keaprim::middle $box] 0]
}

proc balun::centre_y {box} {
    return [lindex [keaprim::middle $box] 1]
}

proc balun::width {report} {
    lassign [dict get $report bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc balun::height {report} {
    lassign [dict get $report bbox] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# The side of a ring, as the span of its band across the side.
proc balun::ring_side {ring side} {
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    switch -- $side {
        bottom { return [list $oy1 $iy1] }
        top { return [list $iy2 $oy2] }
        default { error "ring_side: side $side is neither bottom nor top" }
    }
}

# A metal 3 tie at x from the side of one ring to the side of another.
proc balun::tie_rings {x from from_side to to_side} {
    variable track
    set ys {}
    foreach ring [list $from $to] side [list $from_side $to_side] {
        lassign [ring_side $ring $side] y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        stack $x $y m1 m3
        lappend ys $y
    }
    keaprim::vertical m3 $x {*}$ys $track
}

# a ring inside the bias tree, where the balun puts it
proc balun::inner_ring {bias instance} {
    variable build
    set ring [dict get [keaprim::inner_instance $bias $instance $build] ring]
    foreach key {inner outer} {
        dict set ring $key [keaprim::placed_box $bias [dict get $ring $key]]
    }
    return $ring
}

proc balun::build {block} {
    variable build
    variable channel
    variable gap
    variable trunk_gap
    variable site_width
    variable site_height
    variable clearance
    variable track
    variable output
    variable rail
    variable drop

    if {$block ni {balun balun_uncomp}} {
        error "block $block is neither balun nor balun_uncomp"
    }
    set compensated [expr {$block eq "balun"}]
    keaprim::assembly_reset
    set pins [dict create]
    set inner {}

    foreach cell {bias_tree res_input_bias mim_compensation pair_converter res_load_converter
                  mim_coupling res_gate_bias pair_buffer res_load_buffer mim_decoupling} {
        set report($cell) [keaprim::cell_report $cell $build]
    }

    # the bias tree along the bottom edge, the decoupling array at its right end above
    set bias [keaprim::place Xbias bias_tree 0 0 $build]
    lassign [dict get $bias bbox] block_left bias_bottom block_right bias_top
    set base [expr {$bias_top + $channel}]
    set decoupling [keaprim::place Xdecoupling mim_decoupling \
                        [expr {$block_right - [width $report(mim_decoupling)]}] $base $build]

    # The axis of the converter and buffer is as far right as the input
    # row needs, and the coupling row must then clear the decoupling array
    # with room for the vdd riser between them.
    set pair_half [expr {[width $report(pair_converter)] / 2.0}]
    set load_half [expr {[width $report(res_load_converter)] / 2.0}]
    set coupling_width [width $report(mim_coupling)]
    set input_axis [expr {$block_left + [width $report(res_input_bias)] + $gap \
                              + $site_width + $gap + $pair_half}]
    set coupling_reach [expr {$load_half + $trunk_gap + $coupling_width}]
    set axis [expr {max($input_axis, $block_left + $clearance + $coupling_reach)}]
    set coupling_right [expr {$axis + $coupling_reach}]
    set decoupling_left [lindex [dict get $decoupling bbox] 0]
    set vdd_riser [expr {$coupling_right + $clearance + $track / 2.0}]
    if {$vdd_riser + $track / 2.0 + $clearance > $decoupling_left + 1e-6} {
        error "the coupling row reaches [format %.3f $coupling_right] um, too near the decoupling array at $decoupling_left um"
    }

    # input row: RB turned over so that its ends face down, the compensation
    # site raised over the input wire, the converter pair
    set converter_x [expr {$axis - $pair_half}]
    set converter [keaprim::place Xconverter pair_converter $converter_x $base $build]
    set input_bias [keaprim::place Xinput_bias res_input_bias $block_left $base $build v]
    set in_low [expr {$base + $clearance + $track / 2.0}]
    set site_x [expr {$block_left + [width $report(res_input_bias)] + $gap}]
    set site_y [expr {$in_low + $track / 2.0 + $clearance}]
    set site [list $site_x $site_y [expr {$site_x + $site_width}] [expr {$site_y + $site_height}]]
    if {[width $report(mim_compensation)] > $site_width + 1e-6
        || [height $report(mim_compensation)] > $site_height + 1e-6} {
        error "mim_compensation is [width $report(mim_compensation)] by [height $report(mim_compensation)] um,\
            larger than its $site_width by $site_height um site"
    }
    if {$compensated} {
        set compensation [keaprim::place Xcompensation mim_compensation $site_x $site_y $build]
    }

    # coupling row: the converter load with RG above it, a coupling array on
    # each side, high enough that the branches to the arrays, in the middle
    # of the channel below the row, clear the compensation site
    set row_y [expr {max([keaprim::top [dict get $converter bbox]] + $channel,
                         [lindex $site 3] + $channel / 2.0 + $track)}]
    set load [keaprim::place Xconverter_load res_load_converter [expr {$axis - $load_half}] $row_y $build]
    set coupling_n [keaprim::place Xcoupling_n mim_coupling \
                        [expr {$axis - $coupling_reach}] $row_y $build 180]
    set coupling_p [keaprim::place Xcoupling_p mim_coupling \
                        [expr {$axis + $load_half + $trunk_gap}] $row_y $build v]
    set row_top [keaprim::top [dict get $coupling_p bbox]]
    set gate_bias [keaprim::place Xgate_bias res_gate_bias \
                       [expr {$axis - [height $report(res_gate_bias)] / 2.0}] \
                       [expr {$row_top - [width $report(res_gate_bias)]}] $build 90v]
    if {[keaprim::bottom [dict get $gate_bias bbox]] < [keaprim::top [dict get $load bbox]] + $clearance} {
        error "RG does not fit above the converter load"
    }

    # buffer and its load
    set buffer_y [expr {$row_top + $channel}]
    set buffer [keaprim::place Xbuffer pair_buffer [expr {$axis - [width $report(pair_buffer)] / 2.0}] \
                    $buffer_y $build h]
    set buffer_load_y [expr {[keaprim::top [dict get $buffer bbox]] + $channel}]
    set buffer_load [keaprim::place Xbuffer_load res_load_buffer \
                         [expr {$axis - [width $report(res_load_buffer)] / 2.0}] $buffer_load_y $build]
    set rail_y [expr {[keaprim::top [dict get $buffer_load bbox]] + $clearance + $rail / 2.0}]
    set block_top [expr {$rail_y + $rail / 2.0}]

    # x: straight up from the converter tail's output bus to the pair's source strap
    set source [keaprim::port_box $converter s]
    set x_x [centre_x $source]
    set tail_out [keaprim::inner_port $bias Xtail_converter out1 $build]
    lassign [dict get $tail_out box] ox1 oy1 ox2 oy2
    set side [keaprim::contact_side via2]
    if {$x_x < $ox1 + $side || $x_x > $ox2 - $side} {
        error "the converter pair's source at $x_x um is not above the converter tail's output bus"
    }
    set out_y [expr {($oy1 + $oy2) / 2.0}]
    keaprim::contact via2 $x_x $out_y
    set strap [expr {[lindex $source 2] - [lindex $source 0]}]
    keaprim::vertical m3 $x_x $out_y [expr {[lindex $source 1] + 0.5}] $strap
    lappend inner [list x m3 [expr {$x_x - $strap / 2.0}] [expr {$bias_top + 0.5}] \
                       [expr {$x_x + $strap / 2.0}] [expr {$bias_top + 1.0}]]

    # vcm: along the bottom channel to RB, the pair's second gate and the
    # decoupling array, whose top plate spine is carried down on metal 4
    set vcm_pin [keaprim::port_box $bias vcm]
    set vcm_y [expr {$bias_top + $clearance + $track / 2.0}]
    set vcm_x [centre_x $vcm_pin]
    keaprim::vertical m3 $vcm_x [lindex $vcm_pin 1] $vcm_y $track
    keaprim::contact via2 $vcm_x $vcm_y
    set rb_vcm [keaprim::port_box $input_bias p1]
    set rb_vcm_x [centre_x $rb_vcm]
    set vcm_top [keaprim::port_box $decoupling top1]
    set spine_x [centre_x $vcm_top]
    keaprim::horizontal m2 $vcm_y $rb_vcm_x [expr {max($vcm_x, $spine_x)}] $track
    keaprim::vertical m2 $rb_vcm_x $vcm_y [centre_y $rb_vcm] $track
    set gate_b [keaprim::port_box $converter gb]
    keaprim::draw m2 [lindex $gate_b 0] [expr {$vcm_y - $track / 2.0}] [lindex $gate_b 2] [expr {[lindex $gate_b 1] + 0.5}]
    stack $spine_x $vcm_y m2 m4
    keaprim::draw m4 [lindex $vcm_top 0] $vcm_y [lindex $vcm_top 2] [lindex $vcm_top 1]
    lappend inner [list vcm m2 [expr {$spine_x - 3.0}] [expr {$vcm_y - $track / 2.0}] \
                       [expr {$spine_x - 2.5}] [expr {$vcm_y + $track / 2.0}]]

    # in: from RB's lower end along the bottom of the row under the
    # compensation site, up the gap beside the pair to M1's gate, and over
    # RB to the pin at the left edge
    set rb_in [keaprim::port_box $input_bias n1]
    set gate_a [keaprim::port_box $converter ga]
    set rise_x [expr {[lindex $site 2] + $gap / 2.0}]
    set entry_in [expr {[lindex $gate_a 1] + 0.5}]
    set rb_in_y [centre_y $rb_in]
    keaprim::vertical m2 [centre_x $rb_in] $rb_in_y $in_low $track
    keaprim::horizontal m2 $in_low [centre_x $rb_in] $rise_x $track
    keaprim::vertical m2 $rise_x $in_low $entry_in $track
    keaprim::horizontal m2 $entry_in $rise_x [centre_x $gate_a] 0.3
    stack [centre_x $rb_in] $rb_in_y m2 m3
    keaprim::draw m3 $block_left [expr {$rb_in_y - $track / 2.0}] [centre_x $rb_in] [expr {$rb_in_y + $track / 2.0}]
    dict set pins in [list m3 $block_left [expr {$rb_in_y - $track / 2.0}] [expr {$block_left + 1.0}] \
                          [expr {$rb_in_y + $track / 2.0}]]

    # on1 and op1 rise from the drain straps over the load to its buses
    set drain_n [keaprim::port_box $converter da]
    set drain_p [keaprim::port_box $converter db]
    set on1_x [centre_x $drain_n]
    set op1_x [centre_x $drain_p]
    set on1_bus [keaprim::port_box $load n1]
    set op1_bus [keaprim::port_box $load n2]
    keaprim::vertical m3 $on1_x [expr {[lindex $drain_n 3] - 0.5}] [centre_y $on1_bus] $strap
    keaprim::vertical m3 $op1_x [expr {[lindex $drain_p 3] - 0.5}] [centre_y $op1_bus] $strap
    land $on1_x $load n1 1.2
    land $op1_x $load n2 1.2

    # each reaches its coupling array on a mirrored branch through the channel below the row
    set branch_y [expr {$row_y - $channel / 2.0}]
    foreach x [list $on1_x $op1_x] placed [list $coupling_n $coupling_p] net {on1 op1} {
        set plate [keaprim::port_box $placed top1]
        keaprim::draw m3 [expr {$x - 0.25}] [expr {$branch_y - 0.25}] [expr {$x + 0.25}] [expr {$branch_y + 0.25}]
        keaprim::contact via3 $x $branch_y
        keaprim::horizontal m4 $branch_y $x [centre_x $plate] $track
        keaprim::vertical m4 [centre_x $plate] $branch_y [centre_y $plate] $track
        lappend inner [list $net m3 [expr {$x - $strap / 2.0}] [expr {$branch_y + 0.5}] \
                           [expr {$x + $strap / 2.0}] [expr {$branch_y + 1.0}]]
    }

    # buffer gates: from each array's far corner up into the channel above
    # the row and in to the buffer pair's gate straps at one height
    set gate_y [expr {$row_top + $channel / 3.0}]
    set gate_p [keaprim::port_box $buffer ga]
    set gate_n [keaprim::port_box $buffer gb]
    set entry_y [expr {max([lindex $gate_p 1], [lindex $gate_n 1]) + 0.5}]
    if {$entry_y > min([lindex $gate_p 3], [lindex $gate_n 3]) - 0.5} {
        error "the buffer's gate straps share no height"
    }
    lassign [dict get $buffer bbox] bx1 by1 bx2 by2
    foreach placed [list $coupling_n $coupling_p] strap_box [list $gate_n $gate_p] \
        entry_x [list [expr {$bx1 - $clearance - $track / 2.0}] [expr {$bx2 + $clearance + $track / 2.0}]] {
        set plate [keaprim::port_box $placed bottom1]
        set plate_x [centre_x $plate]
        keaprim::contact via1 $plate_x [centre_y $plate]
        keaprim::vertical m2 $plate_x [centre_y $plate] $gate_y $track
        keaprim::horizontal m2 $gate_y $plate_x $entry_x $track
        keaprim::vertical m2 $entry_x $gate_y $entry_y $track
        keaprim::horizontal m2 $entry_y $entry_x [centre_x $strap_box] $track
    }

    # RG ties each gate to vdd from its ends
    foreach net {n1 n2} {
        set end [keaprim::port_box $gate_bias $net]
        keaprim::draw m2 [lindex $end 0] [lindex $end 1] [lindex $end 2] [expr {$gate_y + $track / 2.0}]
    }

    # buffer tail: up the gap right of the converter load and in over the buffer
    set tail_pin [keaprim::port_box $bias tail_buffer]
    set tail_riser [expr {$axis + $load_half + $trunk_gap / 2.0}]
    set tail_y [expr {$row_top + 2.0 * $channel / 3.0}]
    set tail_source [keaprim::port_box $buffer s]
    set tail_x [centre_x $tail_source]
    set jog_y [expr {$vcm_y + $track + 0.4}]
    keaprim::vertical m3 [centre_x $tail_pin] [lindex $tail_pin 1] $jog_y $track
    keaprim::horizontal m3 $jog_y [centre_x $tail_pin] $tail_riser $track
    keaprim::vertical m3 $tail_riser $jog_y $tail_y $track
    stack $tail_riser $tail_y m3 m4
    keaprim::horizontal m4 $tail_y $tail_riser $tail_x $track
    stack $tail_x $tail_y m3 m4
    keaprim::vertical m3 $tail_x $tail_y [expr {[lindex $tail_source 1] + 0.5}] \
        [expr {[lindex $tail_source 2] - [lindex $tail_source 0]}]

    # outputs: straight up from the buffer's drain straps over its load to
    # the top edge, widened towards the axis, where the pair has no metal 3
    # above its drains
    foreach net {outn outp} port {da db} bus {n1 n2} {
        lassign [keaprim::port_box $buffer $port] x1 y1 x2 y2
        if {($x1 + $x2) / 2.0 < $axis} {
            set x2 [expr {$x1 + $output}]
        } else {
            set x1 [expr {$x2 - $output}]
        }
        keaprim::draw m3 $x1 $y2 $x2 $block_top
        land [expr {($x1 + $x2) / 2.0}] $buffer_load $bus 4.0
        dict set pins $net [list m3 $x1 [expr {$block_top - $output}] $x2 $block_top]
    }

    # vdd: the pin on a rail along the top edge on metal 4, drops on each
    # side of the axis to both loads and RG, and a riser down to the bias
    # tree's vdd
    set drop_x [expr {$load_half - 6.37}]
    foreach x [list [expr {$axis - $drop_x}] [expr {$axis + $drop_x}]] {
        set ys [list $rail_y]
        foreach placed [list $buffer_load $load] {
            lappend ys [land $x $placed p1 1.0] [land $x $placed p2 1.0]
        }
        keaprim::vertical m3 $x [tcl::mathfunc::min {*}$ys] $rail_y $drop
        stack $x $rail_y m3 m4
    }
    foreach net {p1 p2} x [list [expr {$axis + $drop_x}] [expr {$axis - $drop_x}]] {
        set end [keaprim::port_box $gate_bias $net]
        set end_x [centre_x $end]
        set end_y [centre_y $end]
        keaprim::contact via2 $end_x $end_y
        keaprim::horizontal m3 $end_y $end_x $x $track
    }

    # a vdd trunk in the gap left of the converter load, where the buffer
    # tail rises on the right, so that both coupling arrays have a quiet
    # neighbour
    set gap_vdd [expr {$axis - $load_half - $trunk_gap / 2.0}]
    land $gap_vdd $buffer_load p1 1.0
    land $gap_vdd $buffer_load p2 1.0
    keaprim::vertical m3 $gap_vdd $row_y $rail_y $track
    stack $gap_vdd $rail_y m3 m4
    keaprim::horizontal m4 $rail_y $gap_vdd $vdd_riser $rail
    dict set pins vdd [list m4 [expr {$axis - 1.0}] [expr {$block_top - 1.0}] [expr {$axis + 1.0}] $block_top]
    stack $vdd_riser $rail_y m3 m4
    set bias_vdd [keaprim::port_box $bias vdd]
    set bias_vdd_x [centre_x $bias_vdd]
    set vdd_jog_y [expr {$jog_y + $track + 0.4}]
    keaprim::vertical m3 $vdd_riser $vdd_jog_y $rail_y $track
    keaprim::horizontal m3 $vdd_jog_y $bias_vdd_x $vdd_riser $track
    keaprim::vertical m3 $bias_vdd_x [lindex $bias_vdd 3] $vdd_jog_y $track

    # vss: each ring tied to the one below it along the axis, the input row
    # to the tails' rings in the bias tree, and the decoupling array to the
    # tail bias array's bottom plate
    set converter_tail_ring [inner_ring $bias Xtail_converter]
    tie_rings [expr {[lindex [dict get $converter bbox] 0] + 0.6}] \
        [dict get $converter ring] bottom $converter_tail_ring top
    tie_rings [expr {$block_left + [width $report(res_input_bias)] / 2.0}] \
        [dict get $input_bias ring] bottom $converter_tail_ring top
    tie_rings $axis [dict get $load ring] bottom [dict get $converter ring] top
    tie_rings $axis [dict get $buffer ring] bottom [dict get $gate_bias ring] top
    tie_rings $axis [dict get $buffer_load ring] bottom [dict get $buffer ring] top
    lassign [ring_side [dict get $load ring] top] y1 y2
    lassign [ring_side [dict get $gate_bias ring] bottom] y3 y4
    keaprim::vertical m1 $axis [expr {($y1 + $y2) / 2.0}] [expr {($y3 + $y4) / 2.0}] $track

    set tail_plate [dict get [keaprim::inner_port $bias Xtail_decoupling bottom1 $build] box]
    set plate [keaprim::port_box $decoupling bottom1]
    set plate_x [centre_x $tail_plate]
    set dummy [keaprim::port_box $decoupling dummy]
    set dummy_y [centre_y $dummy]
    keaprim::vertical m1 $plate_x [lindex $tail_plate 3] $dummy_y $track
    stack $plate_x $dummy_y m1 m3
    keaprim::horizontal m1 $dummy_y $plate_x [centre_x $plate] $track
    keaprim::vertical m1 [centre_x $plate] $dummy_y [lindex $plate 1] $track

    # the compensation array and its two stubs, CF's top plate on op1
    # through the bottom channel, CB's on on1 straight to M1's drain strap
    if {$compensated} {
        set cf_in [keaprim::port_box $compensation bottom1]
        keaprim::contact via1 [centre_x $cf_in] [centre_y $cf_in]
        keaprim::horizontal m2 [centre_y $cf_in] [expr {[centre_x $cf_in] - 0.1}] $rise_x 0.3
        keaprim::vertical m2 $rise_x [centre_y $cf_in] $entry_in $track

        set cb_top [keaprim::port_box $compensation top2]
        set cb_y [expr {max([lindex $cb_top 1], [lindex $drain_n 1]) + 0.5}]
        if {$cb_y > min([lindex $cb_top 3], [lindex $drain_n 3]) - 0.5} {
            error "CB's top plate spine and M1's drain strap share no height"
        }
        keaprim::horizontal m4 $cb_y [lindex $cb_top 2] $on1_x $track
        keaprim::contact via3 $on1_x $cb_y

        set cf_top [keaprim::port_box $compensation top1]
        set cf_y [centre_y $cf_top]
        set down_x [expr {[lindex $site 0] - $gap / 2.0}]
        set stub_y [expr {$vcm_y + $track + 0.4}]
        keaprim::horizontal m4 $cf_y $down_x [centre_x $cf_top] $track
        keaprim::vertical m4 $down_x $stub_y $cf_y $track
        keaprim::horizontal m4 $stub_y $down_x $op1_x $track
        stack $op1_x $stub_y m3 m4
        keaprim::vertical m3 $op1_x $stub_y [expr {[lindex $drain_p 1] + 0.5}] $strap

        set compensation_dummy [keaprim::port_box $compensation dummy]
        set cb_bottom [keaprim::port_box $compensation bottom2]
        set dummy_y [centre_y $compensation_dummy]
        set x [centre_x $cb_bottom]
        keaprim::vertical m1 $x $dummy_y [expr {[lindex $cb_bottom 1] + 0.2}] $track
        stack $x $dummy_y m1 m3
        set x [expr {[lindex $site 0] + 3.0}]
        lassign [ring_side $converter_tail_ring top] y1 y2
        stack $x [expr {($y1 + $y2) / 2.0}] m1 m3
        keaprim::vertical m3 $x [expr {($y1 + $y2) / 2.0}] $dummy_y $track
    }

    # probed nets of the bias tree, and the pins along the bottom edge
    foreach net {tail_gate vcas} {
        set box [keaprim::port_box $bias $net]
        keaprim::draw m3 {*}$box
        lappend inner [list $net m3 {*}$box]
    }
    foreach net {vss iref} {
        set box [keaprim::port_box $bias $net]
        set layer [keaprim::port_layer $bias $net]
        keaprim::draw $layer {*}$box
        dict set pins $net [list $layer {*}$box]
    }

    set ports [keaprim::block_pins $pins {vdd vss iref in outp outn}]
    return [dict create inner $inner ports $ports]
}

set status 0
foreach block {balun balun_uncomp} {
    if {[catch {
        set drawn [balun::build $block]
        keaprim::assembly_write $block [dict get $drawn inner] $balun::build
        keaprim::assembly_report $block [file join $balun::build report] \
            [dict create schematic design/balun/$block.spice ports [dict get $drawn ports]]
    } message]} {
        puts stderr "$block: $message"
        set status 1
    }
}
exit $status
