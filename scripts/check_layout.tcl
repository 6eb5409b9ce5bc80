package require Tcl 8.6

namespace eval check_layout {
    variable tap_layers {
        ptap {psubdiff psubdiffcont}
        ntap {nsubdiff nsubdiffcont}
    }
}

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
    set known {timestamp version tech resistclasses parameters node substrate
               cap equiv attr killnode resist distance subcap}
    set lscale ""
    set style ""
    set ports {}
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
    return [dict create path $path lscale $lscale style $style ports $ports devices $devices]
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

    set ring [dict get $report ring]
    if {![string is list $ring] || [llength $ring] % 2} {
        error "$path: ring is not a dict"
    }
    if {[llength $ring] > 0} {
        foreach key {tap net inner outer} {
            if {![dict exists $ring $key]} {
                error "$path: ring has no key $key"
            }
        }
        if {[dict get $ring tap] ni {ptap ntap}} {
            error "$path: ring tap [dict get $ring tap] is neither ptap nor ntap"
        }
        foreach key {inner outer} {
            if {![is_box [dict get $ring $key]]} {
                error "$path: ring $key is not a box"
            }
        }
        lassign [dict get $ring inner] inner_x1 inner_y1 inner_x2 inner_y2
        lassign [dict get $ring outer] outer_x1 outer_y1 outer_x2 outer_y2
        if {!($outer_x1 < $inner_x1 && $outer_y1 < $inner_y1
              && $outer_x2 > $inner_x2 && $outer_y2 > $inner_y2)} {
            error "$path: ring inner box does not lie inside the outer box"
        }
    }

    set number 0
    foreach row [dict get $report rows] {
        incr number
        if {![string is list $row] || [llength $row] % 2} {
            error "$path: row $number is not a dict"
        }
        foreach key {kind y order fingers dummies_left dummies_right} {
            if {![dict exists $row $key]} {
                error "$path: row $number has no key $key"
            }
        }
        if {[dict get $row kind] ni {fet resistor}} {
            error "$path: row $number kind [dict get $row kind] is neither fet nor resistor"
        }
        set y [dict get $row y]
        if {[llength $y] != 2 || ![string is double -strict [lindex $y 0]]
                || ![string is double -strict [lindex $y 1]] || [lindex $y 1] <= [lindex $y 0]} {
            error "$path: row $number has no y range"
        }
        if {![string is integer -strict [dict get $row fingers]] || [dict get $row fingers] < 1} {
            error "$path: row $number fingers is not a positive count"
        }
        foreach key {dummies_left dummies_right} {
            if {![string is integer -strict [dict get $row $key]] || [dict get $row $key] < 0} {
                error "$path: row $number $key is not a count"
            }
        }
        if {![regexp {^[[:alnum:]]+$} [dict get $row order]]} {
            error "$path: row $number order is not a string of finger letters"
        }
    }
    if {[dict exists $report mim]} {
        read_mim $path [dict get $report mim]
    }
    return $report
}

proc check_layout::read_mim {path mim} {
    if {![string is list $mim] || [llength $mim] % 2} {
        error "$path: mim is not a dict"
    }
    foreach key {net grid origin pitch side} {
        if {![dict exists $mim $key]} {
            error "$path: mim has no key $key"
        }
    }
    if {![regexp {^[a-z][a-z0-9_]*$} [dict get $mim net]]} {
        error "$path: mim net [dict get $mim net] is not a net name"
    }
    set grid [dict get $mim grid]
    if {[llength $grid] < 3} {
        error "$path: mim grid has [llength $grid] rows, a ring of dummies needs three at least"
    }
    set columns [string length [lindex $grid 0]]
    foreach line $grid {
        if {![regexp {^[A-Z]+$} $line] || [string length $line] != $columns} {
            error "$path: mim grid row $line is not a string of $columns unit letters"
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
    foreach step [dict get $mim pitch] {
        if {$step < $side} {
            error "$path: mim pitch $step is smaller than the unit side $side"
        }
    }
}

proc check_layout::read_subckt_ports {path cell} {
    set lines {}
    foreach line [read_lines $path] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found {}
    foreach line $lines {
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

proc check_layout::units {mag ext} {
    set ports [dict get $ext ports]
    if {[llength $ports] == 0} {
        error "[dict get $ext path] has no port to compare with the .mag labels"
    }
    set extraction_unit [ext_unit $ext]
    set layout_unit [dict get $mag unit]
    set tolerance [expr {min($extraction_unit, $layout_unit) / 2.0}]
    set misplaced {}
    foreach port $ports {
        set box [lmap value [lrange $port 1 4] {expr {$value * $extraction_unit}}]
        set matched 0
        foreach label [dict get $mag labels] {
            if {[lindex $label 5] ne [lindex $port 0]} {
                continue
            }
            set distance 0.0
            foreach value $box corner [lrange $label 1 4] {
                set distance [expr {max($distance, abs($value - $corner * $layout_unit))}]
            }
            if {$distance < $tolerance} {
                set matched 1
                break
            }
        }
        if {!$matched} {
            lappend misplaced "[lindex $port 0] at ([join [lmap value $box {um $value}] {, }]) um"
        }
    }
    if {[llength $misplaced] > 0} {
        return [list FAIL "with the .ext unit of [um $extraction_unit] um (lscale [dict get $ext lscale]),\
            no .mag label of the same name lies at port [join $misplaced {; }]"]
    }
    return [list pass ".ext unit [um $extraction_unit] um puts each of the [llength $ports] ports\
        on a .mag label of its name"]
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

    set problems {}
    set summaries {}
    set number 0
    foreach row $rows devices $members {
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
    return [list pass "[join $summaries {; }], dummies tied to $net"]
}

proc check_layout::order {ext report} {
    set rows [dict get $report rows]
    set net [row_net $report]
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
            lappend problems {*}[segment_order $name $order $active $net]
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
    return [list pass "devices follow [join $orders {, }], one gate net or one resistor per letter"]
}

# The segments of one letter must form one resistor, joined through their
# ends in series or in parallel, that shares no net with another letter or
# with the ring.
proc check_layout::segment_order {name order segments net} {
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

# Every unit of the reported grid holds one extracted capacitor: a dummy
# with both plates on the dummy net, a unit of a capacitor on that
# capacitor's own pair of nets.
proc check_layout::mim {ext report} {
    if {![dict exists $report mim]} {
        error "the report has no mim pattern"
    }
    set mim [dict get $report mim]
    set net [dict get $mim net]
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
            if {$edge && [string index [lindex $grid $line] $column] ne "D"} {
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
            if {[llength $found] != 1} {
                lappend problems "$at holds [llength $found] capacitors, not one"
                continue
            }
            set device [lindex $found 0]
            set ends [dict get $device terminals]
            if {[llength $ends] != 1} {
                lappend problems "$at has [llength $ends] bottom plate terminals, not one"
                continue
            }
            set pair [list [dict get $device gate] [lindex $ends 0]]
            dict incr counts $letter
            if {$letter eq "D"} {
                if {$pair ne [list $net $net]} {
                    lappend problems "$at is not tied off, its plates are on [join $pair { and }]"
                }
                continue
            }
            if {$net in $pair || [lindex $pair 0] eq [lindex $pair 1]} {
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
    return [list pass "$columns by $lines units ([join $summary {, }]), each on its letter's plates,\
        dummies around the grid on $net"]
}

proc check_layout::netlist {ext subckt_ports} {
    set problems {}
    set devices [dict get $ext devices]
    if {[llength $devices] > 0} {
        set first [lindex $devices 0]
        lappend problems "the extraction holds [llength $devices] devices, the first\
            [dict get $first model] at ([dict get $first x], [dict get $first y])"
    }
    set extracted [lsort -unique [lmap port [dict get $ext ports] {lindex $port 0}]]
    set expected [lsort -unique $subckt_ports]
    set extra {}
    foreach port $extracted {
        if {$port ni $expected} {
            lappend extra $port
        }
    }
    set missing {}
    foreach port $expected {
        if {$port ni $extracted} {
            lappend missing $port
        }
    }
    if {[llength $extra] > 0} {
        lappend problems "extracted ports not in the .subckt: [join $extra {, }]"
    }
    if {[llength $missing] > 0} {
        lappend problems ".subckt ports not extracted: [join $missing {, }]"
    }
    if {[llength $problems] > 0} {
        return [list FAIL [join $problems {; }]]
    }
    return [list pass "no device, ports [join $extracted {, }] match the .subckt"]
}

proc check_layout::run {cell {build build}} {
    set folder [file join $build check $cell]
    set mag_path [file join $folder ${cell}_flat.mag]
    set ext_path [file join $folder ${cell}_flat.ext]
    set report_path [file join $build report $cell.tcl]
    set spice_path [file join $build spice $cell.spice]

    if {[catch {read_report $report_path} report]} {
        puts "FAIL report $cell: cannot run: $report"
        return 1
    }
    if {[dict get $report cell] ne $cell} {
        puts "FAIL report $cell: cannot run: $report_path describes cell [dict get $report cell]"
        return 1
    }

    set inputs [dict create report [list 0 $report]]
    foreach {name command} [list mag [list read_mag $mag_path] ext [list read_ext $ext_path] \
                               spice [list read_subckt_ports $spice_path $cell]] {
        set failed [catch $command value]
        dict set inputs $name [list $failed $value]
    }

    set checks {{units mag ext}}
    if {[llength [dict get $report ring]] > 0} {
        lappend checks {ring mag report}
    }
    if {[llength [dict get $report rows]] > 0} {
        lappend checks {dummies ext report} {order ext report}
    } elseif {[dict exists $report mim]} {
        lappend checks {mim ext report}
    } else {
        lappend checks {netlist ext spice}
    }

    set failures 0
    foreach check $checks {
        set name [lindex $check 0]
        set arguments {}
        set problem ""
        foreach input [lrange $check 1 end] {
            lassign [dict get $inputs $input] failed value
            if {$failed} {
                set problem $value
                break
            }
            lappend arguments $value
        }
        if {$problem eq "" && [catch {$name {*}$arguments} result]} {
            set problem $result
        }
        if {$problem ne ""} {
            puts "FAIL $name $cell: cannot run: $problem"
            incr failures
            continue
        }
        lassign $result status message
        puts "$status $name $cell: $message"
        if {$status ne "pass"} {
            incr failures
        }
    }
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 0} {
        puts stderr "usage: tclsh scripts/check_layout.tcl CELL ..."
        exit 1
    }
    set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
    set failures 0
    foreach cell $::argv {
        incr failures [check_layout::run $cell $build]
    }
    exit [expr {$failures > 0}]
}
