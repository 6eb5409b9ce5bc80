namespace eval check_layout {
    # Magic's orientations as the matrix a b d e that takes x y to
    # a x + b y, d x + e y, about the cell's origin
    variable orientations {
        0 {1 0 0 1}
        h {-1 0 0 1}
        v {1 0 0 -1}
        180 {-1 0 0 -1}
        90 {0 1 -1 0}
        270 {0 -1 1 0}
        90v {0 1 1 0}
        90h {0 -1 -1 0}
    }
    variable quarter_turns {90 270 90v 90h}
}

# A placement as Magic writes it, a b c d e f for x y to a x + b y + c,
# d x + e y + f, from the origin and orientation of a report's instance.
proc check_layout::placement {instance} {
    variable orientations
    lassign [dict get $orientations [dict get $instance orientation]] a b d e
    lassign [dict get $instance origin] c f
    return [list $a $b $c $d $e $f]
}

# the placement that applies the first and then the second
proc check_layout::compose {first second} {
    lassign $first a1 b1 c1 d1 e1 f1
    lassign $second a2 b2 c2 d2 e2 f2
    return [list [expr {$a2 * $a1 + $b2 * $d1}] [expr {$a2 * $b1 + $b2 * $e1}] \
                [expr {$a2 * $c1 + $b2 * $f1 + $c2}] \
                [expr {$d2 * $a1 + $e2 * $d1}] [expr {$d2 * $b1 + $e2 * $e1}] \
                [expr {$d2 * $c1 + $e2 * $f1 + $f2}]]
}

# An orientation's matrix is orthogonal, so its inverse is its transpose.
proc check_layout::inverse {placement} {
    lassign $placement a b c d e f
    return [list $a $d [expr {-($a * $c + $d * $f)}] $b $e [expr {-($b * $c + $e * $f)}]]
}

proc check_layout::moved_point {placement x y} {
    lassign $placement a b c d e f
    return [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
}

proc check_layout::moved_box {placement box} {
    lassign $box x1 y1 x2 y2
    lassign [moved_point $placement $x1 $y1] a1 b1
    lassign [moved_point $placement $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
}

proc check_layout::inside {x y box tolerance} {
    lassign $box x1 y1 x2 y2
    return [expr {$x >= $x1 - $tolerance && $x <= $x2 + $tolerance
                  && $y >= $y1 - $tolerance && $y <= $y2 + $tolerance}]
}

# the layout with every shape clipped to the box, in um
proc check_layout::clipped_mag {mag box} {
    set units [to_units $box [dict get $mag unit]]
    set layers [dict create]
    dict for {layer rectangles} [dict get $mag layers] {
        foreach rectangle $rectangles {
            set part [clip $rectangle $units]
            if {[llength $part] > 0} {
                dict lappend layers $layer $part
            }
        }
    }
    return [dict replace $mag layers $layers]
}

# The devices whose corner lies in the box, moved back into the frame of
# the cell that the placement puts there, with the nets as ports. Magic
# gives a device the lower left corner of its first tile, so the corner's
# unit square is moved back and its lower left corner taken.
proc check_layout::instance_ext {ext box placement nets} {
    set unit [ext_unit $ext]
    set back [inverse $placement]
    set devices {}
    foreach device [dict get $ext devices] {
        set x [expr {[dict get $device x] * $unit}]
        set y [expr {[dict get $device y] * $unit}]
        if {![inside $x $y $box [expr {$unit / 2.0}]]} {
            continue
        }
        lassign [moved_box $back [list $x $y [expr {$x + $unit}] [expr {$y + $unit}]]] x1 y1
        lappend devices [dict replace $device x [expr {round($x1 / $unit)}] y [expr {round($y1 / $unit)}]]
    }
    set ports [lmap net [lsort -unique $nets] {list $net}]
    return [dict replace $ext devices $devices ports $ports]
}

# The block net on each port of an instance's cell, from the block's
# schematic and the cell's subcircuit, which a block placed whole has in
# its own schematic.
proc check_layout::instance_nets {schematic instance build {subcircuit ""}} {
    set name [dict get $instance instance]
    set cell [dict get $instance cell]
    lassign $schematic path placed
    if {![dict exists $placed $name]} {
        error "$path has no instance $name"
    }
    set line [dict get $placed $name]
    if {[dict get $line cell] ne $cell} {
        error "$path places $name as [dict get $line cell], the report as $cell"
    }
    if {$subcircuit eq ""} {
        set subcircuit [file join $build spice $cell.spice]
    }
    set ports [read_subckt_ports $subcircuit $cell]
    set nets [dict get $line nets]
    if {[llength $nets] != [llength $ports]} {
        error "$path connects [llength $nets] nets to $name, $cell has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

proc check_layout::block_net {map instance net} {
    if {![dict exists $map $net]} {
        error "the ring net $net of [dict get $instance cell] is no port of its subcircuit,\
            so [dict get $instance instance] has no block net for it"
    }
    return [dict get $map $net]
}

# An input read in advance, or the error that reading it raised.
proc check_layout::given {input} {
    lassign $input failed value
    if {$failed} {
        error $value
    }
    return $value
}

proc check_layout::verdict {name subject script} {
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name $subject: cannot run: $result"
        return 1
    }
    lassign $result status message
    puts "$status $name $subject: $message"
    return [expr {$status ni {pass left}}]
}

# An instance with neither ring nor rows is left to its cell's MIM check,
# which make check runs on every cell, and fails without a MIM array.
proc check_layout::left_to_mim {instance build} {
    set cell [dict get $instance cell]
    if {![dict exists [read_report [file join $build report $cell.tcl]] mim]} {
        error "$cell has no ring, rows or MIM array to check"
    }
    return [list left "$cell holds a MIM array without ring or rows,\
        so the mim check of $cell covers it"]
}

# The report of an instance's cell when that cell is itself an assembly,
# or nothing. An instance with a ring or rows is a cell's, and a report
# that cannot be read is left to the check that reads it again.
proc check_layout::inner_block {instance build} {
    if {[llength [dict get $instance ring]] > 0 || [llength [dict get $instance rows]] > 0} {
        return {}
    }
    if {[catch {read_report [file join $build report [dict get $instance cell].tcl]} report]
            || [dict get $report generator] ne "assembly"} {
        return {}
    }
    if {[dict get $report cell] ne [dict get $instance cell]} {
        error "the report of [dict get $instance cell] describes [dict get $report cell]"
    }
    return $report
}

# The block's report and those of the blocks placed whole inside it.
proc check_layout::blocks {report build {above {}}} {
    set cell [dict get $report cell]
    if {$cell in $above} {
        error "$cell places itself through [join $above {, }]"
    }
    set found [list $report]
    foreach instance [dict get $report instances] {
        set block [inner_block $instance $build]
        if {[llength $block] > 0} {
            lappend found {*}[blocks $block $build [list {*}$above $cell]]
        }
    }
    return $found
}

# The instances that hold the devices, with those of a block placed whole
# inside the block taken in its place. Each leaf carries its path of
# steps, the block, its schematic and the instance at each level from the
# top, the placement of the level that holds it, and its own placement.
# The recursion has no guard of its own, so the blocks proc must first have
# refused a block that places itself.
proc check_layout::leaves {report build {path {}} {outer {1 0 0 0 1 0}}} {
    set cell [dict get $report cell]
    set found {}
    foreach instance [dict get $report instances] {
        set inner [list {*}$path [list $cell [dict get $report schematic] $instance]]
        set placement [compose [placement $instance] $outer]
        set block [inner_block $instance $build]
        if {[llength $block] > 0} {
            lappend found {*}[leaves $block $build $inner $placement]
        } else {
            lappend found [dict create path $inner outer $outer placement $placement]
        }
    }
    return $found
}

proc check_layout::leaf_entry {leaf} {
    return [lindex [dict get $leaf path] end 2]
}

# Xbias/Xreference for the reader, Xbias.Xreference as flattening prefixes labels
proc check_layout::leaf_name {leaf {separator /}} {
    return [join [lmap step [dict get $leaf path] {dict get [lindex $step 2] instance}] $separator]
}

proc check_layout::leaf_box {leaf} {
    return [moved_box [dict get $leaf outer] [dict get [leaf_entry $leaf] bbox]]
}

proc check_layout::leaf_ring {leaf} {
    set ring [dict get [leaf_entry $leaf] ring]
    foreach key {inner outer} {
        dict set ring $key [moved_box [dict get $leaf outer] [dict get $ring $key]]
    }
    return $ring
}

# The name in the top block for the net on each port of a leaf's cell. A
# net inside a placed block that is none of its ports takes the block's
# instance name as a prefix, as flattening names it.
proc check_layout::leaf_nets {leaf build} {
    set names {}
    set prefix ""
    set steps [dict get $leaf path]
    foreach step $steps next [lrange $steps 1 end] {
        lassign $step block path instance
        set map [instance_nets [list $path [read_subckt_instances $path $block]] $instance $build \
                     [lindex $next 1]]
        set level [dict create]
        dict for {port net} $map {
            if {$prefix eq ""} {
                dict set level $port $net
            } elseif {[dict exists $names $net]} {
                dict set level $port [dict get $names $net]
            } else {
                dict set level $port $prefix$net
            }
        }
        set names $level
        append prefix [dict get $instance instance].
    }
    return $names
}

# The extracted net on each port of a leaf's cell is the one that carries
# the port's label, INSTANCE.PORT. Where the block names the net that the
# schematic gives the port, both must be one.
proc check_layout::leaf_ports {ext leaf names} {
    set label [leaf_name $leaf .]
    set nets [dict create]
    dict for {port expected} $names {
        set net [net_of $ext $label.$port]
        if {$net eq ""} {
            error "the extraction has no net $label.$port, the label of port $port"
        }
        set named [net_of $ext $expected]
        if {$named ne "" && $named ne $net} {
            error "port $port of [leaf_name $leaf] lies on $net, the schematic puts it on $expected"
        }
        dict set nets $port $net
    }
    return $nets
}

proc check_layout::same_box {a b} {
    foreach x $a y $b {
        if {abs($x - $y) > 0.0025} {
            return 0
        }
    }
    return 1
}

# An instance's box, ring and rows must be its cell's, placed at its origin
# in its orientation, because the rows are checked in the cell's own frame
# and the ring in the block's.
proc check_layout::placed_as_reported {own instance} {
    set placement [placement $instance]
    set where "[dict get $instance instance] is not [dict get $own cell] placed at\
        ([join [lmap value [dict get $instance origin] {um $value}] {, }]) um\
        in orientation [dict get $instance orientation]"
    if {![same_box [moved_box $placement [dict get $own bbox]] [dict get $instance bbox]]} {
        error "$where: the bbox differs"
    }
    set ring [dict get $own ring]
    set placed_ring [dict get $instance ring]
    if {([llength $ring] == 0) != ([llength $placed_ring] == 0)} {
        error "$where: only one of them has a ring"
    }
    if {[llength $ring] > 0} {
        foreach key {tap net width} {
            if {![dict exists $ring $key] || ![dict exists $placed_ring $key]
                    || [dict get $ring $key] ne [dict get $placed_ring $key]} {
                error "$where: the ring $key differs"
            }
        }
        foreach key {inner outer} {
            if {![same_box [moved_box $placement [dict get $ring $key]] [dict get $placed_ring $key]]} {
                error "$where: the ring $key box differs"
            }
        }
    }
    set rows [dict get $own rows]
    set placed_rows [dict get $instance rows]
    if {[llength $rows] != [llength $placed_rows]} {
        error "$where: it has [llength $placed_rows] rows, the cell [llength $rows]"
    }
    set axis [expr {[dict exists [lindex $placed_rows 0] x] ? "x" : "y"}]
    set number 0
    foreach row $rows placed_row $placed_rows {
        incr number
        foreach key {kind order fingers dummies_left dummies_right} {
            if {[dict get $row $key] ne [dict get $placed_row $key]} {
                error "$where: row $number $key differs"
            }
        }
        lassign [dict get $row y] low high
        lassign [moved_box $placement [list 0 $low 0 $high]] x1 y1 x2 y2
        set span [expr {$axis eq "x" ? [list $x1 $x2] : [list $y1 $y2]}]
        if {![same_box $span [dict get $placed_row $axis]]} {
            error "$where: row $number $axis range differs"
        }
    }
}

# The devices of a leaf in its cell's frame, and its cell's own report with
# the ring net named as the extraction names it. The nets on which the
# block joins two ports of the cell are listed as joined.
proc check_layout::leaf_rows {ext leaf build} {
    set instance [leaf_entry $leaf]
    set own [read_report [file join $build report [dict get $instance cell].tcl]]
    placed_as_reported $own $instance
    set names [leaf_nets $leaf $build]
    set ring [dict get $own ring]
    if {[llength $ring] > 0} {
        block_net $names $instance [dict get $ring net]
    }
    set nets [leaf_ports $ext $leaf $names]
    if {[llength $ring] > 0} {
        dict set ring net [dict get $nets [dict get $ring net]]
    }
    set joined {}
    foreach net [lsort -unique [dict values $nets]] {
        if {[llength [lsearch -all [dict values $nets] $net]] > 1} {
            lappend joined $net
        }
    }
    set part [instance_ext $ext [leaf_box $leaf] [dict get $leaf placement] [dict values $nets]]
    return [list $part [dict create ring $ring rows [dict get $own rows] joined $joined]]
}

# Every instance of each level's schematic must be in its report and the
# reverse, no two boxes of the leaves may overlap, and every device of the
# extraction must lie in the box of one leaf, because each row check
# takes the devices of its leaf from that box alone.
proc check_layout::instances {ext blocks leaves} {
    set problems {}
    set placed 0
    foreach block $blocks {
        set cell [dict get $block cell]
        set drawn [dict keys [read_subckt_instances [dict get $block schematic] $cell]]
        set listed [lmap instance [dict get $block instances] {dict get $instance instance}]
        incr placed [llength $listed]
        foreach name $drawn {
            if {$name ni $listed} {
                lappend problems "[dict get $block schematic] places $name in $cell, the report does not"
            }
        }
        foreach name $listed {
            if {$name ni $drawn} {
                lappend problems "the report of $cell places $name, [dict get $block schematic] does not"
            }
        }
    }

    set boxes [lmap leaf $leaves {leaf_box $leaf}]
    for {set first 0} {$first < [llength $leaves]} {incr first} {
        for {set second [expr {$first + 1}]} {$second < [llength $leaves]} {incr second} {
            lassign [overlap [lindex $boxes $first] [lindex $boxes $second]] width height
            if {$width > 0.0025 && $height > 0.0025} {
                lappend problems "the boxes of [leaf_name [lindex $leaves $first]] and\
                    [leaf_name [lindex $leaves $second]] overlap by [um $width] by [um $height] um"
            }
        }
    }

    set unit [ext_unit $ext]
    set outside {}
    foreach device [dict get $ext devices] {
        set x [expr {[dict get $device x] * $unit}]
        set y [expr {[dict get $device y] * $unit}]
        set found 0
        foreach box $boxes {
            if {[inside $x $y $box [expr {$unit / 2.0}]]} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend outside [list $x $y]
        }
    }
    if {[llength $outside] > 0} {
        lassign [lindex $outside 0] x y
        lappend problems "[llength $outside] devices lie in no instance's box, the first at\
            ([um $x], [um $y]) um"
    }
    if {[llength $problems] > 0} {
        return [list FAIL [join $problems {; }]]
    }
    return [list pass "the reports place the $placed instances of the schematics, the boxes of the\
        [llength $leaves] cells among them lie apart, and each of the\
        [llength [dict get $ext devices]] devices lies in one"]
}

# The block's labels are checked as a cell's, and the placing of its
# instances as a whole. A block placed whole inside it is checked through
# the instances of its own report, under names such as Xbias/Xreference.
# The ring of each instance is checked on the layout inside the instance's
# box and must carry the label that flattening gives the ring port,
# INSTANCE.NET. The rows are checked on the devices inside that box, moved
# back into the cell's own frame, against the cell's own report, so that a
# mirrored row reads as the cell drew it. Each port takes the net that
# carries its label, which must be the net that the schematic names where
# the block names it.
proc check_layout::assembly {cell report build mag_path ext_path} {
    set mag [list [catch {read_mag $mag_path} value] $value]
    set ext [list [catch {read_ext $ext_path} value] $value]

    set failures [verdict units $cell {units [given $mag] [given $ext]}]
    if {[catch {list [blocks $report $build] [leaves $report $build]} value]} {
        puts "FAIL instances $cell: cannot run: $value"
        return [incr failures]
    }
    lassign $value blocks leaves
    incr failures [verdict instances $cell {instances [given $ext] $blocks $leaves}]

    foreach leaf $leaves {
        set instance [leaf_entry $leaf]
        set subject "$cell [leaf_name $leaf]"
        set ring [dict get $instance ring]
        set rows [dict get $instance rows]
        if {[llength $ring] > 0} {
            incr failures [verdict ring $subject {
                set label [leaf_name $leaf .].[dict get $ring net]
                ring [clipped_mag [given $mag] [leaf_box $leaf]] \
                    [dict create ring [dict replace [leaf_ring $leaf] net $label]]
            }]
        }
        if {[llength $rows] > 0} {
            foreach check {dummies order} {
                incr failures [verdict $check $subject {
                    lassign [leaf_rows [given $ext] $leaf $build] part own
                    lassign [$check $part $own] status message
                    list $status "$message, in the frame of [dict get $instance cell]"
                }]
            }
        }
        if {[llength $ring] == 0 && [llength $rows] == 0} {
            incr failures [verdict mim $subject {left_to_mim $instance $build}]
        }
    }
    return $failures
}
