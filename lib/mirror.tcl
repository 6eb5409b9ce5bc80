namespace eval keaprim {
    # letters of the outputs in the order of the outputs list
    variable mirror_letters {A B C D E F G H}
    # most units that one row takes, all branches together
    variable mirror_max_units 64
}

proc keaprim::mirror_defaults {} {
    return {
        device sky130_fd_pr__nfet_01v8_lvt
        finger_width 4
        length 1
        unit_fingers 2
        reference 2
        outputs {2}
        cascode 0
        cascode_length 0.5
        ring_width 0.5
    }
}

# unit order

# The branch furthest behind its share: the least fraction of its half
# placed so far, ties to the earlier branch. Returns -1 when all are placed.
proc keaprim::mirror_pick {placed halves} {
    set best -1
    set index 0
    foreach done $placed half $halves {
        if {$done < $half} {
            if {$best < 0 || $done * $best_half < $best_done * $half} {
                set best $index
                set best_done $done
                set best_half $half
            }
        }
        incr index
    }
    return $best
}

# Branch index of every unit in a row that reads the same from both ends.
# The half right of the centre is filled outward from the centre by
# mirror_pick, the left half is its mirror image, and the odd unit of the
# one branch with an odd count sits in the centre.
proc keaprim::mirror_order {counts} {
    set odd {}
    set index 0
    foreach count $counts {
        if {$count % 2} {
            lappend odd $index
        }
        incr index
    }
    if {[llength $odd] > 1} {
        set named [lmap index $odd {
            format "%s %d" [expr {$index == 0 ? "the reference" : "out$index"}] [lindex $counts $index]
        }]
        error "outputs: [join $named { and }] units are two odd counts, but only one branch can\
            take the centre of a mirror-image row"
    }
    set halves [lmap count $counts {expr {$count / 2}}]
    set placed [lrepeat [llength $counts] 0]
    set half {}
    while {[set pick [mirror_pick $placed $halves]] >= 0} {
        lappend half $pick
        lset placed $pick [expr {[lindex $placed $pick] + 1}]
    }
    return [concat [lreverse $half] $odd $half]
}

# parameters

proc keaprim::mirror_check {params} {
    variable mirror_letters
    variable mirror_max_units
    set p [merge_params mirror $params]

    set device [dict get $p device]
    if {$device ni [tech::devices]} {
        error "device: $device is not one of [join [tech::devices] {, }]"
    }

    set p [device_sizes $p $device {length cascode_length finger_width} {min_l min_l min_w}]
    foreach key {length cascode_length} {
        if {[dict get $p ${key}_units] % 2} {
            error "$key: [dict get $p $key] um must be a multiple of 0.01 um"
        }
    }

    set fingers [dict get $p unit_fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "unit_fingers: $fingers is not an even finger count of two or more"
    }
    set reference [dict get $p reference]
    if {![string is integer -strict $reference] || $reference < 0} {
        error "reference: $reference is not a unit count of zero or more"
    }
    set outputs [dict get $p outputs]
    if {![string is list $outputs] || [llength $outputs] < 1
            || [llength $outputs] > [llength $mirror_letters]} {
        error "outputs: $outputs is not a list of 1 to [llength $mirror_letters] unit counts"
    }
    foreach count $outputs {
        if {![string is integer -strict $count] || $count < 1} {
            error "outputs: $count is not a unit count of one or more"
        }
    }
    set total [tcl::mathop::+ $reference {*}$outputs]
    if {$total > $mirror_max_units} {
        error "outputs: $total units in all, more than the $mirror_max_units that one row takes"
    }
    set cascode [dict get $p cascode]
    if {$cascode ni {0 1}} {
        error "cascode: $cascode is neither 0 nor 1"
    }

    set branches [list [dict create letter R port in count $reference]]
    set index 0
    foreach count $outputs {
        lappend branches [dict create letter [lindex $mirror_letters $index] \
                              port out[incr index] count $count]
    }
    dict set p branches $branches
    dict set p order [mirror_order [concat $reference $outputs]]
    dict set p tap [tech::device $device tap]
    dict set p polarity [tech::device $device polarity]
    dict set p ring_width_units [check_ring_width [dict get $p tap] [dict get $p ring_width]]
    return $p
}

# nets

proc keaprim::mirror_ports {p} {
    set ports [lmap branch [dict get $p branches] {dict get $branch port}]
    if {[dict get $p cascode]} {
        lappend ports vcas
    }
    return [concat $ports s b]
}

# Source and drain net of a branch in a row, and the gate of the row.
proc keaprim::mirror_nets {p kind branch} {
    set port [dict get [lindex [dict get $p branches] $branch] port]
    if {$kind eq "cascode"} {
        return [list inner_$port $port vcas]
    }
    if {[dict get $p cascode]} {
        return [list s inner_$port in]
    }
    return [list s $port in]
}

# Ports of the branches that have units in the rows. A mirror of reference
# 0 draws no reference branch; its in is only the gate line of the rows.
proc keaprim::mirror_drawn_ports {p} {
    set ports {}
    foreach branch [dict get $p branches] {
        if {[dict get $branch count] > 0} {
            lappend ports [dict get $branch port]
        }
    }
    return $ports
}

# bus tracks of a row from the top down
proc keaprim::mirror_track_nets {p kind} {
    set ports [mirror_drawn_ports $p]
    if {$kind eq "cascode"} {
        return [concat $ports [lmap port $ports {string cat inner_ $port}]]
    }
    if {[dict get $p cascode]} {
        return [concat [lmap port $ports {string cat inner_ $port}] s]
    }
    return [concat $ports s]
}

# row plan

# Fingers, gate centres, stripes and diffusion pieces of one row (kind
# mirror or cascode), in internal units with the row starting near x = 0.
# Both the drawing and the subcircuit are made from this plan. Every finger
# is a dict of branch (-1 for a dummy) and place in its unit. Every stripe
# holds its x range, contact column, net and the fingers that border it.
proc keaprim::mirror_plan {p kind} {
    set L [dict get $p [expr {$kind eq "cascode" ? "cascode_length_units" : "length_units"}]]
    set cascode [dict get $p cascode]
    set longest [dict get $p length_units]
    if {$cascode} {
        set longest [expr {max($longest, [dict get $p cascode_length_units])}]
    }
    set end [pair_end_stripe]
    set inner [pair_inner_stripe]
    set cut [rule licon.1]
    set clear [rule licon.11]

    # fingers, dummies at both ends
    set fingers [list [dict create branch -1 place 0]]
    foreach branch [dict get $p order] {
        for {set k 0} {$k < [dict get $p unit_fingers]} {incr k} {
            lappend fingers [dict create branch $branch place $k]
        }
    }
    lappend fingers [dict create branch -1 place 0]
    set count [llength $fingers]

    # Where the branch changes, the cascode diffusion breaks into two end
    # stripes and a diffusion space; the bottom row's source stripe there
    # is as wide, so that the gates of both rows line up.
    set step [expr {$longest + $inner}]
    set broken_step $step
    if {$cascode} {
        set broken_step [expr {max($step, [dict get $p cascode_length_units] + 2 * $end + [rule difftap.3])}]
    }
    set breaks {}
    set centres [list [expr {$longest / 2 + $end}]]
    for {set k 1} {$k < $count} {incr k} {
        set left [dict get [lindex $fingers [expr {$k - 1}]] branch]
        set right [dict get [lindex $fingers $k] branch]
        set broken [expr {$cascode && $left >= 0 && $right >= 0 && $left != $right}]
        lappend breaks $broken
        lappend centres [expr {[lindex $centres end] + ($broken ? $broken_step : $step)}]
    }

    # stripe nets
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        set finger [lindex $fingers $k]
        set branch [dict get $finger branch]
        if {$branch < 0} {
            lappend nets {b b}
            continue
        }
        lassign [mirror_nets $p $kind $branch] source drain
        if {[dict get $finger place] % 2} {
            lappend nets [list $drain $source]
        } else {
            lappend nets [list $source $drain]
        }
    }

    # stripes
    set half [expr {$L / 2}]
    set first [expr {[lindex $centres 0] - $half - $end}]
    set stripes [list [dict create x1 $first x2 [expr {$first + $end}] \
                           cut [expr {$first + [rule licon.5c]}] net b fingers 0]]
    set pieces {}
    set start $first
    for {set k 1} {$k < $count} {incr k} {
        set x1 [expr {[lindex $centres [expr {$k - 1}]] + $half}]
        set x2 [expr {[lindex $centres $k] - $half}]
        set left_net [lindex $nets [expr {$k - 1}] 1]
        set right_net [lindex $nets $k 0]
        if {$k == 1} {
            set left_net $right_net
        }
        if {$k == $count - 1} {
            set right_net $left_net
        }
        if {[lindex $breaks [expr {$k - 1}]] && $kind eq "cascode"} {
            lappend stripes [dict create x1 $x1 x2 [expr {$x1 + $end}] cut [expr {$x1 + $clear}] \
                                 net $left_net fingers [expr {$k - 1}]]
            lappend stripes [dict create x1 [expr {$x2 - $end}] x2 $x2 \
                                 cut [expr {$x2 - $clear - $cut}] net $right_net fingers $k]
            lappend pieces [list $start [expr {$x1 + $end}]]
            set start [expr {$x2 - $end}]
        } else {
            lappend stripes [dict create x1 $x1 x2 $x2 cut [expr {($x1 + $x2 - $cut) / 2}] \
                                 net $left_net fingers [list [expr {$k - 1}] $k]]
        }
    }
    set last [expr {[lindex $centres end] + $half}]
    lappend stripes [dict create x1 $last x2 [expr {$last + $end}] \
                         cut [expr {$last + $clear}] net b fingers [expr {$count - 1}]]
    lappend pieces [list $start [expr {$last + $end}]]

    return [dict create kind $kind length $L fingers $fingers centres $centres \
                stripes $stripes pieces $pieces]
}

proc keaprim::mirror_letters {p plan} {
    set branches [dict get $p branches]
    set letters {}
    foreach finger [dict get $plan fingers] {
        set branch [dict get $finger branch]
        if {$branch >= 0} {
            lappend letters [dict get [lindex $branches $branch] letter]
        }
    }
    return [join $letters {}]
}

# drawing

# One row drawn from its plan with its diffusion from y0 up, gates
# contacted on the given side. The dummies' outer stripes join their gate
# contacts in local interconnect, which the ring wiring ties to b.
proc keaprim::mirror_row {p plan y0 side} {
    set pol [dict get $p polarity]
    set W [dict get $p finger_width_units]
    set L [dict get $plan length]
    set y1 [expr {$y0 + $W}]
    set stripes [dict get $plan stripes]
    set nets [mirror_track_nets $p [dict get $plan kind]]
    set cut [rule licon.1]
    set metal_side [expr {([tech::drawn_contact via1] - $cut) / 2}]

    # diffusion and contact columns
    foreach piece [dict get $plan pieces] {
        lassign $piece x1 x2
        rect $pol,diff $x1 $y0 $x2 $y1
    }
    set reach [pair_reach $W [llength $nets]]
    stripe_columns $pol $stripes $y0 $y1 $reach

    # buses over the fingers
    set tracks [pair_tracks $nets $y0 $y1 $reach $W]
    stripe_vias $stripes $tracks

    # gates and their contacts
    set gap [pair_gate_gap $pol $W [llength $nets]]
    set pads {}
    foreach finger [dict get $plan fingers] centre [dict get $plan centres] {
        set dummy [expr {[dict get $finger branch] < 0}]
        set contact [gate_finger $pol [expr {$centre - $L / 2}] $L $y0 $y1 $side $gap [expr {!$dummy}]]
        lappend pads [list [expr {$dummy ? "D" : "G"}] {*}$contact]
    }

    # outer stripes to the dummy gates
    foreach stripe [list [lindex $stripes 0] [lindex $stripes end]] \
            pad [list [lindex $pads 0] [lindex $pads end]] {
        set cx1 [dict get $stripe cut]
        lassign $pad letter px1 py1 px2 py2
        if {$side eq "below"} {
            rect li $cx1 $py1 [expr {$cx1 + $cut}] $y0
        } else {
            rect li $cx1 $y1 [expr {$cx1 + $cut}] $py2
        }
    }

    # gate bus between the dummies
    set bus [pair_gate_bus]
    set bx1 [expr {[dict get [lindex $stripes 1] cut] - $metal_side}]
    set bx2 [expr {[dict get [lindex $stripes end-1] cut] + $cut + $metal_side}]
    set centre [expr {$side eq "below" ? $y0 - $gap - $cut / 2 : $y1 + $gap + $cut / 2}]
    set gate_bus [list $bx1 [expr {$centre - $bus / 2}] $bx2 [expr {$centre + $bus / 2}]]
    rect m1 {*}$gate_bus

    set mx1 [expr {[dict get [lindex $stripes 0] cut] - $metal_side}]
    set mx2 [expr {[dict get [lindex $stripes end] cut] + $cut + $metal_side}]
    return [dict create y0 $y0 y1 $y1 reach $reach tracks $tracks gate_bus $gate_bus \
                metal [list $mx1 $mx2] pads $pads]
}

proc keaprim::mirror_shapes {cell p} {
    set W [dict get $p finger_width_units]
    set cascode [dict get $p cascode]
    set kinds [expr {$cascode ? {mirror cascode} : {mirror}}]
    set plans [lmap kind $kinds {mirror_plan $p $kind}]

    # rows, the cascode above with its gates contacted on top
    set bottom [mirror_row $p [lindex $plans 0] 0 below]
    set drawn [list $bottom]
    if {$cascode} {
        set reach [pair_reach $W [llength [mirror_track_nets $p cascode]]]
        set space [expr {max(2 * [rule poly.8] + max([units 0.3], [rule poly.2]),
                             [dict get $bottom reach] + $reach + [rule m1.2])}]
        lappend drawn [mirror_row $p [lindex $plans 1] [expr {$W + $space}] above]
    }
    set mx1 [tcl::mathfunc::min {*}[lmap row $drawn {lindex [dict get $row metal] 0}]]
    set mx2 [tcl::mathfunc::max {*}[lmap row $drawn {lindex [dict get $row metal] 1}]]

    # Inner nets leave both rows on metal 2 and meet on metal 3 straps
    # beside them, alternately left and right.
    set straps {}
    set bx1 [expr {$mx1 - [rule m2.5]}]
    set bx2 [expr {$mx2 + [rule m2.5]}]
    if {$cascode} {
        set width [expr {max([tech::drawn_contact via2] + 2 * ([rule m3.4] - [rule via2.4]), [rule m3.1])}]
        set over [expr {[rule via2.4a] - [rule via2.4]}]
        set left [expr {$mx1 - [rule m2.2]}]
        set right [expr {$mx2 + [rule m2.2]}]
        set index 0
        foreach port [mirror_drawn_ports $p] {
            set net inner_$port
            if {$index % 2 == 0} {
                set left [expr {$left - $width}]
                dict set straps $net $left
                set bx1 [expr {$left - $over}]
                set left [expr {$left - [rule m3.2]}]
            } else {
                dict set straps $net $right
                set bx2 [expr {$right + $width + $over}]
                set right [expr {$right + $width + [rule m3.2]}]
            }
            incr index
        }
    }
    set labels [dict create]
    foreach row $drawn {
        dict for {net track} [dict get $row tracks] {
            lassign $track t1 t2
            rect m2 $bx1 $t1 $bx2 $t2
            if {![dict exists $labels $net]} {
                dict set labels $net [list m2 $bx1 $t1 $bx2 $t2]
            }
        }
    }
    set v2 [expr {[rule m3.4] - [rule via2.4]}]
    dict for {net x} $straps {
        set ys {}
        foreach row $drawn {
            lassign [dict get $row tracks $net] t1 t2
            rect via2 [expr {$x + $v2}] $t1 [expr {$x + $width - $v2}] $t2
            lappend ys $t1 $t2
        }
        rect m3 $x [expr {[tcl::mathfunc::min {*}$ys] - $v2}] \
            [expr {$x + $width}] [expr {[tcl::mathfunc::max {*}$ys] + $v2}]
    }

    # The mirror gates join in on a metal 2 strap at the far left, which
    # the in bus reaches past the other buses. Without a reference the gate
    # bus is in itself, driven from a diode in another cell.
    if {[dict get $p reference] > 0} {
        set strap [units 0.3]
        set x [expr {$bx1 - [rule m2.2] - $strap}]
        lassign [dict get $bottom gate_bus] gx1 g1 gx2 g2
        rect m1 [expr {$x - [rule m1.5]}] $g1 $gx1 $g2
        rect via1 $x $g1 [expr {$x + $strap}] $g2
        lassign [dict get $labels in] layer lx1 t1 lx2 t2
        rect m2 $x $t1 $bx1 $t2
        rect m2 $x [expr {$g1 - [rule m1.5]}] [expr {$x + $strap}] $t2
    } else {
        dict set labels in [concat m1 [dict get $bottom gate_bus]]
    }
    if {$cascode} {
        dict set labels vcas [concat m1 [dict get [lindex $drawn 1] gate_bus]]
    }

    set ring [fet_ring $p $drawn]

    # ports
    set ports [dict create]
    foreach net [lrange [mirror_ports $p] 0 end-1] {
        dict set ports $net [port_label $net {*}[dict get $labels $net]]
    }
    dict set ports b [dict get $ring port]

    set report_rows {}
    foreach row $drawn plan $plans {
        lappend report_rows [dict create kind fet \
            y [um_box [list [dict get $row y0] [dict get $row y1]]] \
            order [mirror_letters $p $plan] fingers [llength [dict get $plan fingers]] \
            dummies_left 1 dummies_right 1]
    }
    return [dict create generator mirror cell $cell bbox [um_box [bbox]] ports $ports \
                ring [ring_report $ring] rows $report_rows]
}

# Subcircuit from the row plans: one instance per finger, dummies included.
# A stripe between two fingers is shared equally, and the perimeter counts
# the gate edges, as Magic's extraction does. A dummy's drain is the stripe
# that it shares with its row, its source the outer stripe on b.
proc keaprim::mirror_spice {cell p} {
    set model [dict get $p device]
    set W [dict get $p finger_width_units]
    set unit [tech::um 1]
    set kinds [expr {[dict get $p cascode] ? {mirror cascode} : {mirror}}]
    set branches [dict get $p branches]
    set devices {}
    set counts [dict create]
    foreach kind $kinds {
        set plan [mirror_plan $p $kind]
        set sides [lrepeat [llength [dict get $plan fingers]] {}]
        foreach stripe [dict get $plan stripes] {
            set shared [llength [dict get $stripe fingers]]
            set width [expr {[dict get $stripe x2] - [dict get $stripe x1]}]
            set area [expr {$width * $W * $unit * $unit / $shared}]
            set perimeter [expr {2.0 * ($width + $W) * $unit / $shared}]
            foreach finger [dict get $stripe fingers] {
                lset sides $finger [linsert [lindex $sides $finger] end \
                                        [list [dict get $stripe net] $area $perimeter]]
            }
        }
        set length [dict get $p [expr {$kind eq "cascode" ? "cascode_length" : "length"}]]
        foreach finger [dict get $plan fingers] side $sides {
            set branch [dict get $finger branch]
            lassign $side left right
            if {$branch < 0} {
                set name Xdummy
                set gate b
                lassign [expr {[lindex $left 0] eq "b" ? [list $right $left] : [list $left $right]}] drain source
            } else {
                set port [dict get [lindex $branches $branch] port]
                set name [expr {$kind eq "cascode" ? "Xcascode_$port" : "X$port"}]
                lassign [mirror_nets $p $kind $branch] source_net drain_net gate
                lassign [expr {[lindex $left 0] eq $source_net ? [list $right $left] : [list $left $right]}] drain source
            }
            dict incr counts $name
            lappend devices [dict create \
                name ${name}_[dict get $counts $name] \
                nets [list [lindex $drain 0] $gate [lindex $source 0] b] \
                model $model \
                params [list w [dict get $p finger_width] l $length \
                            ad [lindex $drain 1] as [lindex $source 1] \
                            pd [lindex $drain 2] ps [lindex $source 2]]]
        }
    }
    return [dict create cell $cell generator mirror ports [mirror_ports $p] devices $devices]
}
