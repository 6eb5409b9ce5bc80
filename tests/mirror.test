package require tcltest 2
namespace import tcltest::*

namespace eval mirror_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}
lappend auto_path [file join $mirror_test::root lib]
package require keaprim
file mkdir $mirror_test::scratch

testConstraint magic [expr {[auto_execok magic] ne ""}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc mirror_test::params {args} {
    return [dict merge {
        device sky130_fd_pr__nfet_01v8_lvt finger_width 4 length 1 unit_fingers 2
        reference 2 outputs {2} cascode 0 cascode_length 0.5 ring_width 0.5
    } $args]
}

proc mirror_test::check_error {params} {
    catch {keaprim::mirror_check $params} message
    return $message
}

proc mirror_test::read_file {path} {
    set in [open $path rb]
    set text [read $in]
    close $in
    return $text
}

proc mirror_test::write_file {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc mirror_test::fresh_folder {name} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    return $folder
}

# parameters of a library cell, or of a case in another folder, without
# the generator key
proc mirror_test::cell_params {cell {folder cells}} {
    variable root
    set params [read_file [file join $root $folder $cell.tcl]]
    dict unset params generator
    return $params
}

proc mirror_test::library_cells {} {
    variable root
    return [lsort [lmap path [glob -directory [file join $root cells] mirror_*.tcl] {
        file rootname [file tail $path]
    }]]
}

proc mirror_test::letters {order} {
    return [join [lmap branch $order {string index RABCDEFGH $branch}] {}]
}

# Runs the own layout checks on a cell built and flattened into a folder;
# returns the exit status and the printed lines.
proc mirror_test::check_run {cell folder} {
    variable root
    set ::env(BUILD) $folder
    set status [catch {exec tclsh [file join $root scripts check_layout.tcl] $cell 2>@1} output]
    unset ::env(BUILD)
    return [list $status $output]
}

# Runs a script of scripts/ in magic with the given environment; returns
# the exit status and what went to stderr.
proc mirror_test::magic_run {script settings} {
    variable root
    variable magicrc
    variable scratch
    foreach {key value} $settings {
        set ::env($key) $value
    }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root scripts $script] \
            2> [file join $scratch mirror_stderr.txt] > /dev/null
    }]
    foreach {key value} $settings {
        unset ::env($key)
    }
    return [list $status [string trim [read_file [file join $scratch mirror_stderr.txt]]]]
}

proc mirror_test::build {cells cell folder} {
    return [magic_run build_cell.tcl [list CELL $cell CELLS $cells BUILD $folder]]
}

# Per-net sums of drain and source area (um2) and perimeter (um) of the
# subcircuit text.
proc mirror_test::written_junctions {text} {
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
            lassign [expr {[dict exists $sums $net] ? [dict get $sums $net] : {0 0}}] a p
            dict set sums $net [list [expr {$a + [dict get $values $area]}] \
                                    [expr {$p + [dict get $values $perimeter]}]]
        }
    }
    return $sums
}

# Per-node area (um2) and perimeter (um) of the first resistance class with
# the given sheet value in a flat Magic extraction, nodes without it left out.
proc mirror_test::extracted_junctions {text sheet} {
    set class -1
    set sums [dict create]
    foreach line [split $text \n] {
        if {[regexp {^resistclasses (.*)$} $line -> sheets]} {
            set class [lsearch -exact $sheets $sheet]
        }
        # the substrate node, b of an nFET mirror, has a line of its own
        if {![regexp {^(?:node|substrate) "([^"]+)" \S+ \S+ \S+ \S+ \S+ (.*)$} $line -> net classes]} {
            continue
        }
        if {$class < 0} {
            error "no resistance class $sheet before the first node"
        }
        lassign [lrange $classes [expr {2 * $class}] [expr {2 * $class + 1}]] area perimeter
        if {$area > 0} {
            # internal units are 5 nm
            dict set sums $net [list [expr {$area * 25e-6}] [expr {$perimeter * 0.005}]]
        }
    }
    return $sums
}

# Compares written and extracted sums. Ports are matched by name; inner
# nets carry no label, so their sums are compared as a sorted list with the
# unnamed extracted nodes.
proc mirror_test::junction_differences {written drawn ports} {
    set differ {}
    set pairs {}
    set inner_written {}
    set inner_drawn {}
    dict for {net sums} $written {
        if {$net in $ports} {
            if {![dict exists $drawn $net]} {
                lappend differ "$net not extracted"
                continue
            }
            lappend pairs [list $net $sums [dict get $drawn $net]]
        } else {
            lappend inner_written $sums
        }
    }
    dict for {net sums} $drawn {
        if {$net ni $ports} {
            lappend inner_drawn $sums
        }
    }
    set inner_written [lsort -real -index 0 $inner_written]
    set inner_drawn [lsort -real -index 0 $inner_drawn]
    if {[llength $inner_written] != [llength $inner_drawn]} {
        lappend differ "[llength $inner_written] inner nets written, [llength $inner_drawn] extracted"
    } else {
        foreach a $inner_written b $inner_drawn {
            lappend pairs [list inner $a $b]
        }
    }
    foreach pair $pairs {
        lassign $pair net a b
        foreach x $a y $b {
            if {abs($x - $y) > 1e-6 * max(1.0, abs($y))} {
                lappend differ "$net $x $y"
            }
        }
    }
    return $differ
}

# Runs an ngspice deck, with the files that it includes, in a folder of
# its own and returns its output.
proc mirror_test::ngspice_run {name deck {files {}}} {
    set folder [fresh_folder $name]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\nset rndseed=1\n"
    write_file [file join $folder deck.cir] $deck
    dict for {file text} $files {
        write_file [file join $folder $file] $text
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.cir 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: [join [lrange [split $output \n] end-5 end] { / }]"
    }
    return $output
}

# A finite number as ngspice prints it. Tcl takes nan and inf as doubles,
# which ngspice prints for a quantity that it could not compute.
proc mirror_test::finite {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Values of lines "name = number" in a run's output; a missing or garbled
# value is an error.
proc mirror_test::measures {output names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]} {
            error "no measurement $name"
        }
        if {![finite $value]} {
            error "measurement $name is garbled: $value"
        }
        dict set values $name $value
    }
    return $values
}

# Deck of one or more cells of one polarity that share in, s, b and vcas,
# holding every output at the voltage of in, with vcas from a source when
# a mirror is cascoded. A pFET mirror has s and b on a 1.5 V rail and its
# reference current drawn out of in. Prints each output's current over the
# reference current as CELL_PORT.
proc mirror_test::ratio_deck {cells current} {
    variable models
    set first [keaprim::mirror_check [lindex $cells 1]]
    set lines [list "* current ratio of [join [dict keys $cells] { and }]" ".lib $models tt"]
    foreach cell [dict keys $cells] {
        lappend lines ".include $cell.spice"
    }
    lappend lines ".temp 27"
    if {[dict get $first polarity] eq "pfet"} {
        lappend lines "Iref in 0 $current" "Vs s 0 1.5" "Vb b 0 1.5"
        set sign -1
    } else {
        lappend lines "Iref 0 in $current" "Vs s 0 0" "Vb b 0 0"
        set sign 1
    }
    set names {}
    set cascoded 0
    dict for {cell params} $cells {
        set ports [keaprim::mirror_ports [keaprim::mirror_check $params]]
        set nets {}
        foreach port $ports {
            if {[string match out* $port]} {
                set name ${cell}_$port
                lappend names $name
                lappend lines "E$name hold_$name 0 in 0 1" "V$name hold_$name $name 0"
                lappend nets $name
            } else {
                lappend nets $port
            }
        }
        if {"vcas" in $ports} {
            set cascoded 1
        }
        lappend lines "X$cell [join $nets] $cell"
    }
    if {$cascoded} {
        lappend lines "Vcas vcas 0 1.0"
    }
    lappend lines ".control" "op"
    foreach name $names {
        lappend lines "let ratio_$name = $sign * i(V$name) / $current" "echo \"$name = \$&ratio_$name\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Deck of one unit of a cell, diode-connected through its cascode where it
# has one, with vcas 1 V from the source rail. Prints the mirror device's
# gate-source voltage, threshold and overdrive, and the cascode's overdrive.
proc mirror_test::unit_deck {cell params current} {
    variable models
    set p [keaprim::mirror_check $params]
    set model [dict get $p device]
    set w [dict get $p finger_width]
    set pfet [expr {[dict get $p polarity] eq "pfet"}]
    set rail [expr {$pfet ? "vdd" : "0"}]
    set lines [list "* one unit of $cell" ".lib $models tt" ".temp 27"]
    if {$pfet} {
        lappend lines "Vdd vdd 0 1.5" "Iref in 0 $current" "Vcas vcas 0 0.5"
    } else {
        lappend lines "Iref 0 in $current" "Vcas vcas 0 1.0"
    }
    set drain [expr {[dict get $p cascode] ? "inner" : "in"}]
    for {set k 1} {$k <= [dict get $p unit_fingers]} {incr k} {
        lappend lines "Xm$k $drain in $rail $rail $model w=$w l=[dict get $p length]"
        if {[dict get $p cascode]} {
            lappend lines "Xc$k in vcas inner $rail $model w=$w l=[dict get $p cascode_length]"
        }
    }
    lappend lines ".control" "op"
    set gate [expr {$pfet ? "v(vdd) - v(in)" : "v(in)"}]
    set cascode [expr {$pfet ? "v(inner) - v(vcas)" : "v(vcas) - v(inner)"}]
    set inner [expr {$pfet ? "v(vdd) - v(inner)" : "v(inner)"}]
    lappend lines "let gate = $gate" \
        "let threshold = abs(@m.xm1.m$model\[vth\])" \
        "let overdrive = gate - threshold" \
        "echo \"gate = \$&gate\"" "echo \"threshold = \$&threshold\"" "echo \"overdrive = \$&overdrive\""
    if {[dict get $p cascode]} {
        lappend lines "let cascode = $cascode - abs(@m.xc1.m$model\[vth\])" \
            "let inner = $inner" \
            "echo \"cascode = \$&cascode\"" "echo \"inner = \$&inner\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# order

test mirror-order-library {the library cells' rows read the same both ways and hold every unit} -body {
    set result {}
    foreach cell [mirror_test::library_cells] {
        set p [keaprim::mirror_check [mirror_test::cell_params $cell]]
        set order [dict get $p order]
        set counts {}
        foreach branch [dict get $p branches] index [lsearch -all [dict get $p branches] *] {
            lappend counts [expr {[llength [lsearch -all $order $index]] == [dict get $branch count]}]
        }
        lappend result $cell [expr {$order eq [lreverse $order]}] [lsort -unique $counts]
    }
    set result
} -result {mirror_cascode_bias 1 1 mirror_pfet 1 1 mirror_pfet_cascode 1 1 mirror_reference 1 1 mirror_tail_buffer 1 1 mirror_tail_converter 1 1}

test mirror-order-cells {the library cells' unit orders, as the library reference lists them} -body {
    lmap cell [mirror_test::library_cells] {
        mirror_test::letters [dict get [keaprim::mirror_check [mirror_test::cell_params $cell]] order]
    }
} -result {RAR AARAABARRABAARAA BBARRABB ABARABA AAAAAAARAAAAAAA AAAAAAAAAAAAAAAAAAAAAA}

test mirror-order-centre-odd {the odd branch takes the centre, in whichever place it is listed} -body {
    lmap counts {{2 11 24} {3 4 2} {2 4 5} {4 1}} {
        set order [keaprim::mirror_order $counts]
        lindex $order [expr {[llength $order] / 2}]
    }
} -result {1 0 2 1}

test mirror-order-reference-centre {with even counts the reference is next to the centre} -body {
    lmap counts {{2 10} {2 4 6} {4 2 2}} {
        set order [keaprim::mirror_order $counts]
        lindex $order [expr {[llength $order] / 2}]
    }
} -result {0 0 0}

test mirror-order-no-reference {without reference units the outputs alone fill the row, an odd one in the centre} -body {
    lmap counts {{0 12} {0 3 4} {0 4 3}} {
        mirror_test::letters [keaprim::mirror_order $counts]
    }
} -result {AAAAAAAAAAAA BBAAABB ABABABA}

test mirror-pick-both-ways {the branch furthest behind its share wins in either place} -body {
    list [keaprim::mirror_pick {0 1} {3 3}] [keaprim::mirror_pick {1 0} {3 3}] \
        [keaprim::mirror_pick {1 1} {2 5}] [keaprim::mirror_pick {1 1} {5 2}]
} -result {0 1 1 0}

test mirror-pick-tie {equal shares go to the earlier branch} -body {
    list [keaprim::mirror_pick {0 0} {2 5}] [keaprim::mirror_pick {1 2} {2 4}] \
        [keaprim::mirror_pick {0 0 0} {0 1 1}]
} -result {0 0 1}

test mirror-pick-done {a branch whose half is placed is passed over, and none left gives -1} -body {
    list [keaprim::mirror_pick {1 0} {1 3}] [keaprim::mirror_pick {0 1} {3 1}] \
        [keaprim::mirror_pick {1 3} {1 3}]
} -result {1 0 -1}

test mirror-order-two-odd {two odd counts are refused and outputs named, either way round} -body {
    list [catch {keaprim::mirror_order {1 3}} first] $first \
        [catch {keaprim::mirror_order {2 5 3}} second] $second
} -match glob -result {1 {outputs: the reference 1 and out1 3 units are two odd counts*} 1 {outputs: out1 5 and out2 3 units*}}

test mirror-order-two-odd-no-reference {without reference units two odd outputs are still refused and named} -body {
    list [catch {keaprim::mirror_order {0 3 5}} message] $message
} -match glob -result {1 {outputs: out1 3 and out2 5 units are two odd counts*}}

# bad parameters

test mirror-check-two-odd {the check refuses two odd counts and names outputs} -body {
    mirror_test::check_error [mirror_test::params reference 1 outputs {4 3}]
} -match glob -result {outputs: the reference 1 and out2 3 units are two odd counts*}

test mirror-check-device {an unknown device is refused and named} -body {
    mirror_test::check_error [mirror_test::params device sky130_fd_pr__nfet_01v8]
} -match glob -result {device: sky130_fd_pr__nfet_01v8 is not one of*}

test mirror-check-width {a finger width of 0.415 um is refused and 0.42 um taken} -body {
    list [mirror_test::check_error [mirror_test::params finger_width 0.415]] \
        [dict get [keaprim::mirror_check [mirror_test::params finger_width 0.42]] finger_width_units]
} -match glob -result {{finger_width: 0.415 um is below the 0.42 um*} 84}

test mirror-check-length {a length of 0.34 um is refused and 0.35 um taken} -body {
    list [mirror_test::check_error [mirror_test::params length 0.34]] \
        [dict get [keaprim::mirror_check [mirror_test::params length 0.35]] length_units]
} -match glob -result {{length: 0.34 um is below the 0.35 um*} 70}

test mirror-check-cascode-length {a cascode length of 0.34 um is refused and named} -body {
    mirror_test::check_error [mirror_test::params cascode 1 cascode_length 0.34]
} -match glob -result {cascode_length: 0.34 um is below the 0.35 um*}

test mirror-check-length-grid {a length between 0.01 um steps is refused and named} -body {
    list [mirror_test::check_error [mirror_test::params length 0.355]] \
        [mirror_test::check_error [mirror_test::params cascode_length 0.3525]]
} -match glob -result {{length: 0.355 um must be a multiple of 0.01 um} {cascode_length: 0.3525 um is off the 5 nm grid}}

test mirror-check-number {a length that is no number is refused and named} -body {
    mirror_test::check_error [mirror_test::params length 1u]
} -result {length: 1u is not a number}

test mirror-check-unit-fingers {odd, zero and garbled finger counts of a unit are refused and named} -body {
    lmap fingers {3 0 two} {
        mirror_test::check_error [mirror_test::params unit_fingers $fingers]
    }
} -match glob -result {{unit_fingers: 3 is not an even*} {unit_fingers: 0 is not an even*} {unit_fingers: two is not an even*}}

test mirror-check-reference {a reference of -1 units and a garbled count are refused and named, 0 is taken} -body {
    list [mirror_test::check_error [mirror_test::params reference -1]] \
        [mirror_test::check_error [mirror_test::params reference one]] \
        [dict get [keaprim::mirror_check [mirror_test::params reference 0]] order]
} -result {{reference: -1 is not a unit count of zero or more} {reference: one is not a unit count of zero or more} {1 1}}

test mirror-check-outputs {an empty output list and a garbled count are refused and named} -body {
    list [mirror_test::check_error [mirror_test::params outputs {}]] \
        [mirror_test::check_error [mirror_test::params outputs {2 x}]]
} -match glob -result {{outputs: * is not a list of 1 to 8 unit counts} {outputs: x is not a unit count*}}

test mirror-check-output-count {eight outputs are taken and nine refused} -body {
    list [llength [dict get [keaprim::mirror_check [mirror_test::params outputs {2 2 2 2 2 2 2 2}]] branches]] \
        [mirror_test::check_error [mirror_test::params outputs {2 2 2 2 2 2 2 2 2}]]
} -match glob -result {9 {outputs: 2 2 2 2 2 2 2 2 2 is not a list of 1 to 8*}}

test mirror-check-units {64 units in one row are taken and 65 refused} -body {
    list [llength [dict get [keaprim::mirror_check [mirror_test::params reference 2 outputs {30 32}]] order]] \
        [mirror_test::check_error [mirror_test::params reference 2 outputs {31 32}]]
} -match glob -result {64 {outputs: 65 units in all, more than the 64*}}

test mirror-check-cascode {a cascode flag other than 0 or 1 is refused and named} -body {
    mirror_test::check_error [mirror_test::params cascode yes]
} -result {cascode: yes is neither 0 nor 1}

test mirror-check-ring-width {an N+ ring too narrow for its well is refused and named} -body {
    mirror_test::check_error [mirror_test::params device sky130_fd_pr__pfet_01v8_lvt ring_width 0.47]
} -match glob -result {ring_width: 0.47 um is narrower than the 0.48 um*}

test mirror-check-unknown-key {an unknown parameter is refused and named} -body {
    mirror_test::check_error [mirror_test::params fingers 4]
} -result {fingers: not a parameter of mirror}

foreach {case parameter} {
    bad_mirror_two_odd outputs bad_mirror_unit_fingers unit_fingers
    bad_mirror_cascode_length cascode_length bad_mirror_cascode cascode
    bad_mirror_negative_reference reference
} {
    test mirror-build-$case "the build of $case stops, names $parameter and writes nothing" -constraints magic -body {
        set folder [mirror_test::fresh_folder $case]
        lassign [mirror_test::build [file join $mirror_test::root tests cases] $case $folder] status message
        set named [lsearch -glob [split $message \n] "$case: $parameter: *"]
        list $status [expr {$named >= 0}] [file exists $folder]
    } -result {1 1 0}
}

foreach cell {mirror_tail_converter mirror_tail_buffer} {
    test mirror-build-repeatable-$cell "the same parameters give byte-identical files of $cell" -constraints magic -body {
        set first [mirror_test::fresh_folder mirror_first]
        set second [mirror_test::fresh_folder mirror_second]
        set cells [file join $mirror_test::root cells]
        lassign [mirror_test::build $cells $cell $first] status_first
        lassign [mirror_test::build $cells $cell $second] status_second
        set differ {}
        foreach kind [list mag/$cell.mag spice/$cell.spice report/$cell.tcl] {
            if {[mirror_test::read_file [file join $first $kind]] ne [mirror_test::read_file [file join $second $kind]]} {
                lappend differ $kind
            }
        }
        list $status_first $status_second $differ
    } -result {0 0 {}}
}

# geometry

test mirror-tracks-every-width {bus tracks keep met2.2 apart, a via 2 high and on the stripe metal} -body {
    set bad {}
    set space [keaprim::tech::rule m2.2]
    foreach count {3 4 5 6 8 12} {
        set nets {}
        for {set k 0} {$k < $count} {incr k} {
            lappend nets net$k
        }
        for {set width 84} {$width <= 2000} {incr width} {
            set reach [keaprim::pair_reach $width $count]
            set tracks [keaprim::pair_tracks $nets 0 $width $reach $width]
            foreach net $nets {
                lassign [dict get $tracks $net] t1 t2
                if {$t2 - $t1 < [keaprim::pair_min_track] || $t1 < -$reach || $t2 > $width + $reach} {
                    lappend bad $count/$width/$net
                }
            }
            foreach upper [lrange $nets 0 end-1] lower [lrange $nets 1 end] {
                if {[lindex [dict get $tracks $upper] 0] - [lindex [dict get $tracks $lower] 1] < $space} {
                    lappend bad $count/$width/$upper/$lower
                }
            }
        }
    }
    set bad
} -result {}

test mirror-gates-line-up {the fingers of both rows have their gates centred at the same places} -body {
    set p [keaprim::mirror_check [mirror_test::params reference 2 outputs {3 4} cascode 1 length 1 cascode_length 0.35]]
    expr {[dict get [keaprim::mirror_plan $p mirror] centres] eq [dict get [keaprim::mirror_plan $p cascode] centres]}
} -result 1

test mirror-cascode-breaks {the cascode diffusion breaks wherever the branch changes, the bottom row never} -body {
    set p [keaprim::mirror_check [mirror_test::cell_params mirror_pfet_cascode]]
    list [llength [dict get [keaprim::mirror_plan $p mirror] pieces]] \
        [llength [dict get [keaprim::mirror_plan $p cascode] pieces]]
} -result {1 5}

# A mirror of W = 4 um, L = 1 um, reference 2 and one output of 2 units is
# one row of 10 fingers (8 and 2 dummies): 2 end stripes of 0.285 um, 10
# gates of 1 um and 9 inner stripes of 0.28 um, 13.09 um of diffusion. The
# stripe metal starts 0.015 um inside it and the buses reach 0.085 um past
# the metal, to x = -0.07 and 13.16 um. The metal 2 strap of in lies 0.14 um
# further left and is 0.3 um wide, and the gate bus reaches 0.06 um past it,
# to x = -0.57 um. Clearance of 0.3 um and the ring of 0.5 um on both sides
# give 13.73 + 1.6 = 15.33 um. Across, the 4 um fingers, 0.13 um of poly end
# cap above, and below the gate bus centred 0.205 + 0.085 um under the
# diffusion, 0.15 um high, with the strap 0.06 um beyond it: 0.5 um. With
# 1.6 um of clearance and ring, 4 + 0.13 + 0.5 + 1.6 = 6.23 um.
test mirror-size {a small mirror measures as calculated by hand} -body {
    keaprim::reset
    set report [keaprim::mirror_shapes small [keaprim::mirror_check [mirror_test::params]]]
    lassign [dict get $report bbox] x1 y1 x2 y2
    list [format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]] [dict get [lindex [dict get $report rows] 0] order]
} -result {{15.330 6.230} AARRRRAA}

test mirror-report-rows {both rows of a cascoded mirror are reported with their dummies} -body {
    keaprim::reset
    set report [keaprim::mirror_shapes tail [keaprim::mirror_check [mirror_test::cell_params mirror_pfet_cascode]]]
    lmap row [dict get $report rows] {
        list [dict get $row kind] [dict get $row fingers] [dict get $row dummies_left] [dict get $row dummies_right]
    }
} -result {{fet 18 1 1} {fet 18 1 1}}

# subcircuit

test mirror-spice-ports {the subcircuit's ports are in, the outputs, vcas when cascoded, s and b} -body {
    list [dict get [keaprim::mirror_spice m [keaprim::mirror_check [mirror_test::params outputs {2 4}]]] ports] \
        [dict get [keaprim::mirror_spice m [keaprim::mirror_check [mirror_test::params cascode 1]]] ports]
} -result {{in out1 out2 s b} {in out1 vcas s b}}

test mirror-spice-count {a cascoded mirror has one instance per finger of both rows} -body {
    lmap cell {mirror_tail_converter mirror_tail_buffer} {
        set p [keaprim::mirror_check [mirror_test::cell_params $cell]]
        set devices [dict get [keaprim::mirror_spice $cell $p] devices]
        list [llength $devices] [llength [lsearch -all -glob [lmap d $devices {dict get $d name}] Xdummy_*]]
    }
} -result {{92 4} {64 4}}

test mirror-spice-no-shorted-device {no device of a written mirror subcircuit has its source and drain on one net} -body {
    set shorted {}
    foreach cell [mirror_test::library_cells] {
        set p [keaprim::mirror_check [mirror_test::cell_params $cell]]
        set text [keaprim::spice::text [keaprim::mirror_spice $cell $p]]
        foreach line [split $text \n] {
            if {[string match X* $line] && [lindex $line 1] eq [lindex $line 3]} {
                lappend shorted "$cell [lindex $line 0]"
            }
        }
    }
    set shorted
} -result {}

# The N+ class is 120 ohm per square and the P+ class 197 ohm per square.
# The nets with diffusion are the ports other than vcas and, in a cascoded
# mirror, the inner net of each branch.
foreach {cell sheet nets} {
    mirror_tail_converter 120000 4 mirror_tail_buffer 120000 6 mirror_pfet_cascode 197000 8
    mirror_pfet 197000 5 mirror_cascode_bias 120000 4
} {
    test mirror-spice-junctions-$cell "$cell junction areas and perimeters per net equal Magic's extraction" -constraints magic -body {
        set folder [mirror_test::fresh_folder junctions_$cell]
        mirror_test::build [file join $mirror_test::root cells] $cell $folder
        mirror_test::magic_run flatten.tcl [list CELL $cell BUILD $folder]
        set written [mirror_test::written_junctions [mirror_test::read_file [file join $folder spice $cell.spice]]]
        set drawn [mirror_test::extracted_junctions \
                       [mirror_test::read_file [file join $folder check $cell ${cell}_flat.ext]] $sheet]
        set ports [keaprim::mirror_ports [keaprim::mirror_check [mirror_test::cell_params $cell]]]
        list [dict size $written] [mirror_test::junction_differences $written $drawn $ports]
    } -result [list $nets {}]
}

test mirror-junctions-missing {a port net missing from the extraction is reported} -body {
    mirror_test::junction_differences {s {1.0 2.0} in {1.0 2.0}} {s {1.0 2.0}} {in s b}
} -result {{in not extracted}}

test mirror-junctions-inner {inner nets compare as sorted lists, and a difference or a missing one shows} -body {
    list [mirror_test::junction_differences {x {2.0 4.0} y {1.0 3.0}} {a_1# {1.0 3.0} a_2# {2.0 4.0}} {}] \
        [mirror_test::junction_differences {x {2.0 4.0} y {1.0 3.0}} {a_1# {1.0 3.0} a_2# {2.5 4.0}} {}] \
        [mirror_test::junction_differences {x {2.0 4.0} y {1.0 3.0}} {a_1# {1.0 3.0}} {}]
} -result {{} {{inner 2.0 2.5}} {{2 inner nets written, 1 extracted}}}

test mirror-junctions-no-class {an extraction without the resistance class is refused} -body {
    list [catch {mirror_test::extracted_junctions "resistclasses 1 2\nnode \"s\" 1 0 0 0 m1 5 6 7 8" 120000} message] $message
} -result {1 {no resistance class 120000 before the first node}}

# output-only mirror

test mirror-output-only-spice {a mirror of reference 0 has no reference device or inner reference net, and in is its mirror row's gate} -body {
    set params [list [mirror_test::cell_params mirror_tail_converter] \
                    [mirror_test::cell_params mirror_output_only tests/cases]]
    lmap cell_params $params {
        set netlist [keaprim::mirror_spice m [keaprim::mirror_check $cell_params]]
        set devices [dict get $netlist devices]
        set reference [lsearch -all -regexp [lmap device $devices {dict get $device name}] {^X(cascode_)?in_}]
        set nets [lsort -unique [concat {*}[lmap device $devices {dict get $device nets}]]]
        set gates {}
        foreach device $devices {
            if {[regexp {^Xout[0-9]+_} [dict get $device name]]} {
                lappend gates [lindex [dict get $device nets] 1]
            }
        }
        list [dict get $netlist ports] [llength $reference] $nets [lsort -unique $gates]
    }
} -result {{{in out1 vcas s b} 0 {b in inner_out1 out1 s vcas} in} {{in out1 out2 s b} 0 {b in out1 out2 s} in}}

# The converter tail's gate bus is centred 0.205 + 0.085 um below its
# bottom row and is 0.3 um high: y -0.44 to -0.14 um. The buffer tail keeps
# in on its metal 2 bus at the top of the cascode row.
test mirror-output-only-label {in of a mirror of reference 0 is labelled on the metal 1 gate bus below its row} -body {
    lmap cell {mirror_tail_converter mirror_tail_buffer} {
        keaprim::reset
        set report [keaprim::mirror_shapes $cell [keaprim::mirror_check [mirror_test::cell_params $cell]]]
        set port [dict get $report ports in]
        lassign [dict get $port box] x1 y1 x2 y2
        list [dict get $port layer] $y1 $y2
    }
} -result {{m1 -0.440 -0.140} {m2 7.650 8.530}}

foreach {folder cell sheet nets} {
    cells mirror_tail_converter 120000 4
    tests/cases mirror_output_only 120000 4
} {
    test mirror-output-only-build-$cell "$cell passes the own checks and its junctions equal Magic's extraction" -constraints magic -body {
        set build [mirror_test::fresh_folder output_only_$cell]
        lassign [mirror_test::build [file join $mirror_test::root $folder] $cell $build] status
        mirror_test::magic_run flatten.tcl [list CELL $cell BUILD $build]
        lassign [mirror_test::check_run $cell $build] checked output
        set passed [regexp -all -line "^pass (units|ring|dummies|order) $cell: " $output]
        set written [mirror_test::written_junctions [mirror_test::read_file [file join $build spice $cell.spice]]]
        set drawn [mirror_test::extracted_junctions \
                       [mirror_test::read_file [file join $build check $cell ${cell}_flat.ext]] $sheet]
        set ports [keaprim::mirror_ports [keaprim::mirror_check [mirror_test::cell_params $cell $folder]]]
        list $status $checked $passed [dict size $written] [mirror_test::junction_differences $written $drawn $ports]
    } -result [list 0 0 4 $nets {}]
}

# simulation

test mirror-measures-missing {a measurement missing from a run's output fails} -body {
    list [catch {mirror_test::measures "out1 = 5.5\n" {out1 out2}} message] $message
} -result {1 {no measurement out2}}

test mirror-measures-garbled {a garbled measurement fails} -body {
    list [catch {mirror_test::measures "out1 = \$&ratio_out1\n" {out1}} message] $message
} -result {1 {measurement out1 is garbled: $&ratio_out1}}

test mirror-measures-not-finite {a measurement that ngspice prints as nan or inf fails, and 1.5e-3 passes} -body {
    list [catch {mirror_test::measures "out1 = nan\n" {out1}} message] $message \
        [catch {mirror_test::measures "out1 = -inf\n" {out1}}] [mirror_test::measures "out1 = 1.5e-3\n" {out1}]
} -result {1 {measurement out1 is garbled: nan} 1 {out1 1.5e-3}}

# One unit of each cell at its unit current: 100 uA in both tails, 10 uA
# in mirror_reference and 10 uA in mirror_pfet. The overdrive of the mirror
# device must lie within 25 mV of 0.2 V.
foreach {cell current} {
    mirror_tail_converter 100u mirror_tail_buffer 100u mirror_reference 10u mirror_pfet 10u
} {
    test mirror-unit-overdrive-$cell "one unit of $cell has an overdrive near 0.2 V" -constraints ngspice -body {
        set params [mirror_test::cell_params $cell]
        set output [mirror_test::ngspice_run unit_$cell [mirror_test::unit_deck $cell $params $current]]
        set names {gate threshold overdrive}
        if {[dict get $params cascode]} {
            lappend names cascode inner
        }
        set values [mirror_test::measures $output $names]
        puts [outputChannel] "$cell unit at $current: $values"
        expr {abs([dict get $values overdrive] - 0.2) <= 0.025}
    } -result 1
}

# Outputs whose ratio to the reference current is more than 1 % off the
# unit counts of the branch over those of the reference.
proc mirror_test::ratio_faults {branches reference values} {
    set off {}
    foreach branch $branches {
        set expected [expr {double([dict get $branch count]) / $reference}]
        set ratio [dict get $values [dict get $branch port]]
        if {abs($ratio / $expected - 1) > 0.01} {
            lappend off "[dict get $branch port] $ratio against $expected"
        }
    }
    return $off
}

# Against 11 / 2 = 5.5, 5.556 and 5.444 lie 1.02 % off and 5.54 and 5.46
# lie 0.73 % off.
test mirror-ratio-limit {a ratio just past 1 % fails on either side and one inside passes} -body {
    set branches {{port out1 count 11}}
    lmap ratio {5.556 5.444 5.54 5.46} {
        mirror_test::ratio_faults $branches 2 [list out1 $ratio]
    }
} -result {{{out1 5.556 against 5.5}} {{out1 5.444 against 5.5}} {} {}}

test mirror-ratio-missing {an output without a measured ratio fails} -body {
    catch {mirror_test::ratio_faults {{port out1 count 11} {port out2 count 24}} 2 {out1 5.5}}
} -result 1

# Each output held at the voltage of in must carry its unit count over the
# reference's times the reference current. mirror_pfet turns 40 uA into
# 10 / 4 x 40 = 100 uA and 2 / 4 x 40 = 20 uA, and mirror_cascode_bias
# gives 1 / 2 of its reference on out1. The converter tail has no reference
# of its own and mirrors the diode of mirror_tail_buffer, so the two tails
# share one deck: 12 x 100 uA on the converter tail, 22 x 100 uA on the
# buffer tail.
foreach {name cells current} {
    tails {mirror_tail_buffer mirror_tail_converter} 100u
    mirror_reference mirror_reference 10u
    mirror_pfet mirror_pfet 40u
    mirror_cascode_bias mirror_cascode_bias 20u
} {
    test mirror-ratio-$name "output currents of [join $cells { and }] follow the unit counts within 1 %" -constraints ngspice -body {
        set params [dict create]
        set files [dict create]
        set outputs {}
        set reference 0
        foreach cell $cells {
            dict set params $cell [mirror_test::cell_params $cell]
            set p [keaprim::mirror_check [dict get $params $cell]]
            dict set files $cell.spice [keaprim::spice::text [keaprim::mirror_spice $cell $p]]
            incr reference [dict get $p reference]
            foreach branch [lrange [dict get $p branches] 1 end] {
                lappend outputs [dict replace $branch port ${cell}_[dict get $branch port]]
            }
        }
        set output [mirror_test::ngspice_run ratio_$name [mirror_test::ratio_deck $params $current] $files]
        set values [mirror_test::measures $output [lmap branch $outputs {dict get $branch port}]]
        puts [outputChannel] "$name ratios: $values"
        mirror_test::ratio_faults $outputs $reference $values
    } -result {}
}

# cascode bias

# Branches of both tails that have units, as lists of a name, the tail,
# the port and the unit count. A name is the tail and the port, which is
# also the net of an output in the cascode bias deck.
proc mirror_test::tail_branches {} {
    set branches {}
    foreach {tail cell} {converter mirror_tail_converter buffer mirror_tail_buffer} {
        foreach branch [dict get [keaprim::mirror_check [cell_params $cell]] branches] {
            if {[dict get $branch count] > 0} {
                set port [dict get $branch port]
                lappend branches [list ${tail}_$port $tail $port [dict get $branch count]]
            }
        }
    }
    return $branches
}

# Deck of both tails under their cascode bias. mirror_cascode_bias, with
# out1 joined to in, is one diode fed with 20 uA and makes vcas. The diode
# of mirror_tail_buffer takes 100 uA into in, which is also the gate line of
# mirror_tail_converter. Both tail outputs are held at 0.55 V, the least
# tail drain voltage that the balun's headroom budget allows at ss, 0 C.
# Prints vcas, and for each branch its inner net, the Vdsat of its bottom
# device, the Vds less Vdsat of its cascode and, for the outputs, the
# current.
proc mirror_test::cascode_bias_deck {section temp} {
    variable models
    set tails {converter mirror_tail_converter buffer mirror_tail_buffer}
    set model [dict get [keaprim::mirror_check [cell_params mirror_tail_buffer]] device]
    set lines [list "* both tails under their cascode bias, $section at $temp C" ".lib $models $section"]
    foreach {tail cell} $tails {
        lappend lines ".include $cell.spice"
    }
    lappend lines ".include mirror_cascode_bias.spice" ".temp $temp" \
        "Ibias 0 vcas 20u" "Xbias vcas vcas 0 0 mirror_cascode_bias" "Iref 0 in 100u"
    foreach {tail cell} $tails {
        set nets {}
        foreach port [keaprim::mirror_ports [keaprim::mirror_check [cell_params $cell]]] {
            if {[string match out* $port]} {
                lappend lines "V${tail}_$port ${tail}_$port 0 0.55"
                lappend nets ${tail}_$port
            } else {
                lappend nets [expr {$port in {s b} ? 0 : $port}]
            }
        }
        lappend lines "Xtail_$tail [join $nets] $cell"
    }
    lappend lines ".control" "op" "let vcas = v(vcas)" {echo "vcas = $&vcas"}
    foreach branch [tail_branches] {
        lassign $branch name tail port
        set node [expr {$port eq "in" ? "in" : $name}]
        set instance xtail_$tail
        lappend lines "let inner_$name = v($instance.inner_$port)" \
            "let vdsat_$name = @m.$instance.x${port}_1.m$model\[vdsat\]" \
            "let cascode_$name = v($node) - inner_$name - @m.$instance.xcascode_${port}_1.m$model\[vdsat\]"
        foreach value [list inner_$name vdsat_$name cascode_$name] {
            lappend lines "echo \"$value = \$&$value\""
        }
        if {$port ne "in"} {
            lappend lines "let current_$name = -i(V$name)" "echo \"current_$name = \$&current_$name\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Faults of one operating point: every inner net 50 mV or more above the
# Vdsat of its bottom device, every cascode with Vds above Vdsat, and every
# output current within 1 % of its target.
proc mirror_test::cascode_bias_faults {values ports targets} {
    set faults {}
    foreach port $ports {
        set margin [expr {[dict get $values inner_$port] - [dict get $values vdsat_$port]}]
        if {$margin < 0.05} {
            lappend faults [format "inner_%s %.1f mV above Vdsat" $port [expr {1000 * $margin}]]
        }
        set cascode [dict get $values cascode_$port]
        if {$cascode <= 0} {
            lappend faults [format "cascode of %s %.1f mV out of saturation" $port [expr {-1000 * $cascode}]]
        }
    }
    dict for {port target} $targets {
        set current [dict get $values current_$port]
        if {abs($current / $target - 1) > 0.01} {
            lappend faults [format "%s %.4f mA against %.4f mA" $port [expr {1000 * $current}] [expr {1000 * $target}]]
        }
    }
    return $faults
}

# the least of the named values, with its name
proc mirror_test::least {values names} {
    set best {}
    foreach name $names {
        set value [dict get $values $name]
        if {![finite $value]} {
            error "value $name is garbled: $value"
        }
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

proc mirror_test::cascode_case {args} {
    return [dict merge {
        inner_in 0.30 vdsat_in 0.18 cascode_in 0.2
        inner_out1 0.30 vdsat_out1 0.18 cascode_out1 0.1
        current_out1 1.1e-3
    } $args]
}

test mirror-cascode-faults-good {a point with room everywhere gives no fault} -body {
    mirror_test::cascode_bias_faults [mirror_test::cascode_case] {in out1} {out1 1.1e-3}
} -result {}

test mirror-cascode-faults-inner {an inner net 49.9 mV above Vdsat fails and 50.1 mV passes} -body {
    list [mirror_test::cascode_bias_faults [mirror_test::cascode_case inner_out1 0.2299] {in out1} {out1 1.1e-3}] \
        [mirror_test::cascode_bias_faults [mirror_test::cascode_case inner_out1 0.2301] {in out1} {out1 1.1e-3}]
} -result {{{inner_out1 49.9 mV above Vdsat}} {}}

test mirror-cascode-faults-saturation {a cascode 1 mV out of saturation fails and 1 mV in passes} -body {
    list [mirror_test::cascode_bias_faults [mirror_test::cascode_case cascode_in -0.001] {in out1} {out1 1.1e-3}] \
        [mirror_test::cascode_bias_faults [mirror_test::cascode_case cascode_in 0.001] {in out1} {out1 1.1e-3}]
} -result {{{cascode of in 1.0 mV out of saturation}} {}}

# 1.1 mA x 1.011 = 1.1121 mA and 1.1 mA x 0.989 = 1.0879 mA lie past 1 %,
# 1.1 mA x 1.009 = 1.1099 mA lies inside it.
test mirror-cascode-faults-current {an output current 1.1 % off its target fails either way and 0.9 % passes} -body {
    lmap current {1.1121e-3 1.0879e-3 1.1099e-3} {
        mirror_test::cascode_bias_faults [mirror_test::cascode_case current_out1 $current] {in out1} {out1 1.1e-3}
    }
} -result {{{out1 1.1121 mA against 1.1000 mA}} {{out1 1.0879 mA against 1.1000 mA}} {}}

test mirror-cascode-faults-missing {a point without a branch's values fails} -body {
    list [catch {mirror_test::cascode_bias_faults [mirror_test::cascode_case] {in out1 out2} {out1 1.1e-3}} message] $message
} -result {1 {key "inner_out2" not known in dictionary}}

test mirror-cascode-faults-garbled {a garbled value fails} -body {
    catch {mirror_test::cascode_bias_faults [mirror_test::cascode_case vdsat_in 0.1x] {in out1} {out1 1.1e-3}}
} -result 1

test mirror-least-both-orders {the least value wins wherever it is listed} -body {
    list [mirror_test::least {a 0.2 b 0.1} {a b}] [mirror_test::least {a 0.1 b 0.2} {a b}] \
        [mirror_test::least {a 0.1 b 0.2} {b a}]
} -result {{b 0.1} {a 0.1} {a 0.1}}

test mirror-least-garbled {a missing or garbled value fails} -body {
    list [catch {mirror_test::least {a 0.2} {a b}}] [catch {mirror_test::least {a 0.2 b nan} {a b}} message] $message
} -result {1 1 {value b is garbled: nan}}

# At every corner and temperature, both tails under the vcas that
# mirror_cascode_bias makes must keep each inner net 50 mV above the Vdsat
# of its bottom device and each cascode saturated, with their outputs at
# 0.55 V. The output targets are the unit counts over the buffer tail's
# reference units times 100 uA: 22 x 0.1 mA = 2.2 mA on the converter tail
# and 14 x 0.1 mA = 1.4 mA on the buffer tail.
foreach section {tt ss ff} {
    foreach temp {0 65} {
        test mirror-cascode-bias-$section-$temp "both tails under mirror_cascode_bias have room in every branch, $section at $temp C" -constraints ngspice -body {
            set files {}
            foreach cell {mirror_tail_converter mirror_tail_buffer mirror_cascode_bias} {
                set p [keaprim::mirror_check [mirror_test::cell_params $cell]]
                lappend files $cell.spice [keaprim::spice::text [keaprim::mirror_spice $cell $p]]
            }
            set output [mirror_test::ngspice_run cascode_bias_${section}_$temp \
                            [mirror_test::cascode_bias_deck $section $temp] $files]
            set branches [mirror_test::tail_branches]
            set reference 0
            foreach branch $branches {
                if {[lindex $branch 2] eq "in"} {
                    incr reference [lindex $branch 3]
                }
            }
            set ports {}
            set targets {}
            set names [list vcas]
            foreach branch $branches {
                lassign $branch name tail port count
                lappend ports $name
                lappend names inner_$name vdsat_$name cascode_$name
                if {$port ne "in"} {
                    dict set targets $name [expr {100e-6 * $count / $reference}]
                    lappend names current_$name
                }
            }
            set values [mirror_test::measures $output $names]
            set margins [dict create]
            set cascodes [dict create]
            foreach port $ports {
                dict set margins $port [expr {[dict get $values inner_$port] - [dict get $values vdsat_$port]}]
                dict set cascodes $port [dict get $values cascode_$port]
            }
            set room [mirror_test::least $margins $ports]
            set cascode [mirror_test::least $cascodes $ports]
            puts [outputChannel] [format "cascode bias %s %2d C: vcas %.3f inner_converter_out1 %.3f\
                vdsat_converter_out1 %.3f least inner - vdsat %.3f (%s) least cascode vds - vdsat %.3f (%s)\
                converter %.4f mA buffer %.4f mA" \
                $section $temp [dict get $values vcas] [dict get $values inner_converter_out1] \
                [dict get $values vdsat_converter_out1] [lindex $room 1] [lindex $room 0] \
                [lindex $cascode 1] [lindex $cascode 0] \
                [expr {1000 * [dict get $values current_converter_out1]}] \
                [expr {1000 * [dict get $values current_buffer_out1]}]]
            mirror_test::cascode_bias_faults $values $ports $targets
        } -result {}
    }
}

cleanupTests
