namespace eval keaprim {
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    # D marks a dummy in the reported grid, so capacitors stop at C
    variable mim_letters {A B C}
    variable mim_dummy dummy
}

proc keaprim::mimarray_defaults {} {
    return {unit_side 2.35 units {4 4} columns 4 dummies 1}
}

# pattern

proc keaprim::mim_round {numerator denominator} {
    return [expr {(2 * $numerator + $denominator) / (2 * $denominator)}]
}

# Shares an amount over bins in proportion to their capacities. The running
# total is rounded, so that no bin is more than one off its exact share.
proc keaprim::mim_spread {amount capacities} {
    set total [tcl::mathop::+ 0 {*}$capacities]
    if {$total == 0} {
        return [lmap capacity $capacities {expr {0}}]
    }
    set shares {}
    set before 0
    set placed 0
    foreach capacity $capacities {
        incr before $capacity
        set reached [mim_round [expr {$before * $amount}] $total]
        lappend shares [expr {$reached - $placed}]
        set placed $reached
    }
    return $shares
}

# Each position goes to the capacitor whose placed count lags its even share
# most, and a tie to the one that comes first in the preference list.
proc keaprim::mim_interleave {counts preference} {
    set total [tcl::mathop::+ 0 {*}[dict values $counts]]
    set placed [dict map {key value} $counts {expr {0}}]
    set sequence {}
    for {set position 1} {$position <= $total} {incr position} {
        set best {}
        set best_lag {}
        foreach key $preference {
            if {![dict exists $counts $key] || [dict get $placed $key] >= [dict get $counts $key]} {
                continue
            }
            set lag [expr {$position * [dict get $counts $key] - $total * [dict get $placed $key]}]
            if {$best eq {} || $lag > $best_lag} {
                set best $key
                set best_lag $lag
            }
        }
        lappend sequence $best
        dict incr placed $best
    }
    return $sequence
}

# Row groups from the outer rows inwards. A group is a row with its image
# under the 180 degree rotation, or the middle row of an odd grid, which is
# its own image and pairs its cells left with right.
proc keaprim::mim_groups {rows columns} {
    set groups {}
    for {set low 0} {$low <= $rows - 1 - $low} {incr low} {
        set high [expr {$rows - 1 - $low}]
        if {$low == $high} {
            lappend groups [dict create low $low high $high pairs [expr {$columns / 2}] \
                                centre [expr {$columns % 2}]]
        } else {
            lappend groups [dict create low $low high $high pairs $columns centre 0]
        }
    }
    return $groups
}

# Of three capacitors, the spread one has the most units and takes part in
# every group. The inner one fills a band of groups around the middle row,
# the outer one the groups outside that band. An odd count must take the
# centre cell, so it is never the outer one.
proc keaprim::mim_roles {counts} {
    set spread 0
    foreach index {1 2} {
        if {[lindex $counts $index] > [lindex $counts $spread]} {
            set spread $index
        }
    }
    lassign [lsearch -all -inline -not -exact {0 1 2} $spread] first second
    if {[lindex $counts $second] % 2} {
        return [list $spread $second $first]
    }
    if {[lindex $counts $first] % 2 || [lindex $counts $first] <= [lindex $counts $second]} {
        return [list $spread $first $second]
    }
    return [list $spread $second $first]
}

# Returns the pairs of each capacitor in each group, one dict per group, and
# the capacitors whose top plate spines lie left and right of the grid.
proc keaprim::mim_plan {counts groups rows columns} {
    set pairs [lmap count $counts {expr {$count / 2}}]
    set capacities [lmap group $groups {dict get $group pairs}]
    switch -- [llength $counts] {
        1 {
            return [list [lmap capacity $capacities {dict create 0 $capacity}] {0} {}]
        }
        2 {
            set plan {}
            foreach capacity $capacities share [mim_spread [lindex $pairs 0] $capacities] {
                lappend plan [dict create 0 $share 1 [expr {$capacity - $share}]]
            }
            return [list $plan {0} {1}]
        }
    }

    lassign [mim_roles $counts] spread inner outer
    if {[llength $groups] < 2} {
        error "columns: three capacitors need three rows or more, and\
            [tcl::mathop::+ {*}$counts] units in $columns columns make $rows"
    }
    # The band boundary is chosen so that the inner and the outer capacitor
    # fill the same share of their groups, which spreads the third evenly.
    set best {}
    set best_score {}
    for {set boundary 1} {$boundary < [llength $groups]} {incr boundary} {
        set outer_room [tcl::mathop::+ {*}[lrange $capacities 0 [expr {$boundary - 1}]]]
        set inner_room [tcl::mathop::+ {*}[lrange $capacities $boundary end]]
        if {[lindex $pairs $inner] > $inner_room || [lindex $pairs $outer] > $outer_room} {
            continue
        }
        set score [expr {abs([lindex $pairs $inner] * $outer_room - [lindex $pairs $outer] * $inner_room)}]
        if {$best eq {} || $score < $best_score} {
            set best $boundary
            set best_score $score
        }
    }
    if {$best eq {}} {
        error "columns: $rows rows of $columns columns leave no band of rows for\
            capacitor [expr {$inner + 1}] around the middle with room for capacitor\
            [expr {$outer + 1}] outside it"
    }
    set outer_shares [mim_spread [lindex $pairs $outer] [lrange $capacities 0 [expr {$best - 1}]]]
    set inner_shares [mim_spread [lindex $pairs $inner] [lrange $capacities $best end]]
    set plan {}
    foreach capacity $capacities banded [concat $outer_shares $inner_shares] index [lsearch -all $capacities *] {
        set key [expr {$index < $best ? $outer : $inner}]
        lappend plan [dict create $key $banded $spread [expr {$capacity - $banded}]]
    }
    return [list $plan [list $inner $outer] [list $spread]]
}

# Assigns every cell of the active grid to a capacitor so that a cell and its
# image under the 180 degree rotation about the grid centre belong to the
# same one, and decides for every row which capacitor's top plates leave
# upwards and which downwards. Returns grid (rows from the bottom, each a
# list of capacitor indices), up and down (per row, a capacitor index or
# empty), left (capacitors with their top plate spine left of the grid,
# innermost first) and right.
proc keaprim::mim_pattern {counts columns} {
    set total [tcl::mathop::+ {*}$counts]
    if {$total % $columns} {
        error "columns: $total units do not fill rows of $columns columns"
    }
    set rows [expr {$total / $columns}]
    set odd {}
    foreach count $counts index [lsearch -all $counts *] {
        if {$count % 2} {
            lappend odd $index
        }
    }
    if {[llength $odd] > 1} {
        error "units: [join [lmap index $odd {lindex $counts $index}] { and }] are odd counts,\
            and only one capacitor can take the centre cell"
    }

    set groups [mim_groups $rows $columns]
    lassign [mim_plan $counts $groups $rows $columns] plan left right

    # cells of each group
    set grid [lrepeat $rows [lrepeat $columns {}]]
    set number 0
    foreach group $groups shares $plan {
        set present [dict filter $shares script {key value} {expr {$value > 0}}]
        set preference [lsort -integer [dict keys $shares]]
        # alternate the tie so that neighbouring groups start differently
        if {$number % 2} {
            set preference [lreverse $preference]
        }
        set sequence [mim_interleave $present $preference]
        set low [dict get $group low]
        set high [dict get $group high]
        if {$low != $high} {
            for {set column 0} {$column < $columns} {incr column} {
                lset grid $low $column [lindex $sequence $column]
                lset grid $high [expr {$columns - 1 - $column}] [lindex $sequence $column]
            }
        } else {
            for {set column 0} {$column < $columns / 2} {incr column} {
                lset grid $low $column [lindex $sequence $column]
                lset grid $low [expr {$columns - 1 - $column}] [lindex $sequence $column]
            }
            if {[dict get $group centre]} {
                lset grid $low [expr {$columns / 2}] [lindex $odd 0]
            }
        }
        incr number
    }

    # Top plates leave each row towards the middle of the grid or away from
    # it. An inner capacitor always turns inwards and an outer one outwards,
    # so that their tracks never share a channel and the two spines on the
    # left nest without crossing.
    if {[llength $counts] == 3} {
        lassign [mim_roles $counts] spread inner outer
    }
    set up {}
    set down {}
    for {set row 0} {$row < $rows} {incr row} {
        set present [lsort -integer -unique [lindex $grid $row]]
        set inward [expr {2 * $row <= $rows - 1 ? "up" : "down"}]
        set outward [expr {$inward eq "up" ? "down" : "up"}]
        set ways [dict create up {} down {}]
        if {[llength $counts] == 3} {
            if {$inner in $present} {
                dict set ways $inward $inner
                if {$spread in $present} {
                    dict set ways $outward $spread
                }
            } elseif {$outer in $present} {
                dict set ways $outward $outer
                if {$spread in $present} {
                    dict set ways $inward $spread
                }
            } else {
                dict set ways $inward $spread
            }
        } else {
            dict set ways $inward [lindex $present 0]
            if {[llength $present] == 2} {
                dict set ways $outward [lindex $present 1]
            }
        }
        lappend up [dict get $ways up]
        lappend down [dict get $ways down]
    }
    return [dict create rows $rows grid $grid up $up down $down left $left right $right]
}

# parameters

proc keaprim::mimarray_check {params} {
    variable mim_model
    variable mim_letters
    set p [merge_params mimarray $params]

    set side [dict get $p unit_side]
    if {![string is double -strict $side]} {
        error "unit_side: $side is not a number"
    }
    set min [tech::um [rule capm.1]]
    if {$side < $min - 1e-9} {
        error "unit_side: $side um is below the $min um of rule capm.1"
    }
    set max [tech::capacitor $mim_model max_side]
    if {$side > $max + 1e-9} {
        error "unit_side: $side um is above the $max um of the largest $mim_model plate"
    }
    if {[catch {units $side} size]} {
        error "unit_side: $size"
    }
    # the stubs and vias sit on the centre line of the plate
    if {$size % 2} {
        error "unit_side: $side um must be a multiple of 0.01 um"
    }
    dict set p side_units $size

    set counts [dict get $p units]
    if {![string is list $counts] || [llength $counts] == 0} {
        error "units: the list of unit counts is empty"
    }
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "units: $count is not a unit count of one or more"
        }
    }
    if {[llength $counts] > [llength $mim_letters]} {
        error "units: [llength $counts] capacitors, more than the [llength $mim_letters]\
            that mimarray letters [lindex $mim_letters 0] to [lindex $mim_letters end]"
    }
    set columns [dict get $p columns]
    if {![string is integer -strict $columns] || $columns < 1} {
        error "columns: $columns is not a column count of one or more"
    }
    set dummies [dict get $p dummies]
    if {$dummies ni {0 1}} {
        error "dummies: $dummies is neither 1 (a ring of dummy units) nor 0 (a plain array)"
    }
    dict set p pattern [mim_pattern $counts $columns]
    return $p
}

# geometry constants, in internal units

proc keaprim::mim_via3 {} {
    return [expr {[rule via3.1] + 2 * [rule via3.4]}]
}

# metal 3 beyond the plate above and below it, room for a via 2 or a via 3
# at its clearance to the plate
proc keaprim::mim_margin {} {
    set via2 [expr {[rule capm.8] + [rule via2.1a] + [rule m3.4]}]
    set via3 [expr {[rule capm.5] + [rule via3.1] + [rule via3.4]}]
    return [expr {max($via2, $via3)}]
}

proc keaprim::mim_track {} {
    return [rule m4.1]
}

proc keaprim::mim_stub {} {
    # wide enough to cover a via 3 with its metal 4 overlap
    return [expr {max([rule m4.1], [mim_via3] + 2 * ([rule m4.3] - [rule via3.4]))}]
}

proc keaprim::mim_spine {} {
    return [units 0.5]
}

# A metal 4 track keeps m4.5a from the plate's metal 3: a dummy's metal 4
# stub, which hangs on a plate wider than 3 um, ends at that edge.
proc keaprim::mim_track_offset {} {
    return [expr {max([mim_track], [rule m4.5a])}]
}

# channel between two rows of plates: a metal 2 track at each edge, the two
# metal 4 tracks inside them
proc keaprim::mim_channel {} {
    set tracks [expr {2 * [mim_track_offset] + 2 * [mim_track] + [rule m4.2]}]
    return [expr {max($tracks, [rule capm.2b], [rule capm.11] - [mim_margin])}]
}

proc keaprim::mim_pitch {side} {
    set x [expr {$side + max([rule capm.2a], 2 * [rule capm.3] + [rule capm.2b], \
                                 [rule capm.3] + [rule capm.11])}]
    set y [expr {$side + 2 * [mim_margin] + [mim_channel]}]
    return [list $x $y]
}

# drawing

# The first row and column drawn, as indices of the full grid, which has a
# ring of dummy units around the active grid. A plain array draws only the
# active grid and puts its first unit at the origin, where the first dummy
# lies otherwise.
proc keaprim::mim_first {p} {
    return [expr {[dict get $p dummies] ? 0 : 1}]
}

# Slots of channel j, above row j of the full grid: A and D are metal 2
# tracks for bottom plates of row j and row j + 1, B and C metal 4 tracks
# for their top plates.
proc keaprim::mim_slot {p channel slot} {
    set side [dict get $p side_units]
    lassign [mim_pitch $side] pitch_x pitch_y
    set floor [expr {($channel - [mim_first $p]) * $pitch_y + $side + [mim_margin]}]
    set track [mim_track]
    set offset [mim_track_offset]
    set channel_height [mim_channel]
    switch -- $slot {
        A { return [list $floor [expr {$floor + $track}]] }
        B { return [list [expr {$floor + $offset}] [expr {$floor + $offset + $track}]] }
        C {
            set top [expr {$floor + $channel_height - $offset}]
            return [list [expr {$top - $track}] $top]
        }
        D {
            set top [expr {$floor + $channel_height}]
            return [list [expr {$top - $track}] $top]
        }
    }
}

proc keaprim::mim_plate {x y side} {
    set margin [mim_margin]
    set side_margin [rule capm.3]
    set contact [expr {[rule capm.4] - [rule via3.4]}]
    set pad [expr {[rule capm.4] - [rule m4.3]}]
    rect mim,plate $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect m3 [expr {$x - $side_margin}] [expr {$y - $margin}] \
        [expr {$x + $side + $side_margin}] [expr {$y + $side + $margin}]
    rect mim,cont [expr {$x + $contact}] [expr {$y + $contact}] \
        [expr {$x + $side - $contact}] [expr {$y + $side - $contact}]
    rect m4 [expr {$x + $pad}] [expr {$y + $pad}] [expr {$x + $side - $pad}] [expr {$y + $side - $pad}]
}

# An active unit: its top plate reaches the metal 4 track on one side, its
# bottom plate the metal 2 track on the other through a via 2 in the margin.
proc keaprim::mim_active {p x y way top_track bottom_track} {
    set side [dict get $p side_units]
    mim_plate $x $y $side
    set centre [expr {$x + $side / 2}]
    set half_stub [expr {[mim_stub] / 2}]
    set via [tech::drawn_contact via2]
    set half_via [expr {$via / 2}]
    set clear [expr {[rule capm.8] - [rule via2.4]}]
    set over [expr {[rule via2.4a] - [rule via2.4]}]
    set pad [expr {[rule capm.4] - [rule m4.3]}]
    lassign $top_track t1 t2
    lassign $bottom_track b1 b2
    if {$way eq "up"} {
        rect m4 [expr {$centre - $half_stub}] [expr {$y + $side - $pad}] [expr {$centre + $half_stub}] $t2
        set v2 [expr {$y - $clear}]
        rect via2 [expr {$centre - $half_via}] [expr {$v2 - $via}] [expr {$centre + $half_via}] $v2
        rect m2 [expr {$centre - $half_via}] $b1 [expr {$centre + $half_via}] [expr {$v2 + $over}]
    } else {
        rect m4 [expr {$centre - $half_stub}] $t1 [expr {$centre + $half_stub}] [expr {$y + $pad}]
        set v1 [expr {$y + $side + $clear}]
        rect via2 [expr {$centre - $half_via}] $v1 [expr {$centre + $half_via}] [expr {$v1 + $via}]
        rect m2 [expr {$centre - $half_via}] [expr {$v1 - $over}] [expr {$centre + $half_via}] $b2
    }
}

# A dummy: a via 3 in the margin joins its plates, and a metal 3 strip leads
# outwards to the dummy ring. The strip box is given by the caller.
proc keaprim::mim_dummy {p x y via_side strip} {
    set side [dict get $p side_units]
    mim_plate $x $y $side
    set centre [expr {$x + $side / 2}]
    set half_stub [expr {[mim_stub] / 2}]
    set via [mim_via3]
    set half_via [expr {$via / 2}]
    set clear [expr {[rule capm.5] - [rule via3.4]}]
    set margin [mim_margin]
    set pad [expr {[rule capm.4] - [rule m4.3]}]
    if {$via_side eq "down"} {
        set v2 [expr {$y - $clear}]
        rect via3 [expr {$centre - $half_via}] [expr {$v2 - $via}] [expr {$centre + $half_via}] $v2
        rect m4 [expr {$centre - $half_stub}] [expr {$y - $margin}] [expr {$centre + $half_stub}] [expr {$y + $pad}]
    } else {
        set v1 [expr {$y + $side + $clear}]
        rect via3 [expr {$centre - $half_via}] $v1 [expr {$centre + $half_via}] [expr {$v1 + $via}]
        rect m4 [expr {$centre - $half_stub}] [expr {$y + $side - $pad}] \
            [expr {$centre + $half_stub}] [expr {$y + $side + $margin}]
    }
    rect m3 {*}$strip
}

proc keaprim::mimarray_shapes {cell p} {
    variable mim_letters
    variable mim_dummy
    set side [dict get $p side_units]
    set pattern [dict get $p pattern]
    set rows [dict get $pattern rows]
    set columns [dict get $p columns]
    set counts [dict get $p units]
    lassign [mim_pitch $side] pitch_x pitch_y
    set margin [mim_margin]
    set side_margin [rule capm.3]
    set spine [mim_spine]
    set space [rule m4.2]
    set clearance [rule capm.11]
    set strip [mim_spine]
    set half_strip [expr {$strip / 2}]
    set dummies [dict get $p dummies]
    set first [mim_first $p]
    set last [expr {$rows + 1 - $first}]
    set last_column [expr {$columns + 1 - $first}]

    # tracks of every channel, full grid rows 0 to rows + 1
    set tracks {}
    set ups [concat [list {}] [dict get $pattern up] [list {}]]
    set downs [concat [list {}] [dict get $pattern down] [list {}]]
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set above [expr {$channel + 1}]
        foreach slot {A B C D} capacitor [list [lindex $downs $channel] [lindex $ups $channel] \
                                              [lindex $downs $above] [lindex $ups $above]] {
            if {$capacitor ne ""} {
                lappend tracks [dict create channel $channel slot $slot capacitor $capacitor \
                                    plate [expr {$slot in {B C} ? "top" : "bottom"}] \
                                    y [mim_slot $p $channel $slot]]
            }
        }
    }

    # spines: top plates on metal 4 left and right, bottom plates on metal 1
    # right of them, the dummy ring outside all
    set grid_left [expr {-$side_margin}]
    set grid_right [expr {($last_column - $first) * $pitch_x + $side + $side_margin}]
    set spines [dict create]
    set x [expr {$grid_left - $space}]
    foreach capacitor [dict get $pattern left] {
        dict set spines top,$capacitor [list [expr {$x - $spine}] $x]
        set x [expr {$x - $spine - $space}]
    }
    set ring_left [expr {min($x, -$clearance)}]
    set x [expr {$grid_right + $space}]
    foreach capacitor [dict get $pattern right] {
        dict set spines top,$capacitor [list $x [expr {$x + $spine}]]
        set x [expr {$x + $spine + $space}]
    }
    for {set capacitor 0} {$capacitor < [llength $counts]} {incr capacitor} {
        dict set spines bottom,$capacitor [list $x [expr {$x + $spine}]]
        set x [expr {$x + $spine + $space}]
    }
    set ring_right [expr {max($x, ($columns + 1) * $pitch_x + $side + $clearance)}]
    set ring_bottom [expr {-$clearance}]
    set ring_top [expr {($rows + 1) * $pitch_y + $side + $clearance}]

    # units
    set first_active [expr {(1 - $first) * $pitch_x + $side / 2 - [mim_stub] / 2}]
    set last_active [expr {($columns - $first) * $pitch_x + $side / 2 + [mim_stub] / 2}]
    for {set row $first} {$row <= $last} {incr row} {
        set y [expr {($row - $first) * $pitch_y}]
        for {set column $first} {$column <= $last_column} {incr column} {
            set x [expr {($column - $first) * $pitch_x}]
            set centre [expr {$x + $side / 2}]
            set middle [expr {$y + $side / 2}]
            set active [expr {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns}]
            if {$active} {
                set capacitor [lindex [dict get $pattern grid] [expr {$row - 1}] [expr {$column - 1}]]
                if {$capacitor eq [lindex $ups $row]} {
                    mim_active $p $x $y up [mim_slot $p $row B] [mim_slot $p [expr {$row - 1}] D]
                } else {
                    mim_active $p $x $y down [mim_slot $p [expr {$row - 1}] C] [mim_slot $p $row A]
                }
            } elseif {$row == 0} {
                mim_dummy $p $x $y down [list [expr {$centre - $half_strip}] [expr {$ring_bottom - $strip}] \
                                             [expr {$centre + $half_strip}] [expr {$y - $margin}]]
            } elseif {$row == $rows + 1} {
                mim_dummy $p $x $y up [list [expr {$centre - $half_strip}] [expr {$y + $side + $margin}] \
                                           [expr {$centre + $half_strip}] [expr {$ring_top + $strip}]]
            } elseif {$column == 0} {
                mim_dummy $p $x $y down [list [expr {$ring_left - $strip}] [expr {$middle - $half_strip}] \
                                             [expr {$x - $side_margin}] [expr {$middle + $half_strip}]]
            } else {
                mim_dummy $p $x $y down [list [expr {$x + $side + $side_margin}] [expr {$middle - $half_strip}] \
                                             [expr {$ring_right + $strip}] [expr {$middle + $half_strip}]]
            }
        }
    }

    # tracks and spines
    set extents [dict create]
    foreach track $tracks {
        set key [dict get $track plate],[dict get $track capacitor]
        lassign [dict get $spines $key] s1 s2
        lassign [dict get $track y] y1 y2
        if {[dict get $track plate] eq "top"} {
            if {[dict get $track capacitor] in [dict get $pattern left]} {
                rect m4 $s1 $y1 $last_active $y2
            } else {
                rect m4 $first_active $y1 $s2 $y2
            }
        } else {
            set via [tech::drawn_contact via1]
            rect m2 $first_active $y1 $s2 $y2
            set vx [expr {($s1 + $s2 - $via) / 2}]
            set vy [expr {($y1 + $y2 - $via) / 2}]
            rect via1 $vx $vy [expr {$vx + $via}] [expr {$vy + $via}]
        }
        dict lappend extents $key $y1 $y2
    }
    set ports [dict create]
    for {set capacitor 0} {$capacitor < [llength $counts]} {incr capacitor} {
        foreach plate {top bottom} layer {m4 m1} {
            set key $plate,$capacitor
            lassign [dict get $spines $key] s1 s2
            set ys [dict get $extents $key]
            set box [list $s1 [tcl::mathfunc::min {*}$ys] $s2 [tcl::mathfunc::max {*}$ys]]
            rect $layer {*}$box
            set net $plate[expr {$capacitor + 1}]
            dict set ports $net [port_label $net $layer {*}$box]
        }
    }

    # dummy ring
    if {$dummies} {
        set sides [list \
            [list [expr {$ring_left - $strip}] [expr {$ring_bottom - $strip}] [expr {$ring_right + $strip}] $ring_bottom] \
            [list [expr {$ring_left - $strip}] $ring_top [expr {$ring_right + $strip}] [expr {$ring_top + $strip}]] \
            [list [expr {$ring_left - $strip}] $ring_bottom $ring_left $ring_top] \
            [list $ring_right $ring_bottom [expr {$ring_right + $strip}] $ring_top]]
        foreach box $sides {
            rect m3 {*}$box
        }
        dict set ports $mim_dummy [port_label $mim_dummy m3 {*}[lindex $sides 0]]
    }

    # report
    set grid [lmap row [lreverse [dict get $pattern grid]] {
        join [lmap capacitor $row {lindex $mim_letters $capacitor}] {}
    }]
    if {$dummies} {
        set ring [string repeat D [expr {$columns + 2}]]
        set grid [list $ring {*}[lmap line $grid {string cat D $line D}] $ring]
    }
    set capacitors [dict create]
    foreach count $counts letter [lrange $mim_letters 0 [expr {[llength $counts] - 1}]] \
        index [lsearch -all $counts *] {
        dict set capacitors $letter [dict create \
            top top[expr {$index + 1}] bottom bottom[expr {$index + 1}] units $count \
            capacitance_fF [format %.3f [expr {$count * [mim_unit_capacitance [dict get $p unit_side]]}]]]
    }
    set mim [expr {$dummies ? [dict create net $mim_dummy] : [dict create dummies 0]}]
    dict set mim grid $grid
    dict set mim origin {0.000 0.000}
    dict set mim pitch [um_box [list $pitch_x $pitch_y]]
    dict set mim side [format %.3f [tech::um $side]]
    dict set mim capacitors $capacitors
    return [dict create generator mimarray cell $cell bbox [um_box [bbox]] ports $ports \
                ring {} rows {} mim $mim]
}

# nominal capacitance of one unit in fF, from the kit model's area value
# and its growth of each side
proc keaprim::mim_unit_capacitance {side} {
    variable mim_model
    set area [tech::capacitor $mim_model area_fF]
    set grow [tech::capacitor $mim_model grow]
    return [expr {$area * ($side + $grow) * ($side + $grow)}]
}

# Subcircuit from the parameters: one instance per unit, dummies included
# where there are any, with w and l as Magic extracts them. The top plate
# comes first.
proc keaprim::mimarray_spice {cell p} {
    variable mim_model
    variable mim_letters
    variable mim_dummy
    set counts [dict get $p units]
    set side [format %g [dict get $p unit_side]]
    set pattern [dict get $p pattern]
    set columns [dict get $p columns]
    set rows [dict get $pattern rows]
    set first [mim_first $p]
    set devices {}
    set numbers [dict create]
    for {set row $first} {$row <= $rows + 1 - $first} {incr row} {
        for {set column $first} {$column <= $columns + 1 - $first} {incr column} {
            if {$row == 0 || $row == $rows + 1 || $column == 0 || $column == $columns + 1} {
                set letter D
                set nets [list $mim_dummy $mim_dummy]
            } else {
                set capacitor [lindex [dict get $pattern grid] [expr {$row - 1}] [expr {$column - 1}]]
                set letter [lindex $mim_letters $capacitor]
                set nets [list top[expr {$capacitor + 1}] bottom[expr {$capacitor + 1}]]
            }
            dict incr numbers $letter
            lappend devices [dict create name X$letter[dict get $numbers $letter] nets $nets \
                                 model $mim_model params [list w $side l $side]]
        }
    }
    set ports {}
    for {set capacitor 1} {$capacitor <= [llength $counts]} {incr capacitor} {
        lappend ports top$capacitor bottom$capacitor
    }
    if {[dict get $p dummies]} {
        lappend ports $mim_dummy
    }
    return [dict create cell $cell generator mimarray ports $ports devices $devices]
}
