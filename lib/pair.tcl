namespace eval keaprim {
    # largest finger count of one device that the order search takes
    variable pair_max_fingers 16
}

proc keaprim::pair_defaults {} {
    return {
        device sky130_fd_pr__nfet_01v8_lvt
        finger_width 4
        length 0.35
        fingers_a 4
        fingers_b 4
        rows 1
        ring_width 0.5
    }
}

# finger order

# All arrangements of na letters A and nb letters B, in lexical order.
proc keaprim::arrangements {na nb} {
    if {$na == 0 && $nb == 0} {
        return [list {}]
    }
    set out {}
    if {$na > 0} {
        foreach tail [arrangements [expr {$na - 1}] $nb] {
            lappend out [linsert $tail 0 A]
        }
    }
    if {$nb > 0} {
        foreach tail [arrangements $na [expr {$nb - 1}]] {
            lappend out [linsert $tail 0 B]
        }
    }
    return $out
}

# Fingers share diffusion, so the stripes alternate between source and
# drain. Where the device changes, the shared stripe must be a source, so
# every change must fall on stripes of one parity. Returns that parity, or
# -1 when the order cannot be placed.
proc keaprim::source_parity {order} {
    set parity {}
    for {set i 1} {$i < [llength $order]} {incr i} {
        if {[lindex $order $i] ne [lindex $order [expr {$i - 1}]]} {
            if {$parity eq {}} {
                set parity [expr {$i % 2}]
            } elseif {$parity != $i % 2} {
                return -1
            }
        }
    }
    if {$parity eq {}} {
        return 0
    }
    return $parity
}

# net of each diffusion stripe between and beside the fingers of one row
proc keaprim::stripe_nets {order} {
    set parity [source_parity $order]
    set count [llength $order]
    set nets {}
    for {set j 0} {$j <= $count} {incr j} {
        if {$j % 2 == $parity} {
            lappend nets s
        } else {
            set finger [expr {$j == $count ? $count - 1 : $j}]
            lappend nets [expr {[lindex $order $finger] eq "A" ? "da" : "db"}]
        }
    }
    return $nets
}

proc keaprim::order_score {order} {
    set nets [stripe_nets $order]
    set ends [expr {([lindex $nets 0] ne "s") + ([lindex $nets end] ne "s")}]
    set na [llength [lsearch -all $order A]]
    set nb [llength [lsearch -all $order B]]
    set count [llength $order]
    set drains_a [llength [lsearch -all $nets da]]
    set drains_b [llength [lsearch -all $nets db]]
    set drains [expr {abs($drains_a * $nb - $drains_b * $na)}]
    set centre [expr {abs($nb * [position_sum $order A] - $na * [position_sum $order B])}]
    set spread 0
    set seen 0
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $order $k] eq "A"} {
            incr seen
        }
        set lag [expr {$seen * $count - ($k + 1) * $na}]
        incr spread [expr {$lag * $lag}]
    }
    return [list $ends $drains $centre $spread [join $order {}]]
}

proc keaprim::position_sum {order letter} {
    set sum 0
    foreach k [lsearch -all $order $letter] {
        incr sum $k
    }
    return $sum
}

proc keaprim::score_before {a b} {
    foreach x [lrange $a 0 end-1] y [lrange $b 0 end-1] {
        if {$x != $y} {
            return [expr {$x < $y}]
        }
    }
    return [expr {[string compare [lindex $a end] [lindex $b end]] < 0}]
}

proc keaprim::best_order {candidates} {
    set best {}
    set best_score {}
    foreach order $candidates {
        if {[source_parity $order] < 0} {
            continue
        }
        set score [order_score $order]
        if {$best eq {} || [score_before $score $best_score]} {
            set best $order
            set best_score $score
        }
    }
    return $best
}

# One row is a mirror image of itself (ABBA). Two rows hold the same order
# with A and B swapped in the second (ABBA over BAAB).
proc keaprim::pair_order {na nb rows} {
    variable pair_max_fingers
    foreach {key count} [list fingers_a $na fingers_b $nb] {
        if {$count > $pair_max_fingers} {
            error "$key: $count fingers, more than the $pair_max_fingers that pair orders"
        }
    }
    if {$rows == 1} {
        foreach {key count} [list fingers_a $na fingers_b $nb] {
            if {$count % 2} {
                error "$key: $count fingers cannot be placed in one mirror-image row, which needs an even count"
            }
        }
        set candidates {}
        foreach half [arrangements [expr {$na / 2}] [expr {$nb / 2}]] {
            lappend candidates [concat $half [lreverse $half]]
        }
        set order [best_order $candidates]
        if {$order eq {}} {
            error "fingers_a: $na and $nb fingers have no mirror-image order with shared diffusion"
        }
        return [list $order]
    }
    if {$na != $nb} {
        error "fingers_b: $nb fingers, but two rows need as many fingers as fingers_a ($na)"
    }
    if {$na % 2} {
        error "fingers_a: $na fingers cannot be split evenly over two rows"
    }
    set half [expr {$na / 2}]
    set order [best_order [arrangements $half $half]]
    if {$order eq {}} {
        error "fingers_a: $na fingers have no two-row order with shared diffusion"
    }
    set swapped [lmap letter $order {expr {$letter eq "A" ? "B" : "A"}}]
    return [list $order $swapped]
}

# parameters

proc keaprim::pair_check {params} {
    set p [merge_params pair $params]

    set device [dict get $p device]
    if {$device ni [tech::devices]} {
        error "device: $device is not one of [join [tech::devices] {, }]"
    }

    set p [device_sizes $p $device {length finger_width} {min_l min_w}]
    if {[dict get $p length_units] % 2} {
        error "length: [dict get $p length] um must be a multiple of 0.01 um"
    }
    foreach key {fingers_a fingers_b} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$key: $value is not a finger count of one or more"
        }
    }
    set rows [dict get $p rows]
    if {$rows ni {1 2}} {
        error "rows: $rows is neither 1 nor 2"
    }
    dict set p order [pair_order [dict get $p fingers_a] [dict get $p fingers_b] $rows]
    dict set p tap [tech::device $device tap]
    dict set p polarity [tech::device $device polarity]
    dict set p ring_width_units [check_ring_width [dict get $p tap] [dict get $p ring_width]]
    return $p
}

# geometry constants, in internal units

proc keaprim::pair_inner_stripe {} {
    return [expr {2 * [rule licon.11] + [rule licon.1]}]
}

proc keaprim::pair_end_stripe {} {
    set width [expr {[rule licon.11] + [rule licon.1] + [rule licon.5c]}]
    return [expr {max($width, [rule poly.7])}]
}

proc keaprim::pair_edge {} {
    # keeps each via inside its metal 1 stripe by the via.5a overlap
    return [expr {[rule via.5a] - [rule via.4a]}]
}

proc keaprim::pair_min_track {} {
    return [tech::drawn_contact via2]
}

# height of a stack of bus tracks at their narrowest, three for a pair
proc keaprim::pair_min_stack {{tracks 3}} {
    return [expr {$tracks * [pair_min_track] + ($tracks - 1) * [rule m2.2] + 2 * [pair_edge]}]
}

# Fingers narrower than the bus stack get metal 1 stripes that reach beyond
# the diffusion on both sides, far enough for the buses to fit over them.
proc keaprim::pair_reach {width {tracks 3}} {
    return [expr {max(0, ([pair_min_stack $tracks] - $width + 1) / 2)}]
}

proc keaprim::pair_track {width {tracks 3}} {
    set span [expr {$width + 2 * [pair_reach $width $tracks]}]
    set track [expr {($span - 2 * [pair_edge] - ($tracks - 1) * [rule m2.2]) / $tracks}]
    return [expr {min($track, [units 1.0])}]
}

proc keaprim::pair_gate_gap {polarity width {tracks 3}} {
    # the gate bus must clear the stripe metal by met1.2
    set metal [expr {[pair_reach $width $tracks] + [rule m1.2] + [pair_gate_bus] / 2 - [rule licon.1] / 2}]
    set local [expr {[rule li.3] + [rule li.5] - [rule licon.5c]}]
    set diffusion [rule licon.14]
    if {$polarity eq "pfet"} {
        # the poly contact must also clear the P+ implant around the diffusion
        set diffusion [expr {max($diffusion, [rule licon.9] + [rule psdm.5a])}]
    }
    return [expr {max($metal, $local, $diffusion)}]
}

proc keaprim::pair_gate_bus {} {
    return [units 0.3]
}

# the zone above or below the diffusion that holds gate contacts and bus
proc keaprim::pair_zone {polarity width {tracks 3}} {
    return [expr {[pair_gate_gap $polarity $width $tracks] + [rule licon.1] / 2 + [pair_gate_bus] / 2}]
}

# Contact column, local interconnect, mcon and a metal 1 stripe over each
# diffusion stripe from y0 to y1. The metal reaches past the diffusion by
# reach on both sides.
proc keaprim::stripe_columns {pol stripes y0 y1 reach} {
    set cut [rule licon.1]
    set enclose [rule licon.5c]
    set li_over [expr {[rule li.5] - $enclose}]
    set metal_side [expr {([tech::drawn_contact via1] - $cut) / 2}]
    foreach stripe $stripes {
        set cx1 [dict get $stripe cut]
        set cx2 [expr {$cx1 + $cut}]
        rect $pol,diffcont $cx1 [expr {$y0 + $enclose}] $cx2 [expr {$y1 - $enclose}]
        rect li $cx1 [expr {$y0 - $li_over}] $cx2 [expr {$y1 + $li_over}]
        rect mcon $cx1 [expr {$y0 + $enclose}] $cx2 [expr {$y1 - $enclose}]
        rect m1 [expr {$cx1 - $metal_side}] [expr {$y0 - $reach}] [expr {$cx2 + $metal_side}] [expr {$y1 + $reach}]
    }
}

# a via 1 where each stripe crosses the bus track of its net, if it has one
proc keaprim::stripe_vias {stripes tracks} {
    set cut [rule licon.1]
    set metal_side [expr {([tech::drawn_contact via1] - $cut) / 2}]
    foreach stripe $stripes {
        if {![dict exists $tracks [dict get $stripe net]]} {
            continue
        }
        set cx1 [dict get $stripe cut]
        lassign [dict get $tracks [dict get $stripe net]] t1 t2
        rect via1 [expr {$cx1 - $metal_side}] $t1 [expr {$cx1 + $cut + $metal_side}] $t2
    }
}

# Bus tracks over a row from the top down, one slot for each entry of
# nets, spread evenly over the stripe metal, which reaches past the
# diffusion where the fingers are too narrow. An empty entry leaves its
# slot free. Mirror rows use it too.
proc keaprim::pair_tracks {nets y0 y1 reach width} {
    set count [llength $nets]
    set track [pair_track $width $count]
    set top [expr {$y1 + $reach - [pair_edge]}]
    set bottom [expr {$y0 - $reach + [pair_edge]}]
    set space [expr {($top - $bottom - $count * $track) / ($count - 1)}]
    set tracks [dict create]
    set t2 $top
    foreach net $nets {
        if {$net ne ""} {
            dict set tracks $net [list [expr {$t2 - $track}] $t2]
        }
        set t2 [expr {$t2 - $track - $space}]
    }
    return $tracks
}

# One gate of length L from x = gx1 across the diffusion from y0 to y1, with
# its contact gap beyond the edge on the given side (above or below). The
# mcon up to a metal 1 gate bus is left out for a dummy. Returns the contact.
proc keaprim::gate_finger {pol gx1 L y0 y1 side gap contacted} {
    set cut [rule licon.1]
    set cap [rule poly.8]
    set head [rule licon.8]
    set pad [rule li.5]
    set gx2 [expr {$gx1 + $L}]
    set px1 [expr {$gx1 + ($L - $cut) / 2}]
    set px2 [expr {$px1 + $cut}]
    if {$side eq "below"} {
        set py1 [expr {$y0 - $gap - $cut}]
        set py2 [expr {$y0 - $gap}]
        rect poly $gx1 [expr {$py1 - $head}] $gx2 $y0
        rect poly $gx1 $y1 $gx2 [expr {$y1 + $cap}]
    } else {
        set py1 [expr {$y1 + $gap}]
        set py2 [expr {$py1 + $cut}]
        rect poly $gx1 [expr {$y0 - $cap}] $gx2 $y0
        rect poly $gx1 $y1 $gx2 [expr {$py2 + $head}]
    }
    rect $pol,gate $gx1 $y0 $gx2 $y1
    rect polycont $px1 $py1 $px2 $py2
    rect li [expr {$px1 - $pad}] $py1 [expr {$px2 + $pad}] $py2
    if {$contacted} {
        rect mcon $px1 $py1 $px2 $py2
    }
    return [list $px1 $py1 $px2 $py2]
}

# One row of fingers, dummies at both ends, with its diffusion starting at
# x = 0 and y = y0. Gates of A are contacted above the row, gates of B
# below, dummies above. The dummies' outer stripes are on b. The bus
# tracks take the slots of track_nets.
proc keaprim::pair_row {p order y0 track_nets} {
    set pol [dict get $p polarity]
    set L [dict get $p length_units]
    set W [dict get $p finger_width_units]
    set y1 [expr {$y0 + $W}]
    set end [pair_end_stripe]
    set inner [pair_inner_stripe]
    set pitch [expr {$L + $inner}]
    set cut [rule licon.1]
    set clear [rule licon.11]
    set fingers [concat D $order D]
    set count [llength $fingers]
    set length [expr {2 * $end + $count * $L + ($count - 1) * $inner}]

    # stripes: x range, contact column, net
    set nets [concat b [stripe_nets $order] b]
    set stripes {}
    for {set i 0} {$i <= $count} {incr i} {
        if {$i == 0} {
            set sx1 0
            set sx2 $end
            set cx1 [rule licon.5c]
        } else {
            set sx1 [expr {$end + ($i - 1) * $pitch + $L}]
            set sx2 [expr {$sx1 + ($i == $count ? $end : $inner)}]
            set cx1 [expr {$sx1 + $clear}]
        }
        lappend stripes [dict create x1 $sx1 x2 $sx2 cut $cx1 net [lindex $nets $i]]
    }

    # diffusion and contact columns
    rect $pol,diff 0 $y0 $length $y1
    set metal_side [expr {([tech::drawn_contact via1] - $cut) / 2}]
    set reach [pair_reach $W [llength $track_nets]]
    stripe_columns $pol $stripes $y0 $y1 $reach

    # buses over the fingers
    set tracks [pair_tracks $track_nets $y0 $y1 $reach $W]
    stripe_vias $stripes $tracks

    # gates and their contacts
    set gap [pair_gate_gap $pol $W [llength $track_nets]]
    set pads {}
    for {set k 0} {$k < $count} {incr k} {
        set letter [lindex $fingers $k]
        set side [expr {$letter eq "B" ? "below" : "above"}]
        set contact [gate_finger $pol [expr {$end + $k * $pitch}] $L $y0 $y1 $side $gap [expr {$letter ne "D"}]]
        lappend pads [list $letter {*}$contact]
    }

    # outer stripes to the dummy gates
    foreach stripe [list [lindex $stripes 0] [lindex $stripes end]] \
            pad [list [lindex $pads 0] [lindex $pads end]] {
        set cx1 [dict get $stripe cut]
        lassign $pad letter px1 py1 px2 py2
        rect li $cx1 $y1 [expr {$cx1 + $cut}] $py2
    }

    set bus [pair_gate_bus]
    set first [lindex $stripes 1]
    set last [lindex $stripes end-1]
    set bx1 [expr {[dict get $first cut] - $metal_side}]
    set bx2 [expr {[dict get $last cut] + $cut + $metal_side}]
    set centre_top [expr {$y1 + $gap + $cut / 2}]
    set centre_bottom [expr {$y0 - $gap - $cut / 2}]
    set gate_buses [dict create \
        ga [list $bx1 [expr {$centre_top - $bus / 2}] $bx2 [expr {$centre_top + $bus / 2}]] \
        gb [list $bx1 [expr {$centre_bottom - $bus / 2}] $bx2 [expr {$centre_bottom + $bus / 2}]]]

    set outer_first [lindex $stripes 0]
    set outer_last [lindex $stripes end]
    set mx1 [expr {[dict get $outer_first cut] - $metal_side}]
    set mx2 [expr {[dict get $outer_last cut] + $cut + $metal_side}]
    return [dict create length $length y0 $y0 y1 $y1 tracks $tracks gate_buses $gate_buses \
                metal [list $mx1 $mx2] pads $pads fingers $fingers stripes $stripes]
}

# Bus slots of a row from the top down. In two rows the slot next to each
# gate bus stays empty: a drain track there would run along the gate bus
# of its own side, and in pair_converter that is `in` beside `on1`.
proc keaprim::pair_track_nets {rows} {
    if {$rows == 1} {
        return {da s db}
    }
    return {{} da s db {}}
}

proc keaprim::pair_shapes {cell p} {
    set W [dict get $p finger_width_units]
    set rows [dict get $p order]
    set nets [pair_track_nets [llength $rows]]
    set zone [pair_zone [dict get $p polarity] $W [llength $nets]]

    # rows, the first on top
    set pitch [expr {$W + 2 * $zone + max([units 0.3], [rule poly.2])}]
    set drawn {}
    set y0 [expr {([llength $rows] - 1) * $pitch}]
    foreach order $rows {
        lappend drawn [pair_row $p $order $y0 $nets]
        incr y0 -$pitch
    }
    lassign [dict get [lindex $drawn 0] metal] mx1 mx2

    set labels {}
    if {[llength $rows] == 1} {
        set row [lindex $drawn 0]
        set bx1 [expr {$mx1 - [rule m2.5]}]
        set bx2 [expr {$mx2 + [rule m2.5]}]
        foreach net {da s db} {
            lassign [dict get $row tracks $net] t1 t2
            rect m2 $bx1 $t1 $bx2 $t2
            dict set labels $net [list m2 $bx1 $t1 $bx2 $t2]
        }
        foreach net {ga gb} {
            rect m1 {*}[dict get $row gate_buses $net]
            dict set labels $net [concat m1 [dict get $row gate_buses $net]]
        }
    } else {
        # Rows are joined by straps beside them, A on the left and B on the
        # right as mirror images: from the rows outwards the drain and the
        # source on metal 3, then the gate on metal 2. The source strap lies
        # between gate and drain, and each drain's bus stops at its own
        # strap, so that the gate strap faces only source metal.
        set strap [expr {[tech::drawn_contact via2] + 2 * ([rule m3.4] - [rule via2.4])}]
        set strap [expr {max($strap, [rule m3.1])}]
        set space [rule m3.2]
        set over [expr {[rule via2.4a] - [rule via2.4]}]
        set da_x [expr {$mx1 - [rule m2.2] - $strap}]
        set s_left [expr {$da_x - $space - $strap}]
        set db_x [expr {$mx2 + [rule m2.2]}]
        set s_right [expr {$db_x + $strap + $space}]
        set g_width [units 0.3]
        set ga_x [expr {$s_left - $over - [rule m2.2] - $g_width}]
        set gb_x [expr {$s_right + $strap + $over + [rule m2.2]}]
        set ends [dict create \
            da [list [expr {$da_x - $over}] [expr {$mx2 + [rule m2.5]}]] \
            s  [list [expr {$s_left - $over}] [expr {$s_right + $strap + $over}]] \
            db [list [expr {$mx1 - [rule m2.5]}] [expr {$db_x + $strap + $over}]]]

        foreach row $drawn {
            foreach net {da s db} {
                lassign [dict get $row tracks $net] t1 t2
                lassign [dict get $ends $net] bx1 bx2
                rect m2 $bx1 $t1 $bx2 $t2
            }
        }
        set v2 [expr {[rule m3.4] - [rule via2.4]}]
        foreach {net x} [list da $da_x s $s_left s $s_right db $db_x] {
            set ys {}
            foreach row $drawn {
                lassign [dict get $row tracks $net] t1 t2
                rect via2 [expr {$x + $v2}] $t1 [expr {$x + $strap - $v2}] $t2
                lappend ys $t1 $t2
            }
            set sy1 [expr {[tcl::mathfunc::min {*}$ys] - $v2}]
            set sy2 [expr {[tcl::mathfunc::max {*}$ys] + $v2}]
            rect m3 $x $sy1 [expr {$x + $strap}] $sy2
            if {![dict exists $labels $net]} {
                dict set labels $net [list m3 $x $sy1 [expr {$x + $strap}] $sy2]
            }
        }
        foreach {net x} [list ga $ga_x gb $gb_x] {
            set ys {}
            foreach row $drawn {
                lassign [dict get $row gate_buses $net] gx1 t1 gx2 t2
                if {$net eq "ga"} {
                    set gx1 [expr {$x - [rule m1.5]}]
                } else {
                    set gx2 [expr {$x + $g_width + [rule m1.5]}]
                }
                rect m1 $gx1 $t1 $gx2 $t2
                rect via1 $x $t1 [expr {$x + $g_width}] $t2
                lappend ys $t1 $t2
            }
            set sy1 [expr {[tcl::mathfunc::min {*}$ys] - [rule m1.5]}]
            set sy2 [expr {[tcl::mathfunc::max {*}$ys] + [rule m1.5]}]
            rect m2 $x $sy1 [expr {$x + $g_width}] $sy2
            dict set labels $net [list m2 $x $sy1 [expr {$x + $g_width}] $sy2]
        }
    }

    set ring [fet_ring $p $drawn]

    # ports
    set ports [dict create]
    foreach net {da db ga gb s} {
        dict set ports $net [port_label $net {*}[dict get $labels $net]]
    }
    dict set ports b [dict get $ring port]

    set report_rows {}
    foreach row $drawn order $rows {
        lappend report_rows [dict create kind fet \
            y [um_box [list [dict get $row y0] [dict get $row y1]]] \
            order [join $order {}] fingers [llength [dict get $row fingers]] \
            dummies_left 1 dummies_right 1]
    }
    return [dict create generator pair cell $cell bbox [um_box [bbox]] ports $ports \
                ring [ring_report $ring] rows $report_rows]
}

# Guard ring around all that is drawn so far, with the outermost gate
# contacts of every row, the dummies, tied to it in local interconnect. A
# pFET ring gets a well over the whole cell.
proc keaprim::fet_ring {p rows} {
    set clearance [expr {max([units 0.3], [rule difftap.3])}]
    lassign [bbox] x1 y1 x2 y2
    set inner [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
                   [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    set ring [ring_shapes [dict get $p tap] $inner [dict get $p ring_width_units] b]
    foreach row $rows {
        set pads [dict get $row pads]
        lassign [lindex $pads 0] letter px1 py1 px2 py2
        rect li [lindex $inner 0] $py1 $px2 $py2
        lassign [lindex $pads end] letter px1 py1 px2 py2
        rect li $px1 $py1 [lindex $inner 2] $py2
    }
    if {[dict get $p polarity] eq "pfet"} {
        set grow [rule difftap.10]
        lassign [dict get $ring outer] ox1 oy1 ox2 oy2
        rect nwell [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]
    }
    return $ring
}

# Subcircuit from the parameters: one instance per finger, dummies included,
# with each stripe's area and perimeter shared out among the fingers that
# border it. The perimeter counts the gate edges, as Magic's extraction does.
# A dummy's drain is the stripe that it shares with its row, its source the
# outer stripe on b.
proc keaprim::pair_spice {cell p} {
    set model [dict get $p device]
    set W [dict get $p finger_width_units]
    set L [dict get $p length_units]
    set end [pair_end_stripe]
    set inner [pair_inner_stripe]
    set unit [tech::um 1]
    set devices {}
    set count [dict create A 0 B 0 D 0]
    foreach order [dict get $p order] {
        set nets [concat b [stripe_nets $order] b]
        set fingers [concat D $order D]
        set last [llength $fingers]
        for {set k 0} {$k < $last} {incr k} {
            set letter [lindex $fingers $k]
            set sides {}
            foreach i [list $k [expr {$k + 1}]] {
                set width [expr {$i == 0 || $i == $last ? $end : $inner}]
                set shared [expr {$i == 0 || $i == $last ? 1 : 2}]
                set area [expr {$width * $W * $unit * $unit / $shared}]
                set perimeter [expr {2.0 * ($width + $W) * $unit / $shared}]
                lappend sides [list [lindex $nets $i] $area $perimeter]
            }
            lassign $sides left right
            set source_net [expr {$letter eq "D" ? "b" : "s"}]
            if {[lindex $left 0] eq $source_net} {
                lassign [list $right $left] drain source
            } else {
                lassign [list $left $right] drain source
            }
            set gate [dict get {A ga B gb D b} $letter]
            dict incr count $letter
            lappend devices [dict create \
                name X$letter[dict get $count $letter] \
                nets [list [lindex $drain 0] $gate [lindex $source 0] b] \
                model $model \
                params [list w [dict get $p finger_width] l [dict get $p length] \
                            ad [lindex $drain 1] as [lindex $source 1] \
                            pd [lindex $drain 2] ps [lindex $source 2]]]
        }
    }
    return [dict create cell $cell generator pair ports {da db ga gb s b} devices $devices]
}
