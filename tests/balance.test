package require tcltest 2
namespace import tcltest::*

namespace eval balance_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests balance]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}
source [file join $balance_test::root scripts balance.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc balance_test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc balance_test::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc balance_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# fingers of a case netlist as the balance script finds them
proc balance_test::found {netlist cell} {
    return [balance::fingers [read_file [case $netlist]] $cell]
}

proc balance_test::paths {found group} {
    return [lmap device [dict get $found $group] {dict get $device path}]
}

# The fingers of a group by what they are, not by name: model, gate net,
# and the two other terminals sorted, so that exchanging drain and source
# and renaming the instances change nothing.
proc balance_test::terminals {found group} {
    set result {}
    foreach device [dict get $found $group] {
        lassign [dict get $device nets] drain gate source
        lappend result [list [dict get $device model] $gate [lsort [list $drain $source]]]
    }
    return [lsort $result]
}

# A committed log with values replaced, or removed where the value is empty.
proc balance_test::log_variant {name base changes} {
    variable scratch
    set lines {}
    foreach line [split [read_file [case $base]] \n] {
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

# The balance script run from the command line; its exit status and output.
proc balance_test::command {args} {
    variable root
    set status [catch {exec tclsh [file join $root scripts balance.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc balance_test::error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc balance_test::within {value reference fraction} {
    return [expr {abs($value - $reference) <= $fraction * abs($reference)}]
}

# Runs a deck in a folder of its own with one thread; returns the path of
# what ngspice printed. A run that fails is an error.
proc balance_test::run_ngspice {name deck} {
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

# one finger

# The finger of balance_one_finger.spice alone on x. It is taken as M1 and as
# M2 at once, so that figures has a transconductance to divide by.
proc balance_test::one_finger_found {} {
    set subcircuits [operating_point::subcircuits [read_file [case balance_one_finger.spice]]]
    set devices [operating_point::flatten $subcircuits balance_one_finger xdut {d g x 0}]
    set found [operating_point::fingers $devices x g g]
    dict set found capacitors [operating_point::capacitors $devices x]
    return $found
}

proc balance_test::one_finger_deck {} {
    variable kit
    return "[join [list \
        "* one finger of pair_converter, source 0.6 V above the bulk at 27 C" \
        ".lib $kit tt" ".temp 27" ".include [case balance_one_finger.spice]" \
        "Xdut d g x 0 balance_one_finger" "Vdrain d 0 1.5" "Vgate g 0 1.4" "Vx x 0 0.6" \
        ".control" "op" {*}[operating_point::print_lines [one_finger_found]] ".endc" ".end"] \n]\n"
}

proc balance_test::one_finger_cx {log {source_value capbs} {drain_value capbd}} {
    set figures [operating_point::read_log $log]
    return [dict get [operating_point::figures [one_finger_found] $figures x 0.0 $source_value $drain_value] cx]
}

# The finger (w 4 um, l 0.35 um, as 0.56 um2, ps 4.28 um, an inner finger of
# pair_converter) falls in bin 22 of nlowvt_model, l 0.25 to 0.5 um and w 3
# to 5 um. At tt the bin gives cjs 1.21e-3 F/m2, mjs 0.42197, pbs 0.7477 V,
# cjsws 3.2303e-11 F/m, mjsws 0.001, pbsws 0.1 V, cjswgs 1.7953e-10 F/m,
# mjswgs 0.8, pbswgs 0.79644 V, dwj = dwc = 26 nm and permod 1.
# Note that the bin's tnom is 30 C, not 27 C. Its tcj 7.92e-4 /K, tcjsw
# 1e-5 /K and tpb 1.2287e-3 V/K therefore give cjs 1.20713e-3, cjsws
# 3.23021e-11 and pbs 0.75139 V at 27 C. The bin's tcjswg, tpbsw and
# tpbswg are 0.
# With permod 1, BSIM4 takes the gate edge out of ps: the edge is
# weffcj = 4 - 2 x 0.026 = 3.948 um long and carries cjswgs, and the side
# wall left is 4.28 - 3.948 = 0.332 um. With the source 0.6 V above the bulk:
#   bottom     1.20713e-3 x 0.56e-12 x (1 + 0.6 / 0.75139)^-0.42197
#              = 6.7599e-16 x 0.78061 = 5.2768e-16 F
#   side wall  3.23021e-11 x 0.332e-6 x (1 + 0.6 / 0.1)^-0.001
#              = 1.0724e-17 x 0.99806 = 1.0703e-17 F
#   gate edge  1.79529e-10 x 3.948e-6 x (1 + 0.6 / 0.79644)^-0.8
#              = 7.0878e-16 x 0.63812 = 4.5229e-16 F
#   Cx         5.2768e-16 + 0.1070e-16 + 4.5229e-16 = 9.9068e-16 F
# Taking all of ps as side wall and no gate edge would give 6.657e-16 F.
set balance_test::hand_cx 9.9068e-16

test cx-hand {Cx of one finger from its committed log is the hand value within 5 %} -body {
    set cx [balance_test::one_finger_cx [balance_test::case balance_one_finger.out]]
    list [balance_test::within $cx $balance_test::hand_cx 0.05] [format %.4e $cx]
} -result {1 9.9028e-16}

test cx-hand-ngspice {Cx of one finger simulated now through print_lines is the hand value within 5 %} -constraints ngspice -body {
    set log [balance_test::run_ngspice one_finger [balance_test::one_finger_deck]]
    balance_test::within [balance_test::one_finger_cx $log] $balance_test::hand_cx 0.05
} -result 1

test cx-one-finger-found {the one finger is the only finger on x, and its drain is not counted} -body {
    set found [balance_test::one_finger_found]
    set log [balance_test::case balance_one_finger.out]
    list [balance_test::paths $found on_x] [balance_test::paths $found m1] [balance_test::paths $found m2] \
        [expr {[balance_test::one_finger_cx $log] == [dict get [operating_point::read_log $log] f0_capbs]}]
} -result {xdut.xa1 xdut.xa1 xdut.xa1 1}

# The transconductance that figures takes from the operating point is that
# of the intrinsic device. The slope of the drain current between gate
# voltages 1 mV either side of the operating point also holds the kit's
# source resistance, rsh times nrs, outside it, and comes out 1.1 % lower
# (0.5614 mS against 0.5674 mS). The two must agree within 2 %, with the
# slope the lower.
test gm-second-simulation {gm of one finger read from the operating point equals the drain current's slope} -constraints ngspice -body {
    set found [balance_test::one_finger_found]
    set deck "[join [list \
        "* one finger of pair_converter, gm against the slope of its drain current" \
        ".lib $balance_test::kit tt" ".temp 27" ".include [balance_test::case balance_one_finger.spice]" \
        "Xdut d g x 0 balance_one_finger" "Vdrain d 0 1.5" "Vgate g 0 1.4" "Vx x 0 0.6" \
        ".control" "op" {*}[operating_point::print_lines $found] \
        "dc Vgate 1.399 1.401 0.002" "let slope = (i(Vdrain)\[0\] - i(Vdrain)\[1\]) / 0.002" \
        {echo "slope = $&slope"} ".endc" ".end"] \n]\n"
    set figures [operating_point::read_log [balance_test::run_ngspice gm_slope $deck]]
    set gm [dict get [operating_point::figures $found $figures x 0.0] gm]
    set slope [operating_point::value $figures slope]
    list [balance_test::within $slope $gm 0.02] [expr {$slope < $gm}] [expr {$gm > 1e-4}]
} -result {1 1 1}

# junction against intrinsic values (R9)

test cx-intrinsic-one-finger {the same log read with cbs and cbd gives another Cx, and capbs is the hand one} -body {
    set log [balance_test::case balance_one_finger.out]
    set junction [balance_test::one_finger_cx $log]
    set intrinsic [balance_test::one_finger_cx $log cbs cbd]
    list [expr {$intrinsic != $junction}] [balance_test::within $junction $balance_test::hand_cx 0.05] \
        [balance_test::within $intrinsic $balance_test::hand_cx 0.05] [format %.4e $intrinsic]
} -result {1 1 0 -3.0196e-16}

# In the converter log the four pair fingers give capbs 0.944286 fF each on
# their sources and the four tail fingers capbd 1.88371, 1.88395, 1.88395
# and 1.88371 fF on their drains: 3.77714 + 7.53532 = 11.3125 fF. Their cbs
# and cbd sum to 4 x -0.280718 + 2 x (-0.000255 - 0.022455) = -1.1683 fF.
test cx-intrinsic-converter {the converter log read with cbs and cbd gives another Cx} -body {
    set found [balance_test::found balance_converter.spice balance_converter]
    set figures [operating_point::read_log [balance_test::case balance_converter.out]]
    set junction [dict get [operating_point::figures $found $figures xdut.x 0.0] cx]
    set intrinsic [dict get [operating_point::figures $found $figures xdut.x 0.0 cbs cbd] cx]
    list [expr {$intrinsic != $junction}] [format %.4e $junction] [format %.4e $intrinsic]
} -result {1 1.1312e-14 -1.1683e-15}

# gate overlap on x

# The tail fingers (w 8 um, l 1 um, bin 4 of nlowvt_model) have cgdo
# 2.392894e-10 F/m and cgdl 2.310725e-11 F/m at tt, and weffcv is
# 8 - 2 x 0.026 = 7.948 um. The overlap of one finger therefore lies between
# cgdo x weffcv = 1.9019 fF, with the bias-dependent part off, and
# (cgdo + cgdl) x weffcv = 2.0855 fF, with it fully on, a window of 9.7 %.
# The four tail fingers of the converter log print cgdo 1.98197, 2.05507,
# 2.05507 and 1.98197 fF, 8.0741 fF in all; the pair's fingers add nothing.
test overlap-hand {each tail finger's overlap lies between the hand bounds, and the overlap is their sum} -body {
    set found [balance_test::found balance_converter.spice balance_converter]
    set figures [operating_point::read_log [balance_test::case balance_converter.out]]
    set pair [lmap device [concat [dict get $found m1] [dict get $found m2]] {dict get $device path}]
    set order [operating_point::finger_order $found]
    set inside {}
    foreach device [dict get $found on_x] {
        if {[dict get $device path] ni $pair} {
            set k [lsearch -exact $order [dict get $device path]]
            set overlap [operating_point::value $figures f${k}_cgdo]
            lappend inside [expr {$overlap >= 1.9019e-15 && $overlap <= 2.0855e-15}]
        }
    }
    list $inside [format %.4e [dict get [operating_point::figures $found $figures xdut.x 0.0] overlap]]
} -result {{1 1 1 1} 8.0741e-15}

# X0 of the flat netlist is a tail finger with its source on x, so its
# overlap to x is its cgso, 2.05507 fF, as cgdo is for XT2 in the hierarchy.
test overlap-source-on-x {a tail finger named with its source on x gives its cgso, not its cgdo} -body {
    set found [balance_test::found balance_converter_flat.spice balance_converter]
    set figures [operating_point::read_log [balance_test::case balance_converter_flat.out]]
    set k [lsearch -exact [operating_point::finger_order $found] xdut.x0]
    list [operating_point::value $figures f${k}_cgso] [operating_point::value $figures f${k}_cgdo] \
        [format %.4e [dict get [operating_point::figures $found $figures xdut.x 0.0] overlap]]
} -result {2.05507E-15 2.08504E-15 8.0741e-15}

# renamed and reordered devices

test found-renamed {the flat, renumbered netlist has the same fingers on x, M1 and M2} -body {
    set hierarchy [balance_test::found balance_converter.spice balance_converter]
    set flat [balance_test::found balance_converter_flat.spice balance_converter]
    lmap group {on_x m1 m2} {
        list [llength [dict get $flat $group]] \
            [expr {[balance_test::terminals $hierarchy $group] eq [balance_test::terminals $flat $group]}]
    }
} -result {{8 1} {2 1} {2 1}}

test found-renamed-paths {fingers of the flat netlist go by their names in it} -body {
    set flat [balance_test::found balance_converter_flat.spice balance_converter]
    list [balance_test::paths $flat m1] [balance_test::paths $flat m2]
} -result {{xdut.x1 xdut.x5} {xdut.x3 xdut.x6}}

test found-renamed-figures {matching logs of both netlists give the same Cx, gm, gmb/gm and Cgd} -body {
    set result {}
    foreach name {balance_converter balance_converter_flat} {
        set found [balance_test::found $name.spice balance_converter]
        set figures [operating_point::read_log [balance_test::case $name.out]]
        set point [operating_point::figures $found $figures xdut.x 0.0]
        lappend result [lmap key {cx gm gmb_over_gm cgd overlap fingers} {dict get $point $key}]
    }
    lassign $result hierarchy flat
    list [lmap a $hierarchy b $flat {balance_test::within $b $a 1e-9}] [format %.4e [lindex $hierarchy 0]]
} -result {{1 1 1 1 1 1} 1.1312e-14}

test found-renamed-ngspice {both netlists simulated now give the same Cx, gm and converter phase} -constraints ngspice -body {
    set result {}
    foreach name {balance_converter balance_converter_flat} {
        set header [balance_test::write_file [file join $balance_test::scratch $name header.spice] \
                        ".lib $balance_test::kit tt\n.temp 27\n.param vdd=1.5\n"]
        set found [balance_test::found $name.spice balance_converter]
        set deck [balance::deck $header [balance_test::case $name.spice] balance_converter $found]
        set log [balance_test::run_ngspice $name.run $deck]
        set point [balance::figures uncomp $found $log]
        lappend result [lmap key {cx_ff gm_ms pred_deg uncomp_over_pred uncomp_sign} {dict get $point $key}]
    }
    lassign $result hierarchy flat
    lmap a $hierarchy b $flat {balance_test::within $b $a 1e-6}
} -result {1 1 1 1 1}

test found-pieces {with x, vcm and in in pieces the same fingers are found} -body {
    set flat [balance_test::found balance_converter_flat.spice balance_converter]
    set pieces [balance_test::found balance_converter_rc.spice balance_converter]
    list [balance_test::paths $pieces on_x] [balance_test::paths $pieces m1] [balance_test::paths $pieces m2] \
        [expr {[balance_test::paths $pieces on_x] eq [balance_test::paths $flat on_x]}]
} -result {{xdut.x0 xdut.x1 xdut.x3 xdut.x4 xdut.x5 xdut.x6 xdut.x7 xdut.x9} {xdut.x1 xdut.x5} {xdut.x3 xdut.x6} 1}

# Cw0, Cw1 and Cw4 join x or a piece of it to another net, 2 + 1 + 0.25 fF.
test found-pieces-wiring {wiring on x counts the capacitors from its pieces to other nets only} -body {
    set pieces [balance_test::found balance_converter_rc.spice balance_converter]
    format %.4e [dict get $pieces wiring]
} -result 3.2500e-15

test found-pieces-cx {Cx of the netlist in pieces is that of the flat one plus its wiring} -body {
    set figures [operating_point::read_log [balance_test::case balance_converter_flat.out]]
    set flat [balance_test::found balance_converter_flat.spice balance_converter]
    set pieces [balance_test::found balance_converter_rc.spice balance_converter]
    set without [dict get [operating_point::figures $flat $figures xdut.x 0.0] cx]
    set with [dict get [operating_point::figures $pieces $figures xdut.x [dict get $pieces wiring]] cx]
    balance_test::within [expr {$with - $without}] 3.25e-15 1e-9
} -result 1

# capacitor devices on x

# The MIM from x to vss in balance_converter_mim.spice is 5 by 5 um. The
# kit's cap_mim_m3_1 grows each side by sw_cap_mim_dw, 0.15 um at tt, and
# has sw_cap_mim_ca 2 fF/um2 there, so it holds 2 x 5.15 x 5.15 =
# 53.045 fF. Its w times l alone would give 50 fF, 5.7 % less, and the MIM
# from on1 counted as well 106.09 fF. With the 11.3125 fF of junctions of
# balance_converter.out, Cx is 64.357 fF.
set balance_test::hand_mim 53.045e-15

test cx-mim-found {of the two MIM devices only the one from x to vss is on x} -body {
    balance_test::paths [balance_test::found balance_converter_mim.spice balance_converter] capacitors
} -result xdut.xmim_x

test cx-mim-pieces-found {a MIM from the piece x__1 is on x, one between two pieces of x and one from vcm__1 are not} -body {
    balance_test::paths [balance_test::found balance_converter_mim_rc.spice balance_converter] capacitors
} -result xdut.xcm0

test cx-mim-print {the deck prints the capacitance of the kit's c1 inside the MIM on x, and of no other} -body {
    set found [balance_test::found balance_converter_mim_rc.spice balance_converter]
    lsearch -all -inline [operating_point::print_lines $found] "let c*"
} -result {{let c0_capacitance = @c.xdut.xcm0.c1[capacitance]}}

test cx-mim-log {Cx from the committed log of the MIM case is that without the MIM plus the MIM at its hand value within 0.01 %} -body {
    set found [balance_test::found balance_converter_mim.spice balance_converter]
    set figures [operating_point::read_log [balance_test::case balance_converter_mim.out]]
    set point [operating_point::figures $found $figures xdut.x 0.0]
    set without [operating_point::figures [balance_test::found balance_converter.spice balance_converter] \
                     [operating_point::read_log [balance_test::case balance_converter.out]] xdut.x 0.0]
    list [balance_test::within [dict get $point capacitors] $balance_test::hand_mim 1e-4] \
        [balance_test::within [expr {[dict get $point cx] - [dict get $point capacitors]}] [dict get $without cx] 1e-9] \
        [format %.4e [dict get $point capacitors]] [format %.4e [dict get $point cx]]
} -result {1 1 5.3045e-14 6.4357e-14}

test cx-mim-command {the balance command prints Cx with the MIM on x} -body {
    lassign [balance_test::command uncomp [balance_test::case balance_converter_mim.spice] balance_converter \
                 [balance_test::case balance_converter_mim.out]] status output
    list $status [regexp -line -inline {^cx_ff = .*$} $output]
} -result {0 {{cx_ff = 64.3575}}}

# The MIM changes no operating point, so Cx with it less Cx without it is
# its capacitance, in the hierarchy and in pieces alike.
test cx-mim-ngspice {both MIM netlists simulated now add the MIM on x to Cx at its hand value within 0.01 %} -constraints ngspice -body {
    set header [balance_test::write_file [file join $balance_test::scratch mim header.spice] \
                    ".lib $balance_test::kit tt\n.temp 27\n.param vdd=1.5\n"]
    set result {}
    foreach {with without} {
        balance_converter_mim balance_converter balance_converter_mim_rc balance_converter_rc
    } {
        set cx {}
        foreach name [list $with $without] {
            set found [balance_test::found $name.spice balance_converter]
            set deck [balance::deck $header [balance_test::case $name.spice] balance_converter $found]
            set log [balance_test::run_ngspice mim_$name $deck]
            lappend cx [dict get [balance::figures uncomp $found $log] cx_ff]
        }
        lappend result [balance_test::within [expr {([lindex $cx 0] - [lindex $cx 1]) * 1e-15}] \
                            $balance_test::hand_mim 1e-4]
    }
    set result
} -result {1 1}

# ngspice scales the kit's c1 by the multiplier of the instance around it
test cx-mim-multiplier {a MIM on x of m=2 adds twice its hand value to Cx} -constraints ngspice -body {
    set header [balance_test::write_file [file join $balance_test::scratch mim header.spice] \
                    ".lib $balance_test::kit tt\n.temp 27\n.param vdd=1.5\n"]
    set text [string map {"sky130_fd_pr__cap_mim_m3_1 w=5 l=5" "sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2"} \
                  [balance_test::read_file [balance_test::case balance_converter_mim.spice]]]
    set netlist [balance_test::write_file [file join $balance_test::scratch mim multiplier.spice] $text]
    set found [balance::fingers $text balance_converter]
    set log [balance_test::run_ngspice mim_multiplier [balance::deck $header $netlist balance_converter $found]]
    set point [operating_point::figures $found [operating_point::read_log $log] xdut.x 0.0]
    balance_test::within [dict get $point capacitors] [expr {2 * $balance_test::hand_mim}] 1e-4
} -result 1

foreach {name value message} {
    word fast {balance: */mim_word.out gives c0_capacitance as fast, which is no number}
    missing {} {balance: the log has no c0_capacitance}
    zero 0 {balance: xdut.xmim_x on xdut.x has a capacitance of 0 F}
    negative -5.3045E-14 {balance: xdut.xmim_x on xdut.x has a capacitance of -5.3045E-14 F}
} {
    test cx-mim-$name "a MIM on x whose capacitance is [expr {$value eq {} ? {missing} : $value}] fails, and the command exits 1" -body {
        set log [balance_test::log_variant mim_$name balance_converter_mim.out [list c0_capacitance $value]]
        lassign [balance_test::command uncomp [balance_test::case balance_converter_mim.spice] \
                     balance_converter $log] status output
        list $status [string match $message $output]
    } -result {1 1}
}

# ngspice prints "name = " with nothing after it for a vector that it cannot find
test cx-mim-empty {a MIM capacitance that ngspice could not print fails} -body {
    set log [balance_test::log_variant mim_empty balance_converter_mim.out {}]
    balance_test::write_file $log [regsub -line {^c0_capacitance = .*$} [balance_test::read_file $log] {c0_capacitance = }]
    balance_test::command uncomp [balance_test::case balance_converter_mim.spice] balance_converter $log
} -result {1 {balance: the log has no c0_capacitance}}

test cx-capacitor-unread {a kit capacitor on x that Cx cannot read, or a MIM of three terminals, is refused by name; one off x is not} -body {
    set text [balance_test::read_file [balance_test::case balance_converter_mim.spice]]
    set varactor_on_x [string map {"x vss sky130_fd_pr__cap_mim_m3_1" "x vss sky130_fd_pr__cap_var_lvt"} $text]
    set three_on_x [string map {"x vss sky130_fd_pr__cap_mim_m3_1" "x vss vss sky130_fd_pr__cap_mim_m3_1"} $text]
    set varactor_off_x [string map {"on1 vss sky130_fd_pr__cap_mim_m3_2" "on1 vss sky130_fd_pr__cap_var_lvt"} $text]
    list [balance_test::error_of {balance::fingers $varactor_on_x balance_converter}] \
        [balance_test::error_of {balance::fingers $three_on_x balance_converter}] \
        [balance_test::paths [balance::fingers $varactor_off_x balance_converter] capacitors]
} -result [list \
    "Cx cannot read the capacitance of xdut.xmim_x, a sky130_fd_pr__cap_var_lvt on xdut.x, 0, because it reads\
        sky130_fd_pr__cap_mim_m3_1 and sky130_fd_pr__cap_mim_m3_2 of two terminals only" \
    "Cx cannot read the capacitance of xdut.xmim_x, a sky130_fd_pr__cap_mim_m3_1 on xdut.x, 0, 0, because it reads\
        sky130_fd_pr__cap_mim_m3_1 and sky130_fd_pr__cap_mim_m3_2 of two terminals only" \
    xdut.xmim_x]

# The kit's MIM subcircuits must each hold the one capacitor c1 between
# their ports, for the deck reads their capacitance there.
test cx-mim-kit {each MIM model that Cx reads is a kit subcircuit around one capacitor c1 between its two ports} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_capacitors.spice]
    set subcircuits [operating_point::subcircuits [balance_test::read_file $path]]
    lmap {model element} $operating_point::capacitor_elements {
        set ports [dict get $subcircuits $model ports]
        set lines [lsearch -all -inline -regexp [dict get $subcircuits $model body] {^c}]
        list $model $element [llength $lines] \
            [expr {[lrange [regexp -all -inline {\S+} [lindex $lines 0]] 0 2] eq [list $element {*}$ports]}]
    }
} -result {{sky130_fd_pr__cap_mim_m3_1 c1 1 1} {sky130_fd_pr__cap_mim_m3_2 c1 1 1}}

# ratio

# Cx is 20 + 20 fF from the two sources on x (capbd is on the drains and
# is not counted) and gm of M2 is 4 mS, so equation 2-6 predicts
# 360 x 850e6 x 40e-15 / 4e-3 = 3.06 deg.
proc balance_test::ratio {name mode changes} {
    set log [log_variant $name balance_ratio.out $changes]
    return [balance::figures $mode [found balance_ratio.spice balance_ratio] $log]
}

test ratio-hand {the committed ratio log gives the hand prediction and a ratio of 1} -body {
    balance_test::command uncomp [balance_test::case balance_ratio.spice] balance_ratio \
        [balance_test::case balance_ratio.out]
} -result {0 {cx_ff = 40
gm_ms = 4
overlap_ff = 0
pred_deg = 3.06
uncomp_over_pred = 1
uncomp_sign = -1}}

test ratio-signs {errors of both signs give the same ratio and opposite signs} -body {
    lmap mode {uncomp comp} {
        lmap error {-3.06 3.06} {
            set figures [balance_test::ratio sign $mode [list conv_phase_deg $error]]
            list [format %.6g [dict get $figures ${mode}_over_pred]] [dict get $figures ${mode}_sign]
        }
    }
} -result {{{1 -1} {1 1}} {{1 -1} {1 1}}}

# With Cx 40 fF the prediction is 3.06 deg, and with 30 + 30 fF it is
# 360 x 850e6 x 60e-15 / 4e-3 = 4.59 deg. An error of 4.59 deg against
# 3.06 deg gives 1.5, and the exchange gives 3.06 / 4.59 = 2/3.
test ratio-swapped {exchanging the prediction and the error gives reciprocal ratios} -body {
    set a [balance_test::ratio swap_a uncomp {conv_phase_deg -4.59}]
    set b [balance_test::ratio swap_b uncomp {conv_phase_deg -3.06 f0_capbs 3.00000E-14 f1_capbs 3.00000E-14}]
    set ratio_a [dict get $a uncomp_over_pred]
    set ratio_b [dict get $b uncomp_over_pred]
    list [format %.6g $ratio_a] [format %.6g $ratio_b] [format %.6g [dict get $b pred_deg]] \
        [balance_test::within [expr {$ratio_a * $ratio_b}] 1.0 1e-12]
} -result {1.5 0.666667 4.59 1}

# Errors of ratio x 3.06 deg: 1.5015 and 1.4985 x 3.06 = 4.59459 and 4.58541,
# 0.6660 and 0.6673 x 3.06 = 2.03796 and 2.041938, 1.0010 and 0.9990 x 3.06
# = 3.06306 and 3.05694 deg.
foreach {mode error expected} {
    uncomp -4.59459 1.5015
    uncomp -4.58541 1.4985
    uncomp -2.03796 0.666
    uncomp -2.041938 0.6673
    comp 3.06306 1.001
    comp 3.05694 0.999
} {
    test ratio-limit-$mode$error "an error of $error deg prints $mode ratio $expected unchanged" -body {
        set log [balance_test::log_variant limit_$mode$error balance_ratio.out [list conv_phase_deg $error]]
        lassign [balance_test::command $mode [balance_test::case balance_ratio.spice] balance_ratio $log] status output
        list $status [regexp -line -inline "^${mode}_over_pred = .*$" $output]
    } -result [list 0 [list "${mode}_over_pred = $expected"]]
}

# failures

test fail-missing-log {a missing log fails, and the command exits 1} -body {
    set missing [file join $balance_test::scratch no_such.out]
    list [string match "missing file *" [balance_test::error_of {
        balance::figures uncomp [balance_test::found balance_ratio.spice balance_ratio] $missing
    }]] [lindex [balance_test::command uncomp [balance_test::case balance_ratio.spice] balance_ratio $missing] 0]
} -result {1 1}

foreach {name key value} {
    nan conv_phase_deg nan
    inf f1_capbs inf
    word f1_gm fast
    overflow conv_phase_deg 1e999
} {
    test fail-garbled-$name "$key given as $value fails, and the command exits 1" -body {
        set log [balance_test::log_variant garbled_$name balance_ratio.out [list $key $value]]
        balance_test::command uncomp [balance_test::case balance_ratio.spice] balance_ratio $log
    } -result [list 1 "balance: [file join $balance_test::scratch logs garbled_$name.out] gives $key as $value, which is no number"]
}

# ngspice prints "name = " with nothing after it for a vector that it cannot find
test fail-empty-value {a value that ngspice could not print fails, and the command exits 1} -body {
    set log [balance_test::log_variant empty balance_ratio.out {}]
    balance_test::write_file $log [string map {"f1_gm = 0.004" "f1_gm = "} [balance_test::read_file $log]]
    balance_test::command uncomp [balance_test::case balance_ratio.spice] balance_ratio $log
} -result {1 {balance: the log has no f1_gm}}

test fail-no-phase {a log without conv_phase_deg fails, and the command exits 1} -body {
    set log [balance_test::log_variant no_phase balance_ratio.out {conv_phase_deg {}}]
    balance_test::command comp [balance_test::case balance_ratio.spice] balance_ratio $log
} -result {1 {balance: the log has no conv_phase_deg}}

test fail-twice {a value printed twice fails, and the command exits 1} -body {
    set log [balance_test::log_variant twice balance_ratio.out {}]
    balance_test::write_file $log "[balance_test::read_file $log]\nconv_phase_deg = -3.06\n"
    lassign [balance_test::command uncomp [balance_test::case balance_ratio.spice] balance_ratio $log] status output
    list $status [string match "balance: * gives conv_phase_deg twice" $output]
} -result {1 1}

test fail-no-prediction {a Cx of zero gives no prediction and fails, and the command exits 1} -body {
    set log [balance_test::log_variant no_prediction balance_ratio.out {f0_capbs 0 f1_capbs 0}]
    balance_test::command uncomp [balance_test::case balance_ratio.spice] balance_ratio $log
} -result {1 {balance: the prediction is 0.0 deg, from Cx 0.0 F}}

test fail-no-gm {an M2 without transconductance fails, and the command exits 1} -body {
    set log [balance_test::log_variant no_gm balance_ratio.out {f1_gm 0}]
    balance_test::command uncomp [balance_test::case balance_ratio.spice] balance_ratio $log
} -result {1 {balance: M2 has no transconductance}}

foreach {name netlist description message} {
    no_m2 balance_no_m2.spice "a netlist without an M2 finger" "no M2 finger*"
    continued balance_continued.spice "a continuation line opening a netlist" "a continuation line opens the netlist"
    no_ends balance_no_ends.spice "a subcircuit without .ends" "subcircuit balance_ratio has no .ends"
} {
    test fail-netlist-$name "$description fails, and the command exits 1" -body {
        set direct [balance_test::error_of [list balance_test::found $netlist balance_ratio]]
        lassign [balance_test::command uncomp [balance_test::case $netlist] balance_ratio \
                     [balance_test::case balance_ratio.out]] status output
        list [string match $message $direct] $status [string match "balance: $message" $output]
    } -result {1 1 1}
}

test fail-no-cell {a netlist without the cell fails} -body {
    balance_test::error_of {balance_test::found balance_ratio.spice balance_converter}
} -result {the netlist has no subcircuit balance_converter}

test fail-mode {a mode that is neither uncomp nor comp fails, and the command exits 1} -body {
    balance_test::command both [balance_test::case balance_ratio.spice] balance_ratio \
        [balance_test::case balance_ratio.out]
} -result {1 {balance: mode both is neither uncomp nor comp}}

test fail-outside-signoff {the bench form run outside signoff fails, and the command exits 1} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [balance_test::command uncomp]
    array set ::env $saved
    set result
} -result {1 {balance: SIGNOFF_HEADER is not set; run this from signoff or give a netlist and a log}}

test fail-usage {two arguments fail with the usage, and the command exits 1} -body {
    balance_test::command uncomp [balance_test::case balance_ratio.spice]
} -result {1 {balance: usage: tclsh scripts/balance.tcl uncomp|comp ?NETLIST CELL LOG?}}

# simulator settings

test spice-init-signoff {decks run outside signoff start ngspice with the settings that signoff gives it} -body {
    set lines [lrange [split [string trim [balance_test::read_file \
        [file join $balance_test::root tests fixtures signoff_spiceinit]]] \n] 1 end]
    expr {[string trim [operating_point::spice_init]] eq [join $lines \n]}
} -result 1

# spice numbers

test number-suffixes {each scale suffix, a unit after it and a bare number give SI values} -body {
    lmap {word value} {
        2f 2e-15 3p 3e-12 4n 4e-9 5u 5e-6 6m 6e-3 7k 7e3 8meg 8e6 8MEG 8e6
        10fF 1e-14 1.5 1.5 -2.5e-3 -2.5e-3 .5k 500 1e3 1000
    } {
        balance_test::within [operating_point::spice_number $word] $value 1e-12
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test number-meg-milli {meg is mega and m alone milli} -body {
    list [operating_point::spice_number 1meg] [operating_point::spice_number 1m]
} -result {1000000.0 0.001}

test number-word {a word, a lone suffix, a blank and a doubled point are no SPICE numbers} -body {
    lmap word {fast f {} 1.2.3} {
        balance_test::error_of [list operating_point::spice_number $word]
    }
} -result {{fast is no SPICE number} {f is no SPICE number} { is no SPICE number} {1.2.3 is no SPICE number}}

cleanupTests
