package require tcltest 2
namespace import tcltest::*

namespace eval bias_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests bias]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    # the cells that the bias tree instantiates
    variable tree_cells {
        mirror_reference res_vcm mirror_pfet mirror_cascode_bias mirror_tail_converter mirror_tail_buffer
        mim_tail_bias
    }
}
source [file join $bias_test::root scripts bias.tcl]
lappend auto_path [file join $bias_test::root lib]
package require keaprim

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint cells [expr {[llength [glob -nocomplain -directory [file join $bias_test::root build spice] *.spice]] > 0}]

proc bias_test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bias_test::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc bias_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc bias_test::error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc bias_test::within {value reference fraction} {
    return [expr {abs($value - $reference) <= $fraction * abs($reference)}]
}

# The bias script run from the command line; its exit status and output.
proc bias_test::command {args} {
    variable root
    set status [catch {exec tclsh [file join $root scripts bias.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc bias_test::figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return $value
}

# The committed log with values replaced, or removed where the value is
# empty. A branch given as BRANCH=CURRENT sets its operating point and its
# ramp end alike.
proc bias_test::log_variant {name changes} {
    variable scratch
    set values [dict create]
    foreach {key value} $changes {
        if {[regexp {^(.*)=$} $key -> branch]} {
            dict set values op_$branch $value
            dict set values ramp_$branch $value
        } else {
            dict set values $key $value
        }
    }
    set lines {}
    foreach line [split [read_file [case bias_small.out]] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> key] && [dict exists $values $key]} {
            set value [dict get $values $key]
            if {$value eq ""} {
                continue
            }
            set line "$key = $value"
        }
        lappend lines $line
    }
    return [write_file [file join $scratch logs $name.out] [join $lines \n]]
}

# A copy of a case in which each change must match exactly once.
proc bias_test::netlist_variant {name base changes} {
    variable scratch
    set text [read_file [case $base]]
    foreach {old new} $changes {
        set count 0
        set start 0
        while {[set start [string first $old $text $start]] >= 0} {
            incr count
            incr start [string length $old]
        }
        if {$count != 1} {
            error "\"$old\" is found $count times"
        }
        set text [string map [list $old $new] $text]
    }
    return [write_file [file join $scratch netlists $name.spice] $text]
}

proc bias_test::subcircuits {path} {
    return [operating_point::subcircuits [read_file $path]]
}

# The element names of each branch's fingers, as the sensed netlist holds
# them on their sense nets.
proc bias_test::sensed_fingers {text} {
    set result {}
    foreach branch {pfet_diode vcm tail_gate cascode_bias} {
        set names {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string index [lindex $words 0] 0] ne "x"} {
                continue
            }
            if {[lsearch -glob [lrange $words 1 4] sense_${branch}_*] >= 0} {
                lappend names [lindex $words 0]
            }
        }
        lappend result $branch $names
    }
    return $result
}

proc bias_test::source_lines {text} {
    return [lsearch -all -inline [split $text \n] vsense_*]
}

# figures from a log

test small-hand {the committed log gives the hand figures, 1.5 % at worst on the tail gate feed} -body {
    bias_test::command [bias_test::case bias_small.out]
} -result {0 {branch_converter_ma = 2.211
branch_buffer_ma = 1.3958
branch_pfet_diode_ua = 40.4
branch_vcm_ua = 19.9
branch_tail_gate_ua = 101.5
branch_cascode_bias_ua = 19.8
converter_drain_v = 0.67
buffer_drain_v = 0.64
ramp_tolerance_pct = 0.01
branch_err_pct = 1.5}}

# The row's limit is 2 %. A tail gate feed of 102.01 uA is 2.01 % off its
# 100 uA, a buffer tail of 1.37186 mA 2.01 % below its 1.4 mA.
test err-past-limit {a branch 2.01 % off prints an error just above 2, in either sense} -body {
    lmap change {{tail_gate= 1.0201e-4} {tail_gate= 0.9799e-4} {buffer= 1.37186e-3}} {
        bias_test::figure [lindex [bias_test::command [bias_test::log_variant past $change]] 1] branch_err_pct
    }
} -result {2.01 2.01 2.01}

test err-inside-limit {a branch 1.99 % off prints an error just below 2} -body {
    bias_test::figure [lindex [bias_test::command [bias_test::log_variant inside {tail_gate= 1.0199e-4}]] 1] \
        branch_err_pct
} -result 1.99

# vcm and the cascode bias feed share the 20 uA target; 20.36 uA is +1.8 %,
# 20.32 uA +1.6 % and 19.64 uA -1.8 %.
test err-worst-orders {the worse of two unequal errors is taken in both orders and either sign} -body {
    lmap changes {
        {vcm= 20.36e-6 cascode_bias= 20.32e-6}
        {vcm= 20.32e-6 cascode_bias= 20.36e-6}
        {vcm= 19.64e-6 cascode_bias= 20.32e-6}
        {vcm= 20.32e-6 cascode_bias= 19.64e-6}
    } {
        bias_test::figure [lindex [bias_test::command [bias_test::log_variant worst $changes]] 1] branch_err_pct
    }
} -result {1.8 1.8 1.8 1.8}

test err-ramp-value {the figures are those of the ramp's end} -body {
    set output [lindex [bias_test::command [bias_test::log_variant ramp_value {ramp_vcm 19.901e-6}]] 1]
    list [bias_test::figure $output branch_vcm_ua] [bias_test::figure $output branch_err_pct]
} -result {19.901 1.5}

# ramp agreement

# The tolerance is 0.01 % of the target, 10 nA on the tail gate feed's
# 100 uA, whose operating point in the log is 101.5 uA.
test ramp-inside {a ramp end 9.9 nA from the operating point still agrees} -body {
    lmap value {101.5099e-6 101.4901e-6} {
        bias_test::figure [lindex [bias_test::command [bias_test::log_variant ramp_inside [list ramp_tail_gate $value]]] 1] \
            branch_tail_gate_ua
    }
} -result {101.51 101.49}

test ramp-past {a ramp end 10.1 nA from the operating point prints one line and no figure} -body {
    lmap value {101.5101e-6 101.4899e-6} {
        lassign [bias_test::command [bias_test::log_variant ramp_past [list ramp_tail_gate $value]]] status output
        list $status [llength [split $output \n]] [bias_test::figure $output branch_err_pct] \
            [string match "bias: tail_gate ends the ramp at *" $output]
    }
} -result {{0 1 none 1} {0 1 none 1}}

test ramp-dead {a tree dead at the end of the ramp names each branch that disagrees and prints no figure} -body {
    bias_test::command [bias_test::log_variant dead {ramp_tail_gate 0 ramp_converter 1e-9}]
} -result {0 {bias: converter ends the ramp at 1e-06 mA, the operating point has 2.21105 mA, more than 0.01 % of its target apart
bias: tail_gate ends the ramp at 0 mA, the operating point has 0.1015 mA, more than 0.01 % of its target apart}}

# failures of the log

foreach key {ramp_vcm op_buffer converter_drain_v} {
    test fail-missing-$key "a log without $key fails, and the command exits 1" -body {
        bias_test::command [bias_test::log_variant missing_$key [list $key {}]]
    } -result [list 1 "bias: the log has no $key"]
}

# ngspice prints "name = " with nothing after it for a vector that it cannot find
test fail-empty-value {a branch current that ngspice could not print fails, and the command exits 1} -body {
    set log [bias_test::log_variant empty {}]
    bias_test::write_file $log [string map {"ramp_cascode_bias = 1.9800000000e-05" "ramp_cascode_bias = "} \
                                    [bias_test::read_file $log]]
    bias_test::command $log
} -result {1 {bias: the log has no ramp_cascode_bias}}

foreach {name key value} {
    nan ramp_converter nan
    word op_vcm fast
    inf ramp_pfet_diode 1e999
    suffix ramp_buffer 1.3958e-3x
} {
    test fail-garbled-$name "$key given as $value fails, and the command exits 1" -body {
        lassign [bias_test::command [bias_test::log_variant garbled_$name [list $key $value]]] status output
        list $status [string match "bias: *gives $key as $value, which is no number" $output]
    } -result {1 1}
}

test fail-twice {a current printed twice fails, and the command exits 1} -body {
    set log [bias_test::log_variant twice {}]
    bias_test::write_file $log "[bias_test::read_file $log]\nramp_vcm = 2e-05\n"
    lassign [bias_test::command $log] status output
    list $status [string match "bias: *gives ramp_vcm twice" $output]
} -result {1 1}

test fail-missing-log {a missing log fails, and the command exits 1} -body {
    bias_test::command [file join $bias_test::scratch no_such.out]
} -result [list 1 "bias: missing file [file join $bias_test::scratch no_such.out]"]

test fail-usage {two arguments fail with the usage, and the command exits 1} -body {
    bias_test::command a b
} -result {1 {bias: usage: tclsh scripts/bias.tcl ?LOG?}}

# flattening and sensing

test hierarchy-flatten {two levels flatten to kit devices, an inner net of an inner instance named by its path} -body {
    set elements [bias::flatten [bias_test::subcircuits [bias_test::case bias_small.spice]] bias_tree]
    list [llength $elements] [lsearch -inline -index 0 $elements xtail_converter_xout1_xl] \
        [lsearch -inline -index 0 $elements xreference_xout1_2_xm] [lsearch -inline -index 0 $elements ctail_gate]
} -result {21 {xtail_converter_xout1_xl xtail_converter_xout1_inner tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5} {xreference_xout1_2_xm vss iref pfet_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4} {ctail_gate tail_gate vss 2p}}

test hierarchy-sensed {each inner branch's fingers of the hierarchical case move to one sense net} -body {
    set text [dict get [bias::sensed [bias_test::subcircuits [bias_test::case bias_small.spice]]] text]
    list [bias_test::sensed_fingers $text] [bias_test::source_lines $text] \
        [lsearch -inline [split $text \n] xreference_xout1_2_xm*]
} -result {{pfet_diode {xreference_xout1_1_xm xreference_xout1_2_xm} vcm xreference_xout2_1_xm tail_gate {xsource_xout1_1 xsource_xout1_2} cascode_bias xsource_xout2_1} {{vsense_pfet_diode_1 pfet_gate sense_pfet_diode_1 0} {vsense_vcm_1 vcm sense_vcm_1 0} {vsense_tail_gate_1 sense_tail_gate_1 tail_gate 0} {vsense_cascode_bias_1 sense_cascode_bias_1 vcas 0}} {xreference_xout1_2_xm vss iref sense_pfet_diode_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4}}

# X17, X18 and X19 have a diffusion on a branch's output but their gate or
# other diffusion elsewhere.
test flat-sensed {the flat case's fingers are found either way round, and vcm in pieces gets a source a piece} -body {
    set sensed [bias::sensed [bias_test::subcircuits [bias_test::case bias_small_flat.spice]]]
    set text [dict get $sensed text]
    list [bias_test::sensed_fingers $text] [bias_test::source_lines $text] [dict get $sensed sources]
} -result {{pfet_diode {x1 x2} vcm {x3 x4} tail_gate {x7 x8} cascode_bias x9} {{vsense_pfet_diode_1 pfet_gate sense_pfet_diode_1 0} {vsense_vcm_1 vcm sense_vcm_1 0} {vsense_vcm_2 vcm__1 sense_vcm_2 0} {vsense_tail_gate_1 sense_tail_gate_1 tail_gate 0} {vsense_cascode_bias_1 sense_cascode_bias_1 vcas 0}} {pfet_diode vsense_pfet_diode_1 vcm {vsense_vcm_1 vsense_vcm_2} tail_gate vsense_tail_gate_1 cascode_bias vsense_cascode_bias_1}}

test flat-unchanged {the flat case keeps every other line} -body {
    set text [dict get [bias::sensed [bias_test::subcircuits [bias_test::case bias_small_flat.spice]]] text]
    set kept [lsearch -all -inline -not [lrange [split [string trim $text] \n] 1 end] *sense_*]
    set original [lsearch -all -inline -not [operating_point::spice_lines [bias_test::read_file \
        [bias_test::case bias_small_flat.spice]]] {x[1234789] *}]
    expr {$kept eq $original}
} -result 1

test flat-deck {the deck sums the sources of a branch in pieces at both points} -body {
    set subcircuits [bias_test::subcircuits [bias_test::case bias_small_flat.spice]]
    set sources [dict get [bias::sensed $subcircuits] sources]
    set deck [bias::deck header.spice sensed.spice [dict get $subcircuits bias_tree ports] \
                  {converter 0.67 buffer 0.64} $sources]
    lsearch -all -inline [split $deck \n] "let *_vcm = *"
} -result {{let op_vcm = i(v.xdut.vsense_vcm_1) + i(v.xdut.vsense_vcm_2)} {let ramp_vcm = end_vsense_vcm_1 + end_vsense_vcm_2}}

# The extracted bias tree may list its ports in another order.
test deck-ports {the device under test is connected by port name} -body {
    set deck [bias::deck header.spice sensed.spice {vcas vss tail_buffer iref vdd tail_converter tail_gate vcm} \
                  {converter 0.67 buffer 0.64} {}]
    lsearch -inline [split $deck \n] Xdut*
} -result {Xdut vcas 0 buffer_tail iref vdd converter_tail tail_gate vcm bias_tree}

test fail-deck-port {a port that the bench does not know fails} -body {
    bias_test::error_of {bias::deck h n {vdd vss iref tail_converter tail_buffer vcm tail_gate vcas spare} \
                             {converter 0.67 buffer 0.64} {}}
} -result {bias_tree has a port spare, which the bench does not know}

# failures of the netlist

foreach {branch changes message} {
    pfet_diode {"X1 pfet_gate iref" "X1 other iref" "X2 vss iref pfet_gate" "X2 vss iref other"}
    "no nfet has its gate on iref, one diffusion on pfet_gate and the other on vss"
    vcm {"X3 vcm iref" "X3 vcm vss" "X4 vss iref" "X4 vss vss"}
    "no nfet has its gate on iref, one diffusion on vcm and the other on vss"
    tail_gate {"X7 tail_gate pfet_gate vdd" "X7 tail_gate pfet_gate vcm" "X8 vdd pfet_gate" "X8 vdd tail_gate"}
    "no pfet has its gate on pfet_gate, one diffusion on tail_gate and the other on vdd"
    cascode_bias {"X9 vcas pfet_gate vdd vdd sky130_fd_pr__pfet" "X9 vcas pfet_gate vdd vdd sky130_fd_pr__nfet"}
    "no pfet has its gate on pfet_gate, one diffusion on vcas and the other on vdd"
} {
    test fail-no-$branch "a netlist without the $branch fingers fails" -body {
        set netlist [bias_test::netlist_variant no_$branch bias_small_flat.spice $changes]
        bias_test::error_of [list bias::sensed [bias_test::subcircuits $netlist]]
    } -result "no $branch finger: $message"
}

test fail-no-cell {a netlist without the bias tree fails} -body {
    bias_test::error_of {bias::sensed [bias_test::subcircuits [bias_test::case supply_small.spice]]}
} -result {the netlist has no subcircuit bias_tree}

test fail-ports {an instance with too few nets for its subcircuit fails} -body {
    set netlist [bias_test::netlist_variant ports bias_small.spice {"Xcascode_bias vcas vcas vss vss" "Xcascode_bias vcas vcas vss"}]
    bias_test::error_of [list bias::sensed [bias_test::subcircuits $netlist]]
} -result {unit_nfet has 4 ports, xcascode_bias in bias_tree gives 3 nets}

test fail-parameters {an instance that gives its subcircuit parameters fails} -body {
    set netlist [bias_test::netlist_variant parameters bias_small.spice {"Xcascode_bias vcas vcas vss vss unit_nfet" "Xcascode_bias vcas vcas vss vss unit_nfet m=2"}]
    bias_test::error_of [list bias::sensed [bias_test::subcircuits $netlist]]
} -result {xcascode_bias in bias_tree gives parameters to unit_nfet, which the bench cannot flatten}

test fail-element {an element whose nets the bench cannot tell fails} -body {
    set netlist [bias_test::netlist_variant element bias_small_flat.spice {"C1 x13_inner vss 1f" "E1 x13_inner vss vcas vss 1"}]
    bias_test::error_of [list bias::sensed [bias_test::subcircuits $netlist]]
} -result {e1 is an element that the bench cannot flatten}

test fail-sense-name {a netlist that already has a sense net fails} -body {
    set netlist [bias_test::netlist_variant sense_name bias_small_flat.spice {"C1 x13_inner vss 1f" "C1 sense_vcm_1 vss 1f"}]
    bias_test::error_of [list bias::sensed [bias_test::subcircuits $netlist]]
} -result {the netlist already has a net sense_vcm_1}

# the balun's tails

test balun-tails {the tails drive x and buffer_tail in the balun} -body {
    bias::balun_tails [bias_test::read_file [file join $bias_test::root design balun balun.spice]] \
        {vdd vss iref tail_converter tail_buffer vcm tail_gate vcas}
} -result {converter x buffer buffer_tail}

test fail-balun-tails {a balun without the bias tree fails} -body {
    bias_test::error_of {bias::balun_tails [bias_test::read_file [bias_test::case supply_small.spice]] \
                             {vdd vss iref tail_converter tail_buffer vcm tail_gate vcas}}
} -result {the balun has 0 instances of bias_tree}

# the schematic

# The bias tree's own subcircuit and those of its cells, written in tclsh
# from cells/, as signoff hands them over.
proc bias_test::schematic {} {
    variable root
    variable tree_cells
    set text {}
    foreach cell $tree_cells {
        set params [keaprim::read_cell [file join $root cells $cell.tcl]]
        set generator [dict get $params generator]
        set p [keaprim::${generator}_check [dict remove $params generator]]
        append text [keaprim::spice::text [keaprim::${generator}_spice $cell $p]]
    }
    return "$text[read_file [file join $root design bias bias_tree.spice]]"
}

# mirror_reference has 8 fingers on out1 and 4 on out2, mirror_pfet 20 on
# out1 and 4 on out2.
test schematic-fingers {the schematic's branches have the fingers of their mirror outputs} -body {
    set sensed [bias::sensed [operating_point::subcircuits [bias_test::schematic]]]
    dict map {branch names} [bias_test::sensed_fingers [dict get $sensed text]] {llength $names}
} -result {pfet_diode 8 vcm 4 tail_gate 20 cascode_bias 4}

test balun-deck-cells {the balun's deck takes from build/spice only the cells that the netlist lacks} -constraints cells -body {
    set subcircuits [operating_point::subcircuits [bias_test::schematic]]
    set deck [bias::balun_deck header.spice cells.spice $subcircuits {converter x buffer buffer_tail}]
    set included [lmap line [lsearch -all -inline [split $deck \n] {.include */build/spice/*}] {
        file rootname [file tail [lindex $line 1]]
    }]
    set doubled {}
    foreach cell $bias_test::tree_cells {
        if {$cell in $included} {
            lappend doubled $cell
        }
    }
    list [expr {"pair_converter" in $included && "pair_buffer" in $included}] $doubled
} -result {1 {}}

# second simulation

proc bias_test::header {name} {
    variable scratch
    variable kit
    return [write_file [file join $scratch $name header.spice] ".lib $kit tt\n.temp 27\n.param vdd=1.5\n"]
}

# The bias deck at tt and 27 C, on the sensed netlist and on the schematic
# as it is, with the tails held at their tt, 27 C drains in the balun.
# Both solve the same circuit, so the tail currents must agree within 1e-8
# at the operating point, which print gives to ten digits, and within 1e-6
# at the end of the ramp, which meas keeps to seven. The runs differed by
# 5e-11 at the operating point.
test sense-unchanged {the sense sources change neither tail current} -constraints ngspice -body {
    set folder [file join $bias_test::scratch unchanged]
    file delete -force $folder
    file mkdir $folder
    set header [bias_test::header unchanged]
    set text [bias_test::schematic]
    set subcircuits [operating_point::subcircuits $text]
    set ports [dict get $subcircuits bias_tree ports]
    set drains {converter 0.68 buffer 0.64}
    set plain [bias_test::write_file [file join $folder schematic.spice] $text]
    set sensed [bias::sensed $subcircuits]
    set path [bias_test::write_file [file join $folder sensed_netlist.spice] [dict get $sensed text]]
    set a [operating_point::read_log [bias::simulate $folder plain [bias::deck $header $plain $ports $drains {}]]]
    set b [operating_point::read_log [bias::simulate $folder sensed \
        [bias::deck $header $path $ports $drains [dict get $sensed sources]]]]
    set result {}
    foreach name {op_converter op_buffer ramp_converter ramp_buffer} {
        set fraction [expr {[string match op_* $name] ? 1e-8 : 1e-6}]
        lappend result $name [bias_test::within [dict get $b $name] [dict get $a $name] $fraction]
    }
    lappend result live [expr {[dict get $a op_converter] > 2e-3 && [dict get $b op_tail_gate] > 90e-6}]
} -result {op_converter 1 op_buffer 1 ramp_converter 1 ramp_buffer 1 live 1}

# the bench form

proc bias_test::bench {name settings} {
    variable scratch
    set folder [file join $scratch bench $name]
    file delete -force $folder
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    foreach key [array names ::env SIGNOFF_*] {
        unset ::env($key)
    }
    foreach {key value} $settings {
        set ::env($key) [string map [list @ $folder] $value]
    }
    set result [command]
    foreach key [array names ::env SIGNOFF_*] {
        unset ::env($key)
    }
    array set ::env $saved
    return $result
}

test fail-outside-signoff {the bench form run outside signoff fails, and the command exits 1} -body {
    bias_test::bench outside {}
} -result {1 {bias: SIGNOFF_HEADER is not set; run this from signoff or give a log}}

test fail-bench-no-branch {the bench form on a netlist without a branch's fingers fails before it simulates} -body {
    set netlist [bias_test::netlist_variant bench_no_branch bias_small_flat.spice {"X9 vcas pfet_gate vdd vdd sky130_fd_pr__pfet" "X9 vcas pfet_gate vdd vdd sky130_fd_pr__nfet"}]
    set header [bias_test::write_file [file join $bias_test::scratch bench_header.spice] "* empty\n"]
    lassign [bias_test::bench no_branch [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR @]] status output
    list $status $output [glob -nocomplain -directory [file join $bias_test::scratch bench no_branch] *]
} -result {1 {bias: no cascode_bias finger: no pfet has its gate on pfet_gate, one diffusion on vcas and the other on vdd} {}}

test fail-ngspice {a header whose models are missing makes ngspice fail, and the command exits 1} -constraints {ngspice cells} -body {
    set netlist [bias_test::write_file [file join $bias_test::scratch bench_schematic.spice] [bias_test::schematic]]
    set header [bias_test::write_file [file join $bias_test::scratch bad_header.spice] \
                    ".include [file join $bias_test::scratch no_such_models.spice]\n"]
    bias_test::bench ngspice [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR @]
} -result [list 1 "bias: ngspice failed on [file join $bias_test::scratch bench ngspice balun_point.spice],\
    see [file join $bias_test::scratch bench ngspice balun_point.err]"]

test bench-schematic {the bench form on the schematic at tt and 27 C prints every figure from a live tree} -constraints {ngspice cells} -body {
    set netlist [bias_test::write_file [file join $bias_test::scratch bench_schematic.spice] [bias_test::schematic]]
    lassign [bias_test::bench schematic [list SIGNOFF_HEADER [bias_test::header bench] SIGNOFF_NETLIST $netlist \
                                              SIGNOFF_DIR @]] status output
    set result [list $status]
    foreach {name low high} {
        branch_converter_ma 2.1 2.3 branch_buffer_ma 1.3 1.5 branch_pfet_diode_ua 38 42 branch_vcm_ua 19 22
        branch_tail_gate_ua 95 105 branch_cascode_bias_ua 19 21 converter_drain_v 0.5 0.8 buffer_drain_v 0.5 0.8
    } {
        set value [bias_test::figure $output $name]
        lappend result [expr {[string is double -strict $value] && $value > $low && $value < $high}]
    }
    lappend result [string is double -strict [bias_test::figure $output branch_err_pct]]
} -result {0 1 1 1 1 1 1 1 1 1}

cleanupTests
