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

proc assembly_check_test::alter {path from to} {
    set text [read_text $path]
    if {[string first $from $text] < 0} {
        error "$path holds no \"$from\""
    }
    write_text $path [string map [list $from $to] $text]
}

# Runs the script as make check does; returns the exit status and the output.
proc assembly_check_test::run {build} {
    variable root
    variable script
    set here [pwd]
    cd $root
    set status [catch {exec env BUILD=$build [info nameofexecutable] $script bias_tree 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# check and instance of each line that is neither pass nor left
proc assembly_check_test::failed {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^FAIL (\S+) bias_tree (\S+):} $line - check instance]} {
            lappend found "$check $instance"
        } elseif {![regexp {^(pass|left) } $line]} {
            lappend found $line
        }
    }
    return $found
}

proc assembly_check_test::line {output check instance} {
    return [lsearch -inline -regexp [split $output \n] "^\\S+ $check bias_tree $instance: "]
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

# the extraction without the leftmost device whose corner lies in the box, in um
proc assembly_check_test::drop_leftmost {path box} {
    set unit [check_layout::ext_unit [check_layout::read_ext $path]]
    lassign $box x1 y1 x2 y2
    set lines [split [read_text $path] \n]
    set leftmost {}
    set index 0
    foreach line $lines {
        if {[regexp {^device \S+ \S+ (-?\d+) (-?\d+) } $line - x y]
                && $x * $unit >= $x1 && $x * $unit <= $x2 && $y * $unit >= $y1 && $y * $unit <= $y2
                && ([llength $leftmost] == 0 || $x < [lindex $leftmost 1])} {
            set leftmost [list $index $x]
        }
        incr index
    }
    write_text $path [join [lreplace $lines [lindex $leftmost 0] [lindex $leftmost 0]] \n]
}

proc assembly_check_test::instance {args} {
    return [dict merge {
        instance Xfirst cell mirror_case bbox {0.000 0.000 10.000 10.000}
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

test assembly_check-block-4 {an instance missing from the schematic fails its rows} -constraints {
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
        [string match "*cannot run: * has no instance Xsource" [assembly_check_test::line $output order Xsource]]
} -cleanup {
    file delete -force $build
} -result {1 {{dummies Xsource} {order Xsource}} 1}

test assembly_check-block-5 {a missing schematic fails the rows of every instance} -constraints {
    builtBiasTree
} -setup {
    set build [assembly_check_test::scratch no_schematic]
    assembly_check_test::alter [file join $build report bias_tree.tcl] \
        "schematic design/bias/bias_tree.spice" "schematic [file join $build none.spice]"
} -body {
    lassign [assembly_check_test::run $build] status output
    list $status [llength [assembly_check_test::failed $output]] \
        [regexp -all -line {^FAIL (dummies|order) bias_tree X\S+: cannot run: missing file } $output]
} -cleanup {
    file delete -force $build
} -result {1 12 12}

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
    set part [check_layout::instance_ext $ext {1.000 1.000 2.000 2.000} {vss bias out}]
    list [dict get $part devices] [dict get $part ports]
} -result {{{x 400 y 300}} {bias vss}}

cleanupTests
