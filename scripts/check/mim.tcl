# Every unit of the reported grid holds one extracted capacitor: a dummy
# with both plates on the dummy net, a unit of a capacitor on that
# capacitor's own pair of nets. A plain array has neither dummies nor a
# dummy net. A stacked array reports the models of a unit from the bottom
# up, and each unit then holds one capacitor of each, every one with its
# plates on the nets of the one below in reverse.
proc check_layout::mim {ext report} {
    if {![dict exists $report mim]} {
        error "the report has no mim pattern"
    }
    set mim [dict get $report mim]
    set dummies [expr {[dict exists $mim dummies] ? [dict get $mim dummies] : 1}]
    set models [expr {[dict exists $mim models] ? [dict get $mim models] : {}}]
    set stacked [expr {max(1, [llength $models])}]
    set net [expr {$dummies ? [dict get $mim net] : {}}]
    set grid [dict get $mim grid]
    lassign [dict get $mim origin] origin_x origin_y
    lassign [dict get $mim pitch] pitch_x pitch_y
    set side [dict get $mim side]
    set unit [ext_unit $ext]
    set lines [llength $grid]
    set columns [string length [lindex $grid 0]]

    set problems {}
    for {set line 0} {$line < $lines} {incr line} {
        for {set column 0} {$column < $columns} {incr column} {
            set edge [expr {$line == 0 || $line == $lines - 1 || $column == 0 || $column == $columns - 1}]
            if {$dummies && $edge && [string index [lindex $grid $line] $column] ne "D"} {
                lappend problems "the reported grid has unit\
                    [string index [lindex $grid $line] $column] on its outer ring"
            }
        }
    }

    set placed [dict create]
    set strays 0
    set first_stray {}
    foreach device [dict get $ext devices] {
        if {[family $device] ne "capacitor"} {
            continue
        }
        set x [expr {[dict get $device x] * $unit}]
        set y [expr {[dict get $device y] * $unit}]
        set column [expr {int(floor(($x - $origin_x + $unit / 2.0) / $pitch_x))}]
        set row [expr {int(floor(($y - $origin_y + $unit / 2.0) / $pitch_y))}]
        set inside_x [expr {$x - $origin_x - $column * $pitch_x}]
        set inside_y [expr {$y - $origin_y - $row * $pitch_y}]
        if {$column < 0 || $column >= $columns || $row < 0 || $row >= $lines
                || $inside_x > $side - $unit / 2.0 || $inside_y > $side - $unit / 2.0} {
            incr strays
            if {$first_stray eq {}} {
                set first_stray "([um $x], [um $y]) um"
            }
            continue
        }
        dict lappend placed $column,$row $device
    }
    if {$strays > 0} {
        lappend problems "$strays capacitors lie on no unit of the grid, the first at $first_stray"
    }

    set plates [dict create]
    set owner [dict create]
    set counts [dict create]
    for {set row 0} {$row < $lines} {incr row} {
        set letters [lindex $grid [expr {$lines - 1 - $row}]]
        for {set column 0} {$column < $columns} {incr column} {
            set letter [string index $letters $column]
            set at "unit $letter at column [expr {$column + 1}], row [expr {$row + 1}] from the bottom"
            set found [expr {[dict exists $placed $column,$row] ? [dict get $placed $column,$row] : {}}]
            if {[llength $found] != $stacked} {
                lappend problems "$at holds [llength $found] capacitors, not [expr {$stacked == 1 ? "one" : $stacked}]"
                continue
            }
            if {[llength $models] > 0} {
                set found [stack_order $found $models]
                if {[llength $found] == 0} {
                    lappend problems "$at does not hold one capacitor of each of [join $models {, }]"
                    continue
                }
            }
            set pairs {}
            foreach device $found {
                set ends [dict get $device terminals]
                if {[llength $ends] != 1} {
                    lappend problems "$at has [llength $ends] bottom plate terminals, not one"
                    break
                }
                lappend pairs [list [dict get $device gate] [lindex $ends 0]]
            }
            if {[llength $pairs] != $stacked} {
                continue
            }
            set pair [lindex $pairs 0]
            set reversed [stack_faults $pairs $models]
            if {[llength $reversed] > 0} {
                lappend problems "$at [join $reversed {, }]"
                continue
            }
            dict incr counts $letter
            if {$letter eq "D"} {
                if {$pair ne [list $net $net]} {
                    lappend problems "$at is not tied off, its plates are on [join $pair { and }]"
                }
                continue
            }
            if {($dummies && $net in $pair) || [lindex $pair 0] eq [lindex $pair 1]} {
                lappend problems "$at has its plates on [join $pair { and }]"
                continue
            }
            if {![dict exists $plates $letter]} {
                dict set plates $letter $pair
            } elseif {[dict get $plates $letter] ne $pair} {
                lappend problems "$at has its plates on [join $pair { and }], earlier $letter units on\
                    [join [dict get $plates $letter] { and }]"
                continue
            }
            foreach plate $pair {
                if {[dict exists $owner $plate] && [dict get $owner $plate] ne $letter} {
                    lappend problems "$at shares net $plate with [dict get $owner $plate]"
                }
                dict set owner $plate $letter
            }
        }
    }

    if {[llength $problems] > 0} {
        return [list FAIL [join $problems {; }]]
    }
    set summary {}
    foreach letter [lsort [dict keys $counts]] {
        lappend summary "[dict get $counts $letter] $letter"
    }
    set around [expr {$dummies ? "dummies around the grid on $net" : "a plain array without dummies"}]
    set stack [expr {[llength $models] > 1 ? " as a stack of [join $models { under }]" : ""}]
    return [list pass "$columns by $lines units ([join $summary {, }]), each on its letter's plates$stack, $around"]
}

# The devices of a unit in the order of the models, or nothing when they
# are not one of each.
proc check_layout::stack_order {devices models} {
    set ordered {}
    foreach model $models {
        set index [lsearch -exact [lmap device $devices {dict get $device model}] $model]
        if {$index < 0} {
            return {}
        }
        lappend ordered [lindex $devices $index]
        set devices [lreplace $devices $index $index]
    }
    return $ordered
}

# Each capacitor of a stack whose plates are not those of the one below in
# reverse.
proc check_layout::stack_faults {pairs models} {
    set faults {}
    foreach below [lrange $pairs 0 end-1] above [lrange $pairs 1 end] model [lrange $models 1 end] {
        if {$above ne [lreverse $below]} {
            lappend faults "has its $model on [join $above { and }], not [join [lreverse $below] { and }]"
        }
    }
    return $faults
}
