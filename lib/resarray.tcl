namespace eval keaprim {
    variable resarray_model sky130_fd_pr__res_high_po
}

proc keaprim::resarray_defaults {} {
    return {
        width 1.41
        segment_length 4
        segments 4
        resistors 2
        connection parallel
        ends alike
        track_width fill
        ring_width 0.5
    }
}

# segment order

# The first half of the row takes the resistors in turn, A B C A B C ...,
# and the second half is its mirror image, so the row reads the same from
# both ends and every resistor has its centroid in the middle of the row.
proc keaprim::resarray_order {segments resistors} {
    if {$resistors > 1 && $segments % 2} {
        error "segments: $segments segments per resistor cannot be mirrored for $resistors resistors, which needs an even count"
    }
    set letters [lrange {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z} 0 $resistors-1]
    if {$resistors == 1} {
        return [lrepeat $segments A]
    }
    set half {}
    for {set k 0} {$k < $segments / 2} {incr k} {
        lappend half {*}$letters
    }
    return [concat $half [lreverse $half]]
}

# Nets of the top and bottom end of every segment in x order, dummies
# included. In parallel every segment of resistor k runs from pk at the top
# to nk at the bottom. In series the segments of one resistor are joined in
# x order, first at the bottom, then at the top, so that the resistor winds
# along the row from pk at the top of its first segment. With opposite ends
# every even resistor is turned upside down, so that the nk ends of
# neighbouring resistors lie at opposite ends of the row and their tracks
# never run side by side.
proc keaprim::resarray_nets {p} {
    set order [dict get $p order]
    set count [dict get $p segments]
    set ends {}
    set seen [dict create]
    foreach letter $order {
        set k [expr {[scan $letter %c] - 64}]
        dict incr seen $letter
        set j [dict get $seen $letter]
        set turned [expr {[dict get $p ends] eq "opposite" && $k % 2 == 0}]
        if {[dict get $p connection] eq "parallel"} {
            lappend ends [expr {$turned ? [list n$k p$k] : [list p$k n$k]}]
            continue
        }
        # join j lies between segments j and j + 1, at the bottom for odd j
        set pair {{} {}}
        if {$j > 1} {
            lset pair [expr {($j - 1) % 2}] join_${k}_[expr {$j - 1}]
        }
        if {$j < $count} {
            lset pair [expr {$j % 2}] join_${k}_$j
        }
        foreach side {0 1} {
            if {[lindex $pair $side] eq {}} {
                lset pair $side [expr {$j == 1 && $side == 0 ? "p$k" : "n$k"}]
            }
        }
        lappend ends [expr {$turned ? [lreverse $pair] : $pair}]
    }
    return [concat [list {b b}] $ends [list {b b}]]
}

# parameters

proc keaprim::resarray_check {params} {
    variable resarray_model
    set p [merge_params resarray $params]
    set model $resarray_model

    set width [dict get $p width]
    set widths [tech::resistor $model widths]
    set suffix {}
    if {[string is double -strict $width]} {
        foreach {value name} $widths {
            if {abs($width - $value) < 1e-9} {
                set width $value
                set suffix $name
            }
        }
    }
    if {$suffix eq {}} {
        error "width: $width is not one of the widths [join [dict keys $widths] {, }] um that the kit extracts"
    }
    dict set p width $width
    dict set p width_units [units $width]
    dict set p device ${model}_$suffix

    set length [dict get $p segment_length]
    if {![string is double -strict $length]} {
        error "segment_length: $length is not a number"
    }
    set trim [tech::resistor $model body_trim]
    set min [expr {max([tech::resistor $model min_l], [tech::um [rule p+poly.1a]] + $trim)}]
    if {$length < $min - 1e-9} {
        error "segment_length: $length um is below the $min um that $model allows"
    }
    if {[catch {units $length} size]} {
        error "segment_length: $size"
    }
    dict set p length_units $size

    foreach key {segments resistors} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$key: $value is not a count of one or more"
        }
    }
    if {[dict get $p resistors] > 26} {
        error "resistors: [dict get $p resistors] resistors, more than the 26 letters that name them"
    }
    if {[dict get $p connection] ni {series parallel}} {
        error "connection: [dict get $p connection] is neither series nor parallel"
    }
    if {[dict get $p ends] ni {alike opposite}} {
        error "ends: [dict get $p ends] is neither alike nor opposite"
    }
    set track [dict get $p track_width]
    if {$track ne "fill"} {
        if {![string is double -strict $track]} {
            error "track_width: $track is neither fill nor a number"
        }
        if {[catch {units $track} size]} {
            error "track_width: $size"
        }
        set least [tech::drawn_contact via1]
        set most [expr {[resarray_end] - 2 * [resarray_edge]}]
        if {$size < $least || $size > $most} {
            error "track_width: $track um is outside the [format %g [tech::um $least]] to [format %g [tech::um $most]] um that one end holds"
        }
        dict set p track_units $size
    }
    dict set p order [resarray_order [dict get $p segments] [dict get $p resistors]]
    dict set p tap [tech::resistor $model tap]
    dict set p ring_width_units [check_ring_width [dict get $p tap] [dict get $p ring_width]]
    return $p
}

# values

# One segment as the kit models it: one head, then the body, both at the
# specification's tt temperature.
proc keaprim::resarray_segment {p} {
    variable resarray_model
    set m [tech::resistor_model $resarray_model]
    set w [dict get $p width]
    set l [dict get $p segment_length]
    set weff [expr {$w + [dict get $m dw] - [dict get $m narrow] * max([dict get $m narrow_below] - $w, 0)}]
    set head [expr {[dict get $m rhead] / ($weff + [dict get $m head_w])}]
    set rise [expr {[dict get $m temp] - [dict get $m tnom]}]
    set heat [expr {1 + [dict get $m tc1] * $rise + [dict get $m tc2] * $rise * $rise}]
    set body [expr {[dict get $m rsh] * ($l + [dict get $m dl]) / $weff * $heat}]
    set value [expr {$head + $body}]
    # The kit scales both mismatch terms by the drawn width and length, not
    # by the effective sizes of the head and the body.
    set head_sigma [expr {[dict get $m mm_head] / sqrt($w) * $head / $value}]
    set body_sigma [expr {[dict get $m mm_body] / sqrt($w * $l) * $body / $value}]
    return [dict create head $head body $body value $value \
                sigma [expr {100 * hypot($head_sigma, $body_sigma)}]]
}

# Segments in series add their values and in parallel their conductances.
# Either way the relative sigma of N equal segments is that of one over
# the square root of N.
proc keaprim::resarray_values {p} {
    set segment [resarray_segment $p]
    set count [dict get $p segments]
    set value [dict get $segment value]
    set value [expr {[dict get $p connection] eq "series" ? $value * $count : $value / $count}]
    set sigma [expr {[dict get $segment sigma] / sqrt($count)}]
    set out {}
    for {set k 1} {$k <= [dict get $p resistors]} {incr k} {
        lappend out [dict create ports [list p$k n$k] segments $count \
                         value [format %.2f $value] sigma [format %.3f $sigma]]
    }
    return $out
}

# geometry constants, in internal units

proc keaprim::resarray_end {} {
    # one 2 um contact slot, enclosed by 0.08 um at both ends
    return [expr {[rule licon.1c] + 2 * [rule li.5]}]
}

proc keaprim::resarray_edge {} {
    # keeps each via inside its metal 1 pad by the via.5a overlap
    return [expr {[rule via.5a] - [rule via.4a]}]
}

proc keaprim::resarray_track {tracks} {
    set band [expr {[resarray_end] - 2 * [resarray_edge] - ($tracks - 1) * [rule m2.2]}]
    set track [expr {min($band / $tracks, [units 1.0])}]
    return [expr {max($track, [tech::drawn_contact via1])}]
}

# Track height and the space between tracks. Tracks narrower than the end
# allows are spread over it, because the space between them sets the
# capacitance between the nets of one end.
proc keaprim::resarray_spacing {p tracks} {
    if {[dict get $p track_width] eq "fill"} {
        return [list [resarray_track $tracks] [rule m2.2]]
    }
    set track [dict get $p track_units]
    if {$tracks < 2} {
        return [list $track [rule m2.2]]
    }
    set band [expr {[resarray_end] - 2 * [resarray_edge] - $tracks * $track}]
    set space [expr {$band / ($tracks - 1)}]
    if {$space < [rule m2.2]} {
        error "track_width: $tracks tracks of [format %g [tech::um $track]] um do not fit one end with the m2.2 space"
    }
    return [list $track $space]
}

# Every net that reaches one end gets a metal 2 track there, from its first
# segment to its last. Spans are packed onto the fewest
# tracks, first the one nearest the body, in order of their left end.
proc keaprim::resarray_spans {ends side} {
    set spans [dict create]
    set last [expr {[llength $ends] - 1}]
    for {set i 1} {$i < $last} {incr i} {
        set net [lindex $ends $i $side]
        if {[dict exists $spans $net]} {
            dict set spans $net [list [lindex [dict get $spans $net] 0] $i]
        } else {
            dict set spans $net [list $i $i]
        }
    }
    set tracks {}
    set placed [dict create]
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] first final
        set index 0
        foreach right $tracks {
            if {$right < $first} {
                break
            }
            incr index
        }
        if {$index == [llength $tracks]} {
            lappend tracks $final
        } else {
            lset tracks $index $final
        }
        dict set placed $net [list $index $first $final]
    }
    return [dict create tracks [llength $tracks] nets $placed]
}

# tracks of both ends, as many at each end as the busier end needs
proc keaprim::resarray_layout {ends} {
    set top [resarray_spans $ends 0]
    set bottom [resarray_spans $ends 1]
    set tracks [expr {max([dict get $top tracks], [dict get $bottom tracks])}]
    return [dict create top $top bottom $bottom tracks $tracks]
}

proc keaprim::resarray_shapes {cell p} {
    variable resarray_model
    set W [dict get $p width_units]
    set body [expr {[dict get $p length_units] - [units [tech::resistor $resarray_model body_trim]]}]
    set pitch [expr {$W + [units [tech::resistor $resarray_model spacing]]}]
    set end [resarray_end]
    set edge [resarray_edge]
    set inset [rule m1.5]
    set ends [resarray_nets $p]
    set count [llength $ends]

    # bodies, contact ends, mcon and pads
    set sides [resarray_layout $ends]
    set tracks [dict get $sides tracks]
    lassign [resarray_spacing $p $tracks] track space
    set stack [expr {$tracks * $track + ($tracks - 1) * $space}]
    set offset [expr {max($edge, ($end - $stack) / 2)}]
    set reach [expr {max($end, $offset + $stack + $edge)}]
    for {set i 0} {$i < $count} {incr i} {
        set x1 [expr {$i * $pitch}]
        set x2 [expr {$x1 + $W}]
        rect resistor,body $x1 0 $x2 $body
        rect resistor,cont $x1 -$end $x2 0
        rect resistor,cont $x1 $body $x2 [expr {$body + $end}]
        rect mcon [expr {$x1 + $inset}] [expr {$inset - $end}] [expr {$x2 - $inset}] -$inset
        rect mcon [expr {$x1 + $inset}] [expr {$body + $inset}] [expr {$x2 - $inset}] [expr {$body + $end - $inset}]
        rect m1 $x1 -$reach $x2 0
        rect m1 $x1 $body $x2 [expr {$body + $reach}]
    }

    # tracks and vias, track 0 nearest the body
    set over [expr {[rule m2.5] - [rule via.4a]}]
    set labels [dict create]
    foreach side {top bottom} column {0 1} {
        dict for {net placed} [dict get $sides $side nets] {
            lassign $placed index first final
            set near [expr {$offset + $index * ($track + $space)}]
            if {$side eq "top"} {
                set t1 [expr {$body + $near}]
                set t2 [expr {$t1 + $track}]
            } else {
                set t2 [expr {-$near}]
                set t1 [expr {$t2 - $track}]
            }
            set bx1 [expr {$first * $pitch - $over}]
            set bx2 [expr {$final * $pitch + $W + $over}]
            rect m2 $bx1 $t1 $bx2 $t2
            for {set i $first} {$i <= $final} {incr i} {
                if {[lindex $ends $i $column] eq $net} {
                    rect via1 [expr {$i * $pitch}] $t1 [expr {$i * $pitch + $W}] $t2
                }
            }
            if {![string match join_* $net]} {
                dict set labels $net [list $bx1 $t1 $bx2 $t2]
            }
        }
    }

    # guard ring, with the dummies' pads tied to it in metal 1
    set clearance [rule poly.9]
    lassign [bbox] x1 y1 x2 y2
    set inner [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
                   [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    set ring [ring_shapes [dict get $p tap] $inner [dict get $p ring_width_units] b]
    set right [expr {($count - 1) * $pitch}]
    foreach {y1 y2} [list -$end 0 $body [expr {$body + $end}]] {
        rect m1 [lindex $inner 0] $y1 $W $y2
        rect m1 $right $y1 [lindex $inner 2] $y2
    }

    # ports
    set ports [dict create]
    for {set k 1} {$k <= [dict get $p resistors]} {incr k} {
        foreach net [list p$k n$k] {
            dict set ports $net [port_label $net m2 {*}[dict get $labels $net]]
        }
    }
    dict set ports b [dict get $ring port]

    set row [dict create kind resistor y [um_box [list -$end [expr {$body + $end}]]] \
                 order [join [dict get $p order] {}] fingers $count \
                 dummies_left 1 dummies_right 1]
    return [dict create generator resarray cell $cell bbox [um_box [bbox]] ports $ports \
                ring [ring_report $ring] rows [list $row] resistors [resarray_values $p]]
}

# Subcircuit from the parameters: one instance per segment, dummies
# included, under the fixed-width name and with the l that Magic extracts.
proc keaprim::resarray_spice {cell p} {
    set ends [resarray_nets $p]
    set letters [concat D [dict get $p order] D]
    set count [dict create]
    set devices {}
    foreach letter $letters pair $ends {
        dict incr count $letter
        lappend devices [dict create name X$letter[dict get $count $letter] \
                             nets [list {*}$pair b] model [dict get $p device] \
                             params [list l [dict get $p segment_length]]]
    }
    set ports {}
    for {set k 1} {$k <= [dict get $p resistors]} {incr k} {
        lappend ports p$k n$k
    }
    lappend ports b
    return [dict create cell $cell generator resarray ports $ports devices $devices]
}
