proc check_layout::row_name {number row} {
    lassign [dict get $row y] low high
    return "row $number (y [um $low] to [um $high] um)"
}

proc check_layout::family {device} {
    set kind [dict get $device kind]
    set model [dict get $device model]
    if {$kind eq "fet" || [string match *fet* $model]} {
        return fet
    }
    if {$kind in {rsubckt resistor} || [string match *res* $model]} {
        return resistor
    }
    if {$kind in {csubckt capacitor} || [string match *cap* $model]} {
        return capacitor
    }
    return other
}

# Devices of each row, sorted by x, and the devices of a row kind that lie
# in no row of that kind.
proc check_layout::row_devices {ext report} {
    set unit [ext_unit $ext]
    set rows [dict get $report rows]
    set kinds [lsort -unique [lmap row $rows {dict get $row kind}]]
    set members [lrepeat [llength $rows] {}]
    set strays {}
    foreach device [dict get $ext devices] {
        set family [family $device]
        if {$family ni $kinds && $family ne "fet"} {
            continue
        }
        set y [expr {[dict get $device y] * $unit}]
        set found 0
        set number 0
        foreach row $rows {
            lassign [dict get $row y] low high
            if {[dict get $row kind] eq $family
                    && $y >= $low - $unit / 2.0 && $y + $unit <= $high + $unit / 2.0} {
                lset members $number [linsert [lindex $members $number] end $device]
                set found 1
                break
            }
            incr number
        }
        if {!$found} {
            lappend strays $device
        }
    }
    set sorted {}
    foreach list $members {
        lappend sorted [lsort -command [list apply {{a b} {
            expr {[dict get $a x] - [dict get $b x]}
        }}] $list]
    }
    return [list $sorted $strays]
}

# A dummy transistor is tied off by its gate, a dummy resistor segment by
# both of its ends.
proc check_layout::tied {device net} {
    if {[family $device] eq "resistor"} {
        set ends [dict get $device terminals]
        return [expr {[llength $ends] == 2 && [lindex $ends 0] eq $net && [lindex $ends 1] eq $net}]
    }
    return [expr {[dict get $device gate] eq $net}]
}

proc check_layout::tied_run {devices net} {
    set run 0
    foreach device $devices {
        if {![tied $device $net]} {
            break
        }
        incr run
    }
    return $run
}

# A dummy transistor must also have its bulk on the ring net and each
# diffusion terminal on a port of the cell. The one exception is a cascode
# row, whose end dummies share a stripe with the cascode's source: that
# internal net passes when it also reaches a finger of another row. A stripe
# that has lost its contact floats on a net that no other row reaches.
proc check_layout::loose_terminals {device net ports elsewhere} {
    set loose {}
    if {[dict get $device substrate] ne $net} {
        lappend loose "its bulk on [dict get $device substrate]"
    }
    foreach terminal [lsort -unique [dict get $device terminals]] {
        if {$terminal ni $ports && $terminal ni $elsewhere} {
            lappend loose "a diffusion terminal on $terminal"
        }
    }
    return $loose
}

# source and drain nets of the fingers between the dummies of each row
proc check_layout::finger_nets {rows members} {
    set nets {}
    foreach row $rows devices $members {
        set found {}
        foreach device [lrange $devices [dict get $row dummies_left] end-[dict get $row dummies_right]] {
            lappend found {*}[dict get $device terminals]
        }
        lappend nets [lsort -unique $found]
    }
    return $nets
}

proc check_layout::noun {row} {
    return [dict get {fet transistors resistor segments} [dict get $row kind]]
}

# the rows and the ring net that marks their dummies
proc check_layout::row_net {report} {
    if {[llength [dict get $report rows]] == 0} {
        error "the report lists no row"
    }
    set ring [dict get $report ring]
    if {[llength $ring] == 0} {
        error "the report names no ring, so the ring net that marks dummies is unknown"
    }
    return [dict get $ring net]
}

proc check_layout::dummies {ext report} {
    set rows [dict get $report rows]
    set net [row_net $report]
    set unit [ext_unit $ext]
    lassign [row_devices $ext $report] members strays
    set ports [lsort -unique [lmap port [dict get $ext ports] {lindex $port 0}]]

    # A ring whose label has come off keeps an extracted name of its own,
    # and every dummy would then look missing.
    if {$net ni $ports} {
        return [list FAIL "the ring net $net has no name in the extraction, no port $net\
            was extracted, so dummies cannot be told from fingers"]
    }
    set reached 0
    set found 0
    foreach devices $members {
        foreach device $devices {
            incr found
            if {[dict get $device substrate] eq $net} {
                set reached 1
            }
        }
    }
    if {$found > 0 && !$reached} {
        return [list FAIL "the ring net $net reaches no device of the rows, its label lies on\
            a piece apart from the ring, so dummies cannot be told from fingers"]
    }

    set problems {}
    set summaries {}
    set finger_nets [finger_nets $rows $members]
    set number 0
    foreach row $rows devices $members {
        set elsewhere [concat {*}[lreplace $finger_nets $number $number]]
        incr number
        set name [row_name $number $row]
        set noun [noun $row]
        set tie [dict get {fet "have their gate on" resistor "have both ends on"} [dict get $row kind]]
        set count [llength $devices]
        if {$count == 0} {
            lappend problems "$name holds no [string range $noun 0 end-1]"
            continue
        }
        set fingers [dict get $row fingers]
        set left [dict get $row dummies_left]
        set right [dict get $row dummies_right]
        if {$count != $fingers} {
            lappend problems "$name has $count $noun, the report says $fingers"
        }
        set left_run [tied_run $devices $net]
        set right_run [tied_run [lreverse $devices] $net]
        if {$left_run == $count} {
            if {$left + $right != $count} {
                lappend problems "$name has all $count $noun tied to $net, the report says\
                    $left dummies left and $right right"
            }
        } else {
            foreach end {left right} run [list $left_run $right_run] reported [list $left $right] {
                if {$run < $reported} {
                    lappend problems "$name misses a dummy at the $end end: $run $noun\
                        there $tie $net, the report says $reported"
                } elseif {$run > $reported} {
                    lappend problems "$name has $run $noun that $tie $net at the\
                        $end end, the report says $reported dummies"
                }
            }
        }
        if {[dict get $row kind] eq "fet"} {
            foreach end {left right} reported [list $left $right] \
                    ordered [list $devices [lreverse $devices]] {
                foreach device [lrange $ordered 0 [expr {$reported - 1}]] {
                    set loose [loose_terminals $device $net $ports $elsewhere]
                    if {[llength $loose] > 0} {
                        lappend problems "$name has a dummy at the $end end with\
                            [join $loose { and }], which is no port of the cell"
                    }
                }
            }
        }
        lappend summaries "$name $count [dict get {fet fingers resistor segments} [dict get $row kind]],\
            dummies $left left and $right right"
    }
    if {[llength $strays] > 0} {
        set first [lindex $strays 0]
        set noun [dict get {fet transistors resistor "resistor segments"} [family $first]]
        lappend problems "[llength $strays] $noun lie in no reported row, the first at\
            ([um [expr {[dict get $first x] * $unit}]], [um [expr {[dict get $first y] * $unit}]]) um"
    }
    if {[llength $problems] > 0} {
        return [list FAIL [join $problems {; }]]
    }
    return [list pass "[join $summaries {; }], dummies tied to $net with their terminals on ports or on nets of another row"]
}

# A report may list as joined the nets on which a block joins ports of the
# cell. Letters may share those, as only the cell itself keeps them apart.
proc check_layout::order {ext report} {
    set rows [dict get $report rows]
    set net [row_net $report]
    set joined [expr {[dict exists $report joined] ? [dict get $report joined] : {}}]
    lassign [row_devices $ext $report] members

    set problems {}
    set number 0
    foreach row $rows devices $members {
        incr number
        set name [row_name $number $row]
        set order [dict get $row order]
        set left [dict get $row dummies_left]
        set right [dict get $row dummies_right]
        set active [lrange $devices $left end-$right]
        if {[llength $active] != [string length $order]} {
            lappend problems "$name has [llength $active] [noun $row] between its dummies,\
                the order $order has [string length $order]"
            continue
        }
        if {[dict get $row kind] eq "resistor"} {
            lappend problems {*}[segment_order $name $order $active $net $joined]
            continue
        }
        set gates [dict create]
        set position 0
        foreach letter [split $order ""] transistor $active {
            incr position
            set gate [dict get $transistor gate]
            if {$gate eq $net} {
                lappend problems "$name finger $position ($letter) has its gate on the ring net $net"
            } elseif {![dict exists $gates $letter]} {
                dict set gates $letter $gate
            } elseif {[dict get $gates $letter] ne $gate} {
                lappend problems "$name finger $position ($letter) has its gate on $gate,\
                    earlier $letter fingers on [dict get $gates $letter]"
            }
        }
    }
    if {[llength $problems] > 0} {
        return [list FAIL [join $problems {; }]]
    }
    set orders [lmap row $rows {dict get $row order}]
    set shared ""
    if {[llength $joined] > 0 && "resistor" in [lmap row $rows {dict get $row kind}]} {
        set shared ", letters may share [join $joined {, }], which the block joins"
    }
    return [list pass "devices follow [join $orders {, }], one gate net or one resistor per letter$shared"]
}

# The segments of one letter must form one resistor, joined through their
# ends in series or in parallel, that shares no net with another letter or
# with the ring.
proc check_layout::segment_order {name order segments net {joined {}}} {
    set problems {}
    set owner [dict create]
    set groups [dict create]
    set position 0
    foreach letter [split $order ""] segment $segments {
        incr position
        set ends [dict get $segment terminals]
        if {$net in $ends} {
            lappend problems "$name segment $position ($letter) has an end on the ring net $net"
            continue
        }
        foreach end $ends {
            if {$end in $joined} {
                continue
            }
            if {[dict exists $owner $end] && [dict get $owner $end] ne $letter} {
                lappend problems "$name segment $position ($letter) shares net $end with\
                    [dict get $owner $end]"
            }
            dict set owner $end $letter
        }
        dict lappend groups $letter $ends
    }
    dict for {letter ends} $groups {
        set pieces [net_groups $ends]
        if {[llength $pieces] > 1} {
            lappend problems "$name segments of $letter form [llength $pieces] separate resistors"
        }
    }
    return $problems
}

# groups of nets joined by the two-ended devices given as net lists
proc check_layout::net_groups {devices} {
    set group [dict create]
    set next 0
    foreach ends $devices {
        set found [lsort -unique [lmap end $ends {
            expr {[dict exists $group $end] ? [dict get $group $end] : [continue]}
        }]]
        set target [expr {[llength $found] > 0 ? [lindex $found 0] : [incr next]}]
        dict for {end index} $group {
            if {$index in $found} {
                dict set group $end $target
            }
        }
        foreach end $ends {
            dict set group $end $target
        }
    }
    return [lsort -unique [dict values $group]]
}
