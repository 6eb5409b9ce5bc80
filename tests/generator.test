package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require keaprim

set scratch [file join $root build tests]
file mkdir $scratch
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
testConstraint magic [expr {[auto_execok magic] ne ""}]

proc order_text {rows} {
    return [lmap row $rows {join $row {}}]
}

proc check_error {generator params} {
    catch {keaprim::${generator}_check $params} message
    return $message
}

proc pair_params {args} {
    return [dict merge {
        device sky130_fd_pr__nfet_01v8_lvt finger_width 4 length 0.35
        fingers_a 4 fingers_b 4 rows 1
    } $args]
}

# Runs the cell build in magic on a cell file of a given folder, into a
# build folder of its own. Returns the exit status and what went to stderr.
proc magic_run {script settings} {
    global root magicrc env scratch
    foreach {key value} $settings {
        set env($key) $value
    }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root scripts $script] \
            2> [file join $scratch stderr.txt] > /dev/null
    }]
    foreach {key value} $settings {
        unset env($key)
    }
    return $status
}

proc build {cells cell folder} {
    global scratch
    set status [magic_run build_cell.tcl [list CELL $cell CELLS $cells BUILD $folder]]
    set in [open [file join $scratch stderr.txt] r]
    set stderr [read $in]
    close $in
    return [list $status [string trim $stderr]]
}

proc read_file {path} {
    set in [open $path rb]
    set text [read $in]
    close $in
    return $text
}

proc fresh_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    return $folder
}

# finger order

test order-one-row-equal {four and four fingers in one row are ABBA in pairs} -body {
    order_text [keaprim::pair_order 4 4 1]
} -result {AABBBBAA}

test order-one-row-ratio {four and six fingers in one row start and end on a source} -body {
    set rows [keaprim::pair_order 4 6 1]
    list [order_text $rows] [lindex [keaprim::stripe_nets [lindex $rows 0]] 0] \
        [lindex [keaprim::stripe_nets [lindex $rows 0]] end]
} -result {BBAABBAABB s s}

test order-one-row-mirror {every one-row order reads the same both ways} -body {
    set bad {}
    foreach {a b} {2 2 2 4 4 2 6 6 8 8 4 8 2 10} {
        set row [lindex [keaprim::pair_order $a $b 1] 0]
        if {$row ne [lreverse $row]} {
            lappend bad $a/$b
        }
    }
    set bad
} -result {}

test order-two-rows-swap {the second row is the first with A and B swapped} -body {
    order_text [keaprim::pair_order 8 8 2]
} -result {AABBBBAA BBAAAABB}

test order-two-rows-drains {six and six fingers in two rows give A and B equal drain stripes} -body {
    set rows [keaprim::pair_order 6 6 2]
    set nets [concat {*}[lmap row $rows {keaprim::stripe_nets $row}]]
    list [order_text $rows] [llength [lsearch -all $nets da]] [llength [lsearch -all $nets db]]
} -result {{ABBAAB BAABBA} 4 4}

test order-shared-diffusion {a change of device always falls on a source stripe} -body {
    set bad {}
    foreach {a b rows} {4 6 1 6 6 2 8 8 2 2 6 1 6 2 1} {
        foreach row [keaprim::pair_order $a $b $rows] {
            set nets [keaprim::stripe_nets $row]
            for {set i 1} {$i < [llength $row]} {incr i} {
                if {[lindex $row $i] ne [lindex $row [expr {$i - 1}]] && [lindex $nets $i] ne "s"} {
                    lappend bad "$a/$b/$rows at $i"
                }
            }
        }
    }
    set bad
} -result {}

test order-score-both-ways {the better of two orders wins in either position} -body {
    set good {A A B B B B A A}
    set worse {A B B A A B B A}
    list [join [keaprim::best_order [list $good $worse]] {}] \
        [join [keaprim::best_order [list $worse $good]] {}]
} -result {AABBBBAA AABBBBAA}

test tracks-every-width {the three buses keep met2.2 apart and a via 2 high at every finger width} -body {
    set bad {}
    set edge [keaprim::pair_edge]
    set space [keaprim::tech::rule m2.2]
    for {set width 84} {$width <= 2000} {incr width} {
        set reach [keaprim::pair_reach $width]
        set track [keaprim::pair_track $width]
        set mid [expr {$width / 2 - $track / 2}]
        set top [expr {$width + $reach - $edge}]
        set bottom [expr {$edge - $reach}]
        if {$top - 2 * $track - $mid < $space || $mid - $bottom - $track < $space
                || $track < [keaprim::pair_min_track]} {
            lappend bad $width
        }
    }
    set bad
} -result {}

test tracks-two-rows {two-row tracks keep met2.2 apart, a via 2 high, and a free slot by each gate bus, at every width} -body {
    set bad {}
    set space [keaprim::tech::rule m2.2]
    set nets [keaprim::pair_track_nets 2]
    for {set width 84} {$width <= 2000} {incr width} {
        set reach [keaprim::pair_reach $width [llength $nets]]
        set tracks [keaprim::pair_tracks $nets 0 $width $reach $width]
        set spans [lsort -integer -index 0 [dict values $tracks]]
        set top [expr {$width + $reach - [keaprim::pair_edge]}]
        set bottom [expr {[keaprim::pair_edge] - $reach}]
        set free [expr {[keaprim::pair_track $width [llength $nets]] + $space}]
        if {[lsort [dict keys $tracks]] ne {da db s}
                || [lindex $spans 0 0] - $bottom < $free || $top - [lindex $spans end 1] < $free} {
            lappend bad $width
            continue
        }
        foreach span $spans {
            lassign $span t1 t2
            if {$t2 - $t1 < [keaprim::pair_min_track]} {
                lappend bad $width
            }
        }
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < $space} {
                lappend bad $width
            }
        }
    }
    lsort -unique $bad
} -result {}

# bad parameters

test check-length {a length of 0.30 um is refused and named} -body {
    check_error pair [pair_params length 0.30]
} -match glob -result {length: 0.30 um is below the 0.35 um*}

test check-length-limit {a length of exactly 0.35 um is taken} -body {
    dict get [keaprim::pair_check [pair_params length 0.35]] length_units
} -result 70

test check-width {a finger width of 0.40 um is refused and named} -body {
    check_error pair [pair_params finger_width 0.40]
} -match glob -result {finger_width: 0.40 um is below the 0.42 um*}

test check-width-limit {a finger width of exactly 0.42 um is taken} -body {
    dict get [keaprim::pair_check [pair_params finger_width 0.42]] finger_width_units
} -result 84

test reach-narrow {fingers narrower than the buses get stripes that reach past them} -body {
    set narrow [keaprim::pair_reach [keaprim::tech::units 0.42]]
    set wide [keaprim::pair_reach [keaprim::tech::units 4]]
    list [expr {$narrow > 0}] $wide [expr {[keaprim::pair_track 84] >= [keaprim::pair_min_track]}]
} -result {1 0 1}

test check-device {an unknown device is refused and named} -body {
    check_error pair [pair_params device sky130_fd_pr__nfet_01v8]
} -match glob -result {device: sky130_fd_pr__nfet_01v8 is not one of*}

test check-zero-fingers {zero fingers are refused and named} -body {
    check_error pair [pair_params fingers_b 0]
} -match glob -result {fingers_b: 0 is not a finger count*}

test check-odd-fingers {an odd count in one row is refused and named} -body {
    check_error pair [pair_params fingers_a 5]
} -match glob -result {fingers_a: 5 fingers cannot be placed*}

test check-unequal-rows {unequal counts in two rows are refused and named} -body {
    check_error pair [pair_params fingers_a 4 fingers_b 6 rows 2]
} -match glob -result {fingers_b: 6 fingers, but two rows need*}

test check-too-many {more fingers than the order search takes are refused} -body {
    check_error pair [pair_params fingers_a 18 fingers_b 18]
} -match glob -result {fingers_a: 18 fingers, more than the 16*}

test check-unknown-key {an unknown parameter is refused and named} -body {
    check_error pair [pair_params finger_count 4]
} -match glob -result {finger_count: not a parameter of pair}

test check-off-grid {a length off the 5 nm grid is refused and named} -body {
    check_error pair [pair_params length 0.3525]
} -match glob -result {length: 0.3525 um is off the 5 nm grid}

test check-ring-width {an N+ ring too narrow for its well is refused and named} -body {
    check_error guardring {tap ntap width 3 height 3 ring_width 0.3}
} -match glob -result {ring_width: 0.3 um is narrower than the 0.48 um*}

test check-ring-tap {an unknown ring tap is refused and named} -body {
    check_error guardring {tap ptap2 width 3 height 3}
} -match glob -result {tap: ptap2 is neither ptap nor ntap}

# builds in magic

foreach {case parameter} {
    bad_length length bad_width finger_width bad_device device
    bad_zero_fingers fingers_a bad_odd_fingers fingers_a bad_unequal_rows fingers_b
    bad_ring_tap ring_width
} {
    test build-$case "the build of $case stops, names $parameter and writes nothing" -constraints magic -body {
        set folder [fresh_folder $case]
        lassign [build [file join $root tests cases] $case $folder] status message
        set named [lsearch -glob [split $message \n] "$case: $parameter: *"]
        list $status [expr {$named >= 0}] [file exists $folder]
    } -result {1 1 0}
}

test build-repeatable {the same parameters give byte-identical files} -constraints magic -body {
    set first [fresh_folder first]
    set second [fresh_folder second]
    lassign [build [file join $root cells] pair_converter $first] status_first
    lassign [build [file join $root cells] pair_converter $second] status_second
    set differ {}
    foreach kind {mag/pair_converter.mag spice/pair_converter.spice report/pair_converter.tcl} {
        if {[read_file [file join $first $kind]] ne [read_file [file join $second $kind]]} {
            lappend differ $kind
        }
    }
    list $status_first $status_second $differ
} -result {0 0 {}}

# library cells

# parameter dict of every cell file of cells/, by cell name
proc library_cells {} {
    global root
    set cells [dict create]
    foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
        dict set cells [file rootname [file tail $path]] [keaprim::read_cell $path]
    }
    return $cells
}

proc generator_cells {generator} {
    set names {}
    dict for {name params} [library_cells] {
        if {[dict get $params generator] eq $generator} {
            lappend names $name
        }
    }
    return $names
}

# junction areas

# Per-net sums of drain and source area (um2) and perimeter (um) of a
# subcircuit's text.
proc written_junctions {text} {
    set sums [dict create]
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        set fields [split $line]
        set values [dict create]
        foreach pair [lrange $fields 6 end] {
            lassign [split $pair =] key value
            dict set values $key $value
        }
        foreach {net area perimeter} [list [lindex $fields 1] ad pd [lindex $fields 3] as ps] {
            foreach key [list $area $perimeter] {
                if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                    error "[lindex $fields 0] has no number $key"
                }
            }
            lassign [expr {[dict exists $sums $net] ? [dict get $sums $net] : {0 0}}] a p
            dict set sums $net [list [expr {$a + [dict get $values $area]}] \
                                    [expr {$p + [dict get $values $perimeter]}]]
        }
    }
    return $sums
}

# Per-node area (um2) and perimeter (um) of one resistance class of a flat
# Magic extraction, the first class of the given sheet value, in milliohm
# per square, in the resistclasses line. Nodes without it are left out.
proc extracted_junctions {text sheet} {
    set class -1
    set sums [dict create]
    foreach line [split $text \n] {
        if {[regexp {^resistclasses (.*)$} $line -> sheets]} {
            set class [lsearch -exact $sheets $sheet]
        }
        # the substrate node, b of an nFET pair, has a line of its own
        if {![regexp {^(?:node|substrate) "([^"]+)" \S+ \S+ \S+ \S+ \S+ (.*)$} $line -> net classes]} {
            continue
        }
        if {$class < 0} {
            error "no resistance class $sheet before the first node"
        }
        lassign [lrange $classes [expr {2 * $class}] [expr {2 * $class + 1}]] area perimeter
        if {![string is integer -strict $area] || ![string is integer -strict $perimeter]} {
            error "node $net has no area and perimeter in class $sheet"
        }
        if {$area > 0} {
            # internal units are 5 nm
            dict set sums $net [list [expr {$area * 25e-6}] [expr {$perimeter * 0.005}]]
        }
    }
    return $sums
}

proc junction_differences {written drawn nets} {
    set differ {}
    foreach net $nets {
        foreach {name sums} [list written $written extracted $drawn] {
            if {![dict exists $sums $net]} {
                lappend differ "$net not $name"
            }
        }
        if {![dict exists $written $net] || ![dict exists $drawn $net]} {
            continue
        }
        foreach a [dict get $written $net] b [dict get $drawn $net] {
            if {abs($a - $b) > 1e-6 * max(1.0, abs($b))} {
                lappend differ "$net $a $b"
            }
        }
    }
    return $differ
}

# The subcircuit's drain and source areas and perimeters, summed per net,
# must equal what Magic extracts from the drawing. Only the diffusion class
# of the device stripes is compared, chosen by the pair's polarity: N+
# (ndiff and nsd, 120 ohm per square) for an nFET pair, P+ (pdiff and psd,
# 197 ohm per square) for a pFET pair. The ring's tap is of the other type
# and falls in the other class, so on b the class holds only the outer
# stripes of the dummies.
foreach cell [generator_cells pair] {
    test spice-junctions-$cell "$cell junction areas and perimeters per net equal Magic's extraction" -constraints magic -body {
        set folder [fresh_folder junctions_$cell]
        build [file join $root cells] $cell $folder
        magic_run flatten.tcl [list CELL $cell BUILD $folder]
        set params [dict get [library_cells] $cell]
        dict unset params generator
        set sheet [dict get {nfet 120000 pfet 197000} [dict get [keaprim::pair_check $params] polarity]]
        set written [written_junctions [read_file [file join $folder spice $cell.spice]]]
        set drawn [extracted_junctions [read_file [file join $folder check $cell ${cell}_flat.ext]] $sheet]
        junction_differences $written $drawn {da db s b}
    } -result {}
}

test junctions-missing {a net missing from either side is reported} -body {
    list [junction_differences {s {1.0 2.0} b {1.0 2.0}} {s {1.0 2.0}} {s b}] \
        [junction_differences {s {1.0 2.0}} {s {1.0 2.0} b {1.0 2.0}} {s b}]
} -result {{{b not extracted}} {{b not written}}}

test junctions-differ {an area or perimeter that differs is reported, either side larger} -body {
    list [junction_differences {s {1.0 2.0}} {s {1.1 2.0}} {s}] \
        [junction_differences {s {1.0 2.1}} {s {1.0 2.0}} {s}]
} -result {{{s 1.0 1.1}} {{s 2.1 2.0}}}

test junctions-no-class {an extraction without the resistance class is refused} -body {
    list [catch {extracted_junctions "resistclasses 1 2\nnode \"s\" 1 0 0 0 m1 5 6 7 8" 120000} message] $message
} -result {1 {no resistance class 120000 before the first node}}

test junctions-garbled-node {a node line cut short of the class is refused} -body {
    list [catch {extracted_junctions "resistclasses 1 120000\nnode \"s\" 1 0 0 0 m1 5 6" 120000} message] $message
} -result {1 {node s has no area and perimeter in class 120000}}

test junctions-garbled-device {a device line without its drain area is refused} -body {
    list [catch {written_junctions "XA1 da ga s b nfet w=1 l=1 as=1 pd=1 ps=1"} message] $message
} -result {1 {XA1 has no number ad}}

# gate to drain coupling

# Coupling capacitances of a Magic extraction in aF, keyed by the two node
# names in sorted order, so that either order of a cap line reads the same.
proc extracted_couplings {text} {
    set caps [dict create]
    foreach line [split $text \n] {
        if {![string match "cap *" $line]} {
            continue
        }
        if {![regexp {^cap "([^"]+)" "([^"]+)" (\S+)$} $line -> one other value]
                || ![string is double -strict $value]} {
            error "garbled coupling line: $line"
        }
        set key [lsort [list $one $other]]
        set sum [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0}]
        dict set caps $key [expr {$sum + $value}]
    }
    if {[dict size $caps] == 0} {
        error "no coupling capacitance in the extraction"
    }
    return $caps
}

proc coupling {caps one other} {
    set key [lsort [list $one $other]]
    if {![dict exists $caps $key]} {
        error "no coupling between $one and $other"
    }
    return [dict get $caps $key]
}

# Each gate against the drain of its own side (near) and the other drain
# (far), and the A side against the B side (mirror), limits in aF.
proc gate_coupling_faults {caps near far mirror} {
    set faults {}
    foreach {gate drain limit} [list ga da $near gb db $near ga db $far gb da $far] {
        set value [coupling $caps $gate $drain]
        if {$value > $limit} {
            lappend faults [format "%s to %s %.3f fF, over %.3f fF" $gate $drain \
                                [expr {$value / 1000.0}] [expr {$limit / 1000.0}]]
        }
    }
    foreach {a b} {{ga da} {gb db} {ga db} {gb da}} {
        set difference [expr {abs([coupling $caps {*}$a] - [coupling $caps {*}$b])}]
        if {$difference > $mirror} {
            lappend faults [format "%s to %s and %s to %s differ by %.3f fF, over %.3f fF" \
                                {*}$a {*}$b [expr {$difference / 1000.0}] [expr {$mirror / 1000.0}]]
        }
    }
    return $faults
}

proc case_faults {name {near 2000} {far 500} {mirror 20}} {
    global root
    set caps [extracted_couplings [read_file [file join $root tests cases $name]]]
    return [gate_coupling_faults $caps $near $far $mirror]
}

# Limits from the redrawn cells' extraction, per um of one side's gate
# width, so that they hold a cell to its drawing whatever its size: at 48 um
# pair_converter gave 1.879 fF near and 0.423 fF far, pair_buffer at 32 um
# 1.292 and 0.300, under limits of 2.0 and 0.5 fF and of 1.4 and 0.35 fF.
# The drawing before, with the drains' tracks beside the gate buses and the
# gate straps beside the drain straps, gave 2.620 and 0.528, and 1.883 and
# 0.399. Most of what remains near is each gate's poly beside its own drain
# stripe, which no wiring changes.
foreach {cell near far} {pair_converter 41.6 10.4 pair_buffer 43.7 10.9} {
    test coupling-$cell "$cell gates couple to the drains within their limits per um of gate, A as B" -constraints magic -body {
        set folder [fresh_folder coupling_$cell]
        build [file join $root cells] $cell $folder
        magic_run flatten.tcl [list CELL $cell BUILD $folder]
        set caps [extracted_couplings [read_file [file join $folder check $cell ${cell}_flat.ext]]]
        set params [keaprim::read_cell [file join $root cells $cell.tcl]]
        set width [expr {[dict get $params fingers_a] * [dict get $params finger_width]}]
        gate_coupling_faults $caps [expr {$near * $width}] [expr {$far * $width}] 20
    } -result {}
}

test coupling-at-limits {couplings equal to each limit pass, in either name order} -body {
    case_faults pair_coupling_limits.ext
} -result {}

test coupling-near {a gate 1 aF past the limit to its own drain fails} -body {
    case_faults pair_coupling_near.ext
} -result {{ga to da 2.001 fF, over 2.000 fF}}

test coupling-far {a gate 1 aF past the limit to the other drain fails} -body {
    case_faults pair_coupling_far.ext
} -result {{gb to da 0.501 fF, over 0.500 fF}}

test coupling-mirror {A and B 21 aF apart fail, either side larger} -body {
    set caps [extracted_couplings [read_file [file join $root tests cases pair_coupling_mirror.ext]]]
    set swapped $caps
    dict set swapped {da ga} [dict get $caps {db gb}]
    dict set swapped {db gb} [dict get $caps {da ga}]
    list [gate_coupling_faults $caps 2000 500 20] [gate_coupling_faults $swapped 2000 500 20]
} -result {{{ga to da and gb to db differ by 0.021 fF, over 0.020 fF}} {{ga to da and gb to db differ by 0.021 fF, over 0.020 fF}}}

test coupling-garbled {a cap line without its value is refused} -body {
    list [catch {case_faults pair_coupling_garbled.ext} message] $message
} -result {1 {garbled coupling line: cap "gb" "ga"}}

test coupling-missing-pair {an extraction without one gate to drain coupling is refused} -body {
    list [catch {case_faults pair_coupling_missing.ext} message] $message
} -result {1 {no coupling between gb and da}}

test coupling-no-lines {an extraction without cap lines is refused} -body {
    list [catch {extracted_couplings "tech sky130A\nport \"da\" 2 0 0 1 1 m2"} message] $message
} -result {1 {no coupling capacitance in the extraction}}

test coupling-no-file {a missing extraction is refused} -body {
    catch {case_faults pair_coupling_absent.ext}
} -result 1

# Drain and source junction area per um of gate width, from the subcircuit:
# each net's ad and as summed over all fingers, dummies included, over the
# gate width of its device, A for da, B for db, both for s.
proc junction_per_width {cell} {
    set params [dict get [library_cells] $cell]
    dict unset params generator
    set p [keaprim::pair_check $params]
    set sums [dict create]
    foreach device [dict get [keaprim::pair_spice $cell $p] devices] {
        lassign [dict get $device nets] drain gate source
        set values [dict get $device params]
        foreach {net key} [list $drain ad $source as] {
            if {![dict exists $sums $net]} {
                dict set sums $net 0
            }
            dict set sums $net [expr {[dict get $sums $net] + [dict get $values $key]}]
        }
    }
    set a [expr {[dict get $p fingers_a] * [dict get $p finger_width]}]
    set b [expr {[dict get $p fingers_b] * [dict get $p finger_width]}]
    return [list [format %.4f [expr {[dict get $sums da] / $a}]] \
                [format %.4f [expr {[dict get $sums db] / $b}]] \
                [format %.4f [expr {[dict get $sums s] / ($a + $b)}]]]
}

# An inner stripe is 0.28 um wide, so a stripe between two fingers gives
# each 0.14 um2 per um of width. The end stripes of a row border a dummy,
# whose half of the stripe also lies on the net of that stripe.
#   pair_converter: s has 9 stripes a row, 18 x 0.28 x 8 = 40.32 um2 over
#     32 fingers of 8 um: 0.1575; da has 8 stripes a row, 35.84 um2 over
#     its 16 fingers of 8 um: 0.28 / 2 = 0.14
#   pair_buffer: s has 5 stripes a row, 10 x 0.28 x 6 = 16.8 um2 over
#     16 fingers of 6 um: 0.175; da has 4 stripes, 6.72 um2 over 48 um: 0.14
#   pair_ratio: s has 6 stripes, 6.72 um2 over 10 fingers of 4 um: 0.168
#   pair_minimum and pair_pfet: s has 5 stripes over 8 fingers: 0.175
test spice-junction-per-width {drain and source area per um of gate width of each pair cell} -body {
    lmap cell [generator_cells pair] {list $cell {*}[junction_per_width $cell]}
} -result {{pair_buffer 0.1400 0.1400 0.1750} {pair_converter 0.1400 0.1400 0.1575} {pair_minimum 0.1400 0.1400 0.1750} {pair_pfet 0.1400 0.1400 0.1750} {pair_ratio 0.1400 0.1400 0.1680}}

# shorted devices

# FETs of a subcircuit dict with source and drain on one net, as "cell
# name". Only models of the device table are FETs. Resistor and MIM dummies
# are two-terminal devices with both ends on one net by design, so they are
# left out.
proc shorted_fets {netlist} {
    set shorted {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device model] ni [keaprim::tech::devices]} {
            continue
        }
        set nets [dict get $device nets]
        if {[llength $nets] != 4} {
            error "[dict get $netlist cell] [dict get $device name]: [llength $nets] nets, a FET has four"
        }
        lassign $nets drain gate source bulk
        if {$drain eq $source} {
            lappend shorted "[dict get $netlist cell] [dict get $device name]"
        }
    }
    return $shorted
}

proc library_netlist {cell} {
    set params [dict get [library_cells] $cell]
    set generator [dict get $params generator]
    dict unset params generator
    return [keaprim::${generator}_spice $cell [keaprim::${generator}_check $params]]
}

test spice-no-shorted-fet {no FET of a library cell's subcircuit has source and drain on one net} -body {
    set shorted {}
    set with_fets {}
    foreach cell [dict keys [library_cells]] {
        set netlist [library_netlist $cell]
        set shorted [concat $shorted [shorted_fets $netlist]]
        foreach device [dict get $netlist devices] {
            if {[dict get $device model] in [keaprim::tech::devices]} {
                lappend with_fets [dict get $netlist generator]
            }
        }
    }
    list $shorted [lsort -unique $with_fets]
} -result {{} {mirror pair}}

test spice-shorted-planted {a FET whose source is set to its drain net is reported} -body {
    set netlist [library_netlist pair_converter]
    set devices [dict get $netlist devices]
    set index [lsearch -glob $devices {name XA1 *}]
    set device [lindex $devices $index]
    set nets [dict get $device nets]
    dict set device nets [lreplace $nets 2 2 [lindex $nets 0]]
    dict set netlist devices [lreplace $devices $index $index $device]
    shorted_fets $netlist
} -result {{pair_converter XA1}}

test spice-shorted-garbled {a FET with three nets is refused} -body {
    set netlist {cell c devices {{name X1 nets {d g s} model sky130_fd_pr__nfet_01v8_lvt}}}
    list [catch {shorted_fets $netlist} message] $message
} -result {1 {c X1: 3 nets, a FET has four}}

# ring coverage

# Ring cells whose tap and ring width no pair or mirror cell carries, so
# that LVS never matches that ring around devices.
proc uncovered_rings {cells} {
    set carried {}
    dict for {name params} $cells {
        set generator [dict get $params generator]
        if {$generator in {pair mirror}} {
            set p [keaprim::${generator}_check [dict remove $params generator]]
            lappend carried [list [dict get $p tap] [dict get $p ring_width_units]]
        }
    }
    set uncovered {}
    dict for {name params} $cells {
        if {[dict get $params generator] ne "guardring"} {
            continue
        }
        set p [keaprim::guardring_check [dict remove $params generator]]
        if {[list [dict get $p tap] [dict get $p ring_width_units]] ni $carried} {
            lappend uncovered $name
        }
    }
    return $uncovered
}

test ring-coverage {every ring cell's tap and ring width is carried by a pair or mirror cell} -body {
    list [expr {[llength [generator_cells guardring]] > 0}] [uncovered_rings [library_cells]]
} -result {1 {}}

test ring-coverage-planted {a ring width or a tap that no device cell carries is reported} -body {
    set cells [library_cells]
    dict set cells ring_ntap_wide {generator guardring tap ntap width 4 height 4 ring_width 0.6}
    dict set cells ring_ntap_large {generator guardring tap ntap width 4 height 4 ring_width 0.7}
    uncovered_rings $cells
} -result {ring_ntap_wide ring_ntap_large}

# sizes by hand

test size-ring {ring cells measure the inner box plus the ring and, for N+, the well} -body {
    set sizes {}
    foreach params {
        {tap ptap width 2 height 2 ring_width 0.29}
        {tap ntap width 6 height 4 ring_width 0.48}
    } {
        keaprim::reset
        set report [keaprim::guardring_shapes ring [keaprim::guardring_check $params]]
        lassign [dict get $report bbox] x1 y1 x2 y2
        lappend sizes [format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    set sizes
} -result {{2.580 2.580} {7.320 5.320}}

# A row of 4 and 6 fingers and two dummies is 2 end stripes of 0.285 um,
# 12 gates of 0.35 um and 11 inner stripes of 0.28 um, 7.85 um in all. The
# buses reach 0.07 um past it on each side, and clearance and ring add
# 0.8 um on each side: 9.59 um. Across, 4 um of finger, a gate zone of
# 0.205 + 0.085 + 0.15 um on each side, and 0.8 um on each side: 6.48 um.
test size-pair {the one-row pair of 4 and 6 fingers measures as calculated by hand} -body {
    keaprim::reset
    set params [keaprim::pair_check [pair_params fingers_a 4 fingers_b 6]]
    set report [keaprim::pair_shapes pair $params]
    lassign [dict get $report bbox] x1 y1 x2 y2
    format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]
} -result {9.590 6.480}

# configuration

test signoff-cells {signoff lists exactly the parameter sets of cells/} -body {
    set text [read_file [file join $root signoff cells.toml]]
    regexp {cells = \[([^]]*)\]} $text -> listed
    set listed [lsort [regexp -all -inline {[a-z0-9_]+} $listed]]
    set sets [lsort [lmap path [glob -directory [file join $root cells] *.tcl] {file rootname [file tail $path]}]]
    list [expr {[llength $sets] >= 7}] [expr {$listed eq $sets}]
} -result {1 1}

cleanupTests
