namespace eval keaprim {
    # instances of the block being assembled, in placing order
    variable instances {}
}

# A block is drawn from library cells that are already built. Each cell is
# placed from the bounding box and ports of its report, and every wire is
# drawn from the ports of the placed cells. Lengths here are in um.

proc keaprim::assembly_reset {} {
    variable instances
    reset
    set instances {}
}

proc keaprim::cell_report {cell {build build}} {
    set report [read_dict [file join $build report $cell.tcl] report]
    foreach key {cell bbox ports ring rows} {
        if {![dict exists $report $key]} {
            error "report: the report of $cell has no $key"
        }
    }
    if {[dict get $report cell] ne $cell} {
        error "report: the report of $cell describes [dict get $report cell]"
    }
    return $report
}

proc keaprim::shift_box {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [lmap value [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {
        format %.3f $value
    }]
}

# Orientations are Magic's: 0, h (mirrored left to right), v (mirrored top
# to bottom), 180, 90 (turned clockwise), 270, and 90v and 90h, which are
# the two mirrors about a diagonal. Each is about the cell's origin.
proc keaprim::orient_point {orientation x y} {
    switch -- $orientation {
        0 { return [list $x $y] }
        h { return [list [expr {-$x}] $y] }
        v { return [list $x [expr {-$y}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        90 { return [list $y [expr {-$x}]] }
        270 { return [list [expr {-$y}] $x] }
        90v { return [list $y $x] }
        90h { return [list [expr {-$y}] [expr {-$x}]] }
        default { error "place: orientation $orientation is none of 0 h v 180 90 270 90v 90h" }
    }
}

proc keaprim::orient_box {orientation box} {
    lassign $box x1 y1 x2 y2
    lassign [orient_point $orientation $x1 $y1] a1 b1
    lassign [orient_point $orientation $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
}

# a box of the cell's own drawing where the placed cell puts it
proc keaprim::placed_box {placed box} {
    lassign [dict get $placed origin] dx dy
    return [shift_box [orient_box [dict get $placed orientation] $box] $dx $dy]
}

# Places a built cell in the given orientation with the lower left corner
# of its bounding box at x y, and returns its report moved there. The rows
# of a turned cell run upwards and keep their span in x.
proc keaprim::place {instance cell x y {build build} {orientation 0}} {
    variable instances
    set report [cell_report $cell $build]
    lassign [orient_box $orientation [dict get $report bbox]] bx1 by1
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    set placed [dict create instance $instance cell $cell origin [list $dx $dy] orientation $orientation]
    dict set placed bbox [placed_box $placed [dict get $report bbox]]
    set ports [dict create]
    dict for {net port} [dict get $report ports] {
        dict set ports $net [dict create layer [dict get $port layer] \
                                 box [placed_box $placed [dict get $port box]]]
    }
    dict set placed ports $ports
    set ring [dict get $report ring]
    if {[llength $ring] > 0} {
        foreach key {inner outer} {
            dict set ring $key [placed_box $placed [dict get $ring $key]]
        }
    }
    dict set placed ring $ring
    set axis [expr {$orientation in {90 270 90v 90h} ? "x" : "y"}]
    dict set placed rows [lmap row [dict get $report rows] {
        lassign [dict get $row y] low high
        set span [placed_box $placed [list 0 $low 0 $high]]
        set row [dict remove $row y]
        lassign $span x1 y1 x2 y2
        dict set row $axis [expr {$axis eq "y" ? [list $y1 $y2] : [list $x1 $x2]}]
    }]
    foreach instance_placed $instances {
        if {[dict get $instance_placed instance] eq $instance} {
            error "place: instance $instance is placed twice"
        }
    }
    lappend instances $placed
    return $placed
}

# An instance inside a placed block, as the block's report lists it.
proc keaprim::inner_instance {placed instance {build build}} {
    set report [read_dict [file join $build report [dict get $placed cell].tcl] report]
    if {![dict exists $report instances]} {
        error "place: [dict get $placed cell] is no assembled block"
    }
    foreach inner [dict get $report instances] {
        if {[dict get $inner instance] eq $instance} {
            return $inner
        }
    }
    error "place: [dict get $placed cell] has no instance $instance"
}

# A port of an instance inside a placed block, where the block puts it.
proc keaprim::inner_port {placed instance net {build build}} {
    set inner [inner_instance $placed $instance $build]
    set port [dict get [cell_report [dict get $inner cell] $build] ports]
    if {![dict exists $port $net]} {
        error "place: [dict get $inner cell] has no port $net"
    }
    set box [placed_box $inner [dict get $port $net box]]
    return [dict create layer [dict get $port $net layer] box [placed_box $placed $box]]
}

proc keaprim::port_box {placed net} {
    set ports [dict get $placed ports]
    if {![dict exists $ports $net]} {
        error "place: [dict get $placed cell] has no port $net"
    }
    return [dict get $ports $net box]
}

proc keaprim::port_layer {placed net} {
    port_box $placed $net
    return [dict get $placed ports $net layer]
}

# drawing in um

proc keaprim::draw {layer x1 y1 x2 y2} {
    rect $layer [units [format %.3f $x1]] [units [format %.3f $y1]] \
        [units [format %.3f $x2]] [units [format %.3f $y2]]
}

proc keaprim::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    draw $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc keaprim::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    draw $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A contact of Magic's drawn size, centred at x y, with the cut's enclosure
# folded in. The metal around it is drawn by the caller, because a bus that
# is no wider than the contact must not grow across the gap to its
# neighbour.
proc keaprim::contact {name x y} {
    switch -- $name {
        via3 { set side [expr {[rule via3.1] + 2 * [rule via3.4]}] }
        default { set side [tech::drawn_contact $name] }
    }
    set half [expr {[tech::um $side] / 2.0}]
    draw $name [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc keaprim::contact_side {name} {
    switch -- $name {
        via3 { return [tech::um [expr {[rule via3.1] + 2 * [rule via3.4]}]] }
        default { return [tech::um [tech::drawn_contact $name]] }
    }
}

# wiring onto the ports of placed cells

proc keaprim::middle {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc keaprim::top {box} {
    return [lindex $box 3]
}

proc keaprim::bottom {box} {
    return [lindex $box 1]
}

# A via 2 from a metal 3 trunk at x down onto a metal 2 bus. The bus must
# take the whole contact, and it keeps its own outline.
proc keaprim::land {x placed net} {
    set box [port_box $placed $net]
    if {[port_layer $placed $net] ne "m2"} {
        error "land: port $net of [dict get $placed cell] is not on metal 2"
    }
    lassign $box x1 y1 x2 y2
    set side [contact_side via2]
    if {$y2 - $y1 < $side - 1e-6 || $x < $x1 + $side - 1e-6 || $x > $x2 - $side + 1e-6} {
        error "land: a via 2 at x $x um does not fit on port $net of [dict get $placed cell]"
    }
    set y [lindex [middle $box] 1]
    contact via2 $x $y
    return $y
}

# A trunk at x ties the bottom side of a cell's guard ring: a via 1 beside
# a via 2 on one metal 2 pad over the ring's metal 1.
proc keaprim::tie_ring {x placed} {
    set ring [dict get $placed ring]
    if {[llength $ring] == 0} {
        error "tie_ring: [dict get $placed cell] has no guard ring"
    }
    set y1 [lindex [dict get $ring outer] 1]
    set y2 [lindex [dict get $ring inner] 1]
    set y [expr {($y1 + $y2) / 2.0}]
    set via1 [contact_side via1]
    set via2 [contact_side via2]
    if {$y2 - $y1 < $via2 + 0.1 - 1e-6} {
        error "tie_ring: the ring of [dict get $placed cell] is too narrow for a via 2 on its pad"
    }
    set offset [expr {($via1 + $via2) / 2.0 + 0.17}]
    contact via1 [expr {$x - $offset}] $y
    contact via2 $x $y
    draw m2 [expr {$x - $offset - $via1 / 2.0 - 0.06}] [expr {$y - $via2 / 2.0 - 0.05}] \
        [expr {$x + $via2 / 2.0 + 0.06}] [expr {$y + $via2 / 2.0 + 0.05}]
    return $y
}

# A via 1 at one end of a metal 1 gate bus and a metal 2 wire from it to
# height y. The wire keeps to the contact's outline on the side that faces
# the bus's neighbour.
proc keaprim::tap_gate {placed net end y} {
    set box [port_box $placed $net]
    if {[port_layer $placed $net] ne "m1"} {
        error "tap_gate: port $net of [dict get $placed cell] is not on metal 1"
    }
    if {$end ni {left right}} {
        error "tap_gate: end $end is neither left nor right"
    }
    lassign $box x1 y1 x2 y2
    set side [contact_side via1]
    if {$y2 - $y1 < $side - 1e-6} {
        error "tap_gate: port $net of [dict get $placed cell] is narrower than a via 1"
    }
    set inset [expr {$side / 2.0 + 0.03}]
    set x [expr {$end eq "right" ? $x2 - $inset : $x1 + $inset}]
    set centre [lindex [middle $box] 1]
    contact via1 $x $centre
    set half [expr {$side / 2.0}]
    set from [expr {$y < $centre ? $centre + $half : $centre - $half}]
    draw m2 [expr {$x - $half - 0.06}] [expr {min($from, $y)}] \
        [expr {$x + $half + 0.06}] [expr {max($from, $y)}]
    return $x
}

proc keaprim::block_label {net layer x1 y1 x2 y2} {
    port_label $net $layer [units [format %.3f $x1]] [units [format %.3f $y1]] \
        [units [format %.3f $x2]] [units [format %.3f $y2]]
}

# Labels the pins in the order of the subcircuit and returns them as the
# ports of the block's report.
proc keaprim::block_pins {pins order} {
    set ports [dict create]
    foreach net $order {
        if {![dict exists $pins $net]} {
            error "pins: no pin drawn for $net"
        }
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        block_label $net $layer $x1 $y1 $x2 $y2
        dict set ports $net [dict create layer $layer \
                                 box [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
    }
    return $ports
}

# the uses in the block being written
proc keaprim::uses {} {
    select top cell
    set names [instance list children]
    select clear
    return $names
}

# Paints the block, places its instances under their names and saves it.
# Inner labels name nets for probing and are no ports.
proc keaprim::assembly_write {block inner {build build}} {
    variable instances
    addpath [file join $build mag]
    paint_all $block
    foreach item $inner {
        lassign $item net layer x1 y1 x2 y2
        box values {*}[lmap value [list $x1 $y1 $x2 $y2] {units [format %.3f $value]}]
        label $net FreeSans 0.1 0 0 0 c [tech::layer $layer]
    }

    # The new use is found by its absence before getcell, because getcell
    # returns an empty name when reading the cell makes Magic process
    # timestamp mismatches of its subcells, as the bias tree's do.
    foreach placed $instances {
        lassign [dict get $placed origin] dx dy
        set before [uses]
        box values 0 0 0 0
        getcell [dict get $placed cell] [dict get $placed orientation] child 0 0 parent \
            [units [format %.3f $dx]] [units [format %.3f $dy]]
        set added [lmap name [uses] {expr {$name in $before ? [continue] : $name}}]
        if {[llength $added] != 1} {
            error "write: placing [dict get $placed instance] added the uses {$added}, not one"
        }
        select cell [lindex $added 0]
        identify [dict get $placed instance]
        select clear
    }

    # identify only warns when it leaves a name unchanged
    set named [lsort [uses]]
    set expected [lsort [lmap placed $instances {dict get $placed instance}]]
    if {$named ne $expected} {
        error "write: $block holds the uses $named, not the instances $expected"
    }
    return [write_mag $block [file join $build mag]]
}

proc keaprim::assembly_report {block folder extra} {
    variable instances
    lassign [um_box [bbox]] x1 y1 x2 y2
    foreach placed $instances {
        lassign [dict get $placed bbox] a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]
        set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]
        set y2 [expr {max($y2, $b2)}]
    }
    set box [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    set report [dict create generator assembly cell $block bbox $box ring {} rows {}]
    dict set report instances [lmap placed $instances {
        dict create instance [dict get $placed instance] cell [dict get $placed cell] \
            origin [dict get $placed origin] orientation [dict get $placed orientation] \
            bbox [dict get $placed bbox] ring [dict get $placed ring] rows [dict get $placed rows]
    }]
    write_report $block $folder [dict merge $report $extra]
}
