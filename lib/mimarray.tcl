namespace eval keaprim {
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    variable mim_stack_model sky130_fd_pr__cap_mim_m3_2
    # D marks a dummy in the reported grid, so capacitors stop at C
    variable mim_letters {A B C}
    variable mim_dummy dummy
}

proc keaprim::mimarray_defaults {} {
    return {unit_side 2.35 units {4 4} columns 4 dummies 1 stack 0}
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
    variable mim_stack_model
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
    set stack [dict get $p stack]
    if {$stack ni {0 1}} {
        error "stack: $stack is neither 0 (one capacitor a unit) nor 1 (a $mim_stack_model\
            stacked on each $mim_model)"
    }
    foreach model [mim_models $stack] {
        set max [tech::capacitor $model max_side]
        if {$side > $max + 1e-9} {
            error "unit_side: $side um is above the $max um of the largest $model plate"
        }
    }
    if {[catch {units $side} size]} {
        error "unit_side: $size"
    }
    # the stubs and vias sit on the centre line of the plate
    if {$size % 2} {
        error "unit_side: $side um must be a multiple of 0.01 um"
    }
    dict set p side_units $size
    if {$stack} {
        set min [tech::um [mim_stack_side]]
        if {$side < $min - 1e-9} {
            error "unit_side: $side um is below the $min um that a stacked unit's metal 5\
                needs (m5.1, m5.2)"
        }
    }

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

# the models of a unit from the bottom up
proc keaprim::mim_models {stack} {
    variable mim_model
    variable mim_stack_model
    return [expr {$stack ? [list $mim_model $mim_stack_model] : [list $mim_model]}]
}

# space between the plates of two units side by side
proc keaprim::mim_gap {stack} {
    set gap [expr {max([rule capm.2a], 2 * [rule capm.3] + [rule capm.2b], [rule capm.3] + [rule capm.11])}]
    if {$stack} {
        set gap [expr {max($gap, [rule cap2m.2a], 2 * [rule cap2m.3] + [rule cap2m.2b], \
                               [rule cap2m.3] + [rule cap2m.11])}]
    }
    return $gap
}

# The metal 4 pad of a unit lies this far inside its plate edge. Over a
# stacked unit it is the lower plate of the upper capacitor and reaches
# beyond the plate instead.
proc keaprim::mim_pad {stack} {
    return [expr {$stack ? -[rule cap2m.3] : [rule capm.4] - [rule m4.3]}]
}

# Metal 5 of a stacked unit lies this far inside its plate, so that the
# metal 5 of two units side by side keeps m5.2.
proc keaprim::mim_m5_inset {} {
    set short [expr {[rule m5.2] - [mim_gap 1]}]
    return [expr {max(0, ($short + 1) / 2)}]
}

# The smallest stacked unit holds a metal 5 plate of m5.1, and the metal 5
# strips of two units side by side keep m5.2.
proc keaprim::mim_stack_side {} {
    return [expr {max([rule m5.1] + 2 * [mim_m5_inset], [rule m5.1] + [rule m5.2] - [mim_gap 1])}]
}

# The join of a stacked unit, a via 3 under a via 4 on an island of metal 4
# of the size of the via 4, brings the upper capacitor's top plate on metal
# 5 down to the metal 3 bottom plate. Its metal 4 is no plate, so it keeps
# cap2m.11 from every plate.
proc keaprim::mim_join {} {
    return [tech::drawn_contact via4]
}

proc keaprim::mim_join_reach {} {
    return [expr {[rule cap2m.11] + [mim_join] + [rule m5.3] - [rule via4.4]}]
}

# the upper capacitor's contact, inside its plate
proc keaprim::mim_upper_contact {} {
    return [expr {max([mim_m5_inset] + [rule m5.3] - [rule via4.4], [rule cap2m.4] - [rule via4.4])}]
}

# A stacked dummy's via 4 lies beyond its via 3, and its cuts keep via4.2
# from those that Magic puts under the upper capacitor's contact.
proc keaprim::mim_dummy_via4 {} {
    set via3 [expr {max([rule capm.5], [rule cap2m.8]) - [rule via3.4] + [mim_via3]}]
    set cuts [expr {[rule via4.2] - 2 * [rule via4.4] - [mim_upper_contact]}]
    return [expr {max([rule cap2m.5] - [rule via4.4], $cuts, $via3)}]
}

proc keaprim::mim_stub {} {
    # wide enough to cover a via 3 with its metal 4 overlap
    return [expr {max([rule m4.1], [mim_via3] + 2 * ([rule m4.3] - [rule via3.4]))}]
}

proc keaprim::mim_spine {} {
    return [units 0.5]
}

# A metal 4 track keeps m4.5a from the plate's metal 3: a dummy's metal 4
# stub, which hangs on a plate wider than 3 um, ends at that edge. In a
# stacked array it lies beyond the joins, which keep cap2m.11 from the
# plate, and keeps cap2m.2b from a dummy's via 4 on the plate's metal 4.
proc keaprim::mim_track_offset {stack} {
    set offset [expr {max([mim_track], [rule m4.5a])}]
    if {$stack} {
        set join [expr {[rule cap2m.11] + [mim_join] + [rule m4.2]}]
        set dummy [expr {[mim_dummy_via4] + [mim_join] + [rule cap2m.2b]}]
        set offset [expr {max($offset, $join - [mim_margin], $dummy - [mim_margin])}]
    }
    return $offset
}

# Channel between two rows of plates: a metal 2 track at each edge, the two
# metal 4 tracks inside them. In a stacked array the two metal 4 tracks
# belong to different plates, which keep cap2m.2b.
proc keaprim::mim_channel {stack} {
    set between [expr {$stack ? [rule cap2m.2b] : [rule m4.2]}]
    set tracks [expr {2 * [mim_track_offset $stack] + 2 * [mim_track] + $between}]
    set channel [expr {max($tracks, [rule capm.2b], [rule capm.11] - [mim_margin])}]
    if {$stack} {
        set reach [expr {max([mim_join_reach], [mim_dummy_via4] + [mim_join] + [rule m5.3] - [rule via4.4])}]
        set channel [expr {max($channel, 2 * $reach + [rule m5.2] - 2 * [mim_margin])}]
    }
    return $channel
}

proc keaprim::mim_pitch {side stack} {
    set x [expr {$side + [mim_gap $stack]}]
    set y [expr {$side + 2 * [mim_margin] + [mim_channel $stack]}]
    return [list $x $y]
}

# from a plate to the nearest top plate spine, and between top plate spines
proc keaprim::mim_spine_clearance {stack} {
    set clearance [expr {[rule capm.3] + [rule m4.2]}]
    if {$stack} {
        set clearance [expr {max($clearance, [rule cap2m.11], [rule cap2m.3] + [rule cap2m.2b])}]
    }
    return $clearance
}

proc keaprim::mim_spine_space {stack} {
    return [expr {$stack ? [rule cap2m.2b] : [rule m4.2]}]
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
    set stack [dict get $p stack]
    lassign [mim_pitch $side $stack] pitch_x pitch_y
    set floor [expr {($channel - [mim_first $p]) * $pitch_y + $side + [mim_margin]}]
    set track [mim_track]
    set offset [mim_track_offset $stack]
    set channel_height [mim_channel $stack]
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

# A unit's plates. A stacked unit adds the upper capacitor on its metal 4
# pad, contacted up to a metal 5 plate.
proc keaprim::mim_plate {p x y} {
    set side [dict get $p side_units]
    set stack [dict get $p stack]
    set margin [mim_margin]
    set side_margin [rule capm.3]
    set contact [expr {[rule capm.4] - [rule via3.4]}]
    set pad [mim_pad $stack]
    rect mim,plate $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect m3 [expr {$x - $side_margin}] [expr {$y - $margin}] \
        [expr {$x + $side + $side_margin}] [expr {$y + $side + $margin}]
    rect mim,cont [expr {$x + $contact}] [expr {$y + $contact}] \
        [expr {$x + $side - $contact}] [expr {$y + $side - $contact}]
    rect m4 [expr {$x + $pad}] [expr {$y + $pad}] [expr {$x + $side - $pad}] [expr {$y + $side - $pad}]
    if {!$stack} {
        return
    }
    set inset [mim_m5_inset]
    set contact [mim_upper_contact]
    rect mim2,plate $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect mim2,cont [expr {$x + $contact}] [expr {$y + $contact}] \
        [expr {$x + $side - $contact}] [expr {$y + $side - $contact}]
    rect m5 [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $side - $inset}] [expr {$y + $side - $inset}]
}

# A via 4 of a stacked unit on its centre line, near from its plate below
# or above it, under a metal 5 strip from the unit's metal 5 plate. Returns
# the via's extent up the page.
proc keaprim::mim_via4 {p x y way near} {
    set side [dict get $p side_units]
    set centre [expr {$x + $side / 2}]
    set join [mim_join]
    set half [expr {$join / 2}]
    set over [expr {[rule m5.3] - [rule via4.4]}]
    set half_strip [expr {max([rule m5.1], $join + 2 * $over) / 2}]
    set inset [mim_m5_inset]
    if {$way eq "down"} {
        set extent [list [expr {$y - $near - $join}] [expr {$y - $near}]]
        rect m5 [expr {$centre - $half_strip}] [expr {[lindex $extent 0] - $over}] \
            [expr {$centre + $half_strip}] [expr {$y + $inset}]
    } else {
        set extent [list [expr {$y + $side + $near}] [expr {$y + $side + $near + $join}]]
        rect m5 [expr {$centre - $half_strip}] [expr {$y + $side - $inset}] \
            [expr {$centre + $half_strip}] [expr {[lindex $extent 1] + $over}]
    }
    rect via4 [expr {$centre - $half}] [lindex $extent 0] [expr {$centre + $half}] [lindex $extent 1]
    return $extent
}

# An active unit: its top plate reaches the metal 4 track on one side, its
# bottom plate the metal 2 track on the other through a via 2 in the margin.
# A stacked unit's join lies on the bottom plate's side, on a metal 3
# tongue of the island.
proc keaprim::mim_active {p x y way top_track bottom_track} {
    set side [dict get $p side_units]
    set stack [dict get $p stack]
    mim_plate $p $x $y
    set centre [expr {$x + $side / 2}]
    set half_stub [expr {[mim_stub] / 2}]
    set via [tech::drawn_contact via2]
    set half_via [expr {$via / 2}]
    set clear [expr {[rule capm.8] - [rule via2.4]}]
    set over [expr {[rule via2.4a] - [rule via2.4]}]
    set pad [mim_pad $stack]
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
    if {!$stack} {
        return
    }

    # join
    set bottom_side [expr {$way eq "up" ? "down" : "up"}]
    lassign [mim_via4 $p $x $y $bottom_side [rule cap2m.11]] j1 j2
    set half_join [expr {[mim_join] / 2}]
    set half_via3 [expr {[mim_via3] / 2}]
    set middle [expr {($j1 + $j2) / 2}]
    rect via3 [expr {$centre - $half_via3}] [expr {$middle - $half_via3}] \
        [expr {$centre + $half_via3}] [expr {$middle + $half_via3}]
    set margin [mim_margin]
    if {$bottom_side eq "down"} {
        rect m3 [expr {$centre - $half_join}] $j1 [expr {$centre + $half_join}] [expr {$y - $margin}]
    } else {
        rect m3 [expr {$centre - $half_join}] [expr {$y + $side + $margin}] [expr {$centre + $half_join}] $j2
    }
}

# A dummy: a via 3 in the margin joins its plates, and a metal 3 strip leads
# outwards to the dummy ring. The strip box is given by the caller. A
# stacked dummy has a via 4 beside its via 3, which ties its metal 5 as well.
proc keaprim::mim_dummy {p x y via_side strip} {
    set side [dict get $p side_units]
    set stack [dict get $p stack]
    mim_plate $p $x $y
    set centre [expr {$x + $side / 2}]
    set half_stub [expr {[mim_stub] / 2}]
    set via [mim_via3]
    set half_via [expr {$via / 2}]
    set clear [expr {[rule capm.5] - [rule via3.4]}]
    if {$stack} {
        set clear [expr {max([rule capm.5], [rule cap2m.8]) - [rule via3.4]}]
    }
    set margin [mim_margin]
    set pad [mim_pad $stack]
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
    if {!$stack} {
        return
    }

    # The via 4 hangs on metal 4 of its own width, which joins the pad. An
    # edge of metal 4 that faced the plate across a gap would need cap2m.11.
    lassign [mim_via4 $p $x $y $via_side [mim_dummy_via4]] v1 v2
    set half_join [expr {[mim_join] / 2}]
    if {$via_side eq "down"} {
        rect m4 [expr {$centre - $half_join}] $v1 [expr {$centre + $half_join}] $y
    } else {
        rect m4 [expr {$centre - $half_join}] [expr {$y + $side}] [expr {$centre + $half_join}] $v2
    }
}

proc keaprim::mimarray_shapes {cell p} {
    variable mim_letters
    variable mim_dummy
    set side [dict get $p side_units]
    set pattern [dict get $p pattern]
    set rows [dict get $pattern rows]
    set columns [dict get $p columns]
    set counts [dict get $p units]
    set stack [dict get $p stack]
    lassign [mim_pitch $side $stack] pitch_x pitch_y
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
    set plate_right [expr {($last_column - $first) * $pitch_x + $side}]
    set top_clearance [mim_spine_clearance $stack]
    set top_space [mim_spine_space $stack]
    set spines [dict create]
    set x [expr {-$top_clearance}]
    foreach capacitor [dict get $pattern left] {
        dict set spines top,$capacitor [list [expr {$x - $spine}] $x]
        set x [expr {$x - $spine - $top_space}]
    }
    set ring_left [expr {min($x + $top_space - $space, -$clearance)}]
    set x [expr {$plate_right + $side_margin + $space}]
    set next_top [expr {$plate_right + $top_clearance}]
    foreach capacitor [dict get $pattern right] {
        set x [expr {max($x, $next_top)}]
        dict set spines top,$capacitor [list $x [expr {$x + $spine}]]
        set next_top [expr {$x + $spine + $top_space}]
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
            capacitance_fF [format %.3f [expr {$count * [mim_unit_capacitance [dict get $p unit_side] $stack]}]]]
    }
    set mim [expr {$dummies ? [dict create net $mim_dummy] : [dict create dummies 0]}]
    if {$stack} {
        dict set mim models [mim_models $stack]
    }
    dict set mim grid $grid
    dict set mim origin {0.000 0.000}
    dict set mim pitch [um_box [list $pitch_x $pitch_y]]
    dict set mim side [format %.3f [tech::um $side]]
    dict set mim capacitors $capacitors
    return [dict create generator mimarray cell $cell bbox [um_box [bbox]] ports $ports \
                ring {} rows {} mim $mim]
}

# nominal capacitance of one unit in fF, from each model's area value and
# its growth of each side, summed over the capacitors of a stacked unit
proc keaprim::mim_unit_capacitance {side {stack 0}} {
    set total 0.0
    foreach model [mim_models $stack] {
        set area [tech::capacitor $model area_fF]
        set grow [tech::capacitor $model grow]
        set total [expr {$total + $area * ($side + $grow) * ($side + $grow)}]
    }
    return $total
}

# Subcircuit from the parameters: one instance per unit, dummies included
# where there are any, with w and l as Magic extracts them. The top plate
# comes first. A stacked unit has one instance of each model, and the upper
# capacitor has its top plate on the unit's bottom plate net.
proc keaprim::mimarray_spice {cell p} {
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
            foreach model [mim_models [dict get $p stack]] {
                dict incr numbers $letter
                lappend devices [dict create name X$letter[dict get $numbers $letter] nets $nets \
                                     model $model params [list w $side l $side]]
                set nets [lreverse $nets]
            }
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
