package require tcltest 2.5
namespace import ::tcltest::*

namespace eval check_layout_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable script [file join $root scripts check_layout.tcl]
}
source $check_layout_test::script

testConstraint knownMiss 0
testConstraint builtPairRatio [file isdirectory [file join $check_layout_test::root build check pair_ratio]]

proc check_layout_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc check_layout_test::report {name args} {
    set report [check_layout::read_report [case $name]]
    set rows [dict get $report rows]
    foreach {index key value} $args {
        lset rows $index [dict replace [lindex $rows $index] $key $value]
    }
    dict set report rows $rows
    return $report
}

proc check_layout_test::ring {mag {report ring_case.tcl}} {
    return [check_layout::ring [check_layout::read_mag [case $mag]] [report $report]]
}

proc check_layout_test::dummies {ext report args} {
    return [check_layout::dummies [check_layout::read_ext [case $ext]] [report $report {*}$args]]
}

proc check_layout_test::order {ext report args} {
    return [check_layout::order [check_layout::read_ext [case $ext]] [report $report {*}$args]]
}

proc check_layout_test::mim {ext args} {
    set report [check_layout::read_report [case mim_case.tcl]]
    set mim [dict get $report mim]
    foreach {key value} $args {
        dict set mim $key $value
    }
    dict set report mim $mim
    return [check_layout::mim [check_layout::read_ext [case $ext]] $report]
}

# the MIM case with the A unit's corner moved to another x, in ext units
proc check_layout_test::mim_moved {x} {
    set text [string map [list "cap_mim_m3_1 800 800 801 801" \
                              "cap_mim_m3_1 $x 800 [expr {$x + 1}] 801"] [read_case mim_ok.ext]]
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mim_moved_[pid].ext]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    set report [check_layout::read_report [case mim_case.tcl]]
    set result [check_layout::mim [check_layout::read_ext $path] $report]
    file delete $path
    return $result
}

proc check_layout_test::read_case {name} {
    set in [open [case $name] r]
    set text [read $in]
    close $in
    return $text
}

proc check_layout_test::netlist {ext {spice ring_case.spice} {cell ring_case}} {
    return [check_layout::netlist [check_layout::read_ext [case $ext]] \
                [check_layout::read_subckt_ports [case $spice] $cell]]
}

proc check_layout_test::units {mag ext} {
    return [check_layout::units [check_layout::read_mag [case $mag]] [check_layout::read_ext [case $ext]]]
}

# the message with the numbers of its first "(x, y) um" pair
proc check_layout_test::location {result} {
    lassign $result status message
    if {![regexp {\((-?[0-9.]+), (-?[0-9.]+)\) um} $message - x y]} {
        return [list $status no-location]
    }
    return [list $status $x $y]
}

proc check_layout_test::contains {result words} {
    lassign $result status message
    set found {}
    foreach word $words {
        lappend found [string match *$word* $message]
    }
    return [list $status {*}$found]
}

# Runs the script as make check does; returns the exit status and the output.
proc check_layout_test::run_script {build args} {
    variable root
    variable script
    set saved [expr {[info exists ::env(BUILD)] ? [list $::env(BUILD)] : {}}]
    set ::env(BUILD) $build
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    cd $here
    if {[llength $saved] > 0} {
        set ::env(BUILD) [lindex $saved 0]
    } else {
        unset ::env(BUILD)
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc check_layout_test::scratch_build {mag} {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set build [file join $temporary check_layout_test_[pid]_[file rootname $mag]]
    file mkdir [file join $build check ring_case] [file join $build report] [file join $build spice]
    file copy -force [case $mag] [file join $build check ring_case ring_case_flat.mag]
    file copy -force [case netlist_ok.ext] [file join $build check ring_case ring_case_flat.ext]
    file copy -force [case ring_case.tcl] [file join $build report ring_case.tcl]
    file copy -force [case ring_case.spice] [file join $build spice ring_case.spice]
    return $build
}

# ring continuity

test check_layout-ring-1 {closed ptap ring passes} -body {
    lindex [check_layout_test::ring ring_closed.mag] 0
} -result pass

test check_layout-ring-2 {one grid step gap on the left side fails there} -body {
    lassign [check_layout_test::location [check_layout_test::ring ring_gap_left.mag]] status x y
    list $status [expr {$x >= -0.5 && $x <= 0.0}] [expr {abs($y - 0.9975) < 0.002}]
} -result {FAIL 1 1}

test check_layout-ring-3 {one grid step gap on the top side fails there} -body {
    lassign [check_layout_test::location [check_layout_test::ring ring_gap_top.mag]] status x y
    list $status [expr {abs($x - 1.2475) < 0.002}] [expr {$y >= 2.0 && $y <= 2.5}]
} -result {FAIL 1 1}

test check_layout-ring-4 {gap message carries the words that the fault test greps for} -body {
    check_layout_test::contains [check_layout_test::ring ring_gap_left.mag] {{guard ring open}}
} -result {FAIL 1}

test check_layout-ring-5 {diffusion that meets only at a corner is open} -body {
    lassign [check_layout_test::location [check_layout_test::ring ring_gap_corner.mag]] status x y
    list $status [expr {$x >= 2.0 && $y <= 0.0}]
} -result {FAIL 1}

test check_layout-ring-6 {tap contact closing a diffusion gap counts as ring} -body {
    lindex [check_layout_test::ring ring_contact_bridge.mag] 0
} -result pass

test check_layout-ring-7 {ntap ring in a file on the 10 nm grid passes} -body {
    lindex [check_layout_test::ring ring_ntap_10nm.mag ring_ntap_case.tcl] 0
} -result pass

test check_layout-ring-8 {ntap report on a layout without nsubdiff cannot run} -body {
    check_layout_test::ring ring_closed.mag ring_ntap_case.tcl
} -returnCodes error -match glob -result {*holds no nsubdiff or nsubdiffcont*}

test check_layout-ring-9 {strap in two pieces fails} -body {
    check_layout_test::contains [check_layout_test::ring ring_strap_split.mag] {{in 2 pieces}}
} -result {FAIL 1}

test check_layout-ring-16 {strap pieces that meet only at a corner are two pieces} -body {
    check_layout_test::contains [check_layout_test::ring ring_strap_corner.mag] {{in 2 pieces}}
} -result {FAIL 1}

test check_layout-ring-17 {strap in one piece with a gap of one grid step fails} -body {
    check_layout_test::contains [check_layout_test::ring ring_strap_open.mag] {{metal1 strap open}}
} -result {FAIL 1}

# band width

# Returns the status, the width named for WHAT and the place, each compared
# with the hand values within 1 nm, so that the rounding of %.3f does not matter.
proc check_layout_test::band_miss {result what width x y} {
    lassign $result status message
    if {![regexp "$what is (\[0-9.\]+) um wide at \\((-?\[0-9.\]+), (-?\[0-9.\]+)\\) um" \
              $message - found_width found_x found_y]} {
        return [list $status no-band-miss]
    }
    return [list $status [expr {abs($found_width - $width) < 0.001}] \
                [expr {abs($found_x - $x) < 0.001}] [expr {abs($found_y - $y) < 0.001}]]
}

proc check_layout_test::ring_with {mag key value} {
    set report [check_layout::read_report [case ring_case.tcl]]
    set ring [dict get $report ring]
    if {$value eq ""} {
        dict unset ring $key
    } else {
        dict set ring $key $value
    }
    dict set report ring $ring
    return [check_layout::ring [check_layout::read_mag [case $mag]] $report]
}

# ring_ptap_large with its outermost psubdiff strip (y 8.435 to 8.700 um) taken
# off the top side: 8.435 - 8.000 = 0.435 um remain of the 0.700 um band. Every
# column is as thin, so the first one is named, x -0.700 to -0.435 um with its
# middle at -0.5675 um, and the middle of the missing strip, y 8.5675 um.
test check_layout-ring-18 {tap thinned along a whole side fails with the width left} -body {
    set result [check_layout_test::ring ring_tap_thin.mag ring_large_case.tcl]
    list {*}[check_layout_test::band_miss $result "tap diffusion" 0.435 -0.5675 8.5675] \
        [string match "*the ring is 0.700 um" [lindex $result 1]]
} -result {FAIL 1 1 1 1}

# notch in the bottom side's outer strip, x 1.000 to 1.300 um, y -0.500 to
# -0.335 um: 0.500 - 0.165 = 0.335 um remain. The first column of the notch is
# x 1.000 to 1.300 um (middle 1.150), the missing part's middle y -0.4175 um.
test check_layout-ring-19 {notch in the tap fails with the width left} -body {
    check_layout_test::band_miss [check_layout_test::ring ring_tap_notch.mag] "tap diffusion" 0.335 1.150 -0.4175
} -result {FAIL 1 1 1}

test check_layout-ring-20 {notch that leaves the tap closed is not reported open} -body {
    check_layout_test::contains [check_layout_test::ring ring_tap_notch.mag] {{guard ring open}}
} -result {FAIL 0}

# Two notches in the bottom side at x 0 to 0.300 um and 1.500 to 1.800 um. The
# deep one takes the outer strip and the contact row, so 0.500 - 0.335 = 0.165
# um remain, the shallow one the outer strip only, 0.335 um remain. The deep
# one is named in both orders, at x 0.150 or 1.650 um and y -0.3325 um, the
# middle of the missing -0.500 to -0.165 um.
test check_layout-ring-21 {deeper of two notches on one side is named, deeper one first} -body {
    check_layout_test::band_miss [check_layout_test::ring ring_tap_notches_left_deeper.mag] \
        "tap diffusion" 0.165 0.150 -0.3325
} -result {FAIL 1 1 1}

test check_layout-ring-22 {deeper of two notches on one side is named, deeper one second} -body {
    check_layout_test::band_miss [check_layout_test::ring ring_tap_notches_right_deeper.mag] \
        "tap diffusion" 0.165 1.650 -0.3325
} -result {FAIL 1 1 1}

# Top side thinned and left side notched (y 0.750 to 1.250 um). With the left
# notch 0.330 um deep, 0.165 um remain there against 0.335 um on the top, and
# the left notch is named at x -0.3325 um (middle of -0.500 to -0.165), y 1.000
# um. With the top thinned to its inner 0.165 um strip and the left notch
# 0.165 um deep, the top is named at x 1.000 um (middle of the one column of
# the top side, -0.500 to 2.500), y 2.3325 um (middle of 2.165 to 2.500).
test check_layout-ring-23 {thinner of two sides is named, thinner side scanned last} -body {
    check_layout_test::band_miss [check_layout_test::ring ring_tap_sides_left_deeper.mag] \
        "tap diffusion" 0.165 -0.3325 1.000
} -result {FAIL 1 1 1}

test check_layout-ring-24 {thinner of two sides is named, thinner side scanned first} -body {
    check_layout_test::band_miss [check_layout_test::ring ring_tap_sides_top_deeper.mag] \
        "tap diffusion" 0.165 1.000 2.3325
} -result {FAIL 1 1 1}

# right side's outer strip ends at x 2.495 um instead of 2.500: 0.495 um remain
test check_layout-ring-25 {tap one grid step short of the band's outer edge fails} -body {
    check_layout_test::band_miss [check_layout_test::ring ring_tap_step.mag] "tap diffusion" 0.495 2.4975 1.000
} -result {FAIL 1 1 1}

test check_layout-ring-26 {tap in two pieces that meet each other and the band edge exactly passes} -body {
    lindex [check_layout_test::ring ring_tap_edge.mag] 0
} -result pass

# top side of the strap ends at y 2.350 um: 2.350 - 2.000 = 0.350 um remain,
# named at the middle of its one column, x 1.000 um, and of 2.350 to 2.500 um
test check_layout-ring-27 {strap thinned along a side fails with the width left} -body {
    set result [check_layout_test::ring ring_strap_thin.mag]
    list {*}[check_layout_test::band_miss $result "metal1 strap" 0.350 1.000 2.425] \
        [string match "*the ring is 0.500 um" [lindex $result 1]]
} -result {FAIL 1 1 1 1}

# right side of the strap starts at x 2.005 um instead of 2.000: 0.495 um remain
test check_layout-ring-28 {strap one grid step short of the band's inner edge fails} -body {
    check_layout_test::band_miss [check_layout_test::ring ring_strap_step.mag] "metal1 strap" 0.495 2.0025 1.000
} -result {FAIL 1 1 1}

# A hole at x 0.500 to 1.500 um, y 2.165 to 2.335 um leaves two stretches of
# 0.165 um across the top side. The longest stretch is the width, not their
# sum of 0.330 um. It is named at x 1.000 um and y 2.250 um, the hole's middle.
test check_layout-ring-29 {hole in the strap leaves the longest stretch as its width} -body {
    check_layout_test::band_miss [check_layout_test::ring ring_strap_hole.mag] "metal1 strap" 0.165 1.000 2.250
} -result {FAIL 1 1 1}

test check_layout-ring-30 {mcon in the strap's hole counts as strap} -body {
    lindex [check_layout_test::ring ring_strap_mcon.mag] 0
} -result pass

test check_layout-ring-31 {reported width unlike the band cannot run} -body {
    check_layout_test::ring ring_closed.mag ring_case_width.tcl
} -returnCodes error -result {the report's ring width 0.400 um is not the 0.500 um between its inner and outer boxes on the bottom side}

test check_layout-ring-32 {band wider on one side than the reported width cannot run} -body {
    check_layout_test::ring ring_closed.mag ring_case_skewed.tcl
} -returnCodes error -result {the report's ring width 0.500 um is not the 0.600 um between its inner and outer boxes on the right side}

test check_layout-ring-33 {reported width one grid step below or above the band cannot run} -body {
    list [catch {check_layout_test::ring_with ring_closed.mag width 0.495}] \
        [catch {check_layout_test::ring_with ring_closed.mag width 0.505}] \
        [lindex [check_layout_test::ring_with ring_closed.mag width 0.5] 0]
} -result {1 1 pass}

test check_layout-ring-34 {report without a ring width cannot run} -body {
    check_layout_test::ring_with ring_closed.mag width ""
} -returnCodes error -result {the report's ring has no width}

test check_layout-ring-35 {report with a ring width that is not a number cannot run} -body {
    check_layout_test::ring_with ring_closed.mag width wide
} -returnCodes error -result {the report's ring width wide is not a positive length}

test check_layout-ring-36 {garbled ring width fails the ring check in the script} -setup {
    set build [check_layout_test::scratch_build ring_closed.mag]
    file copy -force [check_layout_test::case ring_case_width.tcl] [file join $build report ring_case.tcl]
} -body {
    lassign [check_layout_test::run_script $build ring_case] status output
    list $status [regexp -line {^FAIL ring ring_case: cannot run: the report's ring width} $output]
} -cleanup {
    file delete -force $build
} -result {1 1}

# ring local interconnect

# The ring's li only joins each tap contact to the mcon above it and takes the
# dummy gate ties at its inner edge, while the tap diffusion and the metal 1
# strap carry the ring round the loop. A 0.200 um cut through the li of the
# top side (x 7.000 to 7.200 um, made with Magic's erase locali on
# ring_ptap_large) leaves the li on both sides with its own contacts to both,
# so the ring stays one net and the check passes it. A dummy gate tied to li
# without contacts would leave the ring net, and the dummy check and LVS find
# that in the extraction. The second value shows that the case's li is open
# at the cut.
test check_layout-ring-37 {0.2 um cut of the ring's li passes} -body {
    set mag [check_layout::read_mag [check_layout_test::case ring_li_cut.mag]]
    set report [check_layout_test::report ring_large_case.tcl]
    set unit [dict get $mag unit]
    set li {}
    foreach layer {locali psubdiffcont viali} {
        lappend li {*}[dict get $mag layers $layer]
    }
    lassign [check_layout::ring_open_at $li [check_layout::to_units [dict get $report ring inner] $unit] \
                 [check_layout::to_units [dict get $report ring outer] $unit]] x
    list [lindex [check_layout::ring $mag $report] 0] [expr {$x * $unit > 7.0 && $x * $unit < 7.2}]
} -result {pass 1}

test check_layout-ring-10 {strap labelled with another net fails} -body {
    check_layout_test::contains [check_layout_test::ring ring_strap_unlabelled.mag] {{no metal1 label b}}
} -result {FAIL 1}

test check_layout-ring-11 {rect line with three numbers cannot be read} -body {
    check_layout::read_mag [check_layout_test::case ring_garbled.mag]
} -returnCodes error -match glob -result {*ring_garbled.mag line 17 is garbled: rect -100 0 0}

test check_layout-ring-12 {truncated .mag cannot be read} -body {
    check_layout::read_mag [check_layout_test::case ring_truncated.mag]
} -returnCodes error -match glob -result {*is truncated*}

test check_layout-ring-13 {missing .mag cannot be read} -body {
    check_layout::read_mag [check_layout_test::case no_such_cell.mag]
} -returnCodes error -match glob -result {missing file *no_such_cell.mag}

test check_layout-ring-14 {truncated report cannot be read} -body {
    check_layout::read_report [check_layout_test::case report_truncated.tcl]
} -returnCodes error -match glob -result {*not a complete Tcl dict}

test check_layout-ring-15 {report without its rows key cannot be read} -body {
    check_layout::read_report [check_layout_test::case report_no_rows.tcl]
} -returnCodes error -match glob -result {*has no key rows}

# units of the extraction

test check_layout-units-1 {.ext ports land on the .mag labels} -body {
    lindex [check_layout_test::units ring_closed.mag netlist_ok.ext] 0
} -result pass

test check_layout-units-2 {.mag on the 10 nm grid against a 5 nm .ext} -body {
    lindex [check_layout_test::units ring_ntap_10nm.mag netlist_ok.ext] 0
} -result pass

test check_layout-units-3 {.ext with another lscale misses the labels} -body {
    lindex [check_layout_test::units ring_closed.mag netlist_wrong_scale.ext] 0
} -result FAIL

# dummies

test check_layout-dummies-1 {row with one dummy at each end passes} -body {
    lindex [check_layout_test::dummies row_ok.ext row_case.tcl] 0
} -result pass

test check_layout-dummies-2 {missing dummy at the left end fails and names that end} -body {
    check_layout_test::contains [check_layout_test::dummies row_missing_left.ext row_case.tcl] \
        {{at the left end} {at the right end}}
} -result {FAIL 1 0}

test check_layout-dummies-3 {missing dummy at the right end fails and names that end} -body {
    check_layout_test::contains [check_layout_test::dummies row_missing_right.ext row_case.tcl] \
        {{at the left end} {at the right end}}
} -result {FAIL 0 1}

test check_layout-dummies-4 {left dummy with a floating gate is not tied off} -body {
    check_layout_test::contains [check_layout_test::dummies row_untied_left.ext row_case.tcl] \
        {{at the left end}}
} -result {FAIL 1}

test check_layout-dummies-5 {one left and two right, reported so, passes} -body {
    lindex [check_layout_test::dummies row_left1_right2.ext row_case.tcl \
                0 fingers 7 0 dummies_left 1 0 dummies_right 2] 0
} -result pass

test check_layout-dummies-6 {one left and two right, reported as two left and one right, fails} -body {
    check_layout_test::contains [check_layout_test::dummies row_left1_right2.ext row_case.tcl \
                                     0 fingers 7 0 dummies_left 2 0 dummies_right 1] \
        {{at the left end} {right end}}
} -result {FAIL 1 1}

test check_layout-dummies-7 {two left and one right, reported so, passes} -body {
    lindex [check_layout_test::dummies row_left2_right1.ext row_case.tcl \
                0 fingers 7 0 dummies_left 2 0 dummies_right 1] 0
} -result pass

test check_layout-dummies-8 {two left and one right, reported as one left and two right, fails} -body {
    check_layout_test::contains [check_layout_test::dummies row_left2_right1.ext row_case.tcl \
                                     0 fingers 7 0 dummies_left 1 0 dummies_right 2] \
        {{left end} {at the right end}}
} -result {FAIL 1 1}

test check_layout-dummies-9 {report with one finger more than drawn fails} -body {
    check_layout_test::contains [check_layout_test::dummies row_ok.ext row_case.tcl 0 fingers 7] \
        {{has 6 transistors, the report says 7}}
} -result {FAIL 1}

test check_layout-dummies-10 {report with one finger fewer than drawn fails} -body {
    check_layout_test::contains [check_layout_test::dummies row_ok.ext row_case.tcl 0 fingers 5] \
        {{has 6 transistors, the report says 5}}
} -result {FAIL 1}

test check_layout-dummies-11 {two rows, each complete, pass} -body {
    lindex [check_layout_test::dummies row_two_ok.ext row_two_case.tcl] 0
} -result pass

test check_layout-dummies-12 {missing right dummy in the second row is found in that row only} -body {
    check_layout_test::contains [check_layout_test::dummies row_two_missing_right.ext row_two_case.tcl] \
        {{row 2 (y 0.000 to 4.000 um) misses a dummy at the right end} {row 1}}
} -result {FAIL 1 0}

test check_layout-dummies-13 {transistor outside every reported row fails} -body {
    check_layout_test::contains [check_layout_test::dummies row_stray.ext row_case.tcl] \
        {{1 transistors lie in no reported row}}
} -result {FAIL 1}

test check_layout-dummies-14 {reported row without a transistor fails} -body {
    set report [check_layout_test::report row_case.tcl]
    dict lappend report rows {kind fet y {10.000 14.000} order AB fingers 4 dummies_left 1 dummies_right 1}
    set ext [check_layout::read_ext [check_layout_test::case row_ok.ext]]
    check_layout_test::contains [check_layout::dummies $ext $report] \
        {{row 2 (y 10.000 to 14.000 um) holds no transistor}}
} -result {FAIL 1}

test check_layout-dummies-15 {device line without its fourth corner number cannot be read} -body {
    check_layout::read_ext [check_layout_test::case row_garbled.ext]
} -returnCodes error -match glob -result {*row_garbled.ext line 18 is garbled (no gate corner)*}

test check_layout-dummies-16 {missing .ext cannot be read} -body {
    check_layout::read_ext [check_layout_test::case no_such_cell.ext]
} -returnCodes error -match glob -result {missing file *}

test check_layout-equiv-1 {equiv lines give a node its other names, in any order and through one another} -body {
    set ext [check_layout::read_ext [check_layout_test::case equiv_ok.ext]]
    lmap name {Xfirst.source Xfirst.s Xfirst.drain ga Xfirst.none} {check_layout::net_of $ext $name}
} -result {s s da ga {}}

test check_layout-equiv-2 {an equiv line of one name, or joining two nodes, or naming no node cannot be read} -body {
    lmap name {garbled two_nodes no_node} {
        catch {check_layout::read_ext [check_layout_test::case equiv_$name.ext]} message
        regsub {^.*/} $message {}
    }
} -result {{equiv_garbled.ext line 21 is garbled: equiv "s"} {equiv_two_nodes.ext line 21 joins the separate nodes da and db} {equiv_no_node.ext line 21 names no node that the extraction lists}}

test check_layout-dummies-17 {report without rows cannot run the dummy check} -body {
    check_layout::dummies [check_layout::read_ext [check_layout_test::case row_ok.ext]] \
        [check_layout::read_report [check_layout_test::case ring_case.tcl]]
} -returnCodes error -result {the report lists no row}

# dummy ties

test check_layout-dummies-18 {dummies with their outer stripe on the ring net pass} -body {
    lindex [check_layout_test::dummies row_outer_bulk.ext row_case.tcl] 0
} -result pass

test check_layout-dummies-19 {left dummy whose outer stripe lost its contact fails at that end} -body {
    check_layout_test::contains [check_layout_test::dummies row_floating_left.ext row_case.tcl] \
        {{dummy at the left end with a diffusion terminal on a_0_0#} {right end}}
} -result {FAIL 1 0}

test check_layout-dummies-20 {right dummy whose outer stripe lost its contact fails at that end} -body {
    check_layout_test::contains [check_layout_test::dummies row_floating_right.ext row_case.tcl] \
        {{dummy at the right end with a diffusion terminal on a_1240_0#} {left end}}
} -result {FAIL 1 0}

test check_layout-dummies-21 {both outer stripes floating name both ends} -body {
    check_layout_test::contains [check_layout_test::dummies row_floating_both.ext row_case.tcl] \
        {{left end with a diffusion terminal on a_0_0#} {right end with a diffusion terminal on a_1240_0#}}
} -result {FAIL 1 1}

test check_layout-dummies-22 {dummy with its bulk off the ring net fails} -body {
    check_layout_test::contains [check_layout_test::dummies row_dummy_bulk.ext row_case.tcl] \
        {{left end with its bulk on w_0_0#}}
} -result {FAIL 1}

test check_layout-dummies-23 {dummy with its gate on ga is no dummy} -body {
    check_layout_test::contains [check_layout_test::dummies row_dummy_gate_ga.ext row_case.tcl] \
        {{misses a dummy at the left end}}
} -result {FAIL 1}

# A cascode row's dummies share a stripe with the cascode's source, an
# internal net that the mirror row below also reaches.
test check_layout-dummies-24 {cascode dummies on an internal net that another row's fingers reach pass} -body {
    lindex [check_layout_test::dummies row_cascode_ok.ext row_two_case.tcl] 0
} -result pass

test check_layout-dummies-25 {internal net that no other row reaches fails at both ends} -body {
    check_layout_test::contains [check_layout_test::dummies row_cascode_floating.ext row_two_case.tcl] \
        {{row 1 (y 5.180 to 9.180 um) has a dummy at the left end with a diffusion terminal on a_207_1712#}
         {row 1 (y 5.180 to 9.180 um) has a dummy at the right end}}
} -result {FAIL 1 1}

# The row 2 dummy is not named. Its outer stripe is on a net that fingers
# of row 1 reach, so it does not float; a wrong net there is a wiring
# fault for LVS, not a loose dummy.
test check_layout-dummies-26 {internal net that reaches only a dummy of another row fails} -body {
    check_layout_test::contains [check_layout_test::dummies row_cascode_dummy_only.ext row_two_case.tcl] \
        {{row 1 (y 5.180 to 9.180 um) has a dummy at the left end} {row 2 (y 0.000 to 4.000 um) has a dummy}}
} -result {FAIL 1 0}

# ring label

test check_layout-dummies-27 {ring net without a port says so instead of missing dummies} -body {
    check_layout_test::contains [check_layout_test::dummies row_ring_unnamed.ext row_case.tcl] \
        {{the ring net b has no name in the extraction} {misses a dummy}}
} -result {FAIL 1 0}

test check_layout-dummies-28 {ring label on a piece that reaches no device says so} -body {
    check_layout_test::contains [check_layout_test::dummies row_ring_apart.ext row_case.tcl] \
        {{the ring net b reaches no device of the rows} {misses a dummy}}
} -result {FAIL 1 0}

# finger order

test check_layout-order-1 {fingers in the reported order pass} -body {
    lindex [check_layout_test::order row_ok.ext row_case.tcl] 0
} -result pass

test check_layout-order-2 {swapped fingers pass the dummy check but fail the order} -body {
    list [lindex [check_layout_test::dummies row_swapped.ext row_case.tcl] 0] \
        {*}[check_layout_test::contains [check_layout_test::order row_swapped.ext row_case.tcl] \
                {{finger 3 (B) has its gate on ga}}]
} -result {pass FAIL 1}

test check_layout-order-3 {order longer than the fingers between the dummies fails} -body {
    lindex [check_layout_test::order row_ok.ext row_case.tcl 0 order ABBAA] 0
} -result FAIL

# resistor rows

test check_layout-resistor-1 {parallel segments between dummy segments pass both checks} -body {
    list [lindex [check_layout_test::dummies res_parallel.ext res_case.tcl] 0] \
        [lindex [check_layout_test::order res_parallel.ext res_case.tcl] 0]
} -result {pass pass}

test check_layout-resistor-2 {segments joined in series pass both checks} -body {
    list [lindex [check_layout_test::dummies res_series.ext res_case.tcl] 0] \
        [lindex [check_layout_test::order res_series.ext res_case.tcl] 0]
} -result {pass pass}

test check_layout-resistor-3 {dummy segment with one end off the ring net is not tied off} -body {
    check_layout_test::contains [check_layout_test::dummies res_dummy_open.ext res_case.tcl] \
        {{misses a dummy at the left end: 0 segments there have both ends on b} {right end}}
} -result {FAIL 1 0}

test check_layout-resistor-4 {segments of one letter that do not join fail the order} -body {
    check_layout_test::contains [check_layout_test::order res_split.ext res_case.tcl] \
        {{segments of A form 2 separate resistors}}
} -result {FAIL 1}

test check_layout-resistor-5 {segment sharing a net with another resistor fails the order} -body {
    check_layout_test::contains [check_layout_test::order res_shared.ext res_case.tcl] \
        {{segment 2 (B) shares net n1 with A}}
} -result {FAIL 1}

test check_layout-resistor-6 {active segment with an end on the ring fails the order} -body {
    check_layout_test::contains [check_layout_test::order res_active_on_ring.ext res_case.tcl] \
        {{segment 2 (B) has an end on the ring net b}}
} -result {FAIL 1}

test check_layout-resistor-7 {segment outside the row is a stray} -body {
    check_layout_test::contains [check_layout_test::dummies res_stray.ext res_case.tcl] \
        {{1 resistor segments lie in no reported row}}
} -result {FAIL 1}

test check_layout-resistor-8 {report with one segment more than drawn fails} -body {
    check_layout_test::contains [check_layout_test::dummies res_parallel.ext res_case.tcl 0 fingers 7] \
        {{has 6 segments, the report says 7}}
} -result {FAIL 1}

test check_layout-resistor-9 {resistor row over transistors holds no segment} -body {
    check_layout_test::contains [check_layout_test::dummies row_ok.ext row_case.tcl 0 kind resistor] \
        {{holds no segment} {6 transistors lie in no reported row}}
} -result {FAIL 1 1}

test check_layout-resistor-10 {row of an unknown kind cannot be read} -body {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] report_kind_[pid].tcl]
    set out [open $path w]
    puts $out [string map {"kind resistor" "kind capacitor"} [check_layout_test::read_case res_case.tcl]]
    close $out
    set status [catch {check_layout::read_report $path} message]
    file delete $path
    list $status $message
} -match glob -result {1 {*row 1 kind capacitor is neither fet nor resistor}}

test check_layout-resistor-11 {nets joined through two segments form one group} -body {
    list [llength [check_layout::net_groups {{a x} {y b} {x y}}]] \
        [llength [check_layout::net_groups {{x y} {a x} {y b}}]] \
        [llength [check_layout::net_groups {{a x} {y b}}]]
} -result {1 1 2}

# MIM pattern

test check_layout-mim-1 {units on their letters' plates inside a tied ring pass} -body {
    lindex [check_layout_test::mim mim_ok.ext] 0
} -result pass

test check_layout-mim-2 {dummy with its bottom plate on a capacitor's net fails there} -body {
    check_layout_test::contains [check_layout_test::mim mim_dummy_untied.ext] \
        {{unit D at column 1, row 1 from the bottom is not tied off}}
} -result {FAIL 1}

test check_layout-mim-3 {missing dummy unit fails there} -body {
    check_layout_test::contains [check_layout_test::mim mim_missing.ext] \
        {{unit D at column 4, row 2 from the bottom holds 0 capacitors}}
} -result {FAIL 1}

test check_layout-mim-4 {unit of A on the plates of B fails} -body {
    check_layout_test::contains [check_layout_test::mim mim_shared.ext] {{shares net top2 with A}}
} -result {FAIL 1}

test check_layout-mim-5 {capacitor off the grid is a stray} -body {
    check_layout_test::contains [check_layout_test::mim mim_stray.ext] \
        {{1 capacitors lie on no unit of the grid, the first at (17.000, 4.000) um}}
} -result {FAIL 1}

# The A unit's plate corner sits at x = 800 in the case (4 um). Moved 399
# grid units (1.995 um) it still lies on that unit's 2 um plate; moved 401
# (2.005 um) it lies in the gap beside it.
test check_layout-mim-11 {capacitor corner one grid step inside its plate is placed} -body {
    lindex [check_layout_test::mim_moved 1199] 0
} -result pass

test check_layout-mim-12 {capacitor corner one grid step past its plate is a stray} -body {
    check_layout_test::contains [check_layout_test::mim_moved 1201] \
        {{1 capacitors lie on no unit of the grid} {unit A at column 2, row 2 from the bottom holds 0 capacitors}}
} -result {FAIL 1 1}

test check_layout-mim-13 {reported pattern without a unit side cannot be read} -body {
    check_layout::read_mim mim_case.tcl {net dummy grid {DDD DAD DDD} origin {0 0} pitch {4 4}}
} -returnCodes error -match glob -result {*mim has no key side}

test check_layout-mim-6 {two capacitors on one unit fail} -body {
    check_layout_test::contains [check_layout_test::mim mim_double.ext] \
        {{unit A at column 2, row 2 from the bottom holds 2 capacitors}}
} -result {FAIL 1}

test check_layout-mim-7 {reported grid with a capacitor unit on its outer ring fails} -body {
    check_layout_test::contains [check_layout_test::mim mim_ok.ext grid {DDDD ADBD DDDD}] \
        {{the reported grid has unit A on its outer ring}}
} -result {FAIL 1}

test check_layout-mim-8 {reported grid of two rows cannot be read} -body {
    check_layout::read_mim mim_case.tcl {net dummy grid {DDDD DDDD} origin {0 0} pitch {4 4} side 2}
} -returnCodes error -match glob -result {*a ring of dummies needs three at least}

test check_layout-mim-9 {reported pitch below the unit side cannot be read} -body {
    check_layout::read_mim mim_case.tcl {net dummy grid {DDD DAD DDD} origin {0 0} pitch {1.5 4} side 2}
} -returnCodes error -match glob -result {*pitch 1.5 is smaller than the unit side 2}

test check_layout-mim-14 {a plain pattern of one row without a dummy net is read} -body {
    check_layout::read_mim mim_case.tcl {dummies 0 grid {AB} origin {0 0} pitch {4 4} side 2}
} -result {}

test check_layout-mim-15 {a plain pattern without a row cannot be read} -body {
    check_layout::read_mim mim_case.tcl {dummies 0 grid {} origin {0 0} pitch {4 4} side 2}
} -returnCodes error -match glob -result {*mim grid has no row}

test check_layout-mim-16 {a plain pattern with a dummy unit cannot be read} -body {
    check_layout::read_mim mim_case.tcl {dummies 0 grid {AD} origin {0 0} pitch {4 4} side 2}
} -returnCodes error -match glob -result {*mim grid row AD of a plain array holds a dummy}

test check_layout-mim-17 {a plain pattern that names a dummy net cannot be read} -body {
    check_layout::read_mim mim_case.tcl {dummies 0 net dummy grid {AB} origin {0 0} pitch {4 4} side 2}
} -returnCodes error -match glob -result {*mim names the dummy net dummy of a plain array}

test check_layout-mim-18 {a dummies entry other than 1 or 0 cannot be read} -body {
    list [catch {check_layout::read_mim mim_case.tcl {dummies 2 net dummy grid {DDD DAD DDD} origin {0 0} pitch {4 4} side 2}} first] \
        $first [catch {check_layout::read_mim mim_case.tcl {dummies yes net dummy grid {DDD DAD DDD} origin {0 0} pitch {4 4} side 2}} second] \
        $second
} -result {1 {mim_case.tcl: mim dummies 2 is neither 1 nor 0} 1 {mim_case.tcl: mim dummies yes is neither 1 nor 0}}

test check_layout-mim-19 {a pattern with dummies 1 still needs its ring of three rows} -body {
    check_layout::read_mim mim_case.tcl {dummies 1 net dummy grid {DAD DDD} origin {0 0} pitch {4 4} side 2}
} -returnCodes error -match glob -result {*a ring of dummies needs three at least}

test check_layout-mim-20 {a stacked pattern with its models from the bottom up is read} -body {
    check_layout::read_mim mim_case.tcl {dummies 0 models {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2} grid {AB} origin {0 0} pitch {4 4} side 2}
} -result {}

test check_layout-mim-21 {an empty list of models cannot be read} -body {
    check_layout::read_mim mim_case.tcl {dummies 0 models {} grid {AB} origin {0 0} pitch {4 4} side 2}
} -returnCodes error -result {mim_case.tcl: mim models is no list of model names}

test check_layout-mim-22 {a garbled model name cannot be read} -body {
    list [catch {check_layout::read_mim mim_case.tcl {dummies 0 models {sky130_fd_pr__cap_mim_m3_1 m3-2} grid {AB} origin {0 0} pitch {4 4} side 2}} first] \
        $first [catch {check_layout::read_mim mim_case.tcl {dummies 0 models "\{a" grid {AB} origin {0 0} pitch {4 4} side 2}} second] \
        $second
} -result {1 {mim_case.tcl: mim model m3-2 is not a model name} 1 {mim_case.tcl: mim models is no list of model names}}

test check_layout-mim-10 {report without a mim pattern cannot run the check} -body {
    check_layout::mim [check_layout::read_ext [check_layout_test::case mim_ok.ext]] \
        [check_layout::read_report [check_layout_test::case ring_case.tcl]]
} -returnCodes error -result {the report has no mim pattern}

# ring-only netlist

test check_layout-netlist-1 {ring without devices and with the .subckt ports passes} -body {
    lindex [check_layout_test::netlist netlist_ok.ext] 0
} -result pass

test check_layout-netlist-2 {.subckt ports on a continuation line are read} -body {
    lindex [check_layout_test::netlist netlist_ok.ext ring_case_continued.spice] 0
} -result pass

test check_layout-netlist-3 {extracted port that the .subckt lacks fails} -body {
    check_layout_test::contains [check_layout_test::netlist netlist_extra_port.ext] \
        {{not in the .subckt: vss}}
} -result {FAIL 1}

test check_layout-netlist-4 {device in a ring-only extraction fails} -body {
    check_layout_test::contains [check_layout_test::netlist netlist_device.ext] \
        {{holds 1 devices}}
} -result {FAIL 1}

test check_layout-netlist-5 {.spice without the cell's subcircuit cannot be read} -body {
    check_layout::read_subckt_ports [check_layout_test::case ring_case.spice] ring_other
} -returnCodes error -match glob -result {*holds 0 subcircuits named ring_other, not one}

test check_layout-netlist-6 {missing .spice cannot be read} -body {
    check_layout::read_subckt_ports [check_layout_test::case no_such_cell.spice] ring_case
} -returnCodes error -match glob -result {missing file *}

# whole script

test check_layout-script-1 {cell without build files exits 1 and says why} -body {
    lassign [check_layout_test::run_script build no_such_cell] status output
    list $status [string match "FAIL report no_such_cell: cannot run: missing file*" $output]
} -result {1 1}

test check_layout-script-2 {no cell named exits 1} -body {
    lindex [check_layout_test::run_script build] 0
} -result 1

test check_layout-script-3 {closed ring cell passes every check and exits 0} -setup {
    set build [check_layout_test::scratch_build ring_closed.mag]
} -body {
    lassign [check_layout_test::run_script $build ring_case] status output
    list $status [regexp -all -line {^pass (units|ring|netlist) ring_case: } $output] \
        [regexp -all -line {^FAIL} $output]
} -cleanup {
    file delete -force $build
} -result {0 3 0}

test check_layout-script-4 {ring gap exits 1 and prints guard ring open} -setup {
    set build [check_layout_test::scratch_build ring_gap_left.mag]
} -body {
    lassign [check_layout_test::run_script $build ring_case] status output
    list $status [regexp -line {^FAIL ring ring_case: guard ring open} $output]
} -cleanup {
    file delete -force $build
} -result {1 1}

test check_layout-script-5 {whole script on built pair_ratio, skipped without build/check/pair_ratio} -constraints {
    builtPairRatio
} -body {
    lassign [check_layout_test::run_script build pair_ratio] status output
    list $status [regexp -all -line {^pass (units|ring|dummies|order) pair_ratio: } $output] $output
} -match glob -result {0 4 *}

cleanupTests
