namespace eval check_layout {
    variable tap_layers {
        ptap {psubdiff psubdiffcont}
        ntap {nsubdiff nsubdiffcont}
    }
}

proc check_layout::overlap {a b} {
    lassign $a a_x1 a_y1 a_x2 a_y2
    lassign $b b_x1 b_y1 b_x2 b_y2
    set width [expr {min($a_x2, $b_x2) - max($a_x1, $b_x1)}]
    set height [expr {min($a_y2, $b_y2) - max($a_y1, $b_y1)}]
    return [list $width $height]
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

proc check_layout::ring {mag report} {
    variable tap_layers
    set ring [dict get $report ring]
    if {[llength $ring] == 0} {
        error "the report names no ring"
    }
    set tap [dict get $ring tap]
    set net [dict get $ring net]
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

    # metal 1 strap
    set strap {}
    if {[dict exists $layers metal1]} {
        foreach rectangle [dict get $layers metal1] {
            foreach side [band_sides $inner $outer] {
                lassign [overlap $rectangle $side] width height
                if {$width > 0 && $height > 0} {
                    lassign $rectangle x1 y1 x2 y2
                    lassign $side side_x1 side_y1 side_x2 side_y2
                    lappend strap [list [expr {max($x1, $side_x1)}] [expr {max($y1, $side_y1)}] \
                                       [expr {min($x2, $side_x2)}] [expr {min($y2, $side_y2)}]]
                }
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
                lassign [overlap $rectangle [list $x1 $y1 $x2 $y2]] width height
                if {$width >= 0 && $height >= 0} {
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

    if {[llength $problems] > 0} {
        return [list FAIL [join $problems {; }]]
    }
    return [list pass "[lindex [dict get $tap_layers $tap] 0] ring closed, a fill from outside\
        stops at it; metal1 strap is one piece of [llength $strap] rectangles labelled $net"]
}
