package require tcltest 2
namespace import tcltest::*

namespace eval balun_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests balun]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}
lappend auto_path [file join $balun_test::root lib]
package require keaprim

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc balun_test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc balun_test::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the lines of a deck after its title
proc balun_test::deck_body {name} {
    variable root
    return [join [lrange [split [read_file [file join $root benches $name]] \n] 1 end] \n]
}

# Runs the ramp check on a log; returns its exit status and output.
proc balun_test::ramp_check {log} {
    variable root
    set status [catch {exec tclsh [file join $root scripts ramp_check.tcl] $log 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# The agreeing log with one value replaced, or a line removed when the
# value is empty.
proc balun_test::ramp_log {name {key {}} {value {}}} {
    variable root
    variable scratch
    set lines {}
    foreach line [split [read_file [file join $root tests cases ramp_agree.out]] \n] {
        if {$key ne "" && [regexp "^${key}\\s*=" $line]} {
            if {$value eq ""} {
                continue
            }
            set line "$key = $value"
        }
        lappend lines $line
    }
    return [write_file [file join $scratch $name.out] [join $lines \n]]
}

proc balun_test::figure {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $output -> value]} {
        return none
    }
    return $value
}

# ramp check

test ramp-agree {a ramp that settles on the operating point prints the supply current} -body {
    balun_test::ramp_check [file join $balun_test::root tests cases ramp_agree.out]
} -result {0 {idd_ma = 3.86036}}

# op_x is 0.572665 V and the tolerance 5 mV
test ramp-inside {x 4.9 mV above or below the operating point still agrees} -body {
    lmap value {0.577565 0.567765} {
        balun_test::figure [lindex [balun_test::ramp_check [balun_test::ramp_log inside ramp_x $value]] 1] idd_ma
    }
} -result {3.86036 3.86036}

test ramp-past {x 5.1 mV above or below the operating point prints no figure and names x} -body {
    lmap value {0.577765 0.567565} {
        lassign [balun_test::ramp_check [balun_test::ramp_log past ramp_x $value]] status output
        list $status [balun_test::figure $output idd_ma] [string match "*x ends the ramp at*" $output]
    }
} -result {{0 none 1} {0 none 1}}

# op_idd_ma is 3.86036 mA and the tolerance 1 %, 0.0386 mA
test ramp-current-inside {a supply current 0.99 % off still agrees} -body {
    lmap value {3.89858 3.82214} {
        balun_test::figure [lindex [balun_test::ramp_check [balun_test::ramp_log current_inside ramp_idd_ma $value]] 1] idd_ma
    }
} -result {3.89858 3.82214}

test ramp-current-past {a supply current 1.01 % off prints no figure} -body {
    lmap value {3.89935 3.82137} {
        lassign [balun_test::ramp_check [balun_test::ramp_log current_past ramp_idd_ma $value]] status output
        list $status [balun_test::figure $output idd_ma] [string match "*supply current ends the ramp*" $output]
    }
} -result {{0 none 1} {0 none 1}}

test ramp-two-misses {two nodes off are both named} -body {
    set log [balun_test::ramp_log two ramp_vcm 1.3]
    set text [string map {"ramp_vcas           =  9.643430e-01" "ramp_vcas = 0.5"} [balun_test::read_file $log]]
    lassign [balun_test::ramp_check [balun_test::write_file $log $text]] status output
    list $status [string match "*vcm ends*" $output] [string match "*vcas ends*" $output]
} -result {0 1 1}

test ramp-missing-node {a log without one node's ramp value fails} -body {
    balun_test::ramp_check [balun_test::ramp_log missing ramp_vcas]
} -result {1 {ramp check: the log has no ramp_vcas}}

test ramp-missing-tolerance {a log without the tolerance fails} -body {
    balun_test::ramp_check [balun_test::ramp_log no_tolerance tolerance_v]
} -result {1 {ramp check: the log has no tolerance_v}}

test ramp-garbled {a value that is no number fails} -body {
    lassign [balun_test::ramp_check [balun_test::ramp_log garbled op_x nan(0)]] status output
    list $status [string match "*gives op_x as nan(0), which is no number" $output]
} -result {1 1}

test ramp-missing-file {a missing log fails} -body {
    lassign [balun_test::ramp_check [file join $balun_test::scratch no_such.out]] status output
    list $status [string match "ramp check: missing file *" $output]
} -result {1 1}

test ramp-no-current {an operating point that draws no current fails} -body {
    balun_test::ramp_check [balun_test::ramp_log no_current op_idd_ma 0]
} -result {1 {ramp check: the operating point draws no current from vdd}}

# dead start

# Every library cell's subcircuit, written in tclsh from cells/.
proc balun_test::library {} {
    variable root
    set text {}
    foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
        set params [keaprim::read_cell $path]
        set cell [file rootname [file tail $path]]
        set generator [dict get $params generator]
        set p [keaprim::${generator}_check [dict remove $params generator]]
        append text [keaprim::spice::text [keaprim::${generator}_spice $cell $p]]
    }
    return $text
}

# The op bench on the balun with the given bias tree, corner and temperature.
proc balun_test::run_op {name bias_tree corner temperature} {
    variable root
    variable scratch
    variable kit
    set folder [file join $scratch $name]
    file delete -force $folder
    write_file [file join $folder cells.spice] [library]
    write_file [file join $folder deck.spice] [join [list \
        "* op bench, $name" ".lib $kit $corner" ".param vdd=1.5" ".temp $temperature" \
        ".include cells.spice" ".include [file join $root design balun balun.spice]" \
        ".include $bias_tree" [deck_body op.spice]] \n]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice > run.out 2>@1}]
    cd $here
    if {$status} {
        error "ngspice failed in $folder"
    }
    return [ramp_check [file join $folder run.out]]
}

test dead-start-live {the designed bias tree settles on its operating point at ss and 0 C} -constraints ngspice -body {
    lassign [balun_test::run_op live [file join $balun_test::root design bias bias_tree.spice] ss 0] status output
    list $status [string is double -strict [balun_test::figure $output idd_ma]]
} -result {0 1}

# The loop of the case holds a zero-current state. At ss and 0 C the ramp
# ends in it while the operating point finds the live state, so no figure
# may be printed.
test dead-start {a bias tree that stays dead at the end of the ramp prints no supply current} -constraints ngspice -body {
    lassign [balun_test::run_op dead [file join $balun_test::root tests cases bias_tree_dead_start.spice] ss 0] status output
    list $status [balun_test::figure $output idd_ma] [string match "*tail_gate ends the ramp*" $output]
} -result {0 none 1}

# ac bench figures

# Runs the ac bench on the ideal balun of the case, which has
# outp = in / (1 + s R Cplus) and outn = sign in / (1 + s R Cminus), R 1 kohm.
proc balun_test::run_ac {name cplus cminus sign} {
    variable root
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    write_file [file join $folder deck.spice] [join [list \
        "* ac bench, $name" ".param vdd=1.5 cplus=$cplus cminus=$cminus sign=$sign" \
        ".include [file join $root tests cases ideal_balun.spice]" [deck_body ac.spice]] \n]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.spice 2>@1} output
    cd $here
    set figures {}
    foreach name {phase_err_deg mag_err_pct conv_phase_err_deg conv_mag_err_pct gain_db bw_ghz} {
        lappend figures [figure $output $name]
    }
    return $figures
}

proc balun_test::near {values expected tolerance} {
    set result {}
    foreach value [lrange $values 0 [llength $expected]-1] want $expected {
        if {![string is double -strict $value]} {
            lappend result $value
        } else {
            lappend result [expr {abs($value - $want) <= $tolerance}]
        }
    }
    return $result
}

# Equal poles of 1 / (2 pi 1 kohm 100 fF) = 1.59155 GHz give no error. The
# gain at 50 MHz is 20 log10(2 / sqrt(1 + (50 / 1591.55)^2)) = 6.01632 dB,
# and 3 dB below it lies at 1.59155 sqrt(10^0.3 (1 + (50 / 1591.55)^2) - 1)
# = 1.58935 GHz.
test ac-equal-poles {equal poles give no error, and the gain and bandwidth by hand} -constraints ngspice -body {
    balun_test::near [balun_test::run_ac equal 100f 100f -1] {0 0 0 0 6.01632 1.58935} 0.0005
} -result {1 1 1 1 1 1}

# A 10 % slower pole on one side is worst at 850 MHz, where w R C is
# 0.534071 for 100 fF and 0.587478 for 110 fF. The phase error is
# atan(0.534071) - atan(0.587478) = 28.1054 - 30.4333 = -2.3279 deg, and the
# magnitude error 200 (0.862219 - 0.882083) / 1.744302 = -2.2775 %, each of
# the opposite sign when the slow pole is on outn.
foreach {side cplus cminus} {outp 110f 100f outn 100f 110f} {
    test ac-slow-$side "a slow pole on $side gives the hand errors as magnitudes" -constraints ngspice -body {
        balun_test::near [balun_test::run_ac slow_$side $cplus $cminus -1] \
            {2.3279 2.2775 2.3279 2.2775} 0.001
    } -result {1 1 1 1}
}

# With outn not inverted the error is near 180 deg and wraps. The worst is
# at 50 MHz, 180 - (atan(0.0345575) - atan(0.0314159)) = 179.8202 deg, on
# whichever side the slow pole lies.
foreach {side cplus cminus} {outp 110f 100f outn 100f 110f} {
    test ac-wrap-$side "outputs in phase, slow pole on $side, give an error just under 180 deg" -constraints ngspice -body {
        balun_test::near [lindex [balun_test::run_ac wrap_$side $cplus $cminus 1] 0] 179.8202 0.002
    } -result 1
}

# stages bench figures

# Runs the stages deck on the ideal two-stage balun of the case, whose
# converter has (op1 - on1) / in = 2 / (1 + s 1 kohm 100 fF) and whose
# buffer has (outp - outn) / (op1 - on1) = gain / (1 + s 1 kohm 500 fF),
# the 500 fF being the bench's load.
proc balun_test::run_stages {name gain} {
    variable root
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    write_file [file join $folder deck.spice] [join [list \
        "* stages bench, $name" ".param vdd=1.5 gain=$gain" \
        ".include [file join $root tests cases ideal_stages.spice]" [deck_body stages.spice]] \n]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.spice 2>@1} output
    cd $here
    return [lmap name {converter_db buffer_db converter_ghz buffer_ghz} {figure $output $name}]
}

# The converter's pole lies at 1.59155 GHz, so its gain at 50 MHz is
# 20 log10(2 / sqrt(1 + (50 / 1591.55)^2)) = 6.01632 dB and its 3 dB
# frequency 1.59155 sqrt(10^0.3 (1 + (50 / 1591.55)^2) - 1) = 1.58934 GHz.
# The buffer's pole lies at 318.31 MHz, which gives 6.02060 - 10 log10(1 +
# (50 / 318.31)^2) = 5.91474 dB and 0.32531 GHz with a gain of 2.
test stages-ideal {each stage's gain and bandwidth by hand, the slower stage second} -constraints ngspice -body {
    balun_test::near [balun_test::run_stages ideal 2] {6.01632 5.91474 1.58934 0.32531} 0.0005
} -result {1 1 1 1}

# A buffer gain of 1 moves only the buffer's gain, by 20 log10(2) = 6.02060 dB.
test stages-unity {a unity buffer moves the buffer's gain alone} -constraints ngspice -body {
    balun_test::near [balun_test::run_stages unity 1] {6.01632 -0.10586 1.58934 0.32531} 0.0005
} -result {1 1 1 1}

cleanupTests
