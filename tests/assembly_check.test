package require tcltest 2.5
namespace import ::tcltest::*

namespace eval assembly_check_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable script [file join $root scripts check_layout.tcl]
    variable cells {mirror_cascode_bias mirror_reference mirror_pfet mirror_tail_converter
                    mirror_tail_buffer res_vcm mim_tail_bias}
}
source $assembly_check_test::script

testConstraint builtBiasTree [file isfile [file join $assembly_check_test::root build check bias_tree bias_tree_flat.ext]]
testConstraint builtBalun [file isfile [file join $assembly_check_test::root build check balun balun_flat.ext]]

proc assembly_check_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc assembly_check_test::read_text {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

proc assembly_check_test::write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc assembly_check_test::temporary {name} {
    set folder [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    return [file join $folder assembly_check_test_[pid]_$name]
}

# A copy of the bias tree's report, flattened layout and extraction, with
# the reports and subcircuits of its cells, for one test to alter.
proc assembly_check_test::scratch {name} {
    variable root
    variable cells
    set build [temporary $name]
    file delete -force $build
    file mkdir [file join $build check bias_tree] [file join $build report] [file join $build spice]
    foreach cell [list bias_tree {*}$cells] {
        file copy [file join $root build report $cell.tcl] [file join $build report]
    }
    foreach cell $cells {
        file copy [file join $root build spice $cell.spice] [file join $build spice]
    }
    foreach suffix {mag ext} {
        file copy [file join $root build check bias_tree bias_tree_flat.$suffix] [file join $build check bias_tree]
    }
    return $build
}

# A copy of the balun's flattened layout and extraction, with every report
# and subcircuit of the build, for one test to alter.
proc assembly_check_test::balun_scratch {name} {
    variable root
    set build [temporary $name]
    file delete -force $build
    file mkdir [file join $build check balun] [file join $build report] [file join $build spice]
    foreach path [glob [file join $root build report *.tcl]] {
        file copy $path [file join $build report]
    }
    foreach path [glob [file join $root build spice *.spice]] {
        file copy $path [file join $build spice]
    }
    foreach suffix {mag ext} {
        file copy [file join $root build check balun balun_flat.$suffix] [file join $build check balun]
    }
    return $build
}

proc assembly_check_test::alter {path from to} {
    set text [read_text $path]
    if {[string first $from $text] < 0} {
        error "$path holds no \"$from\""
    }
    write_text $path [string map [list $from $to] $text]
}

# Runs the script as make check does; returns the exit status and the output.
proc assembly_check_test::run {build {cell bias_tree}} {
    variable root
    variable script
    set here [pwd]
    cd $root
    set status [catch {exec env BUILD=$build [info nameofexecutable] $script $cell 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# check and instance of each line that is neither pass nor left
proc assembly_check_test::failed {output {cell bias_tree}} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^FAIL (\\S+) $cell (\\S+):" $line - check instance]} {
            lappend found "$check $instance"
        } elseif {[regexp "^FAIL (\\S+) $cell:" $line - check]} {
            lappend found $check
        } elseif {![regexp {^(pass|left) } $line]} {
            lappend found $line
        }
    }
    return $found
}

proc assembly_check_test::line {output check instance {cell bias_tree}} {
    return [lsearch -inline -regexp [split $output \n] "^\\S+ $check $cell $instance: "]
}

proc assembly_check_test::block_line {output check {cell bias_tree}} {
    return [lsearch -inline -regexp [split $output \n] "^\\S+ $check $cell: "]
}

# Every rectangle of the layers, in Magic's file units, less the box.
proc assembly_check_test::cut_mag {path layers box} {
    lassign $box cut_x1 cut_y1 cut_x2 cut_y2
    set lines {}
    set section ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line - section] || ![string match "rect *" $line]
                || $section ni $layers} {
            lappend lines $line
            continue
        }
        lassign [lrange $line 1 4] x1 y1 x2 y2
        if {$x2 <= $cut_x1 || $x1 >= $cut_x2 || $y2 <= $cut_y1 || $y1 >= $cut_y2} {
            lappend lines $line
            continue
        }
        set middle_x1 [expr {max($x1, $cut_x1)}]
        set middle_x2 [expr {min($x2, $cut_x2)}]
        foreach piece [list [list $x1 $y1 $cut_x1 $y2] [list $cut_x2 $y1 $x2 $y2] \
                           [list $middle_x1 $y1 $middle_x2 $cut_y1] [list $middle_x1 $cut_y2 $middle_x2 $y2]] {
            lassign $piece a1 b1 a2 b2
            if {$a2 > $a1 && $b2 > $b1} {
                lappend lines "rect $a1 $b1 $a2 $b2"
            }
        }
    }
    write_text $path [join $lines \n]
}

# Lines of the devices whose corner lies in the box, in um, as their index
# and corner, sorted along x or y.
proc assembly_check_test::devices_in {lines box axis unit} {
    lassign $box x1 y1 x2 y2
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp {^device \S+ \S+ (-?\d+) (-?\d+) } $line - x y]
                && $x * $unit >= $x1 && $x * $unit <= $x2 && $y * $unit >= $y1 && $y * $unit <= $y2} {
            lappend found [list $index $x $y]
        }
        incr index
    }
    return [lsort -integer -index [expr {$axis eq "x" ? 1 : 2}] $found]
}

# the extraction without the first device along x or y whose corner lies in the box
proc assembly_check_test::drop_first {path box axis} {
    set unit [check_layout::ext_unit [check_layout::read_ext $path]]
    set lines [split [read_text $path] \n]
    set index [lindex [devices_in $lines $box $axis $unit] 0 0]
    write_text $path [join [lreplace $lines $index $index] \n]
}

proc assembly_check_test::drop_leftmost {path box} {
    drop_first $path $box x
}

# the extraction with the corners of two devices in the box swapped, counted from 1 along x or y
proc assembly_check_test::swap_devices {path box axis first second} {
    set unit [check_layout::ext_unit [check_layout::read_ext $path]]
    set lines [split [read_text $path] \n]
    set found [devices_in $lines $box $axis $unit]
    lassign [lindex $found [expr {$first - 1}]] a
    lassign [lindex $found [expr {$second - 1}]] b
    set pattern {^(device \S+ \S+ )(-?\d+ -?\d+ -?\d+ -?\d+)( .*)$}
    regexp $pattern [lindex $lines $a] - head_a corner_a tail_a
    regexp $pattern [lindex $lines $b] - head_b corner_b tail_b
    lset lines $a $head_a$corner_b$tail_a
    lset lines $b $head_b$corner_a$tail_b
    write_text $path [join $lines \n]
}

proc assembly_check_test::instance {args} {
    return [dict merge {
        instance Xfirst cell mirror_case origin {0.0 0.0} orientation 0 bbox {0.000 0.000 10.000 10.000}
        ring {tap ptap net b width 0.500 inner {0.500 0.500 9.500 9.500} outer {0.000 0.000 10.000 10.000}}
        rows {{kind fet y {1.000 5.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}
    } $args]
}

proc assembly_check_test::read_instances {args} {
    return [check_layout::read_instances case.tcl $args]
}

# real block

test assembly_check-block-1 {the built bias tree passes every check of every instance} -constraints {
    builtBiasTree
} -setup {
    set build [assembly_check_test::scratch clean]
} -body {
    lassign [assembly_check_test::run $build] status output
    list $status [regexp -all -line {^pass (ring|dummies|order) bias_tree X\S+: } $output] \
        [regexp -all -line {^pass units bias_tree: } $output] \
        [regexp -all -line {^left mim bias_tree Xtail_decoupling: } $output] \
        [assembly_check_test::failed $output]
} -cleanup {
    file delete -force $build
} -result {0 18 1 1 {}}

test assembly_check-block-2 {a gap across one instance's ring fails that instance's ring only} -constraints {
    builtBiasTree
} -setup {
    set build [assembly_check_test::scratch ring_gap]
    # 35.0 to 35.5 um across the bottom side of Xreference, 9.32 to 9.82 um
    assembly_check_test::cut_mag [file join $build check bias_tree bias_tree_flat.mag] \
        {psubdiff psubdiffcont} {7000 1840 7100 1980}
} -body {
    lassign [assembly_check_test::run $build] status output
    list $status [assembly_check_test::failed $output] \
        [string match "*guard ring open*" [assembly_check_test::line $output ring Xreference]]
} -cleanup {
    file delete -force $build
} -result {1 {{ring Xreference}} 1}

test assembly_check-block-3 {a dummy lost at the left end of one instance fails its rows only} -constraints {
    builtBiasTree
} -setup {
    set build [assembly_check_test::scratch lost_dummy]
    assembly_check_test::drop_leftmost [file join $build check bias_tree bias_tree_flat.ext] \
        {0.000 9.320 71.010 15.550}
} -body {
    lassign [assembly_check_test::run $build] status output
    set dummies [assembly_check_test::line $output dummies Xreference]
    list $status [assembly_check_test::failed $output] \
        [string match "*misses a dummy at the left end*" $dummies] [string match "*right end*" $dummies]
} -cleanup {
    file delete -force $build
} -result {1 {{dummies Xreference} {order Xreference}} 1 0}

test assembly_check-block-4 {an instance missing from the schematic fails its rows and the instances check} -constraints {
    builtBiasTree
} -setup {
    set build [assembly_check_test::scratch no_instance]
    set schematic [file join $build bias_tree.spice]
    file copy [file join $assembly_check_test::root design bias bias_tree.spice] $schematic
    assembly_check_test::alter $schematic "\nXsource " "\n* Xsource "
    assembly_check_test::alter [file join $build report bias_tree.tcl] \
        "schematic design/bias/bias_tree.spice" "schematic $schematic"
} -body {
    lassign [assembly_check_test::run $build] status output
    list $status [assembly_check_test::failed $output] \
        [string match "*cannot run: * has no instance Xsource" [assembly_check_test::line $output order Xsource]] \
        [string match "*the report of bias_tree places Xsource, * does not" [assembly_check_test::block_line $output instances]]
} -cleanup {
    file delete -force $build
} -result {1 {instances {dummies Xsource} {order Xsource}} 1 1}

test assembly_check-block-5 {a missing schematic fails the rows of every instance and the instances check} -constraints {
    builtBiasTree
} -setup {
    set build [assembly_check_test::scratch no_schematic]
    assembly_check_test::alter [file join $build report bias_tree.tcl] \
        "schematic design/bias/bias_tree.spice" "schematic [file join $build none.spice]"
} -body {
    lassign [assembly_check_test::run $build] status output
    list $status [llength [assembly_check_test::failed $output]] \
        [regexp -all -line {^FAIL (dummies|order) bias_tree X\S+: cannot run: missing file } $output] \
        [regexp -all -line {^FAIL instances bias_tree: cannot run: missing file } $output]
} -cleanup {
    file delete -force $build
} -result {1 13 12 1}

test assembly_check-block-6 {a garbled instances entry fails the report} -constraints {
    builtBiasTree
} -setup {
    set build [assembly_check_test::scratch garbled]
    assembly_check_test::alter [file join $build report bias_tree.tcl] \
        "bbox {0.000 9.320 71.010 15.550}" "bbox {0.000 9.320 71.010}"
} -body {
    assembly_check_test::run $build
} -cleanup {
    file delete -force $build
} -match glob -result {1 {FAIL report bias_tree: cannot run: *: instance Xreference: bbox is not a box}}

# report

test assembly_check-report-1 {an assembly report with its schematic and instances is read} -body {
    set report [check_layout::read_report [assembly_check_test::case assembly_case.tcl]]
    lmap instance [dict get $report instances] {dict get $instance instance}
} -result {Xfirst Xdecoupling}

test assembly_check-report-2 {an assembly report without a schematic cannot be read} -setup {
    set path [assembly_check_test::temporary report.tcl]
    assembly_check_test::write_text $path [string map {"schematic tests/cases/assembly_case.spice" ""} \
        [assembly_check_test::read_text [assembly_check_test::case assembly_case.tcl]]]
} -body {
    check_layout::read_report $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*has no key schematic}

test assembly_check-report-3 {a ring outer box on the bbox is read, one grid step past it is not} -body {
    set ring {tap ptap net b width 0.500 inner {0.500 0.500 9.500 9.500} outer {0.000 0.000 10.005 10.000}}
    list [assembly_check_test::read_instances [assembly_check_test::instance]] \
        [catch {assembly_check_test::read_instances [assembly_check_test::instance ring $ring]} message] $message
} -result {{} 1 {case.tcl: instance Xfirst: ring outer box does not lie inside the bbox}}

test assembly_check-report-4 {a row reaching below the bbox cannot be read} -body {
    assembly_check_test::read_instances [assembly_check_test::instance \
        rows {{kind fet y {-0.005 5.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}]
} -returnCodes error -result {case.tcl: instance Xfirst: row 1 does not lie inside the bbox}

test assembly_check-report-5 {an instance's rows and ring are validated as a cell's} -body {
    list [catch {assembly_check_test::read_instances [assembly_check_test::instance \
                     rows {{kind fet y {1.000 5.000} order ABBA fingers six dummies_left 1 dummies_right 1}}]} rows] \
        $rows [catch {assembly_check_test::read_instances [assembly_check_test::instance ring {tap nwell}]} ring] $ring
} -result {1 {case.tcl: instance Xfirst: row 1 fingers is not a positive count} 1 {case.tcl: instance Xfirst: ring has no key net}}

test assembly_check-report-6 {instances that are no dicts, lack a key or repeat a name cannot be read} -body {
    lmap instances [list {} [list {instance Xfirst cell}] [list [dict remove [assembly_check_test::instance] bbox]] \
                        [list [assembly_check_test::instance] [assembly_check_test::instance]]] {
        catch {check_layout::read_instances case.tcl $instances} message
        set message
    }
} -result {{case.tcl: instances is no list of placed cells} {case.tcl: instance 1 is not a dict} {case.tcl: instance 1 has no key bbox} {case.tcl: instance Xfirst is listed twice}}

test assembly_check-report-7 {an assembly report with a ring of its own cannot be read} -setup {
    set path [assembly_check_test::temporary report.tcl]
    assembly_check_test::write_text $path [string map {"\nring {}\n" "\nring {tap ptap net b width 0.500 inner {0.500 0.500 19.500 9.500} outer {0.000 0.000 20.000 10.000}}\n"} \
        [assembly_check_test::read_text [assembly_check_test::case assembly_case.tcl]]]
} -body {
    check_layout::read_report $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*an assembly is checked by its instances and may have no ring or rows of its own}

# schematic

test assembly_check-schematic-1 {instances of the block are read with their nets and cell} -body {
    check_layout::read_subckt_instances [assembly_check_test::case assembly_case.spice] assembly_case
} -result {Xfirst {cell mirror_case nets {bias out vss vss}} Xsecond {cell mirror_case nets {bias out vss vss}} Xdecoupling {cell mim_case nets {bias vss}}}

test assembly_check-schematic-2 {a schematic without the block's subcircuit cannot be read} -body {
    check_layout::read_subckt_instances [assembly_check_test::case assembly_case.spice] no_case
} -returnCodes error -match glob -result {*holds 0 subcircuits named no_case, not one}

test assembly_check-schematic-3 {the ring net maps to the block net on its port} -body {
    set placed [list case.spice [dict create Xfirst {cell mirror_case nets {bias out vss vdd}}]]
    set map [check_layout::instance_nets $placed [assembly_check_test::instance] [assembly_check_test::case assembly]]
    list $map [check_layout::block_net $map [assembly_check_test::instance] b]
} -result {{in bias out out s vss b vdd} vdd}

test assembly_check-schematic-4 {a ring net that is no port of the cell has no block net} -body {
    check_layout::block_net {in bias out out s vss} [assembly_check_test::instance] b
} -returnCodes error -result {the ring net b of mirror_case is no port of its subcircuit,\
    so Xfirst has no block net for it}

test assembly_check-schematic-5 {an instance absent from the schematic, of another cell or short of nets fails} -body {
    set build [assembly_check_test::case assembly]
    set placed [list case.spice [dict create Xfirst {cell mirror_other nets {bias out vss vss}} \
                                     Xsecond {cell mirror_case nets {bias out vss}}]]
    lmap name {Xthird Xfirst Xsecond} {
        catch {check_layout::instance_nets $placed [assembly_check_test::instance instance $name] $build} message
        set message
    }
} -result {{case.spice has no instance Xthird} {case.spice places Xfirst as mirror_other, the report as mirror_case} {case.spice connects 3 nets to Xsecond, mirror_case has 4 ports}}

# capacitor arrays

test assembly_check-mim-1 {an instance of a MIM array without ring or rows is left to its cell} -setup {
    set build [assembly_check_test::temporary mim_build]
    file mkdir [file join $build report]
    file copy [assembly_check_test::case mim_case.tcl] [file join $build report]
} -body {
    check_layout::left_to_mim {instance Xdecoupling cell mim_case bbox {0 0 1 1} ring {} rows {}} $build
} -cleanup {
    file delete -force $build
} -result {left {mim_case holds a MIM array without ring or rows, so the mim check of mim_case covers it}}

test assembly_check-mim-2 {an instance of a cell with nothing to check, or without a report, fails} -body {
    lmap cell {plain_case no_case} {
        catch {check_layout::left_to_mim [list instance Xother cell $cell bbox {0 0 1 1} ring {} rows {}] \
                   [assembly_check_test::case assembly]} message
        set message
    }
} -match glob -result {{plain_case has no ring, rows or MIM array to check} {missing file */no_case.tcl}}

# devices of an instance

test assembly_check-devices-1 {a corner on the box edge is in the instance, one grid step past it is not} -body {
    # lscale 500000 gives an ext unit of 5 nm, so the box edge at 2 um is unit 400
    set ext [dict create path case.ext lscale 500000 style ngspice() ports {{vss 0 0 10 10}} nodes {bias a_1_1#} \
                 devices [list {x 400 y 300} {x 401 y 300} {x 300 y 199}]]
    set part [check_layout::instance_ext $ext {1.000 1.000 2.000 2.000} {1 0 0 0 1 0} {vss bias vss}]
    list [dict get $part devices] [dict get $part ports]
} -result {{{x 400 y 300}} {bias vss}}

# the built balun

test assembly_check-balun-1 {the built balun passes every check of every instance, the bias tree's among them} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_clean]
} -body {
    lassign [assembly_check_test::run $build balun] status output
    list $status [regexp -all -line {^pass (ring|dummies|order) balun X\S+: } $output] \
        [regexp -all -line {^pass (ring|dummies|order) balun Xbias/X\S+: } $output] \
        [regexp -all -line {^pass (units|instances) balun: } $output] \
        [regexp -all -line {^left mim balun X\S+: } $output] \
        [assembly_check_test::failed $output balun]
} -cleanup {
    file delete -force $build
} -result {0 36 18 2 5 {}}

test assembly_check-balun-2 {the mirrored buffer pair that loses its leftmost device in the block misses its right dummy} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_mirrored_dummy]
    # Xbuffer, placed in orientation h
    assembly_check_test::drop_first [file join $build check balun balun_flat.ext] \
        {34.720 103.830 46.170 115.610} x
} -body {
    lassign [assembly_check_test::run $build balun] status output
    set dummies [assembly_check_test::line $output dummies Xbuffer balun]
    list $status [assembly_check_test::failed $output balun] \
        [string match "*misses a dummy at the right end*" $dummies] [string match "*left end*" $dummies]
} -cleanup {
    file delete -force $build
} -result {1 {{dummies Xbuffer} {order Xbuffer}} 1 0}

test assembly_check-balun-3 {the turned gate bias array that loses its lowest segment in the block misses its left dummy} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_turned_dummy]
    # Xgate_bias, placed in orientation 90v
    assembly_check_test::drop_first [file join $build check balun balun_flat.ext] \
        {25.310 94.370 55.580 100.830} y
} -body {
    lassign [assembly_check_test::run $build balun] status output
    set dummies [assembly_check_test::line $output dummies Xgate_bias balun]
    list $status [assembly_check_test::failed $output balun] \
        [string match "*misses a dummy at the left end*" $dummies] [string match "*right end*" $dummies]
} -cleanup {
    file delete -force $build
} -result {1 {{dummies Xgate_bias} {order Xgate_bias}} 1 0}

test assembly_check-balun-4 {two fingers of the mirrored buffer pair swapped fail its order only} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_mirrored_order]
    # the upper row of Xbuffer, its first A finger and first B finger
    assembly_check_test::swap_devices [file join $build check balun balun_flat.ext] \
        {34.720 110.310 46.170 114.310} x 2 4
} -body {
    lassign [assembly_check_test::run $build balun] status output
    list $status [assembly_check_test::failed $output balun] \
        [string match "*has its gate on*" [assembly_check_test::line $output order Xbuffer balun]]
} -cleanup {
    file delete -force $build
} -result {1 {{order Xbuffer}} 1}

test assembly_check-balun-5 {two segments of the turned gate bias array swapped fail its order only} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_turned_order]
    assembly_check_test::swap_devices [file join $build check balun balun_flat.ext] \
        {25.310 94.370 55.580 100.830} y 2 3
} -body {
    lassign [assembly_check_test::run $build balun] status output
    list $status [assembly_check_test::failed $output balun] \
        [string match "*shares net*" [assembly_check_test::line $output order Xgate_bias balun]]
} -cleanup {
    file delete -force $build
} -result {1 {{order Xgate_bias}} 1}

test assembly_check-balun-6 {a dummy lost by the bias tree's reference inside the balun fails that instance's rows} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_nested_dummy]
    # Xbias/Xreference, which the balun places unturned at the origin
    assembly_check_test::drop_leftmost [file join $build check balun balun_flat.ext] \
        {0.000 9.320 71.010 15.550}
} -body {
    lassign [assembly_check_test::run $build balun] status output
    list $status [assembly_check_test::failed $output balun] \
        [string match "*misses a dummy at the left end*" [assembly_check_test::line $output dummies Xbias/Xreference balun]]
} -cleanup {
    file delete -force $build
} -result {1 {{dummies Xbias/Xreference} {order Xbias/Xreference}} 1}

test assembly_check-balun-7 {a ring port that the schematic puts on another named net fails the instance's rows} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_ring_net]
    set schematic [file join $build balun.spice]
    file copy [file join $assembly_check_test::root design balun balun.spice] $schematic
    assembly_check_test::alter $schematic "buffer_tail vss pair_buffer" "buffer_tail vdd pair_buffer"
    assembly_check_test::alter [file join $build report balun.tcl] \
        "schematic design/balun/balun.spice" "schematic $schematic"
} -body {
    lassign [assembly_check_test::run $build balun] status output
    list $status [assembly_check_test::failed $output balun] \
        [string match "*cannot run: port b of Xbuffer lies on vss, the schematic puts it on vdd" \
             [assembly_check_test::line $output order Xbuffer balun]]
} -cleanup {
    file delete -force $build
} -result {1 {{dummies Xbuffer} {order Xbuffer}} 1}

test assembly_check-balun-8 {a device outside every instance's box fails the instances check} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_outside]
    set path [file join $build check balun balun_flat.ext]
    set text [assembly_check_test::read_text $path]
    regexp -line {^device (\S+ \S+) -?\d+ -?\d+ -?\d+ -?\d+ (.*)$} $text - kind rest
    # above the decoupling array and right of the buffer load, at 100 um, 120 um
    assembly_check_test::write_text $path "$text\ndevice $kind 20000 24000 20001 24001 $rest\n"
} -body {
    lassign [assembly_check_test::run $build balun] status output
    list $status [assembly_check_test::failed $output balun] \
        [string match "*1 devices lie in no instance's box, the first at (100.000, 120.000) um" \
             [assembly_check_test::block_line $output instances balun]]
} -cleanup {
    file delete -force $build
} -result {1 instances 1}

test assembly_check-balun-9 {a cell report missing from the build fails the rows of its instance} -constraints {
    builtBalun
} -setup {
    set build [assembly_check_test::balun_scratch balun_no_cell_report]
    file delete [file join $build report pair_buffer.tcl]
} -body {
    lassign [assembly_check_test::run $build balun] status output
    list $status [assembly_check_test::failed $output balun] \
        [string match "*cannot run: missing file *pair_buffer.tcl" [assembly_check_test::line $output order Xbuffer balun]]
} -cleanup {
    file delete -force $build
} -result {1 {{dummies Xbuffer} {order Xbuffer}} 1}

# placements

test assembly_check-placement-1 {each of Magic's orientations takes the point 1 2 where Magic puts it} -body {
    lmap orientation {0 h v 180 90 270 90v 90h} {
        check_layout::moved_point [check_layout::placement [dict create origin {10 20} orientation $orientation]] 1 2
    }
} -result {{11 22} {9 22} {11 18} {9 18} {12 19} {8 21} {12 21} {8 19}}

test assembly_check-placement-2 {the inverse takes every placed point back, and two placements compose in their order} -body {
    set placements [lmap orientation {0 h v 180 90 270 90v 90h} {
        check_layout::placement [dict create origin {3 -5} orientation $orientation]
    }]
    set back [lmap placement $placements {
        check_layout::moved_point [check_layout::inverse $placement] {*}[check_layout::moved_point $placement 7 11]
    }]
    lassign [lrange $placements 1 4] mirrored - - turned
    list [lsort -unique $back] [check_layout::moved_point [check_layout::compose $mirrored $turned] 7 11] \
        [check_layout::moved_point [check_layout::compose $turned $mirrored] 7 11]
} -result {{{7 11}} {9 -1} {-11 -17}}

test assembly_check-placement-3 {the placement of each balun instance is the transform that Magic wrote into the block} -constraints {
    builtBalun
} -body {
    set report [check_layout::read_report [file join $assembly_check_test::root build report balun.tcl]]
    set uses [dict create]
    set name ""
    set unit ""
    foreach line [split [assembly_check_test::read_text [file join $assembly_check_test::root build mag balun.mag]] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line - numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^use \S+\s+(\S+)} $line - name]} {
            continue
        } elseif {[regexp {^transform (.*)$} $line - numbers]} {
            lassign $numbers a b c d e f
            dict set uses $name [list $a $b [expr {$c * $unit}] $d $e [expr {$f * $unit}]]
        }
    }
    set differ {}
    foreach instance [dict get $report instances] {
        set name [dict get $instance instance]
        foreach mine [check_layout::placement $instance] magic [dict get $uses $name] {
            if {abs($mine - $magic) > 1e-6} {
                lappend differ $name
                break
            }
        }
    }
    list [llength [dict get $report instances]] \
        [lsort -unique [lmap instance [dict get $report instances] {dict get $instance orientation}]] $differ
} -result {11 {0 180 90v h v} {}}

# instances placed in an orientation

test assembly_check-report-8 {a turned instance's rows span x, a mirrored one's y} -body {
    set turned {{kind fet x {1.000 5.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}
    list [assembly_check_test::read_instances [assembly_check_test::instance orientation 90v rows $turned]] \
        [catch {assembly_check_test::read_instances [assembly_check_test::instance orientation 90v]} message] $message \
        [catch {assembly_check_test::read_instances [assembly_check_test::instance orientation h rows $turned]} message] $message
} -result {{} 1 {case.tcl: instance Xfirst: row 1 has no key x} 1 {case.tcl: instance Xfirst: row 1 has no key y}}

test assembly_check-report-9 {a turned row on the bbox's right edge is read, one grid step past it is not} -body {
    lmap high {10.000 10.005} {
        catch {assembly_check_test::read_instances [assembly_check_test::instance orientation 270 \
            rows [list [list kind fet x [list 1.000 $high] order ABBA fingers 6 dummies_left 1 dummies_right 1]]]} message
        set message
    }
} -result {{} {case.tcl: instance Xfirst: row 1 does not lie inside the bbox}}

test assembly_check-report-10 {an orientation that is not Magic's, or an origin that is missing or no pair, cannot be read} -body {
    set orientations {0 h v 180 90 270 90v 90h}
    set results [lmap pair {{orientation 45} {orientation V} {origin {1.0}} {origin {a 2.0}}} {
        catch {assembly_check_test::read_instances [assembly_check_test::instance {*}$pair]} message
        set message
    }]
    catch {assembly_check_test::read_instances [dict remove [assembly_check_test::instance] origin]} message
    lappend results $message
} -result [list "case.tcl: instance Xfirst: orientation 45 is none of 0 h v 180 90 270 90v 90h" \
               "case.tcl: instance Xfirst: orientation V is none of 0 h v 180 90 270 90v 90h" \
               "case.tcl: instance Xfirst: origin is not an x and y pair" \
               "case.tcl: instance Xfirst: origin is not an x and y pair" \
               "case.tcl: instance 1 has no key origin"]

proc assembly_check_test::turned_row_case {args} {
    return [dict merge {
        instance Xturned cell row_case origin {0.0 10.0} orientation 90v bbox {-1.240 9.130 5.240 16.200}
        ring {tap ptap net b width 0.500 inner {-0.740 9.630 4.740 15.700} outer {-1.240 9.130 5.240 16.200}}
        rows {{kind fet x {0.000 4.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}
    } $args]
}

test assembly_check-placed-1 {an instance that is its cell turned passes, a row range off by just over half a grid step does not} -body {
    set own [check_layout::read_report [file join $assembly_check_test::cases row_case.tcl]]
    lmap span {{0.000 4.000} {0.002 4.000} {0.003 4.000} {0.000 3.997}} {
        set row [list kind fet x $span order ABBA fingers 6 dummies_left 1 dummies_right 1]
        catch {check_layout::placed_as_reported $own [assembly_check_test::turned_row_case rows [list $row]]} message
        set message
    }
} -result {{} {} {Xturned is not row_case placed at (0.000, 10.000) um in orientation 90v: row 1 x range differs}\
    {Xturned is not row_case placed at (0.000, 10.000) um in orientation 90v: row 1 x range differs}}

test assembly_check-placed-2 {an instance whose orientation, ring or order is not its cell's fails} -body {
    set own [check_layout::read_report [file join $assembly_check_test::cases row_case.tcl]]
    set ring {tap ptap net b width 0.500 inner {-0.740 9.630 4.740 15.695} outer {-1.240 9.130 5.240 16.200}}
    lmap change [list {orientation 90} [list ring $ring] {ring {}} \
                     {rows {{kind fet x {0.000 4.000} order BAAB fingers 6 dummies_left 1 dummies_right 1}}} {rows {}}] {
        catch {check_layout::placed_as_reported $own [assembly_check_test::turned_row_case {*}$change]} message
        lindex [split $message :] 1
    }
} -result {{ the bbox differs} { the ring inner box differs} { only one of them has a ring} { row 1 order differs} { it has 0 rows, the cell 1}}

# The row case's extraction with its devices moved where a placement at the
# origin in orientation h or 90v puts them, as Magic extracts them there,
# checked with the placement given as seen. Gates, when given, replace the
# devices' gates from left to right.
proc assembly_check_test::placed_rows {ext_case orientation seen gates args} {
    variable cases
    set ext [check_layout::read_ext [file join $cases $ext_case]]
    set unit [check_layout::ext_unit $ext]
    set origin {10.0 10.0}
    set shift [expr {round(10.0 / $unit)}]
    set devices [lsort -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} [dict get $ext devices]]
    if {[llength $gates] > 0} {
        set devices [lmap device $devices gate $gates {dict replace $device gate $gate}]
    }
    set moved [lmap device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        switch -- $orientation {
            h { dict replace $device x [expr {$shift - $x - 1}] y [expr {$y + $shift}] }
            90v { dict replace $device x [expr {$y + $shift}] y [expr {$x + $shift}] }
        }
    }]
    set report [check_layout::read_report [file join $cases row_case.tcl]]
    set row [lindex [dict get $report rows] 0]
    dict set report rows [list [dict merge $row $args]]
    set placement [check_layout::placement [dict create origin $origin orientation $seen]]
    set part [check_layout::instance_ext [dict replace $ext devices $moved] {-100 -100 100 100} $placement \
                  {b da db ga gb s}]
    return [list [check_layout::dummies $part $report] [check_layout::order $part $report]]
}

proc assembly_check_test::statuses {results} {
    return [lmap result $results {lindex $result 0}]
}

test assembly_check-rows-1 {a mirrored and a turned row of one dummy left and two right, as the cell reports, pass} -body {
    lmap orientation {h 90v} {
        assembly_check_test::statuses [assembly_check_test::placed_rows row_left1_right2.ext $orientation $orientation {} \
                                           fingers 7 dummies_left 1 dummies_right 2]
    }
} -result {{pass pass} {pass pass}}

test assembly_check-rows-2 {a mirrored and a turned row of two dummies left and one right fail a report of one and two} -body {
    lmap orientation {h 90v} {
        set results [assembly_check_test::placed_rows row_left2_right1.ext $orientation $orientation {} \
                         fingers 7 dummies_left 1 dummies_right 2]
        list {*}[assembly_check_test::statuses $results] \
            [string match "*misses a dummy at the right end*" [lindex $results 0 1]]
    }
} -result {{FAIL FAIL 1} {FAIL FAIL 1}}

test assembly_check-rows-3 {a mirrored row read without undoing its mirror shows its dummies the other way round} -body {
    set results [assembly_check_test::placed_rows row_left1_right2.ext h 0 {} fingers 7 dummies_left 1 dummies_right 2]
    list {*}[assembly_check_test::statuses $results] [string match "*misses a dummy at the right end*" [lindex $results 0 1]]
} -result {FAIL FAIL 1}

test assembly_check-rows-4 {a mirrored and a turned row drawn ABBB pass as ABBB and fail as AAAB and as BBBA} -body {
    lmap orientation {h 90v} {
        lmap order {ABBB AAAB BBBA} {
            lindex [assembly_check_test::placed_rows row_ok.ext $orientation $orientation {b ga gb gb gb b} order $order] 1 0
        }
    }
} -result {{pass FAIL FAIL} {pass FAIL FAIL}}

test assembly_check-rows-5 {letters may share a net that the block joins, and no other} -body {
    set ext [check_layout::read_ext [file join $assembly_check_test::cases res_shared.ext]]
    set report [check_layout::read_report [file join $assembly_check_test::cases res_case.tcl]]
    lmap joined {n1 p1 {}} {
        set result [check_layout::order $ext [dict replace $report joined $joined]]
        list [lindex $result 0] [string match "*shares net n1 with A*" [lindex $result 1]] \
            [string match "*letters may share n1, which the block joins*" [lindex $result 1]]
    }
} -result {{pass 0 1} {FAIL 1 0} {FAIL 1 0}}

# a block placed whole inside a block

proc assembly_check_test::outer_case {} {
    return [dict create generator assembly cell outer_case bbox {0.000 0.000 10.000 20.000} ring {} rows {} \
                schematic tests/cases/assembly/nested_case.spice \
                instances [list {instance Xinner cell inner_case origin {0.0 20.0} orientation v
                                 bbox {0.000 10.000 10.000 20.000} ring {} rows {}}]]
}

test assembly_check-nested-1 {a cell inside a block placed whole takes its names, box, placement and nets through both levels} -body {
    set build [file join $assembly_check_test::cases assembly]
    set leaves [check_layout::leaves [assembly_check_test::outer_case] $build]
    set leaf [lindex $leaves 0]
    list [llength $leaves] [check_layout::leaf_name $leaf] [check_layout::leaf_name $leaf .] \
        [check_layout::leaf_box $leaf] [dict get $leaf placement] [check_layout::leaf_nets $leaf $build]
} -result {1 Xinner/Xfirst Xinner.Xfirst {0.0 10.0 10.0 20.0} {-1 0 10.0 0 -1 20.0} {in bias out Xinner.mid s vss b vss}}

test assembly_check-nested-2 {a block that places itself cannot be expanded} -body {
    set build [file join $assembly_check_test::cases assembly]
    check_layout::blocks [check_layout::read_report [file join $build report loop_case.tcl]] $build
} -returnCodes error -result {loop_case places itself through loop_case}

test assembly_check-nested-3 {each port takes the net of its label, which must be the schematic's where the block names it} -body {
    set build [file join $assembly_check_test::cases assembly]
    set leaf [lindex [check_layout::leaves [assembly_check_test::outer_case] $build] 0]
    set names [check_layout::leaf_nets $leaf $build]
    set labels {vss vss bias bias Xinner.Xfirst.in bias Xinner.Xfirst.out a_7# Xinner.Xfirst.s vss Xinner.Xfirst.b vss}
    set results [list [check_layout::leaf_ports [dict create names $labels] $leaf $names]]
    foreach change {{Xinner.Xfirst.out {}} {Xinner.Xfirst.b a_5#}} {
        lassign $change name net
        set altered [expr {$net eq "" ? [dict remove $labels $name] : [dict replace $labels $name $net]}]
        catch {check_layout::leaf_ports [dict create names $altered] $leaf $names} message
        lappend results $message
    }
    set results
} -result {{in bias out a_7# s vss b vss} {the extraction has no net Xinner.Xfirst.out, the label of port out} {port b of Xinner/Xfirst lies on a_5#, the schematic puts it on vss}}

# placing as a whole

# the assembly case with Xsecond beside Xfirst and the capacitor array beside both
proc assembly_check_test::placed_block {args} {
    set first [assembly_check_test::instance]
    set second [assembly_check_test::instance instance Xsecond origin {10.0 0.0} bbox {10.000 0.000 20.000 10.000} \
                    ring {tap ptap net b width 0.500 inner {10.500 0.500 19.500 9.500} outer {10.000 0.000 20.000 10.000}} \
                    rows {{kind fet y {1.000 5.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}]
    set decoupling {instance Xdecoupling cell mim_case origin {20.0 0.0} orientation 0 bbox {20.000 0.000 30.000 10.000}
                    ring {} rows {}}
    set instances [dict create Xfirst $first Xsecond $second Xdecoupling $decoupling]
    foreach {name key value} $args {
        if {$key eq "drop"} {
            dict unset instances $name
        } else {
            dict set instances $name $key $value
        }
    }
    return [dict create generator assembly cell assembly_case bbox {0.000 0.000 30.000 10.000} ring {} rows {} \
                schematic tests/cases/assembly_case.spice instances [dict values $instances]]
}

# The instances check on the block with one device at each corner given in
# 5 nm units.
proc assembly_check_test::placing {block corners} {
    set build [file join $assembly_check_test::cases assembly]
    set devices [lmap corner $corners {dict create x [lindex $corner 0] y [lindex $corner 1]}]
    set ext [dict create path case.ext lscale 500000 style ngspice() ports {} nodes {} names {} devices $devices]
    return [check_layout::instances $ext [list $block] [check_layout::leaves $block $build]]
}

test assembly_check-instances-1 {instances of the schematic in abutting boxes with every device inside pass} -body {
    assembly_check_test::placing [assembly_check_test::placed_block] {{200 200} {2200 200} {5000 1000}}
} -result {pass {the reports place the 3 instances of the schematics, the boxes of the 3 cells among them lie apart, and each of the 3 devices lies in one}}

test assembly_check-instances-2 {a box 2 nm into its neighbour passes, 3 nm fails} -body {
    lmap left {9.998 9.997} {
        set block [assembly_check_test::placed_block Xsecond bbox [list $left 0.000 20.000 10.000]]
        lindex [assembly_check_test::placing $block {}] 0
    }
} -result {pass FAIL}

test assembly_check-instances-6 {a box one grid step into its neighbour is named with the overlap} -body {
    assembly_check_test::placing [assembly_check_test::placed_block Xsecond bbox {9.995 0.000 20.000 10.000}] {}
} -result {FAIL {the boxes of Xfirst and Xsecond overlap by 0.005 by 10.000 um}}

test assembly_check-instances-3 {a device on the block's right box edge is inside, one grid step past it is not} -body {
    lmap x {6000 6001} {
        lindex [assembly_check_test::placing [assembly_check_test::placed_block] [list [list $x 1000]]] 1
    }
} -result {{the reports place the 3 instances of the schematics, the boxes of the 3 cells among them lie apart, and each of the 1 devices lies in one} {1 devices lie in no instance's box, the first at (30.005, 5.000) um}}

test assembly_check-instances-4 {an instance of the schematic missing from the report fails} -body {
    assembly_check_test::placing [assembly_check_test::placed_block Xsecond drop {}] {}
} -result {FAIL {tests/cases/assembly_case.spice places Xsecond in assembly_case, the report does not}}

test assembly_check-instances-5 {a missing schematic cannot run the instances check} -body {
    assembly_check_test::placing [dict replace [assembly_check_test::placed_block] schematic tests/cases/none.spice] {}
} -returnCodes error -result {missing file tests/cases/none.spice}

cleanupTests
