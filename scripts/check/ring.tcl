namespace eval check_layout {
    variable tap_layers {
        ptap {psubdiff psubdiffcont}
        ntap {nsubdiff nsubdiffcont}
    }
    # Magic writes a contact in place of the metal it sits on, so the strap
    # is metal1 together with the contacts that carry metal1.
    variable strap_layers {metal1 viali via1}
}

proc check_layout::overlap {a b} {
    lassign $a a_x1 a_y1 a_x2 a_y2
    lassign $b b_x1 b_y1 b_x2 b_y2
    set width [expr {min($a_x2, $b_x2) - max($a_x1, $b_x1)}]
    set height [expr {min($a_y2, $b_y2) - max($a_y1, $b_y1)}]
    return [list $width $height]
}

# the part of a rectangle inside a box, or nothing
proc check_layout::clip {rectangle box} {
    lassign $rectangle x1 y1 x2 y2
    lassign $box box_x1 box_y1 box_x2 box_y2
    set x1 [expr {max($x1, $box_x1)}]
    set y1 [expr {max($y1, $box_y1)}]
    set x2 [expr {min($x2, $box_x2)}]
    set y2 [expr {min($y2, $box_y2)}]
    if {$x2 > $x1 && $y2 > $y1} {
        return [list $x1 $y1 $x2 $y2]
    }
    return {}
}

proc check_layout::connected {a b} {
    lassign [overlap $a $b] width height
    return [expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}]
}

proc check_layout::ring_open_at {rectangles inner outer} {
    lassign $inner inner_x1 inner_y1 inner_x2 inner_y2
    lassign $outer outer_x1 outer_y1 outer_x2 outer_y2

    # compressed grid
    set xs [list $inner_x1 $inner_x2 $outer_x1 $outer_x2]
    set ys [list $inner_y1 $inner_y2 $outer_y1 $outer_y2]
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set lines [expr {[llength $ys] - 1}]

    # cells under the diffusion
    array set blocked {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # fill from the grid border
    set queue {}
    array set parent {}
    for {set i 0} {$i < $columns} {incr i} {
        foreach j [list 0 [expr {$lines - 1}]] {
            if {![info exists parent($i,$j)]} {
                set parent($i,$j) ""
                lappend queue [list $i $j]
            }
        }
    }
    for {set j 0} {$j < $lines} {incr j} {
        foreach i [list 0 [expr {$columns - 1}]] {
            if {![info exists parent($i,$j)]} {
                set parent($i,$j) ""
                lappend queue [list $i $j]
            }
        }
    }

    # Diagonal steps are allowed: two diffusion shapes that meet only at a
    # corner do not connect in Magic, so a ring closed that way is open.
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $j]
        set x2 [lindex $xs [expr {$i + 1}]]
        set y2 [lindex $ys [expr {$j + 1}]]
        if {$x1 >= $inner_x1 && $x2 <= $inner_x2 && $y1 >= $inner_y1 && $y2 <= $inner_y2} {
            return [gap_on_path parent $xs $ys $i $j $outer]
        }
        foreach {step_i step_j} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set next_i [expr {$i + $step_i}]
            set next_j [expr {$j + $step_j}]
            if {$next_i < 0 || $next_j < 0 || $next_i >= $columns || $next_j >= $lines} {
                continue
            }
            if {[info exists blocked($next_i,$next_j)] || [info exists parent($next_i,$next_j)]} {
                continue
            }
            set parent($next_i,$next_j) [list $i $j]
            lappend queue [list $next_i $next_j]
        }
    }
    return {}
}

proc check_layout::gap_on_path {parent_name xs ys i j outer} {
    upvar 1 $parent_name parent
    lassign $outer outer_x1 outer_y1 outer_x2 outer_y2
    set gap [list $i $j]
    set cell [list $i $j]
    while {$cell ne ""} {
        lassign $cell i j
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $j]
        set x2 [lindex $xs [expr {$i + 1}]]
        set y2 [lindex $ys [expr {$j + 1}]]
        if {$x1 >= $outer_x1 && $x2 <= $outer_x2 && $y1 >= $outer_y1 && $y2 <= $outer_y2} {
            set gap $cell
        }
        set cell $parent($i,$j)
    }
    lassign $gap i j
    set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
    set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
    return [list $x $y]
}

proc check_layout::band_sides {inner outer} {
    lassign $inner inner_x1 inner_y1 inner_x2 inner_y2
    lassign $outer outer_x1 outer_y1 outer_x2 outer_y2
    return [list [list $outer_x1 $outer_y1 $outer_x2 $inner_y1] \
                [list $outer_x1 $inner_y2 $outer_x2 $outer_y2] \
                [list $outer_x1 $inner_y1 $inner_x1 $inner_y2] \
                [list $inner_x2 $inner_y1 $outer_x2 $inner_y2]]
}

# The least width across y of the rectangles in the box, with the middle of
# its column and of the first uncovered interval there, or {} when every
# column is covered. The width is the longest covered stretch, not the sum,
# because a hole leaves two narrow strips rather than one wide one.
proc check_layout::thinnest {rectangles box} {
    lassign $box box_x1 box_y1 box_x2 box_y2
    set clipped {}
    set xs [list $box_x1 $box_x2]
    foreach rectangle $rectangles {
        set part [clip $rectangle $box]
        if {[llength $part] > 0} {
            lappend clipped $part
            lappend xs [lindex $part 0] [lindex $part 2]
        }
    }
    set xs [lsort -integer -unique $xs]

    set least {}
    foreach column_x1 [lrange $xs 0 end-1] column_x2 [lrange $xs 1 end] {
        set spans {}
        foreach rectangle $clipped {
            lassign $rectangle x1 y1 x2 y2
            if {$x1 <= $column_x1 && $x2 >= $column_x2} {
                lappend spans [list $y1 $y2]
            }
        }

        # stretches and gaps along the column
        set longest 0
        set gap {}
        set reached $box_y1
        set start $box_y1
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span y1 y2
            if {$y1 > $reached} {
                set longest [expr {max($longest, $reached - $start)}]
                if {[llength $gap] == 0} {
                    set gap [list $reached $y1]
                }
                set start $y1
            }
            set reached [expr {max($reached, $y2)}]
        }
        set longest [expr {max($longest, $reached - $start)}]
        if {$reached < $box_y2 && [llength $gap] == 0} {
            set gap [list $reached $box_y2]
        }
        if {[llength $gap] == 0} {
            continue
        }
        if {[llength $least] == 0 || $longest < [lindex $least 0]} {
            set least [list $longest [expr {($column_x1 + $column_x2) / 2.0}] \
                           [expr {([lindex $gap 0] + [lindex $gap 1]) / 2.0}]]
        }
    }
    return $least
}

proc check_layout::transposed {rectangles} {
    return [lmap rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }]
}

# The least width of the rectangles across the band and its place, or {} when
# they cover the band. The bottom and top sides, corners included, are
# measured across y, the left and right sides across x.
proc check_layout::band_width {rectangles inner outer} {
    set least {}
    foreach side [band_sides $inner $outer] across {y y x x} {
        if {$across eq "y"} {
            set found [thinnest $rectangles $side]
        } else {
            set found [thinnest [transposed $rectangles] [lindex [transposed [list $side]] 0]]
            if {[llength $found] > 0} {
                lassign $found width y x
                set found [list $width $x $y]
            }
        }
        if {[llength $found] > 0 && ([llength $least] == 0 || [lindex $found 0] < [lindex $least 0])} {
            set least $found
        }
    }
    return $least
}

proc check_layout::pieces {rectangles} {
    set count [llength $rectangles]
    set root {}
    for {set index 0} {$index < $count} {incr index} {
        lappend root $index
    }
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            if {![connected [lindex $rectangles $a] [lindex $rectangles $b]]} {
                continue
            }
            set root_a $a
            while {[lindex $root $root_a] != $root_a} {
                set root_a [lindex $root $root_a]
            }
            set root_b $b
            while {[lindex $root $root_b] != $root_b} {
                set root_b [lindex $root $root_b]
            }
            if {$root_a != $root_b} {
                lset root $root_b $root_a
            }
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set top $index
        while {[lindex $root $top] != $top} {
            set top [lindex $root $top]
        }
        dict lappend groups $top [lindex $rectangles $index]
    }
    return [dict values $groups]
}

proc check_layout::band {ring} {
    if {![dict exists $ring width]} {
        error "the report's ring has no width"
    }
    set width [dict get $ring width]
    if {![string is double -strict $width] || $width <= 0} {
        error "the report's ring width $width is not a positive length"
    }
    # half a 5 nm grid step absorbs the rounding of the reported boxes
    foreach name {bottom top left right} \
        across [band_sides [dict get $ring inner] [dict get $ring outer]] \
        index {3 3 2 2} {
        set gap [expr {[lindex $across $index] - [lindex $across [expr {$index - 2}]]}]
        if {abs($gap - $width) > 0.0025} {
            error "the report's ring width [um $width] um is not the [um $gap] um\
                between its inner and outer boxes on the $name side"
        }
    }
    return $width
}

proc check_layout::band_problem {what rectangles inner outer width unit} {
    set least [band_width $rectangles $inner $outer]
    if {[llength $least] == 0} {
        return {}
    }
    lassign $least remaining x y
    return "$what is [um [expr {$remaining * $unit}]] um wide at\
        ([um [expr {$x * $unit}]], [um [expr {$y * $unit}]]) um, the ring is [um $width] um"
}

proc check_layout::ring {mag report} {
    variable tap_layers
    variable strap_layers
    set ring [dict get $report ring]
    if {[llength $ring] == 0} {
        error "the report names no ring"
    }
    set tap [dict get $ring tap]
    set net [dict get $ring net]
    set width [band $ring]
    set unit [dict get $mag unit]
    set inner [to_units [dict get $ring inner] $unit]
    set outer [to_units [dict get $ring outer] $unit]
    set layers [dict get $mag layers]

    # tap diffusion
    set diffusion {}
    foreach layer [dict get $tap_layers $tap] {
        if {[dict exists $layers $layer]} {
            lappend diffusion {*}[dict get $layers $layer]
        }
    }
    if {[llength $diffusion] == 0} {
        error "[dict get $mag path] holds no [join [dict get $tap_layers $tap] { or }] for the $tap ring"
    }
    set problems {}
    set gap [ring_open_at $diffusion $inner $outer]
    if {[llength $gap] > 0} {
        lassign $gap x y
        lappend problems "guard ring open, a fill from outside reaches the inside at\
            ([um [expr {$x * $unit}]], [um [expr {$y * $unit}]]) um"
    }
    set thin [band_problem "tap diffusion" $diffusion $inner $outer $width $unit]
    if {$thin ne ""} {
        lappend problems $thin
    }

    # metal 1 strap
    set metal {}
    foreach layer $strap_layers {
        if {[dict exists $layers $layer]} {
            lappend metal {*}[dict get $layers $layer]
        }
    }
    set strap {}
    foreach rectangle $metal {
        foreach side [band_sides $inner $outer] {
            lassign [overlap $rectangle $side] overlap_x overlap_y
            if {$overlap_x > 0 && $overlap_y > 0} {
                lassign $rectangle x1 y1 x2 y2
                lassign $side side_x1 side_y1 side_x2 side_y2
                lappend strap [list [expr {max($x1, $side_x1)}] [expr {max($y1, $side_y1)}] \
                                   [expr {min($x2, $side_x2)}] [expr {min($y2, $side_y2)}]]
            }
        }
    }
    set pieces [pieces $strap]
    if {[llength $pieces] == 0} {
        lappend problems "no metal1 strap lies over the ring"
    } elseif {[llength $pieces] > 1} {
        set starts {}
        foreach piece $pieces {
            lassign [lindex $piece 0] x1 y1
            lappend starts "([um [expr {$x1 * $unit}]], [um [expr {$y1 * $unit}]])"
        }
        lappend problems "metal1 strap over the ring is in [llength $pieces] pieces,\
            starting at [join $starts {, }] um"
    } else {
        set labelled 0
        foreach label [dict get $mag labels] {
            lassign $label layer x1 y1 x2 y2 text
            if {$layer ne "metal1" || $text ne $net} {
                continue
            }
            foreach rectangle [lindex $pieces 0] {
                lassign [overlap $rectangle [list $x1 $y1 $x2 $y2]] overlap_x overlap_y
                if {$overlap_x >= 0 && $overlap_y >= 0} {
                    set labelled 1
                }
            }
        }
        if {!$labelled} {
            lappend problems "metal1 strap over the ring carries no metal1 label $net"
        }
        set strap_gap [ring_open_at $strap $inner $outer]
        if {[llength $strap_gap] > 0} {
            lassign $strap_gap x y
            lappend problems "metal1 strap open, it does not close around the ring at\
                ([um [expr {$x * $unit}]], [um [expr {$y * $unit}]]) um"
        }
    }
    if {[llength $strap] > 0} {
        set thin [band_problem "metal1 strap" $strap $inner $outer $width $unit]
        if {$thin ne ""} {
            lappend problems $thin
        }
    }

    if {[llength $problems] > 0} {
        return [list FAIL [join $problems {; }]]
    }
    return [list pass "[lindex [dict get $tap_layers $tap] 0] ring closed, a fill from outside\
        stops at it; tap and metal1 strap cover the [um $width] um band all round;\
        metal1 strap is one piece of [llength $strap] rectangles labelled $net"]
}
