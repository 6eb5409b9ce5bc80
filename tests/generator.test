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

# The subcircuit's drain and source areas and perimeters, summed per net,
# must equal what Magic extracts from the drawing.
test spice-junctions {pair junction areas and perimeters per net equal Magic's extraction} -constraints magic -body {
    set folder [fresh_folder junctions]
    build [file join $root cells] pair_ratio $folder
    magic_run flatten.tcl [list CELL pair_ratio BUILD $folder]

    set written [dict create]
    foreach line [split [read_file [file join $folder spice pair_ratio.spice]] \n] {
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
            dict update written $net sums {
                lassign [expr {[info exists sums] ? $sums : {0 0}}] a p
                set sums [list [expr {$a + [dict get $values $area]}] [expr {$p + [dict get $values $perimeter]}]]
            }
        }
    }

    # N+ diffusion is the first resistance class of 120 ohm per square
    set drawn [dict create]
    set class -1
    foreach line [split [read_file [file join $folder check pair_ratio pair_ratio_flat.ext]] \n] {
        if {[regexp {^resistclasses (.*)$} $line -> sheets]} {
            set class [lsearch -exact $sheets 120000]
        }
        if {![regexp {^node "(da|db|s)" \S+ \S+ \S+ \S+ \S+ (.*)$} $line -> net classes]} {
            continue
        }
        lassign [lrange $classes [expr {2 * $class}] [expr {2 * $class + 1}]] area perimeter
        # internal units are 5 nm
        dict set drawn $net [list [expr {$area * 25e-6}] [expr {$perimeter * 0.005}]]
    }

    set differ {}
    foreach net {da db s} {
        foreach a [dict get $written $net] b [dict get $drawn $net] {
            if {abs($a - $b) > 1e-6 * max(1.0, abs($b))} {
                lappend differ "$net $a $b"
            }
        }
    }
    list [lsort [dict keys $drawn]] $differ
} -result {{da db s} {}}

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
    set text [read_file [file join $root signoff keaprim.toml]]
    regexp {cells = \[([^]]*)\]} $text -> listed
    set listed [lsort [regexp -all -inline {[a-z0-9_]+} $listed]]
    set sets [lsort [lmap path [glob -directory [file join $root cells] *.tcl] {file rootname [file tail $path]}]]
    list [expr {[llength $sets] >= 7}] [expr {$listed eq $sets}]
} -result {1 1}

cleanupTests
