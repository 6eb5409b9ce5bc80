package require tcltest 2
namespace import tcltest::*

namespace eval supply_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests supply]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}
source [file join $supply_test::root scripts supply.tcl]
lappend auto_path [file join $supply_test::root lib]
package require keaprim

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc supply_test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc supply_test::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc supply_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc supply_test::error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc supply_test::within {value reference fraction} {
    return [expr {abs($value - $reference) <= $fraction * abs($reference)}]
}

# The supply script run from the command line; its exit status and output.
proc supply_test::command {args} {
    variable root
    set status [catch {exec tclsh [file join $root scripts supply.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# A copy of a text in which each change must match exactly once.
proc supply_test::changed {text changes} {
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
    return $text
}

# A case netlist with lines changed, written to the scratch folder.
proc supply_test::netlist_variant {name base changes} {
    variable scratch
    return [write_file [file join $scratch netlists $name.spice] [changed [read_file [case $base]] $changes]]
}

# The committed log with values replaced, or removed where the value is empty.
proc supply_test::log_variant {name changes} {
    variable scratch
    set lines {}
    foreach line [split [read_file [case supply_small.out]] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> key] && [dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value eq ""} {
                continue
            }
            set line "$key = $value"
        }
        lappend lines $line
    }
    return [write_file [file join $scratch logs $name.out] [join $lines \n]]
}

proc supply_test::found {path} {
    return [supply::fingers [read_file $path]]
}

proc supply_test::paths {found group} {
    return [lmap device [dict get $found $group fingers] {dict get $device path}]
}

proc supply_test::rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.6g $value]
    }
    return $result
}

# Runs a deck in a folder of its own with signoff's start-up settings;
# returns the path of what ngspice printed. A run that fails is an error.
proc supply_test::run_ngspice {name deck} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    write_file [file join $folder deck.spice] $deck
    write_file [file join $folder .spiceinit] [operating_point::spice_init]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice > run.out 2> run.err}]
    cd $here
    if {$status} {
        error "ngspice failed in $folder"
    }
    return [file join $folder run.out]
}

# the schematic balun

# Every library cell's subcircuit, written in tclsh from cells/, and the
# balun's and the bias tree's from design/.
proc supply_test::schematic {} {
    variable root
    set text {}
    foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
        set params [keaprim::read_cell $path]
        set generator [dict get $params generator]
        set p [keaprim::${generator}_check [dict remove $params generator]]
        append text [keaprim::spice::text [keaprim::${generator}_spice [file rootname [file tail $path]] $p]]
    }
    foreach path {design/balun/balun.spice design/bias/bias_tree.spice} {
        append text [read_file [file join $root $path]]
    }
    return $text
}

# The schematic with 0 V sources from x and buffer_tail to the bias tree's
# tail ports and from vdd to its supply pin. The tree's side of each source
# is named as a piece of the net, as resistance extraction would name it,
# so that the script still finds the tail fingers on x and buffer_tail.
proc supply_test::probed {text} {
    return [changed $text {
        "Xbias vdd vss iref x buffer_tail vcm tail_gate vcas bias_tree"
        "Xbias vdd__probe vss iref x__probe buffer_tail__probe vcm tail_gate vcas bias_tree\nVprobe_converter x x__probe 0\nVprobe_buffer buffer_tail buffer_tail__probe 0\nVprobe_bias vdd vdd__probe 0"
    }]
}

# The schematic with drain and source, and their areas and perimeters,
# exchanged on one instance line of a subcircuit.
proc supply_test::swapped {text cell instance} {
    set lines {}
    set inside 0
    set done 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        }
        if {$inside && [lindex $words 0] eq $instance} {
            set words [lreplace $words 1 3 [lindex $words 3] [lindex $words 2] [lindex $words 1]]
            set line [join [lmap word $words {
                string map {ad= as= as= ad= pd= ps= ps= pd=} $word
            }]]
            incr done
        }
        lappend lines $line
    }
    if {$done != 1} {
        error "$instance of $cell is found $done times"
    }
    return [join $lines \n]
}

proc supply_test::swapped_schematic {} {
    set text [schematic]
    foreach {cell instance} {mirror_tail_converter Xcascode_out1_1 mirror_tail_buffer Xcascode_out1_1 pair_buffer XA1} {
        set text [swapped $text $cell $instance]
    }
    return $text
}

# The supply deck on a netlist at tt and 27 C with more control lines
# before its end; returns the fingers and the log.
proc supply_test::run_balun {name text {extra {}}} {
    variable scratch
    variable kit
    set netlist [write_file [file join $scratch $name netlist.spice] $text]
    set header [write_file [file join $scratch $name header.spice] ".lib $kit tt\n.temp 27\n.param vdd=1.5\n"]
    set found [supply::fingers $text]
    set deck [supply::deck $header $netlist $found]
    set deck [changed $deck [list "\n.endc\n" "\n[join $extra \n]\n.endc\n"]]
    return [list $found [run_ngspice $name.run $deck]]
}

# second simulation

# The sums and the sources agree only as far as the operating point has
# converged. With the fingers of swapped_schematic the buffer tail's sum
# came out 2.1e-6 above its source, because every finger's id was 0.11 nA
# above its terminal current, so the tails are held to 1e-5. One finger of
# the buffer tail is 2 % of it. The rest is the difference of the larger
# figures and is held to 1e-4 of the source on the bias tree's supply pin.
#
# The bias tree's branches from vdd are the pFET diode's 40 uA, the 100 uA
# and 20 uA that the pFET mirror feeds to the tail reference and the cascode
# bias, and the 20 uA through the vcm resistor, 0.18 mA in all. The
# converter tail's fingers are its 24 cascodes and the 4 dummies of
# pair_converter that end on x, the buffer tail's its 44 cascodes and the
# 4 dummies of pair_buffer.
set supply_test::probe_lines {
    "let probe_converter = i(v.xdut.vprobe_converter)" "print probe_converter"
    "let probe_buffer = i(v.xdut.vprobe_buffer)" "print probe_buffer"
    "let probe_bias = i(v.xdut.vprobe_bias)" "print probe_bias"
    "let probe_idd = -i(vdd)" "print probe_idd"
}

test probe-sums {each tail's sum equals the current of a 0 V source in series with it, idd is -i(vdd)} -constraints ngspice -body {
    lassign [supply_test::run_balun probe [supply_test::probed [supply_test::schematic]] $supply_test::probe_lines] found log
    set figures [supply::figures $found $log]
    set probes [operating_point::read_log $log]
    set result {}
    foreach {name probe fraction} {
        converter_tail_ma probe_converter 1e-5
        buffer_tail_ma probe_buffer 1e-5
        idd_ma probe_idd 1e-9
        rest_ma probe_bias 1e-4
    } {
        lappend result $name [supply_test::within [dict get $figures $name] \
                                  [expr {1e3 * [operating_point::value $probes $probe]}] $fraction]
    }
    lappend result fingers [llength [dict get $found converter fingers]] [llength [dict get $found buffer fingers]] \
        hand [supply_test::within [dict get $figures rest_ma] 0.18 0.1]
} -result {converter_tail_ma 1 buffer_tail_ma 1 idd_ma 1 rest_ma 1 fingers 48 32 hand 1}

# the sign of a finger named the other way round

# Two fingers of the converter tail's cascode between 0.6 V and 0.2 V, the
# second with drain and source exchanged, each with a 0 V source on its
# upper terminal. ngspice gives both the same positive id, and vds of the
# second negative.
test id-swapped {id of a finger named the other way round keeps its sign, and drawn follows vds} -constraints ngspice -body {
    set model sky130_fd_pr__nfet_01v8_lvt
    set deck [join [list "* one finger either way round" ".lib $supply_test::kit tt" ".temp 27" \
        "X1 d1 g s 0 $model w=8 l=0.5 ad=3.12 as=2.28 pd=8.78 ps=16.57" \
        "X2 s g d2 0 $model w=8 l=0.5 ad=2.28 as=3.12 pd=16.57 ps=8.78" \
        "Vupper1 upper d1 0" "Vupper2 upper d2 0" "Vupper upper 0 0.6" "Vgate g 0 0.9" "Vlower s 0 0.2" \
        ".control" "op" \
        "let id1 = @m.x1.m$model\[id\]" {echo "id1 = $&id1"} "let vds1 = @m.x1.m$model\[vds\]" {echo "vds1 = $&vds1"} \
        "let id2 = @m.x2.m$model\[id\]" {echo "id2 = $&id2"} "let vds2 = @m.x2.m$model\[vds\]" {echo "vds2 = $&vds2"} \
        "let source1 = i(vupper1)" {echo "source1 = $&source1"} "let source2 = i(vupper2)" {echo "source2 = $&source2"} \
        ".endc" ".end"] \n]
    set values [operating_point::read_log [supply_test::run_ngspice one_finger "$deck\n"]]
    dict with values {}
    set normal [supply::drawn [dict create nets {d1 g s}] d1 $id1 $vds1]
    set other [supply::drawn [dict create nets {s g d2}] d2 $id2 $vds2]
    list [expr {$id1 > 1e-5 && $id2 > 1e-5}] [expr {$vds1 > 0 && $vds2 < 0}] \
        [supply_test::within $normal $source1 1e-6] [supply_test::within $other $source2 1e-6]
} -result {1 1 1 1}

test swapped-found {with one finger of each tail and of the buffer pair swapped the same fingers are found} -body {
    set plain [supply::fingers [supply_test::schematic]]
    set swapped [supply::fingers [supply_test::swapped_schematic]]
    set result {}
    foreach group {converter buffer} {
        lappend result [dict get $swapped $group net] \
            [expr {[supply_test::paths $plain $group] eq [supply_test::paths $swapped $group]}]
    }
    set result
} -result {xdut.x 1 xdut.buffer_tail 1}

test swapped-sums {the netlist with swapped fingers simulated now gives the same sums} -constraints ngspice -body {
    set plain [supply::figures {*}[supply_test::run_balun plain [supply_test::schematic]]]
    set swapped [supply::figures {*}[supply_test::run_balun swapped [supply_test::swapped_schematic]]]
    dict map {name value} $plain {
        supply_test::within [dict get $swapped $name] $value [expr {$name eq "rest_ma" ? 1e-4 : 1e-5}]
    }
} -result {converter_tail_ma 1 buffer_tail_ma 1 rest_ma 1 idd_ma 1}

# the committed log

# XT2 and XB2 are named with their sources on the tail nets, and their vds
# is negative. XD2, a dummy on buffer_tail, counts in the buffer tail and
# XD1, a dummy on outp, in no tail.
test small-hand {the committed log gives the hand sums} -body {
    supply_test::command [supply_test::case supply_small.spice] [supply_test::case supply_small.out]
} -result {0 {converter_tail_ma = 1.1
buffer_tail_ma = 2.5
rest_ma = 0.5
idd_ma = 4.1}}

test small-found {the fingers of each tail are found by their nets, dummies on an output left out} -body {
    set found [supply_test::found [supply_test::case supply_small.spice]]
    list [dict get $found converter net] [supply_test::paths $found converter] \
        [dict get $found buffer net] [supply_test::paths $found buffer]
} -result {xdut.x {xdut.xt1 xdut.xt2} xdut.buffer_tail {xdut.xd2 xdut.xb1 xdut.xb2}}

test small-unequal {unequal finger currents give the same sums in both orders} -body {
    set found [supply_test::found [supply_test::case supply_small.spice]]
    set a [supply::figures $found [supply_test::log_variant order_a {
        converter_0_id 0.0002 converter_1_id 0.0009 buffer_1_id 0.0005 buffer_2_id 0.002}]]
    set b [supply::figures $found [supply_test::log_variant order_b {
        converter_0_id 0.0009 converter_1_id 0.0002 buffer_1_id 0.002 buffer_2_id 0.0005}]]
    list [supply_test::rounded $a] [expr {[supply_test::rounded $a] eq [supply_test::rounded $b]}]
} -result {{converter_tail_ma 1.1 buffer_tail_ma 2.5 rest_ma 0.5 idd_ma 4.1} 1}

# Whether a finger draws current from the net or returns it to the net is
# given by vds and by which named terminal is on the net.
test small-returned {a finger that conducts towards the net returns its current} -body {
    set found [supply_test::found [supply_test::case supply_small.spice]]
    set figures [supply::figures $found [supply_test::log_variant returned {converter_1_vds 0.3 buffer_1_vds -0.2}]]
    supply_test::rounded $figures
} -result {converter_tail_ma -0.1 buffer_tail_ma 0.1 rest_ma 4.1 idd_ma 4.1}

# The buffer's gates may later be biased apart from the converter's outputs,
# and an extracted netlist may hold the tail net in pieces.
test small-gates-apart {buffer gates on nets of their own and a tail net in pieces find the same fingers} -body {
    set netlist [supply_test::netlist_variant gates_apart supply_small.spice {
        "XM4 outn op1 buffer_tail" "XM4 buffer_tail__1 gate_n outn"
        "XM5 outp on1 buffer_tail" "XM5 outp gate_p buffer_tail__2"
        "XB2 vss tail_gate buffer_tail" "XB2 vss tail_gate buffer_tail__2"
    }]
    set found [supply_test::found $netlist]
    list [dict get $found buffer net] [supply_test::paths $found buffer] \
        [lindex [supply_test::command $netlist [supply_test::case supply_small.out]] 1]
} -result {xdut.buffer_tail {xdut.xd2 xdut.xb1 xdut.xb2} {converter_tail_ma = 1.1
buffer_tail_ma = 2.5
rest_ma = 0.5
idd_ma = 4.1}}

# failures

test fail-missing-netlist {a missing netlist fails, and the command exits 1} -body {
    set missing [file join $supply_test::scratch no_such.spice]
    supply_test::command $missing [supply_test::case supply_small.out]
} -result [list 1 "supply: missing file [file join $supply_test::scratch no_such.spice]"]

test fail-missing-log {a missing log fails, and the command exits 1} -body {
    set missing [file join $supply_test::scratch no_such.out]
    supply_test::command [supply_test::case supply_small.spice] $missing
} -result [list 1 "supply: missing file [file join $supply_test::scratch no_such.out]"]

foreach {name key value message} {
    nan converter_1_id nan "gives converter_1_id as nan, which is no number"
    word vdd_current fast "gives vdd_current as fast, which is no number"
    inf buffer_2_vds 1e999 "gives buffer_2_vds as 1e999, which is no number"
} {
    test fail-garbled-$name "$key given as $value fails, and the command exits 1" -body {
        set log [supply_test::log_variant garbled_$name [list $key $value]]
        lassign [supply_test::command [supply_test::case supply_small.spice] $log] status output
        list $status [string match "supply: *$message" $output]
    } -result {1 1}
}

# ngspice prints "name = " with nothing after it for a vector that it cannot find
test fail-empty-value {a value that ngspice could not print fails, and the command exits 1} -body {
    set log [supply_test::log_variant empty {}]
    supply_test::write_file $log [string map {"buffer_1_id = 0.0012" "buffer_1_id = "} [supply_test::read_file $log]]
    supply_test::command [supply_test::case supply_small.spice] $log
} -result {1 {supply: the log has no buffer_1_id}}

foreach {name key} {finger converter_1_vds supply vdd_current} {
    test fail-no-$name "a log without $key fails, and the command exits 1" -body {
        set log [supply_test::log_variant no_$name [list $key {}]]
        supply_test::command [supply_test::case supply_small.spice] $log
    } -result [list 1 "supply: the log has no $key"]
}

foreach {name changes message} {
    no_pair {
        "XM4 outn op1 buffer_tail" "XM4 on1 op1 buffer_tail"
        "XM5 outp on1 buffer_tail" "XM5 op1 on1 buffer_tail"
    } "no buffer pair: no FET has its drain or source on outp"
    one_side {"XM4 outn op1 buffer_tail" "XM4 on1 op1 buffer_tail"} "no buffer pair: no FET has its drain or source on outn"
    no_converter_tail {
        "XT1 x tail_gate vss" "XT1 y tail_gate vss"
        "XT2 vss tail_gate x" "XT2 vss tail_gate y"
    } "no tail finger: every FET with its drain or source on xdut.x has its gate on in or xdut.vcm"
    no_buffer_tail {
        "XD2 buffer_tail vss" "XD2 y vss"
        "XB1 buffer_tail tail_gate" "XB1 y tail_gate"
        "XB2 vss tail_gate buffer_tail" "XB2 vss tail_gate y"
    } "no tail finger: no FET but the buffer pair has its drain or source on xdut.buffer_tail"
    two_tails {"XM5 outp on1 buffer_tail" "XM5 outp on1 other_tail"} \
        "the buffer pair's sources are on 2 nets, xdut.buffer_tail, xdut.other_tail"
    ground_tail {
        "XM4 outn op1 buffer_tail" "XM4 outn op1 vss"
        "XM5 outp on1 buffer_tail" "XM5 outp on1 vss"
    } "the buffer pair's sources are on 0, which is no tail"
} {
    test fail-netlist-$name "a netlist with $name fails, and the command exits 1" -body {
        set netlist [supply_test::netlist_variant $name supply_small.spice $changes]
        list [supply_test::error_of [list supply_test::found $netlist]] \
            {*}[supply_test::command $netlist [supply_test::case supply_small.out]]
    } -result [list $message 1 "supply: $message"]
}

test fail-no-cell {a netlist without the balun fails, and the command exits 1} -body {
    supply_test::command [supply_test::case balance_ratio.spice] [supply_test::case supply_small.out]
} -result {1 {supply: the netlist has no subcircuit balun}}

# the bench form

proc supply_test::bench {name settings} {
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
    supply_test::bench outside {}
} -result {1 {supply: SIGNOFF_HEADER is not set; run this from signoff or give a netlist and a log}}

test fail-missing-header {a header that is missing fails, and the command exits 1} -body {
    supply_test::bench no_header [list SIGNOFF_HEADER @/header.spice \
        SIGNOFF_NETLIST [supply_test::case supply_small.spice] SIGNOFF_DIR @]
} -result [list 1 "supply: missing file [file join $supply_test::scratch bench no_header header.spice]"]

test fail-ngspice {a header whose models are missing makes ngspice fail, and the command exits 1} -constraints ngspice -body {
    set header [supply_test::write_file [file join $supply_test::scratch bad_header.spice] \
                    ".include [file join $supply_test::scratch no_such_models.spice]\n"]
    supply_test::bench ngspice [list SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [supply_test::case supply_small.spice] SIGNOFF_DIR @]
} -result [list 1 "supply: ngspice failed on [file join $supply_test::scratch bench ngspice supply.spice],\
    see [file join $supply_test::scratch bench ngspice supply.err]"]

test fail-usage {one argument fails with the usage, and the command exits 1} -body {
    supply_test::command [supply_test::case supply_small.spice]
} -result {1 {supply: usage: tclsh scripts/supply.tcl ?NETLIST LOG?}}

cleanupTests
