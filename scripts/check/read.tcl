proc check_layout::read_lines {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc check_layout::integers {words} {
    foreach word $words {
        if {![string is integer -strict $word]} {
            return 0
        }
    }
    return 1
}

proc check_layout::garbled {path number line} {
    error "$path line $number is garbled: [string trim $line]"
}

proc check_layout::read_mag {path} {
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout: its first line is not \"magic\""
    }
    set numerator 1
    set denominator 1
    set section ""
    set layers [dict create]
    set labels {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || $number == 1} {
            continue
        }
        if {$ended} {
            garbled $path $number $line
        }
        switch -- [lindex $words 0] {
            tech - timestamp {}
            magscale {
                lassign $words - numerator denominator
                if {[llength $words] != 3 || ![integers [lrange $words 1 2]]
                        || $numerator <= 0 || $denominator <= 0} {
                    garbled $path $number $line
                }
            }
            << {
                if {[llength $words] != 3 || [lindex $words 2] ne ">>"} {
                    garbled $path $number $line
                }
                set section [lindex $words 1]
                if {$section eq "end"} {
                    set ended 1
                }
            }
            rect {
                if {$section in {"" labels elements properties}
                        || [llength $words] != 5 || ![integers [lrange $words 1 4]]} {
                    garbled $path $number $line
                }
                lassign [lrange $words 1 4] x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    garbled $path $number $line
                }
                dict lappend layers $section [list $x1 $y1 $x2 $y2]
            }
            flabel - rlabel {
                if {$section ne "labels"} {
                    garbled $path $number $line
                }
                set layer [lindex $words 1]
                set rest [lrange $words 2 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                set text_at [expr {[lindex $words 0] eq "flabel" ? 10 : 5}]
                if {[llength $rest] <= $text_at || ![integers [lrange $rest 0 4]]} {
                    garbled $path $number $line
                }
                lappend labels [list $layer {*}[lrange $rest 0 3] [join [lrange $rest $text_at end]]]
            }
            port {
                if {$section ne "labels" || [llength $words] < 2
                        || ![string is integer -strict [lindex $words 1]]} {
                    garbled $path $number $line
                }
            }
            use {
                error "$path is not flat: line $number places a subcell"
            }
            default {
                if {$section ni {elements properties}} {
                    garbled $path $number $line
                }
            }
        }
    }
    if {!$ended} {
        error "$path is truncated: it has no << end >> line"
    }
    # with magscale a b, one lambda of 10 nm is b / a file units
    set unit [expr {0.01 * $numerator / $denominator}]
    return [dict create path $path unit $unit layers $layers labels $labels]
}

proc check_layout::node_name {word} {
    if {![regexp {^"(.*)"$} $word - name]} {
        return -code error "not a node name"
    }
    return $name
}

proc check_layout::parse_device {words} {
    set kind [lindex $words 0]
    if {$kind eq "fet"} {
        set model [lindex $words 1]
        set rest [lrange $words 2 end]
    } else {
        set kind [lindex $words 1]
        set model [lindex $words 2]
        set rest [lrange $words 3 end]
    }
    set corner [lrange $rest 0 3]
    if {[llength $corner] != 4 || ![integers $corner]} {
        error "no gate corner"
    }
    set rest [lrange $rest 4 end]

    # parameters and, for the older kinds, bare sizes come before the first node
    while {[llength $rest] > 0 && ![string match {"*"} [lindex $rest 0]]} {
        set word [lindex $rest 0]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $word]
                && ![string is double -strict $word]} {
            error "unexpected word $word"
        }
        set rest [lrange $rest 1 end]
    }
    if {[llength $rest] < 3} {
        error "no substrate and gate"
    }
    set substrate [node_name [lindex $rest 0]]
    set gate [node_name [lindex $rest 1]]
    if {![string is integer -strict [lindex $rest 2]]} {
        error "no gate length after the gate node"
    }
    set terminals {}
    foreach {node length attributes} [lrange $rest 4 end] {
        if {$attributes eq "" || ![string is integer -strict $length]} {
            error "terminal $node is incomplete"
        }
        lappend terminals [node_name $node]
    }
    lassign $corner x y
    return [dict create kind $kind model $model x $x y $y \
                substrate $substrate gate $gate terminals $terminals]
}

proc check_layout::read_ext {path} {
    set lines [read_lines $path]
    set known {timestamp version tech resistclasses parameters
               cap attr killnode resist distance subcap}
    set lscale ""
    set style ""
    set ports {}
    set nodes {}
    set equivs {}
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set keyword [lindex $words 0]
        switch -- $keyword {
            node - substrate {
                if {[catch {node_name [lindex $words 1]} name]} {
                    garbled $path $number $line
                }
                lappend nodes $name
            }
            scale {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]
                        || [lindex $words 3] <= 0} {
                    garbled $path $number $line
                }
                set lscale [lindex $words 3]
            }
            style {
                set style [lindex $words 1]
            }
            port {
                if {[llength $words] != 8 || ![integers [lrange $words 2 6]]
                        || [catch {node_name [lindex $words 1]} name]} {
                    garbled $path $number $line
                }
                lappend ports [list $name {*}[lrange $words 3 6]]
            }
            equiv {
                if {[llength $words] != 3 || [catch {node_name [lindex $words 1]} name]
                        || [catch {node_name [lindex $words 2]} other]} {
                    garbled $path $number $line
                }
                lappend equivs [list $name $other $number]
            }
            device - fet {
                if {[catch {parse_device $words} device]} {
                    error "$path line $number is garbled ($device): [string trim $line]"
                }
                lappend devices $device
            }
            use - merge {
                error "$path is not flat: line $number refers to a subcell"
            }
            default {
                if {$keyword ni $known} {
                    garbled $path $number $line
                }
            }
        }
    }
    if {$lscale eq ""} {
        error "$path has no scale line"
    }
    if {$style eq ""} {
        error "$path has no style line"
    }
    return [dict create path $path lscale $lscale style $style ports $ports nodes $nodes \
                names [net_names $path $ports $nodes $equivs] devices $devices]
}

# Every name of each net, the labels of subcells among them, mapped to the
# node name that the devices use. An equiv line gives a node another name,
# and may reach the node through a name that a later line gives it.
proc check_layout::net_names {path ports nodes equivs} {
    set names [dict create]
    foreach name [concat [lmap port $ports {lindex $port 0}] $nodes] {
        dict set names $name $name
    }
    set waiting $equivs
    while {[llength $waiting] > 0} {
        set left {}
        foreach equiv $waiting {
            lassign $equiv name other number
            set known [lmap part [list $name $other] {dict exists $names $part}]
            if {$known eq "1 1" && [dict get $names $name] ne [dict get $names $other]} {
                error "$path line $number joins the separate nodes [dict get $names $name]\
                    and [dict get $names $other]"
            } elseif {$known eq "1 0"} {
                dict set names $other [dict get $names $name]
            } elseif {$known eq "0 1"} {
                dict set names $name [dict get $names $other]
            } elseif {$known eq "0 0"} {
                lappend left $equiv
            }
        }
        if {[llength $left] == [llength $waiting]} {
            error "$path line [lindex $left 0 2] names no node that the extraction lists"
        }
        set waiting $left
    }
    return $names
}

# the name that the devices use for a net, or nothing
proc check_layout::net_of {ext name} {
    set names [dict get $ext names]
    if {[dict exists $names $name]} {
        return [dict get $names $name]
    }
    return ""
}

proc check_layout::ext_unit {ext} {
    # Magic writes lscale as centimicrons times the extract style's lambda,
    # which the sky130A ngspice styles set to 1E6, all but the (si) variant.
    set lambda [expr {[string match {*(si)} [dict get $ext style]] ? 1.0 : 1e6}]
    return [expr {[dict get $ext lscale] * 0.01 / $lambda}]
}

proc check_layout::is_box {value} {
    if {![string is list $value] || [llength $value] != 4} {
        return 0
    }
    foreach number $value {
        if {![string is double -strict $number]} {
            return 0
        }
    }
    lassign $value x1 y1 x2 y2
    return [expr {$x2 > $x1 && $y2 > $y1}]
}

proc check_layout::read_report {path} {
    set body {}
    foreach line [read_lines $path] {
        if {![string match #* [string trimleft $line]]} {
            lappend body $line
        }
    }
    set text [join $body \n]
    if {![info complete $text] || ![string is list $text] || [llength $text] % 2} {
        error "$path is not a complete Tcl dict"
    }
    set report $text
    foreach key {generator cell ring rows} {
        if {![dict exists $report $key]} {
            error "$path has no key $key"
        }
    }

    read_ring $path [dict get $report ring]
    read_rows $path [dict get $report rows]
    if {[dict get $report generator] eq "assembly"} {
        foreach key {schematic instances} {
            if {![dict exists $report $key]} {
                error "$path has no key $key"
            }
        }
        if {[llength [dict get $report ring]] > 0 || [llength [dict get $report rows]] > 0} {
            error "$path: an assembly is checked by its instances and may have no ring or rows of its own"
        }
        read_instances $path [dict get $report instances]
    }
    if {[dict exists $report mim]} {
        read_mim $path [dict get $report mim]
    }
    return $report
}

proc check_layout::read_ring {where ring} {
    if {![string is list $ring] || [llength $ring] % 2} {
        error "$where: ring is not a dict"
    }
    if {[llength $ring] > 0} {
        foreach key {tap net inner outer} {
            if {![dict exists $ring $key]} {
                error "$where: ring has no key $key"
            }
        }
        if {[dict get $ring tap] ni {ptap ntap}} {
            error "$where: ring tap [dict get $ring tap] is neither ptap nor ntap"
        }
        foreach key {inner outer} {
            if {![is_box [dict get $ring $key]]} {
                error "$where: ring $key is not a box"
            }
        }
        lassign [dict get $ring inner] inner_x1 inner_y1 inner_x2 inner_y2
        lassign [dict get $ring outer] outer_x1 outer_y1 outer_x2 outer_y2
        if {!($outer_x1 < $inner_x1 && $outer_y1 < $inner_y1
              && $outer_x2 > $inner_x2 && $outer_y2 > $inner_y2)} {
            error "$where: ring inner box does not lie inside the outer box"
        }
    }
}

# The rows of a cell span a range in y. Those of an instance turned by a
# quarter span a range in x, given as key x.
proc check_layout::read_rows {where rows {axis y}} {
    if {![string is list $rows]} {
        error "$where: rows is not a list"
    }
    set number 0
    foreach row $rows {
        incr number
        if {![string is list $row] || [llength $row] % 2} {
            error "$where: row $number is not a dict"
        }
        foreach key [list kind $axis order fingers dummies_left dummies_right] {
            if {![dict exists $row $key]} {
                error "$where: row $number has no key $key"
            }
        }
        if {[dict get $row kind] ni {fet resistor}} {
            error "$where: row $number kind [dict get $row kind] is neither fet nor resistor"
        }
        set span [dict get $row $axis]
        if {[llength $span] != 2 || ![string is double -strict [lindex $span 0]]
                || ![string is double -strict [lindex $span 1]] || [lindex $span 1] <= [lindex $span 0]} {
            error "$where: row $number has no $axis range"
        }
        if {![string is integer -strict [dict get $row fingers]] || [dict get $row fingers] < 1} {
            error "$where: row $number fingers is not a positive count"
        }
        foreach key {dummies_left dummies_right} {
            if {![string is integer -strict [dict get $row $key]] || [dict get $row $key] < 0} {
                error "$where: row $number $key is not a count"
            }
        }
        if {![regexp {^[[:alnum:]]+$} [dict get $row order]]} {
            error "$where: row $number order is not a string of finger letters"
        }
    }
}

# Each instance of an assembly carries its cell's ring and rows moved into
# the block, and they must lie inside the instance's box because the checks
# take the devices and the layout of the instance from that box.
proc check_layout::read_instances {path instances} {
    variable orientations
    variable quarter_turns
    if {![string is list $instances] || [llength $instances] == 0} {
        error "$path: instances is no list of placed cells"
    }
    set names {}
    set number 0
    foreach instance $instances {
        incr number
        if {![string is list $instance] || [llength $instance] % 2} {
            error "$path: instance $number is not a dict"
        }
        foreach key {instance cell origin orientation bbox ring rows} {
            if {![dict exists $instance $key]} {
                error "$path: instance $number has no key $key"
            }
        }
        set name [dict get $instance instance]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$path: instance $number name $name is not an instance name"
        }
        if {$name in $names} {
            error "$path: instance $name is listed twice"
        }
        lappend names $name
        set where "$path: instance $name"
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $instance cell]]} {
            error "$where: cell [dict get $instance cell] is not a cell name"
        }
        set origin [dict get $instance origin]
        if {![string is list $origin] || [llength $origin] != 2
                || ![string is double -strict [lindex $origin 0]]
                || ![string is double -strict [lindex $origin 1]]} {
            error "$where: origin is not an x and y pair"
        }
        set orientation [dict get $instance orientation]
        if {![dict exists $orientations $orientation]} {
            error "$where: orientation $orientation is none of [dict keys $orientations]"
        }
        if {![is_box [dict get $instance bbox]]} {
            error "$where: bbox is not a box"
        }
        lassign [dict get $instance bbox] x1 y1 x2 y2
        set ring [dict get $instance ring]
        read_ring $where $ring
        if {[llength $ring] > 0} {
            lassign [dict get $ring outer] outer_x1 outer_y1 outer_x2 outer_y2
            if {$outer_x1 < $x1 || $outer_y1 < $y1 || $outer_x2 > $x2 || $outer_y2 > $y2} {
                error "$where: ring outer box does not lie inside the bbox"
            }
        }
        set rows [dict get $instance rows]
        set axis [expr {$orientation in $quarter_turns ? "x" : "y"}]
        read_rows $where $rows $axis
        set row_number 0
        foreach row $rows {
            incr row_number
            lassign [dict get $row $axis] low high
            if {$axis eq "y" ? $low < $y1 || $high > $y2 : $low < $x1 || $high > $x2} {
                error "$where: row $row_number does not lie inside the bbox"
            }
        }
    }
}

proc check_layout::read_mim {path mim} {
    if {![string is list $mim] || [llength $mim] % 2} {
        error "$path: mim is not a dict"
    }
    # a report without the key has a ring of dummies
    set dummies [expr {[dict exists $mim dummies] ? [dict get $mim dummies] : 1}]
    if {$dummies ni {0 1}} {
        error "$path: mim dummies $dummies is neither 1 nor 0"
    }
    set keys [expr {$dummies ? {net grid origin pitch side} : {grid origin pitch side}}]
    foreach key $keys {
        if {![dict exists $mim $key]} {
            error "$path: mim has no key $key"
        }
    }
    if {!$dummies && [dict exists $mim net]} {
        error "$path: mim names the dummy net [dict get $mim net] of a plain array"
    }
    if {$dummies && ![regexp {^[a-z][a-z0-9_]*$} [dict get $mim net]]} {
        error "$path: mim net [dict get $mim net] is not a net name"
    }
    set grid [dict get $mim grid]
    if {$dummies && [llength $grid] < 3} {
        error "$path: mim grid has [llength $grid] rows, a ring of dummies needs three at least"
    }
    if {[llength $grid] < 1} {
        error "$path: mim grid has no row"
    }
    set columns [string length [lindex $grid 0]]
    foreach line $grid {
        if {![regexp {^[A-Z]+$} $line] || [string length $line] != $columns} {
            error "$path: mim grid row $line is not a string of $columns unit letters"
        }
        if {!$dummies && [string first D $line] >= 0} {
            error "$path: mim grid row $line of a plain array holds a dummy"
        }
    }
    foreach key {origin pitch} {
        set value [dict get $mim $key]
        if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                || ![string is double -strict [lindex $value 1]]} {
            error "$path: mim $key is not an x and y pair"
        }
    }
    set side [dict get $mim side]
    if {![string is double -strict $side] || $side <= 0} {
        error "$path: mim side is not a positive length"
    }
    if {[dict exists $mim models]} {
        set models [dict get $mim models]
        if {![string is list $models] || [llength $models] == 0} {
            error "$path: mim models is no list of model names"
        }
        foreach model $models {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $model]} {
                error "$path: mim model $model is not a model name"
            }
        }
    }
    foreach step [dict get $mim pitch] {
        if {$step < $side} {
            error "$path: mim pitch $step is smaller than the unit side $side"
        }
    }
}

proc check_layout::read_cards {path} {
    set lines {}
    foreach line [read_lines $path] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc check_layout::read_subckt_ports {path cell} {
    set found {}
    foreach line [read_cards $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            lappend found [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] subcircuits named $cell, not one"
    }
    return [lindex $found 0]
}

proc check_layout::um {value} {
    return [format %.3f $value]
}

proc check_layout::to_units {box unit} {
    set result {}
    foreach value $box {
        lappend result [expr {round($value / $unit)}]
    }
    return $result
}

# the nets and the cell of each subcircuit instance in the subcircuit cell
proc check_layout::read_subckt_instances {path cell} {
    set instances [dict create]
    set found 0
    set inside 0
    foreach line [read_cards $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[Xx]*} $keyword]} {
            set words [lsearch -all -inline -not $words *=*]
            set name [lindex $words 0]
            if {[llength $words] < 3} {
                error "$path: instance $name has no nets or no cell"
            }
            if {[dict exists $instances $name]} {
                error "$path: instance $name appears twice in $cell"
            }
            dict set instances $name [dict create cell [lindex $words end] nets [lrange $words 1 end-1]]
        }
    }
    if {$found != 1} {
        error "$path holds $found subcircuits named $cell, not one"
    }
    return $instances
}
