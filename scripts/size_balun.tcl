package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] balance.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                      sky130A libs.tech combined]
    variable cell mim_compensation
    variable model sky130_fd_pr__cap_mim_m3_1
    variable unit_side 1
    variable vdd 1.5
    variable frequency 850e6
    variable frequencies {50e6 250e6 450e6 650e6 850e6}
    # fet parameters, resistor and capacitor parameters and the rescap file
    # of each corner, as signoff's header names them
    variable corners {
        tt {fet tt res nom cap nom rescap res_typical__cap_typical}
        ss {fet ss res high cap high rescap res_high__cap_high}
        ff {fet ff res low cap low rescap res_low__cap_low}
    }
    variable points {{tt 0} {tt 65} {ss 0} {ss 65} {ff 0} {ff 65}}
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
    variable vdd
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
        set off [expr {$phase <= $band + 1e-9 ? 0 : 1}]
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

# check

# The converter's phase error at 850 MHz of the balun with the trimmed
# counts, and its ratio to equation 2-6 from the same operating point.
proc sizing::check {folder corner temperature netlist cf cb} {
    set text "$netlist.param cf_units=$cf cb_units=$cb\n"
    write_file [file join $folder header.spice] [header $corner $temperature]
    write_file [file join $folder netlist.spice] $text
    set found [balance::fingers $text balun]
    set log [run_batch $folder [balance::deck header.spice netlist.spice balun $found]]
    set ratio [balance::figures comp $found $log]
    return [dict create corner $corner temp $temperature \
                conv_phase_deg [operating_point::value [operating_point::read_log $log] conv_phase_deg] \
                cx_ff [dict get $ratio cx_ff] gm_ms [dict get $ratio gm_ms] \
                pred_deg [dict get $ratio pred_deg] comp_over_pred [dict get $ratio comp_over_pred]]
}

# sizes file

# One key a line; the tables of the prediction and the check hold a row a
# line.
proc sizing::write_sizes {path origin entries} {
    set lines [list "# generated by scripts/size_balun.tcl $origin"]
    dict for {key value} $entries {
        if {$key in {prediction check}} {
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
    set options [dict create corner tt temp 27 netlist {} cf_node in sizes {} runs 30]
    if {[llength $arguments] % 2} {
        error "usage: tclsh scripts/size_balun.tcl ?-corner tt|ss|ff? ?-temp 27? ?-netlist EXTRACTED.spice?\
            ?-cf_node in|x? ?-sizes PATH? ?-runs 30?"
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
    variable points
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
    set chosen [dict get $search chosen]
    set first_run [lindex [dict get $search runs] 0]
    set cf [dict get $chosen cf_units]
    set cb [dict get $chosen cb_units]
    set columns [columns $cf $cb]

    # six points
    set checks {}
    foreach pair $points {
        lassign $pair check_corner check_temp
        lappend checks [check [file join $folder check_${check_corner}_$check_temp] \
                            $check_corner $check_temp $trim $cf $cb]
    }

    set sizes [dict create corner $corner temp $temp cf_node $cf_node \
                   netlist [expr {$netlist eq "" ? "schematic" : $netlist}] \
                   operating_point [rounded_dict $point] unit_ff [rounded $unit_ff] \
                   prediction [lmap row $prediction {rounded_dict $row}] \
                   first_order [rounded_dict [dict remove $first_run cf_ff cb_ff]] \
                   trimmed [rounded_dict [dict remove $chosen cf_ff cb_ff]] \
                   trim_runs [llength [dict get $search runs]] band_deg [rounded [dict get $search band_deg]] \
                   check [lmap row $checks {rounded_dict $row}] \
                   $cell [list unit_side $unit_side units [list $cf $cb] columns $columns]]
    write_sizes $path $origin $sizes
    report $sizes $seconds $path
    return $sizes
}

proc sizing::report {sizes seconds path} {
    variable cell
    set point [dict get $sizes operating_point]
    set unit [dict get $sizes unit_ff]
    puts "operating point of balun_uncomp at [dict get $sizes corner], [dict get $sizes temp] C"
    puts [format "  %-44s %10s" "Cx, junctions and wiring, fF" [dict get $point cx_ff]]
    puts [format "  %-44s %10s" "  of it wiring, fF" [dict get $point wiring_ff]]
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
    puts "  [dict get $sizes trim_runs] runs of one ngspice in [format %.1f $seconds] s,\
        phase errors within [dict get $sizes band_deg] deg of zero on the line"
    puts ""
    puts "trimmed values at every point"
    puts [format "  %-10s %8s %8s %10s %12s %8s" point "Cx, fF" "gm, mS" "pred, deg" "conv., deg" ratio]
    foreach row [dict get $sizes check] {
        puts [format "  %-10s %8s %8s %10s %12s %8s" "[dict get $row corner] [dict get $row temp] C" \
                  [dict get $row cx_ff] [dict get $row gm_ms] [dict get $row pred_deg] \
                  [dict get $row conv_phase_deg] [dict get $row comp_over_pred]]
    }
    puts ""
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
