package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] balance.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                      sky130A libs.tech combined]
    variable cell mim_compensation
    variable model sky130_fd_pr__cap_mim_m3_1
    variable unit_side 1
    variable frequency 850e6
    variable frequencies {50e6 250e6 450e6 650e6 850e6}
    # The fet, resistor and capacitor parameters, the rescap file and vdd of
    # each corner as signoff's header names them. The crossings keep their
    # names from signoff/crossings.toml.
    variable corners {
        tt {fet tt res nom cap nom rescap res_typical__cap_typical vdd 1.5}
        ss {fet ss res high cap high rescap res_high__cap_high vdd 1.5}
        ff {fet ff res low cap low rescap res_low__cap_low vdd 1.5}
        ss_low {fet ss res low cap low rescap res_low__cap_low vdd 1.5}
        ff_high {fet ff res high cap high rescap res_high__cap_high vdd 1.5}
        ff_low_1v425 {fet ff res low cap low rescap res_low__cap_low vdd 1.425}
        ss_high_1v425 {fet ss res high cap high rescap res_high__cap_high vdd 1.425}
    }
    variable points {{tt 0} {tt 65} {ss 0} {ss 65} {ff 0} {ff 65}}
    variable crossings {ss_low ff_high ff_low_1v425 ss_high_1v425}
    variable ratio_limit 1.0
    variable design {design/balun/balun.spice design/balun/balun_uncomp.spice design/bias/bias_tree.spice}
}
lappend auto_path [file join $sizing::root lib]
package require keaprim

proc sizing::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# netlist

# The kit's continuous models at a corner, as signoff writes them.
proc sizing::header {corner temperature} {
    variable kit
    variable corners
    if {![dict exists $corners $corner]} {
        error "corner: $corner is none of [join [dict keys $corners] {, }]"
    }
    if {![string is double -strict $temperature]} {
        error "temp: $temperature is no number"
    }
    dict with corners $corner {}
    set lines [list "* $corner temp=$temperature"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach name [list parameters_fet_$fet parameters_res_$res parameters_cap_$cap \
                      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $name.spice]"
    }
    lappend lines ".include [file join $kit corners $fet.spice]" \
        ".include [file join $kit corners $fet specialized_cells.spice]" \
        ".include [file join $kit rescap $rescap.spice]" \
        ".include [file join $kit rescap ${rescap}__lin.spice]" \
        ".option seed=1" ".temp $temperature" ".param vdd=$vdd"
    return "[join $lines \n]\n"
}

# Every library cell's subcircuit but the compensation's, which the trim
# draws itself and which may wait for this script's own sizes file, and
# the balun's and the bias tree's.
proc sizing::schematic {} {
    variable root
    variable cell
    variable design
    set text {}
    foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
        set name [file rootname [file tail $path]]
        if {$name eq $cell} {
            continue
        }
        set params [keaprim::read_cell $path]
        set generator [dict get $params generator]
        set p [keaprim::${generator}_check [dict remove $params generator]]
        append text [keaprim::spice::text [keaprim::${generator}_spice $name $p]]
    }
    foreach path $design {
        append text [operating_point::read_text [file join $root $path]]
    }
    return $text
}

# A subcircuit dict written back as SPICE text.
proc sizing::subcircuit_text {subcircuits} {
    set lines {}
    dict for {name subcircuit} $subcircuits {
        lappend lines ".subckt $name [join [dict get $subcircuit ports]]" \
            {*}[dict get $subcircuit body] ".ends $name"
    }
    return "[join $lines \n]\n"
}

# Side of one MIM instance that has the capacitance of the number of units
# in the named parameter at every corner, because the kit's model is area
# only and grows each side by sw_cap_mim_dw.
proc sizing::mim_side {parameter} {
    variable unit_side
    return "{sqrt($parameter)*($unit_side+sw_cap_mim_dw*1e6)-sw_cap_mim_dw*1e6}"
}

# The netlist with the balun's compensation made two MIM instances whose
# unit counts are the parameters cf_units and cb_units, CF from the node
# given to op1. The compensation is either one instance of the cell or, in
# a flat extracted balun, every MIM device from in to op1 and from on1 to
# vss.
#
# An instance of the cell whose extracted subcircuit the netlist holds
# stays, without the cell's MIM devices of CF and CB, so that the cell's
# dummies and wiring load the balun's nets in the trim as they do in the
# balance bench. They are those of the cell at the counts that it was
# extracted with.
proc sizing::trim_netlist {text cf_node} {
    variable cell
    variable model
    set subcircuits [operating_point::subcircuits $text]
    if {![dict exists $subcircuits balun]} {
        error "the netlist has no subcircuit balun"
    }
    set body {}
    set cf {}
    set cb {}
    foreach line [dict get $subcircuits balun body] {
        set words [regexp -all -inline {\S+} $line]
        set positional [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set name [lindex $positional end]
        set nets [lrange $positional 0 end-1]
        if {$name eq $cell && [llength $nets] == 5} {
            lassign $nets top1 bottom1 top2 bottom2
            set cf [list $top1 $bottom1]
            set cb [list $top2 $bottom2]
            if {[dict exists $subcircuits $cell]} {
                dict set subcircuits $cell body [cell_remainder [dict get $subcircuits $cell]]
                lappend body $line
            }
            continue
        }
        if {$name eq $model && [llength $nets] == 2} {
            lassign $nets a b
            if {[lsort [list [net_name $a] [net_name $b]]] eq {in op1}} {
                set cf [expr {[net_name $a] eq "op1" ? [list $a $b] : [list $b $a]}]
                continue
            }
            if {[lsort [list [net_name $a] [net_name $b]]] eq {on1 vss}} {
                set cb [expr {[net_name $a] eq "on1" ? [list $a $b] : [list $b $a]}]
                continue
            }
        }
        lappend body $line
    }
    if {$cf eq {} || $cb eq {}} {
        error "the balun has neither an instance of $cell nor MIM devices from in to op1 and from on1 to vss"
    }
    if {$cf_node eq "x"} {
        lset cf 1 x
    }
    lappend body "xcf [join $cf] $model w=[mim_side cf_units] l=[mim_side cf_units]" \
        "xcb [join $cb] $model w=[mim_side cb_units] l=[mim_side cb_units]"
    dict set subcircuits balun body $body
    return [subcircuit_text $subcircuits]
}

# The body of the compensation's subcircuit without the MIM devices
# between its first two ports and between its next two, CF and CB. A cell
# that has no such device for either fails.
proc sizing::cell_remainder {subcircuit} {
    variable cell
    variable model
    lassign [dict get $subcircuit ports] top1 bottom1 top2 bottom2
    set pairs [list [lsort [list $top1 $bottom1]] [lsort [list $top2 $bottom2]]]
    set removed {0 0}
    set body {}
    foreach line [dict get $subcircuit body] {
        set positional [lsearch -all -inline -not [lrange [regexp -all -inline {\S+} $line] 1 end] *=*]
        if {[lindex $positional end] eq $model && [llength $positional] == 3} {
            set index [lsearch -exact $pairs [lsort [lmap net [lrange $positional 0 1] {net_name $net}]]]
            if {$index >= 0} {
                lset removed $index [expr {[lindex $removed $index] + 1}]
                continue
            }
        }
        lappend body $line
    }
    if {0 in $removed} {
        error "the subcircuit of $cell has [lindex $removed 0] MIM devices from $top1 to $bottom1\
            and [lindex $removed 1] from $top2 to $bottom2, and the trim needs both"
    }
    return $body
}

# a net without its piece suffix after resistance extraction
proc sizing::net_name {net} {
    return [regsub {__.*$} $net {}]
}

# units

# CF = CB = Cx/2 to the nearest whole unit, a half unit rounding up.
proc sizing::first_order {cx_ff unit_ff} {
    if {![string is double -strict $cx_ff] || $cx_ff <= 0} {
        error "Cx of $cx_ff fF is no positive capacitance"
    }
    set units [expr {int(floor($cx_ff / 2 / $unit_ff + 0.5))}]
    if {$units < 1} {
        error "Cx/2 of [format %.3f [expr {$cx_ff / 2}]] fF is less than half a unit of $unit_ff fF"
    }
    return $units
}

# The column count of a mimarray that holds CF and CB, or an error when
# mimarray cannot build them. The grid may be at most twice as long as it
# is wide, counted in units, because a strip spreads the units of each
# capacitor over a long gradient; of the grids that the total fills, the
# squarest is taken, and of two equally square ones the wider, whose
# pitch across is the shorter.
proc sizing::columns {cf cb} {
    variable unit_side
    set total [expr {$cf + $cb}]
    set best {}
    set message "units: $cf and $cb make $total units, which fill no grid at most twice as long as wide"
    for {set columns $total} {$columns >= 1} {incr columns -1} {
        if {$total % $columns} {
            continue
        }
        set rows [expr {$total / $columns}]
        if {max($rows, $columns) > 2 * min($rows, $columns)} {
            continue
        }
        if {[catch {keaprim::mimarray_check [list unit_side $unit_side units [list $cf $cb] columns $columns]} \
                 message]} {
            continue
        }
        if {$best eq {} || abs($rows - $columns) < abs($total / $best - $best)} {
            set best $columns
        }
    }
    if {$best eq {}} {
        error $message
    }
    return $best
}

proc sizing::buildable {cf cb} {
    return [expr {$cf >= 1 && $cb >= 1 && ![catch {columns $cf $cb}]}]
}

# ngspice

# Runs a deck in batch in its own folder with one thread; returns the log.
proc sizing::run_batch {folder deck} {
    write_file [file join $folder .spiceinit] [operating_point::spice_init]
    write_file [file join $folder deck.spice] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice > run.out 2> run.err}]
    cd $here
    if {$status} {
        error "ngspice failed on [file join $folder deck.spice], see run.err"
    }
    return [file join $folder run.out]
}

# The operating point of balun_uncomp and its uncompensated phase error at
# 850 MHz, with Cx, gm, gmb/gm, the Cgd of M1 and the gate overlap on x
# of the fingers outside the pair, which equation 2-6 leaves out.
proc sizing::operating_point {folder header netlist} {
    write_file [file join $folder header.spice] $header
    write_file [file join $folder netlist.spice] $netlist
    set found [balance::fingers $netlist balun_uncomp]
    set log [run_batch $folder [balance::deck header.spice netlist.spice balun_uncomp $found]]
    set figures [operating_point::read_log $log]
    set point [operating_point::figures $found $figures xdut.x [dict get $found wiring]]
    set ratio [balance::figures uncomp $found $log]
    return [dict create cx_ff [expr {[dict get $point cx] * 1e15}] \
                wiring_ff [expr {[dict get $point wiring] * 1e15}] \
                capacitors_ff [expr {[dict get $point capacitors] * 1e15}] \
                gm_ms [expr {[dict get $point gm] * 1e3}] gmb_over_gm [dict get $point gmb_over_gm] \
                cgd_ff [expr {[dict get $point cgd] * 1e15}] overlap_x_ff [expr {[dict get $point overlap] * 1e15}] \
                fingers_on_x [dict get $point fingers] \
                uncomp_phase_deg [operating_point::value $figures conv_phase_deg] \
                pred_deg [dict get $ratio pred_deg] uncomp_over_pred [dict get $ratio uncomp_over_pred]]
}

# Equation 2-6 and the equation 2-10 term at each frequency of the band.
proc sizing::prediction {point} {
    variable frequencies
    set cx [expr {[dict get $point cx_ff] * 1e-15}]
    set gm [expr {[dict get $point gm_ms] * 1e-3}]
    set cgd [expr {[dict get $point cgd_ff] * 1e-15}]
    set rows {}
    foreach frequency $frequencies {
        lappend rows [dict create frequency_mhz [expr {round($frequency / 1e6)}] \
                          eq_2_6_deg [operating_point::predicted_deg $cx $gm $frequency] \
                          eq_2_10_deg [operating_point::gate_drain_deg $cgd $gm $frequency]]
    }
    return $rows
}

# The trim deck: the balun with CF and CB of cf_units and cb_units, the ac
# bench's elements and no control block, for one ngspice in pipe mode.
proc sizing::trim_deck {header netlist cf cb} {
    return "[join [list "* trim of CF and CB" ".include $header" ".include $netlist" \
        ".param cf_units=$cf cb_units=$cb" {*}[operating_point::bench_elements $sizing::root balun] \
        ".end"] \n]\n"
}

# One ngspice serves every run of a search: each run sets the unit counts,
# resets the circuit and prints the converter's phase and magnitude error
# at 850 MHz and the capacitance of both instances.
proc sizing::open_session {folder header netlist cf cb} {
    write_file [file join $folder .spiceinit] [operating_point::spice_init]
    write_file [file join $folder header.spice] $header
    write_file [file join $folder netlist.spice] $netlist
    write_file [file join $folder deck.spice] [trim_deck header.spice netlist.spice $cf $cb]
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -p deck.spice 2>@1" r+]
    cd $here
    fconfigure $channel -buffering line
    variable session [dict create channel $channel folder $folder runs 0]
    session_lines {} loaded
}

# Sends lines and returns what ngspice printed up to the mark; an error
# line or the end of ngspice fails.
proc sizing::session_lines {lines mark} {
    variable session
    set channel [dict get $session channel]
    foreach line $lines {
        puts $channel $line
    }
    puts $channel "echo $mark"
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            catch {close $channel}
            error "ngspice ended before $mark in [dict get $session folder]"
        }
        if {[string trim $line] eq $mark} {
            break
        }
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice in [dict get $session folder]: $line"
        }
        lappend output $line
    }
    return $output
}

proc sizing::close_session {} {
    variable session
    set channel [dict get $session channel]
    puts $channel quit
    catch {close $channel}
}

# Runs one pair of unit counts; returns the counts, conv_phase_deg,
# conv_mag_pct and the two capacitances in fF.
proc sizing::simulate {cf cb} {
    variable session
    variable frequency
    dict incr session runs
    set index [dict get $session runs]
    set lines [list "alterparam cf_units=$cf" "alterparam cb_units=$cb" reset \
                   {*}[operating_point::converter_phase_lines $frequency] \
                   "let conv_mag_pct = 200 * (mag(v(xdut.op1)) - mag(v(xdut.on1))) / (mag(v(xdut.op1)) + mag(v(xdut.on1)))" \
                   {echo "conv_mag_pct = $&conv_mag_pct"}]
    foreach name {cf cb} {
        lappend lines "let ${name}_ff = @c.xdut.x$name.c1\[capacitance\] * 1e15" \
            "echo \"${name}_ff = \$&${name}_ff\""
    }
    set output [session_lines $lines run_$index]
    set log [write_file [file join [dict get $session folder] run_$index.out] "[join $output \n]\n"]
    set figures [operating_point::read_log $log]
    set result [dict create cf_units $cf cb_units $cb]
    foreach name {conv_phase_deg conv_mag_pct cf_ff cb_ff} {
        dict set result $name [operating_point::value $figures $name]
    }
    return $result
}

# trim search

# The plane value = a + b CF + c CB that fits the runs by least squares.
proc sizing::plane {runs name} {
    set sums [lrepeat 3 [lrepeat 4 0.0]]
    foreach run $runs {
        set row [list 1.0 [dict get $run cf_units] [dict get $run cb_units] [dict get $run $name]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                lset sums $i $j [expr {[lindex $sums $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    # Gaussian elimination with partial pivoting on the normal equations
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $sums $row $column]) > abs([lindex $sums $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $sums $pivot $column]) < 1e-9} {
            error "the runs leave the plane of $name undetermined"
        }
        set swap [lindex $sums $pivot]
        lset sums $pivot [lindex $sums $column]
        lset sums $column $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $sums $row $column] / [lindex $sums $column $column]}]
            for {set j $column} {$j < 4} {incr j} {
                lset sums $row $j [expr {[lindex $sums $row $j] - $factor * [lindex $sums $column $j]}]
            }
        }
    }
    return [lmap i {0 1 2} {expr {[lindex $sums $i 3] / [lindex $sums $i $i]}}]
}

# The runs nearest to a point of CF and CB, at most count of them.
proc sizing::nearest {runs point count} {
    lassign $point cf cb
    set ranked [lsort -real -index 0 [lmap run $runs {
        list [expr {hypot([dict get $run cf_units] - $cf, [dict get $run cb_units] - $cb)}] $run
    }]]
    return [lmap item [lrange $ranked 0 [expr {$count - 1}]] {lindex $item 1}]
}

# CB on the line of zero phase error for a CF.
proc sizing::line_cb {phase cf} {
    lassign $phase a b c
    if {$c == 0} {
        error "CB does not move the phase error"
    }
    return [expr {-($a + $b * $cf) / $c}]
}

# The CF of least magnitude error on the line of zero phase error, among
# the CF counts up to the most whose line CB is one unit or more.
proc sizing::line_cf {phase magnitude most} {
    lassign $magnitude p q r
    set best {}
    for {set cf 1} {$cf <= $most} {incr cf} {
        set cb [line_cb $phase $cf]
        if {$cb < 1} {
            continue
        }
        set error [expr {abs($p + $q * $cf + $r * $cb)}]
        if {$best eq {} || $error < $best_error} {
            set best $cf
            set best_error $error
        }
    }
    if {$best eq {}} {
        error "no CF up to $most units has a CB of one unit or more on the line of zero phase error"
    }
    return $best
}

# Buildable pairs around the line point of a CF: for the CF and the counts
# up to reach either side of it, the nearest buildable CB below the line
# and the nearest above it, each at most three units away.
proc sizing::candidates {phase cf reach} {
    set pairs {}
    for {set count [expr {max(1, $cf - $reach)}]} {$count <= $cf + $reach} {incr count} {
        set cb [line_cb $phase $count]
        foreach start [list [expr {int(floor($cb))}] [expr {int(floor($cb)) + 1}]] \
            way {-1 1} {
            for {set offset 0} {$offset < 3} {incr offset} {
                set pair [list $count [expr {$start + $way * $offset}]]
                if {[buildable {*}$pair]} {
                    lappend pairs $pair
                    break
                }
            }
        }
    }
    return $pairs
}

# The search for the least phase error at 850 MHz. Phase error alone is
# met along a line of CF and CB, so a run counts as on the line when its
# phase error is within half the phase step of one CB unit, and of those
# the one with the least magnitude error at 850 MHz is taken, then the one
# with CB - CF least, then the smaller CF. When no buildable run is on the
# line, the least phase error decides.
#
# Planes of phase and magnitude error fitted to the runs nearest the
# current point give the CF of least magnitude error on the line, and the
# buildable pairs around it are run. When they are all run and none is on
# the line, the window of CF widens by one count, up to max_reach. The
# command runs one pair of unit counts; the search stops after budget runs.
proc sizing::search {command first budget {most_factor 4} {max_reach 8}} {
    set step [expr {max(2, $first / 4)}]
    set runs {}
    foreach pair [list [list $first $first] [list [expr {$first + $step}] $first] \
                      [list $first [expr {$first + $step}]]] {
        if {[llength $runs] < $budget} {
            lappend runs [{*}$command {*}$pair]
        }
    }
    if {[llength $runs] < 3} {
        error "a budget of $budget runs is less than the three that the first planes need"
    }
    set point [list $first $first]
    set reach 2
    while {[llength $runs] < $budget} {
        set near [nearest $runs $point 6]
        set phase [plane $near conv_phase_deg]
        set cf [line_cf $phase [plane $near conv_mag_pct] [expr {$most_factor * $first}]]
        set point [list $cf [line_cb $phase $cf]]
        set done [lmap run $runs {list [dict get $run cf_units] [dict get $run cb_units]}]
        set fresh [lmap pair [candidates $phase $cf $reach] {expr {$pair in $done ? [continue] : $pair}}]
        if {$fresh eq {}} {
            set band [expr {abs([lindex $phase 2]) / 2}]
            if {![catch {choose $runs $band} chosen] && abs([dict get $chosen conv_phase_deg]) <= $band
                || $reach >= $max_reach} {
                break
            }
            incr reach
            continue
        }
        foreach pair $fresh {
            if {[llength $runs] >= $budget} {
                break
            }
            lappend runs [{*}$command {*}$pair]
        }
    }
    set phase [plane [nearest $runs $point 6] conv_phase_deg]
    set band [expr {abs([lindex $phase 2]) / 2}]
    return [dict create runs $runs band_deg $band chosen [choose $runs $band]]
}

proc sizing::on_band {run band} {
    return [expr {abs([dict get $run conv_phase_deg]) <= $band + 1e-9}]
}

proc sizing::choose {runs band} {
    set built [lmap run $runs {
        expr {[buildable [dict get $run cf_units] [dict get $run cb_units]] ? $run : [continue]}
    }]
    if {$built eq {}} {
        error "no run of the search has unit counts that mimarray can build"
    }
    set ranked {}
    foreach run $built {
        set phase [expr {abs([dict get $run conv_phase_deg])}]
        set off [expr {[on_band $run $band] ? 0 : 1}]
        set first [expr {$off ? $phase : abs([dict get $run conv_mag_pct])}]
        lappend ranked [list $off $first [expr {abs([dict get $run cb_units] - [dict get $run cf_units])}] \
                            [dict get $run cf_units] $run]
    }
    set ranked [lsort -integer -index 3 $ranked]
    set ranked [lsort -integer -index 2 $ranked]
    set ranked [lsort -real -index 1 $ranked]
    set ranked [lsort -integer -index 0 $ranked]
    return [lindex $ranked 0 end]
}

# ranking by the check

# The buildable runs on the line of zero phase error, at most count of
# them, in the order that choose ranks them, so that the search's choice
# leads.
proc sizing::on_line {runs band count} {
    set ranked {}
    foreach run $runs {
        if {[on_band $run $band] && [buildable [dict get $run cf_units] [dict get $run cb_units]]} {
            lappend ranked [list [expr {abs([dict get $run conv_mag_pct])}] \
                                [expr {abs([dict get $run cb_units] - [dict get $run cf_units])}] \
                                [dict get $run cf_units] $run]
        }
    }
    set ranked [lsort -integer -index 2 $ranked]
    set ranked [lsort -integer -index 1 $ranked]
    set ranked [lsort -real -index 0 $ranked]
    return [lmap item [lrange $ranked 0 [expr {$count - 1}]] {lindex $item end}]
}

# Every corner and temperature point of the check: the six points and the
# crossings at 0 C and 65 C.
proc sizing::check_points {} {
    variable points
    variable crossings
    set all $points
    foreach crossing $crossings {
        lappend all [list $crossing 0] [list $crossing 65]
    }
    return $all
}

# The greatest comp_over_pred of a run's check rows and its point. Each
# point must have one row with a ratio that is a number.
proc sizing::worst_ratio {run points} {
    set pair "CF [dict get $run cf_units] and CB [dict get $run cb_units] units"
    if {![dict exists $run check]} {
        error "$pair have no check rows"
    }
    set worst {}
    foreach point $points {
        lassign $point corner temperature
        set rows [lmap row [dict get $run check] {
            expr {[dict get $row corner] eq $corner && [dict get $row temp] == $temperature ? $row : [continue]}
        }]
        if {[llength $rows] != 1} {
            error "$pair have [llength $rows] check rows at $corner, $temperature C"
        }
        set row [lindex $rows 0]
        if {![dict exists $row comp_over_pred]} {
            error "$pair have no comp_over_pred at $corner, $temperature C"
        }
        set ratio [dict get $row comp_over_pred]
        if {![operating_point::finite $ratio]} {
            error "$pair give comp_over_pred as $ratio at $corner, $temperature C, which is no number"
        }
        if {$worst eq {} || $ratio > [lindex $worst 0]} {
            set worst [list $ratio $corner $temperature]
        }
    }
    if {$worst eq {}} {
        error "no point to check $pair at"
    }
    return $worst
}

# The checked runs ranked by their worst comp_over_pred over the points,
# least first, then by the least magnitude error at 850 MHz, the least
# CB - CF and the smaller CF. Each run comes back with its worst ratio and
# point.
proc sizing::rank_checked {runs points} {
    if {$runs eq {}} {
        error "no checked run to choose from"
    }
    set ranked {}
    foreach run $runs {
        lassign [worst_ratio $run $points] ratio corner temperature
        dict set run worst_comp_over_pred $ratio
        dict set run worst_point [list $corner $temperature]
        lappend ranked [list $ratio [expr {abs([dict get $run conv_mag_pct])}] \
                            [expr {abs([dict get $run cb_units] - [dict get $run cf_units])}] \
                            [dict get $run cf_units] $run]
    }
    set ranked [lsort -integer -index 3 $ranked]
    set ranked [lsort -integer -index 2 $ranked]
    set ranked [lsort -real -index 1 $ranked]
    set ranked [lsort -real -index 0 $ranked]
    return [lmap item $ranked {lindex $item end}]
}

# The compensation row of the specification, comp_over_pred at most 1, at
# the worst point of a ranked run.
proc sizing::held {run} {
    variable ratio_limit
    return [expr {[dict get $run worst_comp_over_pred] <= $ratio_limit}]
}

# check

# The converter's phase error at 850 MHz of the balun with the trimmed
# counts, and its ratio to equation 2-6 from the same operating point.
proc sizing::check {folder corner temperature netlist cf cb} {
    set text "$netlist.param cf_units=$cf cb_units=$cb\n"
    write_file [file join $folder header.spice] [header $corner $temperature]
    write_file [file join $folder netlist.spice] $text
    set found [check_found $text]
    set log [run_batch $folder [balance::deck header.spice netlist.spice balun $found]]
    set ratio [balance::figures comp $found $log]
    return [dict create corner $corner temp $temperature \
                conv_phase_deg [operating_point::value [operating_point::read_log $log] conv_phase_deg] \
                cx_ff [dict get $ratio cx_ff] gm_ms [dict get $ratio gm_ms] \
                pred_deg [dict get $ratio pred_deg] comp_over_pred [dict get $ratio comp_over_pred]]
}

# The fingers, wiring and capacitor devices on x of the trimmed balun.
# With CF from x the trim's CF has a terminal on x. It is the compensation
# itself, so Cx leaves it out, and the prediction stays that of the
# uncompensated balun, as it is with CF from in.
proc sizing::check_found {text} {
    set found [balance::fingers $text balun]
    dict set found capacitors [lmap device [dict get $found capacitors] {
        expr {[dict get $device path] in {xdut.xcf xdut.xcb} ? [continue] : $device}
    }]
    return $found
}

# A run with the rows of its check at every point, each in a folder of its
# own.
proc sizing::check_run {folder netlist run points} {
    set cf [dict get $run cf_units]
    set cb [dict get $run cb_units]
    set rows {}
    foreach point $points {
        lassign $point corner temperature
        lappend rows [check [file join $folder check_${cf}_${cb}_${corner}_$temperature] \
                          $corner $temperature $netlist $cf $cb]
    }
    return [dict replace $run check $rows]
}

# sizes file

# One key a line; the tables of the prediction and the check hold a row a
# line.
proc sizing::write_sizes {path origin entries} {
    set lines [list "# generated by scripts/size_balun.tcl $origin"]
    dict for {key value} $entries {
        if {$key in {prediction candidates check}} {
            lappend lines "$key \{" {*}[lmap row $value {string cat "    " [list $row]}] "\}"
        } else {
            lappend lines [list $key $value]
        }
    }
    return [write_file $path "[join $lines \n]\n"]
}

# The sizes file as a dict; a missing or garbled file, or one without the
# compensation cell's parameters, fails.
proc sizing::read_sizes {path} {
    variable cell
    set sizes [keaprim::read_dict $path sizes]
    if {![dict exists $sizes $cell]} {
        error "sizes: $path has no entry for $cell"
    }
    set params [dict get $sizes $cell]
    if {[catch {dict size $params}]} {
        error "sizes: the entry for $cell in $path is no dict of parameters"
    }
    foreach key {unit_side units columns} {
        if {![dict exists $params $key]} {
            error "sizes: the entry for $cell in $path has no $key"
        }
    }
    keaprim::mimarray_check $params
    return $sizes
}

# numbers rounded for the file and the printout
proc sizing::rounded {value} {
    return [format %.4g $value]
}

proc sizing::rounded_dict {values} {
    return [dict map {key value} $values {
        expr {[string is double -strict $value] && ![string is integer -strict $value] ? [rounded $value] : $value}
    }]
}

# run

proc sizing::options {arguments} {
    variable root
    set options [dict create corner tt temp 27 netlist {} cf_node in sizes {} runs 30 candidates 6]
    if {[llength $arguments] % 2} {
        error "usage: tclsh scripts/size_balun.tcl ?-corner tt|ss|ff? ?-temp 27? ?-netlist EXTRACTED.spice?\
            ?-cf_node in|x? ?-sizes PATH? ?-runs 30? ?-candidates 6?"
    }
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $key]} {
            error "$option is no option; the options are [join [lmap key [dict keys $options] {string cat - $key}] {, }]"
        }
        dict set options $key $value
    }
    if {[dict get $options cf_node] ni {in x}} {
        error "cf_node: [dict get $options cf_node] is neither in nor x"
    }
    if {![string is integer -strict [dict get $options runs]] || [dict get $options runs] < 3} {
        error "runs: [dict get $options runs] is no count of three or more"
    }
    if {![string is integer -strict [dict get $options candidates]] || [dict get $options candidates] < 1} {
        error "candidates: [dict get $options candidates] is no count of one or more"
    }
    # CF from x is a study of the placement, so it leaves the design's file alone
    if {[dict get $options sizes] eq ""} {
        dict set options sizes [expr {[dict get $options cf_node] eq "in"
            ? [file join $root design balun sizes.tcl]
            : [file join $root build sizing sizes_cf_x.tcl]}]
    }
    return $options
}

proc sizing::run {options} {
    variable root
    variable cell
    variable unit_side
    dict with options {}
    set path $sizes
    set header [header $corner $temp]
    if {$netlist eq ""} {
        set text [schematic]
        set origin "from the schematic (cells/, design/balun, design/bias)"
    } else {
        set text [operating_point::read_text $netlist]
        set origin "from $netlist"
    }
    append origin " at $corner, $temp C, with CF from $cf_node to op1"
    set folder [file join $root build sizing ${corner}_${temp}_cf_$cf_node]
    file delete -force $folder

    # operating point and first order
    set point [operating_point [file join $folder op] $header $text]
    set unit_ff [keaprim::mim_unit_capacitance $unit_side]
    set first [first_order [dict get $point cx_ff] $unit_ff]
    set prediction [prediction $point]

    # trim
    set start [clock milliseconds]
    set trim [trim_netlist $text $cf_node]
    open_session [file join $folder trim] $header $trim $first $first
    try {
        set search [search sizing::simulate $first $runs]
    } finally {
        close_session
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set first_run [lindex [dict get $search runs] 0]

    # Check the runs on the line at every point and rank them by their
    # worst ratio. With none on the line the search's least phase error
    # stands alone.
    set check_points [check_points]
    set line [on_line [dict get $search runs] [dict get $search band_deg] $candidates]
    if {$line eq {}} {
        set line [list [dict get $search chosen]]
    }
    set start [clock milliseconds]
    set checked [lmap run $line {check_run $folder $trim $run $check_points}]
    lappend seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set ranked [rank_checked $checked $check_points]
    set chosen [lindex $ranked 0]
    set cf [dict get $chosen cf_units]
    set cb [dict get $chosen cb_units]
    set columns [columns $cf $cb]

    set sizes [dict create corner $corner temp $temp cf_node $cf_node \
                   netlist [expr {$netlist eq "" ? "schematic" : $netlist}] \
                   operating_point [rounded_dict $point] unit_ff [rounded $unit_ff] \
                   prediction [lmap row $prediction {rounded_dict $row}] \
                   first_order [rounded_dict [dict remove $first_run cf_ff cb_ff]] \
                   trimmed [rounded_dict [dict remove $chosen cf_ff cb_ff check]] \
                   trim_runs [llength [dict get $search runs]] band_deg [rounded [dict get $search band_deg]] \
                   candidates [lmap run $ranked {rounded_dict [dict remove $run cf_ff cb_ff check]}] \
                   check [lmap row [dict get $chosen check] {rounded_dict $row}] \
                   $cell [list unit_side $unit_side units [list $cf $cb] columns $columns]]
    return [finish $path $origin $sizes $chosen [llength $ranked] $seconds]
}

# The sizes file is written only when the chosen run holds the
# compensation row at its worst point; otherwise the report is printed
# and the file is left as it was. The seconds are those of the trim and of
# the check.
proc sizing::finish {path origin sizes chosen count seconds} {
    variable ratio_limit
    if {![held $chosen]} {
        report $sizes $seconds {}
        error "CF [dict get $chosen cf_units] and CB [dict get $chosen cb_units] units, the best of $count checked,\
            give comp_over_pred [format %.6g [dict get $chosen worst_comp_over_pred]]\
            at [join [dict get $chosen worst_point] {, }] C, more than $ratio_limit, so $path is not written"
    }
    write_sizes $path $origin $sizes
    report $sizes $seconds $path
    return $sizes
}

proc sizing::report {sizes seconds path} {
    variable cell
    set point [dict get $sizes operating_point]
    set unit [dict get $sizes unit_ff]
    puts "operating point of balun_uncomp at [dict get $sizes corner], [dict get $sizes temp] C"
    puts [format "  %-44s %10s" "Cx, junctions, capacitors and wiring, fF" [dict get $point cx_ff]]
    puts [format "  %-44s %10s" "  of it wiring, fF" [dict get $point wiring_ff]]
    puts [format "  %-44s %10s" "  of it capacitor devices, fF" [dict get $point capacitors_ff]]
    puts [format "  %-44s %10s" "fingers on x" [dict get $point fingers_on_x]]
    puts [format "  %-44s %10s" "gm of M2, mS" [dict get $point gm_ms]]
    puts [format "  %-44s %10s" "gmb/gm of M2" [dict get $point gmb_over_gm]]
    puts [format "  %-44s %10s" "Cgd of M1, fF" [dict get $point cgd_ff]]
    puts [format "  %-44s %10s" "gate overlap on x outside the pair, fF" [dict get $point overlap_x_ff]]
    puts [format "  %-44s %10s" "uncompensated phase error at 850 MHz, deg" [dict get $point uncomp_phase_deg]]
    puts [format "  %-44s %10s" "over the equation 2-6 prediction" [dict get $point uncomp_over_pred]]
    puts ""
    puts "uncompensated prediction"
    puts [format "  %8s %14s %14s" MHz "eq. 2-6, deg" "eq. 2-10, deg"]
    foreach row [dict get $sizes prediction] {
        puts [format "  %8s %14s %14s" [dict get $row frequency_mhz] [dict get $row eq_2_6_deg] [dict get $row eq_2_10_deg]]
    }
    puts ""
    puts "CF from [dict get $sizes cf_node] to op1, CB from on1 to vss, unit $unit fF"
    puts [format "  %-40s %12s %12s" "" "first order" trimmed]
    foreach {label key} {"CF, units" cf_units "CB, units" cb_units} {
        puts [format "  %-40s %12s %12s" $label [dict get $sizes first_order $key] [dict get $sizes trimmed $key]]
    }
    foreach {label key} {"CF, nominal fF" cf_units "CB, nominal fF" cb_units} {
        puts [format "  %-40s %12s %12s" $label [rounded [expr {$unit * [dict get $sizes first_order $key]}]] \
                  [rounded [expr {$unit * [dict get $sizes trimmed $key]}]]]
    }
    foreach {label key} {"converter phase error at 850 MHz, deg" conv_phase_deg
                         "converter magnitude error at 850 MHz, %" conv_mag_pct} {
        puts [format "  %-40s %12s %12s" $label [dict get $sizes first_order $key] [dict get $sizes trimmed $key]]
    }
    set last [lindex [dict get $sizes prediction] end]
    puts [format "  %-40s %12s" "gmb/gm" [dict get $point gmb_over_gm]]
    puts [format "  %-40s %12s" "Cgd term, eq. 2-10 at 850 MHz, deg" [dict get $last eq_2_10_deg]]
    puts [format "  %-40s %12s" "prediction, eq. 2-6 at 850 MHz, deg" [dict get $last eq_2_6_deg]]
    lassign $seconds trim_seconds check_seconds
    puts "  [dict get $sizes trim_runs] runs of one ngspice in [format %.1f $trim_seconds] s,\
        phase errors within [dict get $sizes band_deg] deg of zero on the line"
    puts ""
    puts "checked runs, by worst compensated ratio over [llength [dict get $sizes check]] points,\
        [format %.1f $check_seconds] s"
    puts [format "  %8s %8s %12s %12s %12s  %s" "CF" "CB" "phase, deg" "magn., %" "worst ratio" "at"]
    foreach run [dict get $sizes candidates] {
        puts [format "  %8s %8s %12s %12s %12s  %s" [dict get $run cf_units] [dict get $run cb_units] \
                  [dict get $run conv_phase_deg] [dict get $run conv_mag_pct] [dict get $run worst_comp_over_pred] \
                  "[join [dict get $run worst_point] {, }] C"]
    }
    puts ""
    puts "trimmed values at every point"
    puts [format "  %-20s %8s %8s %10s %12s %8s" point "Cx, fF" "gm, mS" "pred, deg" "conv., deg" ratio]
    foreach row [dict get $sizes check] {
        puts [format "  %-20s %8s %8s %10s %12s %8s" "[dict get $row corner] [dict get $row temp] C" \
                  [dict get $row cx_ff] [dict get $row gm_ms] [dict get $row pred_deg] \
                  [dict get $row conv_phase_deg] [dict get $row comp_over_pred]]
    }
    puts ""
    if {$path eq ""} {
        puts "$cell: [dict get $sizes $cell], not written"
        return
    }
    set shown [file normalize $path]
    set prefix [file normalize $sizing::root]/
    if {[string first $prefix $shown] == 0} {
        set shown [string range $shown [string length $prefix] end]
    }
    puts "$cell: [dict get $sizes $cell], written to $shown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::run [sizing::options $::argv]} message]} {
        puts stderr "size_balun: $message"
        exit 1
    }
}
