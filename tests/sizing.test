package require tcltest 2
namespace import tcltest::*

namespace eval sizing_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests sizing]
    variable cases [file join $root tests cases]
}
source [file join $sizing_test::root scripts size_balun.tcl]

file mkdir $sizing_test::scratch
testConstraint magic [expr {[auto_execok magic] ne ""}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc sizing_test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing_test::error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# A run of the trim search on planes of phase and magnitude error.
proc sizing_test::plane_run {phase magnitude cf cb} {
    lassign $phase a b c
    lassign $magnitude p q r
    return [dict create cf_units $cf cb_units $cb conv_phase_deg [expr {$a + $b * $cf + $c * $cb}] \
                conv_mag_pct [expr {$p + $q * $cf + $r * $cb}]]
}

proc sizing_test::counted_run {phase magnitude cf cb} {
    variable count
    incr count
    return [plane_run $phase $magnitude $cf $cb]
}

proc sizing_test::run {cf cb phase magnitude} {
    return [dict create cf_units $cf cb_units $cb conv_phase_deg $phase conv_mag_pct $magnitude]
}

proc sizing_test::pair {run} {
    return [list [dict get $run cf_units] [dict get $run cb_units]]
}

# unit rounding

# A unit of 1 um side is 2 fF/um2 x (1 + 0.15 um)^2 = 2.645 fF. Half a unit
# above 18 is 18.5 x 2.645 = 48.9325 fF, so Cx = 97.865 fF. Cx of 97.86 fF
# gives 18.4991 units and rounds down, 97.87 fF gives 18.5009 and rounds up.
test sizing-unit {the unit of mim_compensation's side is 2.645 fF} -body {
    format %.4f [keaprim::mim_unit_capacitance $sizing::unit_side]
} -result 2.6450

test sizing-round-half {Cx/2 just below and just above 18.5 units rounds to 18 and 19} -body {
    list [sizing::first_order 97.86 2.645] [sizing::first_order 97.87 2.645]
} -result {18 19}

# Cx of 2.64 fF is 0.499 units of Cx/2, 2.65 fF is 0.501 units.
test sizing-round-least {Cx/2 under half a unit fails, just over it gives one unit} -body {
    list [sizing_test::error_of {sizing::first_order 2.64 2.645}] [sizing::first_order 2.65 2.645]
} -match glob -result {{Cx/2 of 1.320 fF is less than half a unit*} 1}

test sizing-round-garbled {a Cx that is no positive number fails} -body {
    list [sizing_test::error_of {sizing::first_order abc 2.645}] [sizing_test::error_of {sizing::first_order 0 2.645}]
} -result {{Cx of abc fF is no positive capacitance} {Cx of 0 fF is no positive capacitance}}

# buildable counts

test sizing-columns {counts that mimarray builds get the squarest grid that their total fills} -body {
    lmap pair {{6 3} {11 34} {4 4} {10 6}} {sizing::columns {*}$pair}
} -result {3 9 4 4}

# 48 units fill 6 rows of 8 and 8 rows of 6 equally square, and the wider
# grid is taken.
test sizing-columns-wider {of two equally square grids the wider is taken} -body {
    sizing::columns 24 24
} -result 8

test sizing-two-odd {two odd counts are refused in both orders} -body {
    list [sizing_test::error_of {sizing::columns 7 5}] [sizing_test::error_of {sizing::columns 5 7}]
} -result {{units: 7 and 5 are odd counts, and only one capacitor can take the centre cell}\
    {units: 5 and 7 are odd counts, and only one capacitor can take the centre cell}}

# 13 units fill only 1 x 13, and 44 units 4 x 11 at best, longer than twice
# its width.
test sizing-no-fill {a total that no grid at most twice as long as wide holds is refused} -body {
    list [sizing_test::error_of {sizing::columns 7 6}] [sizing_test::error_of {sizing::columns 10 34}]
} -result {{units: 7 and 6 make 13 units, which fill no grid at most twice as long as wide}\
    {units: 10 and 34 make 44 units, which fill no grid at most twice as long as wide}}

# 50 units fill 5 rows of 10, just twice as long as wide
test sizing-fill-edge {a grid exactly twice as long as wide is built} -body {
    sizing::columns 20 30
} -result 10

test sizing-buildable {buildable is false for a zero count and for refused pairs} -body {
    lmap pair {{0 6} {6 0} {7 5} {7 6} {6 3}} {sizing::buildable {*}$pair}
} -result {0 0 0 0 1}

# plane fit

test sizing-plane {three runs of 1 + 2 CF + 3 CB give the plane back} -body {
    set runs [lmap pair {{1 1} {4 2} {2 5}} {sizing_test::plane_run {1 2 3} {0 0 0} {*}$pair}]
    lmap value [sizing::plane $runs conv_phase_deg] {format %.6f $value}
} -result {1.000000 2.000000 3.000000}

test sizing-plane-collinear {runs along one line leave the plane undetermined} -body {
    set runs [lmap pair {{1 1} {2 2} {3 3}} {sizing_test::plane_run {1 2 3} {0 0 0} {*}$pair}]
    sizing_test::error_of {sizing::plane $runs conv_phase_deg}
} -result {the runs leave the plane of conv_phase_deg undetermined}

# On phase = -11.6 + 0.1 CF + 0.33 CB the line is CB = (11.6 - 0.1 CF) / 0.33,
# and magnitude = -1 - 0.28 CF + 0.13 CB along it is 3.5697 - 0.31939 CF,
# least at CF = 11.18, so at 11; with at most 8 counts it is 8.
test sizing-line-cf {the CF of least magnitude error on the line, and its bound} -body {
    list [sizing::line_cf {-11.6 0.1 0.33} {-1 -0.28 0.13} 40] [sizing::line_cf {-11.6 0.1 0.33} {-1 -0.28 0.13} 8]
} -result {11 8}

test sizing-line-cb {a line that needs CB under one unit at every CF fails} -body {
    sizing_test::error_of {sizing::line_cf {5 0.1 0.33} {-1 -0.28 0.13} 20}
} -result {no CF up to 20 units has a CB of one unit or more on the line of zero phase error}

# choice

test sizing-choose-magnitude {of two runs on the line the smaller magnitude error wins, in both orders} -body {
    set low [sizing_test::run 6 3 0.05 -0.1]
    set high [sizing_test::run 8 4 -0.02 0.3]
    list [sizing_test::pair [sizing::choose [list $low $high] 0.1]] \
        [sizing_test::pair [sizing::choose [list $high $low] 0.1]]
} -result {{6 3} {6 3}}

test sizing-choose-spread {equal magnitude errors on the line go to the least CB - CF, in both orders} -body {
    set near [sizing_test::run 4 4 0.05 0.2]
    set far [sizing_test::run 10 6 0.01 -0.2]
    list [sizing_test::pair [sizing::choose [list $near $far] 0.1]] \
        [sizing_test::pair [sizing::choose [list $far $near] 0.1]]
} -result {{4 4} {4 4}}

test sizing-choose-off-line {with no run on the line the least phase error wins, in both orders} -body {
    set small [sizing_test::run 6 3 -0.3 5]
    set large [sizing_test::run 8 4 0.4 0]
    list [sizing_test::pair [sizing::choose [list $small $large] 0.1]] \
        [sizing_test::pair [sizing::choose [list $large $small] 0.1]]
} -result {{6 3} {6 3}}

# 0.1 deg is just inside a band of 0.1 deg, 0.1001 just outside
test sizing-choose-band {a phase error at the band's edge is on the line, just past it is not} -body {
    set edge [sizing_test::run 6 3 0.1 1]
    set past [sizing_test::run 8 4 0.1001 0]
    list [sizing_test::pair [sizing::choose [list $edge $past] 0.1]] \
        [sizing_test::pair [sizing::choose [list $past $edge] 0.1]]
} -result {{6 3} {6 3}}

test sizing-choose-unbuildable {a better run that mimarray cannot build is passed over} -body {
    sizing_test::pair [sizing::choose [list [sizing_test::run 7 5 0 0] [sizing_test::run 6 3 0.5 1]] 0.1]
} -result {6 3}

test sizing-choose-none {runs that mimarray cannot build all fail} -body {
    sizing_test::error_of {sizing::choose [list [sizing_test::run 7 5 0 0] [sizing_test::run 7 6 0 0]] 0.1}
} -result {no run of the search has unit counts that mimarray can build}

# ranking by the check

# A run checked at every point of the check, with a ratio of 0.1 at each
# point but the one given.
proc sizing_test::checked {cf cb magnitude worst {at {ss 65}}} {
    set rows {}
    foreach point [sizing::check_points] {
        lassign $point corner temperature
        lappend rows [dict create corner $corner temp $temperature conv_phase_deg 0.01 cx_ff 57.4 gm_ms 6.3 \
                          pred_deg 2.8 comp_over_pred [expr {$point eq $at ? $worst : 0.1}]]
    }
    return [dict create cf_units $cf cb_units $cb conv_phase_deg 0.01 conv_mag_pct $magnitude check $rows]
}

# A checked run with the ratio at one point replaced
proc sizing_test::with_ratio {run at ratio} {
    set rows [lmap row [dict get $run check] {
        expr {[list [dict get $row corner] [dict get $row temp]] eq $at ? [dict replace $row comp_over_pred $ratio] : $row}
    }]
    return [dict replace $run check $rows]
}

# a checked run without its row at one point
proc sizing_test::without_row {run at} {
    set rows [lmap row [dict get $run check] {
        expr {[list [dict get $row corner] [dict get $row temp]] eq $at ? [continue] : $row}
    }]
    return [dict replace $run check $rows]
}

test sizing-check-points {the check covers the six points and the four crossings at 0 C and 65 C} -body {
    set points [sizing::check_points]
    list [llength $points] [lrange $points 0 5] [lrange $points 6 end]
} -result {14 {{tt 0} {tt 65} {ss 0} {ss 65} {ff 0} {ff 65}}\
    {{ss_low 0} {ss_low 65} {ff_high 0} {ff_high 65} {ff_low_1v425 0} {ff_low_1v425 65} {ss_high_1v425 0} {ss_high_1v425 65}}}

test sizing-worst-ratio {the worst ratio is the greatest over the points, a crossing's included, in either order of the rows} -body {
    set run [sizing_test::with_ratio [sizing_test::checked 4 8 0.2 0.7 {ff_low_1v425 0}] {ss 65} 0.6]
    set reversed [dict replace $run check [lreverse [dict get $run check]]]
    list [sizing::worst_ratio $run [sizing::check_points]] [sizing::worst_ratio $reversed [sizing::check_points]]
} -result {{0.7 ff_low_1v425 0} {0.7 ff_low_1v425 0}}

test sizing-rank-worst {of two checked runs the lower worst ratio wins over a smaller magnitude error, in both orders} -body {
    set low [sizing_test::checked 6 10 1.5 0.5]
    set high [sizing_test::checked 4 8 0.1 0.9 {ss_high_1v425 65}]
    lmap runs [list [list $low $high] [list $high $low]] {
        lmap run [sizing::rank_checked $runs [sizing::check_points]] {
            list {*}[sizing_test::pair $run] [dict get $run worst_comp_over_pred] [dict get $run worst_point]
        }
    }
} -result {{{6 10 0.5 {ss 65}} {4 8 0.9 {ss_high_1v425 65}}} {{6 10 0.5 {ss 65}} {4 8 0.9 {ss_high_1v425 65}}}}

# 0.3 at the six points does not help a run that reaches 0.95 at a crossing
test sizing-rank-crossing {a run that is worst at a crossing loses to one that is better there, in both orders} -body {
    set six [sizing_test::with_ratio [sizing_test::checked 4 8 0.1 0.95 {ff_high 0}] {ss 65} 0.3]
    set even [sizing_test::checked 6 10 2.0 0.6 {tt 0}]
    list [sizing_test::pair [lindex [sizing::rank_checked [list $six $even] [sizing::check_points]] 0]] \
        [sizing_test::pair [lindex [sizing::rank_checked [list $even $six] [sizing::check_points]] 0]]
} -result {{6 10} {6 10}}

test sizing-rank-magnitude {equal worst ratios go to the smaller magnitude error, in both orders} -body {
    set small [sizing_test::checked 6 10 -0.2 0.5]
    set large [sizing_test::checked 4 8 0.4 0.5 {ff 0}]
    list [sizing_test::pair [lindex [sizing::rank_checked [list $small $large] [sizing::check_points]] 0]] \
        [sizing_test::pair [lindex [sizing::rank_checked [list $large $small] [sizing::check_points]] 0]]
} -result {{6 10} {6 10}}

# The compensation row's limit is a ratio of 1.0, and a ratio equal to it
# meets the row.
test sizing-held-limit {a worst ratio just past 1 is not held, one at 1 and one just under it are} -body {
    lmap worst {1.0001 1.0 0.9999} {
        sizing::held [lindex [sizing::rank_checked [list [sizing_test::checked 4 8 0.2 $worst]] [sizing::check_points]] 0]
    }
} -result {0 1 1}

foreach {name ratio} {word abc empty {""} nan nan infinite Inf negative_infinite -Inf overflow 1e999 two_points 1.2.3} {
    test sizing-worst-garbled-$name "a comp_over_pred of $ratio at one point fails the ranking, as the only run or beside a good one" -body {
        set good [sizing_test::checked 6 10 0.1 0.5]
        set bad [sizing_test::with_ratio [sizing_test::checked 4 8 0.1 0.5] {ff_high 65} [lindex $ratio 0]]
        list [sizing_test::error_of {sizing::rank_checked [list $bad] [sizing::check_points]}] \
            [sizing_test::error_of {sizing::rank_checked [list $good $bad] [sizing::check_points]}]
    } -result [lrepeat 2 "CF 4 and CB 8 units give comp_over_pred as [lindex $ratio 0] at ff_high, 65 C, which is no number"]
}

test sizing-worst-missing {a missing or doubled row, a row without a ratio and a run without rows fail} -body {
    set run [sizing_test::checked 4 8 0.1 0.5]
    set missing [sizing_test::without_row $run {ss_low 0}]
    set doubled [dict replace $run check [concat [dict get $run check] [lrange [dict get $run check] end end]]]
    set rows [dict get $run check]
    lset rows 0 [dict remove [lindex $rows 0] comp_over_pred]
    set no_ratio [dict replace $run check $rows]
    lmap bad [list $missing $doubled $no_ratio [dict remove $run check]] {
        sizing_test::error_of {sizing::rank_checked [list $bad] [sizing::check_points]}
    }
} -result {{CF 4 and CB 8 units have 0 check rows at ss_low, 0 C}\
    {CF 4 and CB 8 units have 2 check rows at ss_high_1v425, 65 C}\
    {CF 4 and CB 8 units have no comp_over_pred at tt, 0 C}\
    {CF 4 and CB 8 units have no check rows}}

test sizing-rank-none {no checked run, or no point to check at, fails} -body {
    list [sizing_test::error_of {sizing::rank_checked {} [sizing::check_points]}] \
        [sizing_test::error_of {sizing::rank_checked [list [sizing_test::checked 4 8 0.1 0.5]] {}}]
} -result {{no checked run to choose from} {no point to check CF 4 and CB 8 units at}}

# Of the runs on a band of 0.1 deg, (7, 5) cannot be built and (4, 4) lies
# off the band, so the line holds (8, 4) and (6, 3), in the order of choose.
test sizing-on-line {the runs checked are the buildable ones on the band, the search's choice first, at most the count} -body {
    set runs [list [sizing_test::run 6 3 0.05 0.5] [sizing_test::run 8 4 -0.1 0.1] \
                  [sizing_test::run 7 5 0 0] [sizing_test::run 4 4 0.2 0]]
    lmap order [list $runs [lreverse $runs]] {
        list [lmap run [sizing::on_line $order 0.1 6] {sizing_test::pair $run}] \
            [lmap run [sizing::on_line $order 0.1 1] {sizing_test::pair $run}] \
            [sizing_test::pair [sizing::choose $order 0.1]]
    }
} -result {{{{8 4} {6 3}} {{8 4}} {8 4}} {{{8 4} {6 3}} {{8 4}} {8 4}}}

test sizing-on-line-none {with no buildable run on the band the line is empty} -body {
    sizing::on_line [list [sizing_test::run 7 5 0 0] [sizing_test::run 6 3 0.5 0]] 0.1 6
} -result {}

# search

# Every buildable pair of CF 1 to 30 and CB 20 to 50 on the planes of the
# sizing-line-cf test, chosen by the same rule with the band of half a CB
# unit, 0.165 deg. By hand, the pairs nearest the line around CF = 11 are
# (10, 32), 42 units, phase -0.04 deg, magnitude 0.36 %; (11, 32) and
# (12, 32), 43 and 44 units, fill no grid; (13, 32) is 0.26 deg off; and
# (14, 31), 45 units, phase 0.03 deg, has magnitude -0.89 %. So (10, 32).
test sizing-search-exhaustive {the search on two planes finds the pair that an exhaustive choice finds} -body {
    set phase {-11.6 0.1 0.33}
    set magnitude {-1 -0.28 0.13}
    set all {}
    for {set cf 1} {$cf <= 30} {incr cf} {
        for {set cb 20} {$cb <= 50} {incr cb} {
            if {[sizing::buildable $cf $cb]} {
                lappend all [sizing_test::plane_run $phase $magnitude $cf $cb]
            }
        }
    }
    set search [sizing::search [list sizing_test::plane_run $phase $magnitude] 18 30]
    list [sizing_test::pair [dict get $search chosen]] [sizing_test::pair [sizing::choose $all 0.165]] \
        [format %.3f [dict get $search band_deg]] [expr {[llength [dict get $search runs]] <= 30}]
} -result {{10 32} {10 32} 0.165 1}

test sizing-search-budget {the search stops after its budget of runs} -body {
    set sizing_test::count 0
    sizing::search [list sizing_test::counted_run {-11.6 0.1 0.33} {-1 -0.28 0.13}] 18 5
    set sizing_test::count
} -result 5

test sizing-search-small-budget {a budget under the three first runs fails} -body {
    sizing_test::error_of {sizing::search [list sizing_test::plane_run {-11.6 0.1 0.33} {-1 -0.28 0.13}] 18 2}
} -result {a budget of 2 runs is less than the three that the first planes need}

# header and netlist

# The fixtures hold the header that signoff wrote at ss, 65 C and at each
# crossing of the cell-extracted study, at 0 C or 65 C.
foreach {corner temperature} {ss 65 ss_low 65 ff_high 0 ff_low_1v425 0 ss_high_1v425 65} {
    test sizing-header-$corner-$temperature "the header of $corner at $temperature C is the one that signoff writes" -body {
        set fixture [file join $sizing_test::root tests fixtures signoff_header_${corner}_$temperature.spice]
        set written [lrange [split [sizing_test::read_file $fixture] \n] 1 end]
        set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
        set written [lmap line $written {string map [list /opt/pdk/sky130A/libs.tech/combined $kit] [string trimright $line]}]
        set made [lmap line [split [sizing::header $corner $temperature] \n] {string trimright $line}]
        expr {$made eq $written ? "equal" : [list $made $written]}
    } -result equal
}

test sizing-header-corners {tt and ff take their own rescap files} -body {
    list [string match *res_typical__cap_typical__lin* [sizing::header tt 27]] \
        [string match *parameters_res_low* [sizing::header ff 0]]
} -result {1 1}

test sizing-header-bad {an unknown corner and a temperature that is no number fail} -body {
    list [sizing_test::error_of {sizing::header sf 27}] [sizing_test::error_of {sizing::header tt warm}]
} -result {{corner: sf is none of tt, ss, ff, ss_low, ff_high, ff_low_1v425, ss_high_1v425} {temp: warm is no number}}

test sizing-trim-netlist {the balun's compensation becomes CF from in and CB from on1, each of one MIM instance} -body {
    set text [sizing::trim_netlist [sizing::schematic] in]
    set body [dict get [operating_point::subcircuits $text] balun body]
    list [llength [lsearch -all $body *mim_compensation*]] [lsearch -all -inline -regexp $body {^xc[fb] }]
} -result [list 0 [list \
    "xcf op1 in sky130_fd_pr__cap_mim_m3_1 w=[sizing::mim_side cf_units] l=[sizing::mim_side cf_units]" \
    "xcb on1 vss sky130_fd_pr__cap_mim_m3_1 w=[sizing::mim_side cb_units] l=[sizing::mim_side cb_units]"]]

test sizing-trim-netlist-x {with CF from x its bottom plate goes to x} -body {
    set body [dict get [operating_point::subcircuits [sizing::trim_netlist [sizing::schematic] x]] balun body]
    lrange [lindex [lsearch -all -inline -regexp $body {^xcf }] 0] 0 2
} -result {xcf op1 x}

test sizing-trim-netlist-flat {a flat balun loses its MIM devices from in to op1 and from on1 to vss, pieces included} -body {
    set text [sizing::trim_netlist [sizing_test::read_file [file join $sizing_test::cases sizing_flat_balun.spice]] in]
    lmap line [dict get [operating_point::subcircuits $text] balun body] {lrange [split $line] 0 2}
} -result {{xc4 vss vss} {xd1 vcm vss} {r1 vdd on1} {xcf op1__2 in} {xcb on1 vss}}

test sizing-trim-netlist-none {a balun without compensation, or no balun, fails} -body {
    set uncomp [sizing_test::read_file [file join $sizing::root design balun balun_uncomp.spice]]
    list [sizing_test::error_of {sizing::trim_netlist [string map {balun_uncomp balun} $uncomp] in}] \
        [sizing_test::error_of {sizing::trim_netlist $uncomp in}]
} -result {{the balun has neither an instance of mim_compensation nor MIM devices from in to op1 and from on1 to vss}\
    {the netlist has no subcircuit balun}}

test sizing-trim-netlist-cell {an extracted compensation cell keeps its instance, dummies and wiring, and loses CF and CB} -body {
    set text "[sizing::schematic][sizing_test::read_file [file join $sizing_test::cases sizing_compensation_cell.spice]]"
    set subcircuits [operating_point::subcircuits [sizing::trim_netlist $text in]]
    set balun [dict get $subcircuits balun body]
    list [lsearch -all -inline $balun *mim_compensation] [lmap line [lsearch -all -inline -regexp $balun {^xc[fb] }] {lrange $line 0 2}] \
        [lmap line [dict get $subcircuits mim_compensation body] {lrange $line 0 2}]
} -result {{{xcompensation op1 in on1 vss vss mim_compensation}} {{xcf op1 in} {xcb on1 vss}}\
    {{x0 dummy dummy} {x13 dummy dummy} {cw0 top1 top2} {cw1 bottom1 top2} {cw2 bottom1 bottom2}}}

test sizing-trim-netlist-cell-short {an extracted compensation cell without the MIM devices of CB fails} -body {
    set cell [sizing_test::read_file [file join $sizing_test::cases sizing_compensation_cell.spice]]
    set cell [regsub -all -line {^X[0-9]+ (top2 bottom2|bottom2 top2) .*$} $cell {}]
    sizing_test::error_of {sizing::trim_netlist "[sizing::schematic]$cell" in}
} -result {the subcircuit of mim_compensation has 4 MIM devices from top1 to bottom1 and 0 from top2 to bottom2, and the trim needs both}

test sizing-check-found {the check leaves the trim's CF from x out of Cx, and keeps any other MIM on x} -body {
    set from_x [sizing::trim_netlist [sizing::schematic] x]
    set from_in [sizing::trim_netlist [sizing::schematic] in]
    set other [string map {"\nxcb " "\nxmim_x x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5\nxcb "} $from_x]
    lmap text [list $from_x $from_in $other] {
        list [lmap device [dict get [balance::fingers $text balun] capacitors] {dict get $device path}] \
            [lmap device [dict get [sizing::check_found $text] capacitors] {dict get $device path}]
    }
} -result {{xdut.xcf {}} {{} {}} {{xdut.xcf xdut.xmim_x} xdut.xmim_x}}

# options

test sizing-options {defaults, and the file of the CF from x study} -body {
    set in [sizing::options {}]
    set x [sizing::options {-cf_node x -runs 12 -candidates 1}]
    list [dict get $in corner] [dict get $in temp] [dict get $in runs] [dict get $in candidates] \
        [file tail [dict get $in sizes]] [file tail [file dirname [dict get $in sizes]]] \
        [file tail [dict get $x sizes]] [dict get $x runs] [dict get $x candidates]
} -result {tt 27 30 6 sizes.tcl balun sizes_cf_x.tcl 12 1}

test sizing-options-bad {an unknown option, a CF node, a run count under three, a candidate count under one and a lone option fail} -body {
    lmap arguments {{-seed 1} {-cf_node vcm} {-runs 2} {-candidates 0} {-candidates two} {-candidates 1.5} {-corner}} {
        lindex [split [sizing_test::error_of {sizing::options $arguments}] :] 0
    }
} -result {{-seed is no option; the options are -corner, -temp, -netlist, -cf_node, -sizes, -runs, -candidates}\
    cf_node runs candidates candidates candidates usage}

# sizes file

proc sizing_test::example_sizes {} {
    return [dict create corner tt temp 27 cf_node in \
                prediction {{frequency_mhz 50 eq_2_6_deg 0.4143} {frequency_mhz 850 eq_2_6_deg 7.042}} \
                check {{corner tt temp 0 conv_phase_deg 1.126}} \
                mim_compensation {unit_side 1 units {11 34} columns 9}]
}

test sizing-sizes-written {the sizes file says in its first line that it is generated, and reads back} -body {
    set path [sizing::write_sizes [file join $sizing_test::scratch sizes.tcl] "from a test" [sizing_test::example_sizes]]
    set first [lindex [split [sizing_test::read_file $path] \n] 0]
    set read [sizing::read_sizes $path]
    set same [expr {[dict keys $read] eq [dict keys [sizing_test::example_sizes]]}]
    dict for {key value} [sizing_test::example_sizes] {
        if {[list {*}[dict get $read $key]] ne [list {*}$value]} {
            set same 0
        }
    }
    list $first $same
} -result {{# generated by scripts/size_balun.tcl from a test} 1}

test sizing-sizes-missing {a missing sizes file fails} -body {
    sizing_test::error_of {sizing::read_sizes [file join $sizing_test::scratch no_such_sizes.tcl]}
} -match glob -result {sizes: missing file */no_such_sizes.tcl}

test sizing-sizes-garbled {a sizes file cut off inside an entry fails} -body {
    sizing_test::error_of {sizing::read_sizes [file join $sizing_test::cases sizing_sizes_garbled.tcl]}
} -match glob -result {sizes: */sizing_sizes_garbled.tcl is no dict of keys and values}

test sizing-sizes-incomplete {a sizes file without columns, or with two odd counts, fails} -body {
    set sizes [sizing_test::example_sizes]
    dict set sizes mim_compensation {unit_side 1 units {11 34}}
    set short [sizing::write_sizes [file join $sizing_test::scratch short.tcl] "from a test" $sizes]
    dict set sizes mim_compensation {unit_side 1 units {11 33} columns 4}
    set odd [sizing::write_sizes [file join $sizing_test::scratch odd.tcl] "from a test" $sizes]
    list [sizing_test::error_of {sizing::read_sizes $short}] [sizing_test::error_of {sizing::read_sizes $odd}]
} -match glob -result {{sizes: the entry for mim_compensation in */short.tcl has no columns} {units: 11 and 33 are odd counts*}}

# The end of a run whose chosen pair has the given worst ratio, with the
# figures of the committed file at tt, 27 C elsewhere.
proc sizing_test::finish {worst path} {
    set chosen [lindex [sizing::rank_checked [list [sizing_test::checked 4 8 -0.22 $worst]] [sizing::check_points]] 0]
    set trimmed [sizing::rounded_dict [dict remove $chosen check]]
    set sizes [dict create corner tt temp 27 cf_node in netlist schematic \
                   operating_point {cx_ff 57.42 wiring_ff 0 capacitors_ff 0 fingers_on_x 52 gm_ms 6.323\
                       gmb_over_gm 0.123 cgd_ff 12.69 overlap_x_ff 28.79 uncomp_phase_deg -3.18 pred_deg 2.78\
                       uncomp_over_pred 1.144} \
                   unit_ff 2.645 prediction {{frequency_mhz 850 eq_2_6_deg 2.78 eq_2_10_deg 1.23}} \
                   first_order {cf_units 11 cb_units 11 conv_phase_deg 0.12 conv_mag_pct -1.46} \
                   trimmed $trimmed trim_runs 12 band_deg 0.1 candidates [list $trimmed] check [dict get $chosen check] \
                   mim_compensation {unit_side 1 units {4 8} columns 4}]
    return [sizing::finish $path "from a test" $sizes $chosen 1 {1.0 2.0}]
}

test sizing-finish-limit {a worst ratio just past 1 leaves the sizes file as it was and names its point, one just under 1 writes it} -body {
    set past [sizing::write_file [file join $sizing_test::scratch finish_past.tcl] "# left alone\n"]
    set under [file join $sizing_test::scratch finish_under.tcl]
    file delete $under
    list [sizing_test::error_of {sizing_test::finish 1.0001 $past}] [sizing_test::read_file $past] \
        [dict get [sizing_test::finish 0.9999 $under] trimmed worst_comp_over_pred] \
        [dict get [sizing::read_sizes $under] mim_compensation units]
} -match glob -output * -result [list \
    "CF 4 and CB 8 units, the best of 1 checked, give comp_over_pred 1.0001 at ss, 65 C, more than 1.0,\
        so */finish_past.tcl is not written" \
    "# left alone\n" 0.9999 {4 8}]

test sizing-sizes-committed {the committed sizes give mim_compensation its parameters} -body {
    set sizes [sizing::read_sizes [file join $sizing::root design balun sizes.tcl]]
    set cell [keaprim::read_cell [file join $sizing::root cells mim_compensation.tcl]]
    list [expr {[dict remove $cell generator] eq [dict get $sizes mim_compensation]}] \
        [string match "# generated by scripts/size_balun.tcl *" \
             [lindex [split [sizing_test::read_file [file join $sizing::root design balun sizes.tcl]] \n] 0]]
} -result {1 1}

# read_cell

test read-cell-plain {a cell file without sizes is read as it stands} -body {
    keaprim::read_cell [file join $sizing_test::cases sizing_plain.tcl]
} -result {generator mimarray unit_side 1 units {3 2} columns 5}

test read-cell-sizes {a cell file with sizes takes the entry of its own name} -body {
    keaprim::read_cell [file join $sizing_test::cases sizing_cell.tcl]
} -result {generator mimarray unit_side 1 units {4 2} columns 3}

foreach {case message} {
    bad_sizes_missing {sizes: missing file */tests/cases/no_such_sizes.tcl}
    bad_sizes_garbled {sizes: */tests/cases/sizing_sizes_garbled.tcl is no dict of keys and values}
    bad_sizes_entry {sizes: tests/cases/sizing_sizes.tcl has no entry for bad_sizes_entry}
    bad_sizes_twice {sizes: units is set both in */bad_sizes_twice.tcl and in tests/cases/sizing_sizes.tcl}
} {
    test read-cell-$case "read_cell refuses $case and names sizes" -body {
        sizing_test::error_of {keaprim::read_cell [file join $sizing_test::cases $case.tcl]}
    } -match glob -result $message
}

test read-cell-garbled {a cell file that is no dict, or sets a key twice, fails} -body {
    set garbled [sizing::write_file [file join $sizing_test::scratch garbled_cell.tcl] "generator mimarray\nunits\n"]
    set twice [sizing::write_file [file join $sizing_test::scratch twice_cell.tcl] \
                   "generator mimarray\nunits {4 2}\nunits {6 3}\n"]
    list [sizing_test::error_of {keaprim::read_cell $garbled}] [sizing_test::error_of {keaprim::read_cell $twice}]
} -match glob -result {{cell: */garbled_cell.tcl is no dict of keys and values} {cell: */twice_cell.tcl sets a key twice}}

# Builds a bad cell file in magic, in a folder of its own; returns the
# exit status, whether the named parameter leads the message, and whether
# anything was written.
proc sizing_test::build {case parameter} {
    variable root
    variable scratch
    set folder [file join $scratch build_$case]
    file delete -force $folder
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(CELL) $case
    set ::env(CELLS) [file join $root tests cases]
    set ::env(BUILD) $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root scripts build_cell.tcl] \
            2> [file join $scratch stderr.txt] > /dev/null
    }]
    unset ::env(CELL) ::env(CELLS) ::env(BUILD)
    set lines [split [read_file [file join $scratch stderr.txt]] \n]
    set named [expr {[lsearch -glob $lines "$case: $parameter: *"] >= 0}]
    return [list $status $named [file exists $folder]]
}

foreach {case parameter} {
    bad_sizes_missing sizes bad_sizes_garbled sizes bad_sizes_entry sizes bad_sizes_twice sizes
    bad_sizes_odd units
} {
    test build-$case "the build of $case stops, names $parameter and writes nothing" -constraints magic -body {
        sizing_test::build $case $parameter
    } -result {1 1 0}
}

# ngspice

# A corner whose MIM side grows by more than the nominal 0.15 um: at ss,
# cap high, ca is 2.23 fF/um2 and dw 0.245 um, so a unit is
# 2.23 x (1 + 0.245)^2 = 3.45656 fF and 11 units 38.0222 fF.
test sizing-ngspice-one-instance {one instance of the trim's side has the capacitance of 11 unit instances at ss} -constraints ngspice -body {
    set folder [file join $sizing_test::scratch one_instance]
    file delete -force $folder
    set lines [list "* one instance against units" ".include header.spice" ".param units=11" \
                   "xone a 0 sky130_fd_pr__cap_mim_m3_1 w=[sizing::mim_side units] l=[sizing::mim_side units]"]
    set sum {}
    for {set index 1} {$index <= 11} {incr index} {
        lappend lines "xu$index b 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1"
        lappend sum "@c.xu$index.c1\[capacitance\]"
    }
    lappend lines "va a 0 dc 0" "vb b 0 dc 0" ".control" "op" \
        "let one = @c.xone.c1\[capacitance\] * 1e15" "let units = ([join $sum { + }]) * 1e15" \
        {echo "one = $&one"} {echo "units = $&units"} ".endc" ".end"
    sizing::write_file [file join $folder header.spice] [sizing::header ss 27]
    set figures [operating_point::read_log [sizing::run_batch $folder "[join $lines \n]\n"]]
    lmap name {one units} {expr {abs([operating_point::value $figures $name] - 38.0222) < 0.001}}
} -result {1 1}

# The netlist that the committed sizes were made from: the schematic, the
# balun on its extracted cells, or both blocks extracted from their layouts,
# which scripts/cell_extracted.tcl writes when they are missing.
proc sizing_test::committed_netlist {sizes} {
    set netlist [dict get $sizes netlist]
    if {$netlist eq "schematic"} {
        return [sizing::schematic]
    }
    set writers {build/cell_extracted/trim.spice {} build/layout/trim.spice -layout}
    if {![dict exists $writers $netlist]} {
        error "the committed sizes come from $netlist, which no script here writes"
    }
    set path [file join $sizing::root $netlist]
    if {![file exists $path]} {
        exec tclsh [file join $sizing::root scripts cell_extracted.tcl] {*}[dict get $writers $netlist] 2>@1
    }
    return [operating_point::read_text $path]
}

test sizing-ngspice-operating-point {the operating point at tt, 27 C gives the Cx, gm and overlap of the committed sizes} -constraints ngspice -body {
    set folder [file join $sizing_test::scratch operating_point]
    file delete -force $folder
    set sizes [sizing::read_sizes [file join $sizing::root design balun sizes.tcl]]
    set point [sizing::operating_point $folder [sizing::header tt 27] [sizing_test::committed_netlist $sizes]]
    set committed [dict get $sizes operating_point]
    lmap name {cx_ff gm_ms overlap_x_ff fingers_on_x} {
        expr {abs([dict get $point $name] - [dict get $committed $name]) <= 0.001 * abs([dict get $committed $name])}
    }
} -result {1 1 1 1}

# A unit is 2.645 fF at tt, so each instance of the trim has 2.645 fF for
# each unit of the committed counts.
test sizing-ngspice-session {one ngspice runs two pairs of the trim on the committed netlist, the committed one as committed} -constraints ngspice -body {
    set folder [file join $sizing_test::scratch session]
    file delete -force $folder
    set sizes [sizing::read_sizes [file join $sizing::root design balun sizes.tcl]]
    lassign [sizing_test::pair [dict get $sizes first_order]] first_cf first_cb
    lassign [sizing_test::pair [dict get $sizes trimmed]] cf cb
    sizing::open_session $folder [sizing::header tt 27] [sizing::trim_netlist [sizing_test::committed_netlist $sizes] in] \
        $first_cf $first_cb
    try {
        set first [sizing::simulate $first_cf $first_cb]
        set trimmed [sizing::simulate $cf $cb]
        set runs [dict get $sizing::session runs]
    } finally {
        sizing::close_session
    }
    list $runs [expr {abs([dict get $trimmed cf_ff] - 2.645 * $cf) < 0.01}] \
        [expr {abs([dict get $trimmed cb_ff] - 2.645 * $cb) < 0.01}] \
        [expr {abs([dict get $trimmed conv_phase_deg] - [dict get $sizes trimmed conv_phase_deg]) < 0.001}] \
        [expr {abs([dict get $first conv_phase_deg] - [dict get $sizes first_order conv_phase_deg]) < 0.001}]
} -result {2 1 1 1 1}

# The trim at the cell's own counts must see what the balance bench sees
# on the balun with the cell, wiring included, or the check would judge
# another circuit than signoff does.
test sizing-ngspice-cell-check {the check of the trim with an extracted cell at its counts equals the balance bench on the balun with it} -constraints ngspice -body {
    set folder [file join $sizing_test::scratch cell_check]
    file delete -force $folder
    set text "[sizing::schematic][sizing_test::read_file [file join $sizing_test::cases sizing_compensation_cell.spice]]"
    sizing::write_file [file join $folder bench header.spice] [sizing::header ss 65]
    sizing::write_file [file join $folder bench netlist.spice] $text
    set found [balance::fingers $text balun]
    set log [sizing::run_batch [file join $folder bench] [balance::deck header.spice netlist.spice balun $found]]
    set bench [operating_point::value [operating_point::read_log $log] conv_phase_deg]
    set check [sizing::check [file join $folder check] ss 65 [sizing::trim_netlist $text in] 4 8]
    list [expr {abs([dict get $check conv_phase_deg] - $bench) < 1e-4}] [expr {abs($bench) > 1e-3}]
} -result {1 1}

test sizing-ngspice-error {an ngspice error line fails the run} -constraints ngspice -body {
    set folder [file join $sizing_test::scratch session_error]
    file delete -force $folder
    sizing::open_session $folder [sizing::header tt 27] [sizing::trim_netlist [sizing::schematic] in] 18 18
    try {
        set message [sizing_test::error_of {sizing::session_lines {"let broken = no_such_vector + 1"} broken}]
    } finally {
        sizing::close_session
    }
    set message
} -match glob -result {ngspice in *session_error: Error*no_such_vector*}

test sizing-committed-netlist-unknown {committed sizes from a netlist that no script writes are refused} -body {
    sizing_test::committed_netlist [dict create netlist /tmp/elsewhere.spice]
} -returnCodes error -result {the committed sizes come from /tmp/elsewhere.spice, which no script here writes}

cleanupTests
