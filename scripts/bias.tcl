package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] operating_point.tcl]

namespace eval bias {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell bias_tree
    # target of each branch in amperes, in the order printed
    variable targets {
        converter 2.2e-3 buffer 1.4e-3 pfet_diode 40e-6 vcm 20e-6 tail_gate 100e-6 cascode_bias 20e-6
    }
    # polarity, gate net, output net and rail of the fingers of each inner branch
    variable inner {
        pfet_diode {nfet iref pfet_gate vss}
        vcm {nfet iref vcm vss}
        tail_gate {pfet pfet_gate tail_gate vdd}
        cascode_bias {pfet pfet_gate vcas vdd}
    }
    # bench net of each port of the bias tree
    variable bench_nets {
        vdd vdd vss 0 iref iref tail_converter converter_tail tail_buffer buffer_tail
        vcm vcm tail_gate tail_gate vcas vcas
    }
    # supply ramp of the op bench
    variable ramp {rise 20u stop 60u step 100n}
    # Greatest difference between a branch's current at the end of the ramp
    # and at the operating point, in percent of its target. The schematic's
    # ramp ends within 5e-5 % of the operating point at all six points, the
    # seven digits that meas keeps, so 0.01 % leaves room for the integration
    # and still moves branch_err_pct by no more than 0.01.
    variable tolerance_pct 0.01
}

# netlist

# Word positions of the nets of an element line.
proc bias::net_positions {words} {
    set positional {}
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] < 0} {
            lappend positional $index
        }
    }
    set name [lindex $words 0]
    switch -- [string index $name 0] {
        x {
            return [lrange $positional 0 end-1]
        }
        m {
            return [lrange $positional 0 3]
        }
        r - c - l - v - i - d {
            return [lrange $positional 0 1]
        }
        default {
            error "$name is an element that the bench cannot flatten"
        }
    }
}

# The element lines of a cell with every subcircuit of the netlist expanded,
# each as a list of words. Ports take the nets of their instance, and an
# inner net of instance X1 becomes x1_NET, as extraction names it.
proc bias::flatten {subcircuits cell {prefix {}} {map {}}} {
    if {![dict exists $subcircuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set elements {}
    foreach line [dict get $subcircuits $cell body] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string index $name 0] eq "."} {
            error "$cell holds \"$line\", which the bench cannot flatten"
        }
        set positions [net_positions $words]
        foreach position $positions {
            set net [lindex $words $position]
            if {[dict exists $map $net]} {
                set net [dict get $map $net]
            } elseif {$net ne "0" && $prefix ne ""} {
                set net $prefix$net
            }
            lset words $position $net
        }
        set model [lindex [lsearch -all -inline -not $words *=*] end]
        if {[string index $name 0] eq "x" && [dict exists $subcircuits $model]} {
            if {[llength [lsearch -all $words *=*]] > 0} {
                error "$name in $cell gives parameters to $model, which the bench cannot flatten"
            }
            set ports [dict get $subcircuits $model ports]
            if {[llength $ports] != [llength $positions]} {
                error "$model has [llength $ports] ports, $name in $cell gives [llength $positions] nets"
            }
            set inner [dict create]
            foreach port $ports position $positions {
                dict set inner $port [lindex $words $position]
            }
            lappend elements {*}[flatten $subcircuits $model $prefix${name}_ $inner]
            continue
        }
        set flat $prefix$name
        if {[string index $flat 0] ne [string index $name 0]} {
            set flat [string index $name 0]$flat
        }
        lset words 0 $flat
        lappend elements $words
    }
    return $elements
}

# The fingers of each inner branch: every FET of its polarity with its gate
# on the branch's gate net, one diffusion on the output and the other on the
# rail. An extracted finger may name drain and source either way, so the
# word position of the terminal on the output is kept with the finger.
proc bias::fingers {elements} {
    variable inner
    set found [dict create]
    dict for {branch spec} $inner {
        lassign $spec polarity gate output rail
        set fingers {}
        set index 0
        foreach words $elements {
            set model [lindex [lsearch -all -inline -not $words *=*] end]
            if {[string index [lindex $words 0] 0] eq "m"} {
                set model [lindex $words 5]
            }
            if {[string match *fet* $model] && [string match *$polarity* $model]} {
                lassign [lrange [net_positions $words] 0 2] drain_position gate_position source_position
                set drain [lindex $words $drain_position]
                set source [lindex $words $source_position]
                if {[operating_point::on_net [lindex $words $gate_position] $gate]} {
                    if {[operating_point::on_net $drain $output] && [operating_point::on_net $source $rail]} {
                        lappend fingers [list $index $drain_position]
                    } elseif {[operating_point::on_net $source $output] && [operating_point::on_net $drain $rail]} {
                        lappend fingers [list $index $source_position]
                    }
                }
            }
            incr index
        }
        if {[llength $fingers] == 0} {
            error "no $branch finger: no $polarity has its gate on $gate, one diffusion on $output\
                and the other on $rail"
        }
        dict set found $branch $fingers
    }
    return $found
}

# The cell flattened with each inner branch's output terminals moved to a
# sense net, and a 0 V source from each output net (or piece of it) to its
# sense net, oriented so that the branch's current reads positive. Returns
# the netlist text and the sources of each branch.
proc bias::sensed {subcircuits} {
    variable cell
    variable inner
    set elements [flatten $subcircuits $cell]
    set found [fingers $elements]
    set used [dict create]
    foreach words $elements {
        foreach position [net_positions $words] {
            dict set used [lindex $words $position] 1
        }
    }
    set lines {}
    set sources [dict create]
    dict for {branch fingers} $found {
        set polarity [lindex [dict get $inner $branch] 0]
        set nets {}
        foreach finger $fingers {
            lassign $finger index position
            set net [lindex $elements $index $position]
            if {$net ni $nets} {
                lappend nets $net
            }
            set sense sense_${branch}_[expr {[lsearch -exact $nets $net] + 1}]
            if {[dict exists $used $sense]} {
                error "the netlist already has a net $sense"
            }
            lset elements $index $position $sense
        }
        set names {}
        set number 0
        foreach net $nets {
            incr number
            set source vsense_${branch}_$number
            set ends [list $net sense_${branch}_$number]
            if {$polarity eq "pfet"} {
                set ends [lreverse $ends]
            }
            lappend lines "$source [join $ends] 0"
            lappend names $source
        }
        dict set sources $branch $names
    }
    set ports [dict get $subcircuits $cell ports]
    set text [list "* $cell flattened with a 0 V source on each inner branch, written by scripts/bias.tcl" \
                  ".subckt $cell [join $ports]"]
    foreach words $elements {
        lappend text [join $words]
    }
    lappend text {*}$lines ".ends $cell"
    return [dict create text "[join $text \n]\n" sources $sources]
}

# The nets of the balun that the bias tree's tail outputs drive, found on
# the instance of the bias tree in the balun.
proc bias::balun_tails {balun ports} {
    variable cell
    set subcircuits [operating_point::subcircuits $balun]
    if {![dict exists $subcircuits balun]} {
        error "the balun's netlist has no subcircuit balun"
    }
    set instances {}
    foreach line [dict get $subcircuits balun body] {
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        if {[string index [lindex $words 0] 0] eq "x" && [lindex $words end] eq $cell} {
            lappend instances $words
        }
    }
    if {[llength $instances] != 1} {
        error "the balun has [llength $instances] instances of $cell"
    }
    set nets [lrange [lindex $instances 0] 1 end-1]
    if {[llength $nets] != [llength $ports]} {
        error "$cell has [llength $ports] ports, its instance in the balun gives [llength $nets] nets"
    }
    set tails [dict create]
    foreach port $ports net $nets {
        dict set tails $port $net
    }
    return [dict create converter [dict get $tails tail_converter] buffer [dict get $tails tail_buffer]]
}

# decks

# Deck of the balun's operating point that prints the drain voltage of each
# tail. The cells that the bias tree's netlist does not define are taken
# from the schematic netlists that make cells writes.
proc bias::balun_deck {header netlist subcircuits tails} {
    variable root
    set lines [list "* balun operating point for the drains of the bias tree's tails" \
                   ".include $header" ".include $netlist"]
    set schematics [lsort [glob -nocomplain -directory [file join $root build spice] *.spice]]
    if {[llength $schematics] == 0} {
        error "no cell netlist in [file join $root build spice]; run make cells"
    }
    foreach path $schematics {
        set defined [dict keys [operating_point::subcircuits [operating_point::read_text $path]]]
        set missing 0
        foreach name $defined {
            if {![dict exists $subcircuits $name]} {
                set missing 1
            }
        }
        if {$missing} {
            lappend lines ".include $path"
        }
    }
    lappend lines ".include [file join $root design balun balun.spice]"
    lappend lines {*}[operating_point::bench_elements $root balun op.spice] ".control" "op"
    dict for {tail net} $tails {
        lappend lines "let ${tail}_drain_v = v(xdut.$net)" "print ${tail}_drain_v"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Deck of the bias tree alone with each tail output held at its drain
# voltage, vdd ramped from 0 V, and the current of every branch printed at
# the operating point and at the end of the ramp, in amperes. The inner
# branches are read from their sense sources, and are left out when there
# are none.
proc bias::deck {header netlist ports drains sources} {
    variable cell
    variable bench_nets
    variable ramp
    set lines [list "* keaprim bias tree, branch currents at the end of a supply ramp from 0 V" \
                   ".include $header" ".include $netlist" \
                   "Vdd vdd 0 dc {vdd} pwl(0 0 [dict get $ramp rise] {vdd})" "Iref 0 iref dc 10u"]
    foreach tail {converter buffer} {
        lappend lines "V${tail}_tail ${tail}_tail 0 dc [dict get $drains $tail]"
    }
    set nets {}
    foreach port $ports {
        if {![dict exists $bench_nets $port]} {
            error "$cell has a port $port, which the bench does not know"
        }
        lappend nets [dict get $bench_nets $port]
    }
    lappend lines "Xdut [join $nets] $cell" ".control" "op"
    foreach tail {converter buffer} {
        lappend lines "let ${tail}_drain_v = v(${tail}_tail)" "print ${tail}_drain_v" \
            "let op_$tail = -i(v${tail}_tail)" "print op_$tail"
    }
    dict for {branch names} $sources {
        set terms [lmap name $names {string cat "i(v.xdut.$name)"}]
        lappend lines "let op_$branch = [join $terms { + }]" "print op_$branch"
    }
    lappend lines "tran [dict get $ramp step] [dict get $ramp stop]"
    set at [dict get $ramp stop]
    foreach tail {converter buffer} {
        lappend lines "meas tran end_$tail find i(v${tail}_tail) at=$at" \
            "let ramp_$tail = -end_$tail" "print ramp_$tail"
    }
    dict for {branch names} $sources {
        set terms {}
        foreach name $names {
            lappend lines "meas tran end_$name find i(v.xdut.$name) at=$at"
            lappend terms end_$name
        }
        lappend lines "let ramp_$branch = [join $terms { + }]" "print ramp_$branch"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# figures

# The lines that the bench prints for a log of the bias tree's deck: each
# branch's current at the end of the ramp, the drain voltages and the worst
# error against the targets. A branch whose ramp ends away from its
# operating point gives a line of its own instead, and no figure is printed.
proc bias::report {log} {
    variable targets
    variable tolerance_pct
    set values [operating_point::read_log $log]
    set misses {}
    set currents [dict create]
    dict for {branch target} $targets {
        set point [operating_point::value $values op_$branch]
        set settled [operating_point::value $values ramp_$branch]
        if {abs($settled - $point) > $tolerance_pct / 100.0 * $target} {
            lappend misses [format "bias: %s ends the ramp at %.6g mA, the operating point has %.6g mA,\
                more than %g %% of its target apart" $branch [expr {$settled * 1e3}] [expr {$point * 1e3}] \
                                $tolerance_pct]
        }
        dict set currents $branch $settled
    }
    if {[llength $misses] > 0} {
        return $misses
    }
    set lines {}
    set worst 0.0
    dict for {branch current} $currents {
        set target [dict get $targets $branch]
        set worst [expr {max($worst, abs($current / $target - 1) * 100)}]
        if {$target >= 1e-3} {
            lappend lines [format "branch_%s_ma = %.6g" $branch [expr {$current * 1e3}]]
        } else {
            lappend lines [format "branch_%s_ua = %.6g" $branch [expr {$current * 1e6}]]
        }
    }
    foreach tail {converter buffer} {
        lappend lines [format "%s_drain_v = %.6g" $tail [operating_point::value $values ${tail}_drain_v]]
    }
    lappend lines "ramp_tolerance_pct = $tolerance_pct" [format "branch_err_pct = %.6g" $worst]
    return $lines
}

# run

proc bias::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs a deck in the folder with signoff's start-up settings and one
# thread; returns the path of what ngspice printed.
proc bias::simulate {folder name deck} {
    write_file [file join $folder $name.spice] $deck
    write_file [file join $folder .spiceinit] [operating_point::spice_init]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.spice > $name.out 2> $name.err}]
    cd $here
    if {$status} {
        error "ngspice failed on [file join $folder $name.spice], see [file join $folder $name.err]"
    }
    return [file join $folder $name.out]
}

proc bias::run {} {
    variable root
    variable cell
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; run this from signoff or give a log"
        }
    }
    if {![file isfile $env(SIGNOFF_HEADER)]} {
        error "missing file $env(SIGNOFF_HEADER)"
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        error "missing folder $env(SIGNOFF_DIR)"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set subcircuits [operating_point::subcircuits [operating_point::read_text $netlist]]
    if {![dict exists $subcircuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set ports [dict get $subcircuits $cell ports]
    set sensed [sensed $subcircuits]
    set balun [operating_point::read_text [file join $root design balun balun.spice]]
    set tails [balun_tails $balun $ports]

    # tail drains in the balun
    set log [simulate $folder balun_point [balun_deck $header $netlist $subcircuits $tails]]
    set values [operating_point::read_log $log]
    set drains [dict create]
    foreach tail {converter buffer} {
        dict set drains $tail [operating_point::value $values ${tail}_drain_v]
    }

    # bias tree alone
    set path [write_file [file join $folder bias_sensed.spice] [dict get $sensed text]]
    set log [simulate $folder bias [deck $header $path $ports $drains [dict get $sensed sources]]]
    return [report $log]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [llength $::argv] {
            0 {
                set lines [bias::run]
            }
            1 {
                set lines [bias::report [lindex $::argv 0]]
            }
            default {
                error "usage: tclsh scripts/bias.tcl ?LOG?"
            }
        }
    } message]
    if {$status} {
        puts stderr "bias: $message"
        exit 1
    }
    puts [join $lines \n]
}
