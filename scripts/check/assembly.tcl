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

# The devices whose corner lies in the box, and as ports the block nets of
# the instance that the extraction names.
proc check_layout::instance_ext {ext box nets} {
    set unit [ext_unit $ext]
    set devices {}
    foreach device [dict get $ext devices] {
        if {[inside [expr {[dict get $device x] * $unit}] [expr {[dict get $device y] * $unit}] \
                 $box [expr {$unit / 2.0}]]} {
            lappend devices $device
        }
    }
    set named [concat [lmap port [dict get $ext ports] {lindex $port 0}] [dict get $ext nodes]]
    set ports {}
    foreach net [lsort -unique $nets] {
        if {$net in $named} {
            lappend ports [list $net]
        }
    }
    return [dict replace $ext devices $devices ports $ports]
}

# The block net on each port of an instance's cell, from the block's
# schematic and the cell's subcircuit.
proc check_layout::instance_nets {schematic instance build} {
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
    set ports [read_subckt_ports [file join $build spice $cell.spice] $cell]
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

# The block's labels are checked as a cell's. The ring of each instance is
# checked on the layout inside the instance's box and must carry the label
# that flattening gives the ring port, INSTANCE.NET. The rows are checked on
# the devices inside that box, with the ring net and the ports replaced by
# the block nets that the schematic connects to them, because the extraction
# names each net after the block's label.
proc check_layout::assembly {cell report build mag_path ext_path} {
    set mag [list [catch {read_mag $mag_path} value] $value]
    set ext [list [catch {read_ext $ext_path} value] $value]
    set path [dict get $report schematic]
    set schematic [list [catch {list $path [read_subckt_instances $path $cell]} value] $value]

    set failures [verdict units $cell {units [given $mag] [given $ext]}]
    foreach instance [dict get $report instances] {
        set subject "$cell [dict get $instance instance]"
        set box [dict get $instance bbox]
        set ring [dict get $instance ring]
        set rows [dict get $instance rows]
        if {[llength $ring] > 0} {
            incr failures [verdict ring $subject {
                set label [dict get $instance instance].[dict get $ring net]
                ring [clipped_mag [given $mag] $box] [dict create ring [dict replace $ring net $label]]
            }]
        }
        if {[llength $rows] > 0} {
            foreach check {dummies order} {
                incr failures [verdict $check $subject {
                    set map [instance_nets [given $schematic] $instance $build]
                    set block_ring {}
                    if {[llength $ring] > 0} {
                        set block_ring [dict replace $ring net [block_net $map $instance [dict get $ring net]]]
                    }
                    $check [instance_ext [given $ext] $box [dict values $map]] \
                        [dict create ring $block_ring rows $rows]
                }]
            }
        }
        if {[llength $ring] == 0 && [llength $rows] == 0} {
            incr failures [verdict mim $subject {left_to_mim $instance $build}]
        }
    }
    return $failures
}
