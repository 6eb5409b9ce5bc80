set nodes {x vcm op1 on1 tail_gate vcas}

proc fail {message} {
    puts stderr "ramp check: $message"
    exit 1
}

proc read_figures {path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path gives $name as $value, which is no number"
        }
        if {[dict exists $figures $name]} {
            fail "$path gives $name twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "the log has no $name"
    }
    return [dict get $figures $name]
}

if {[llength $argv] == 1} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "usage: tclsh scripts/ramp_check.tcl ?LOG?, or SIGNOFF_DIR set"
}
set figures [read_figures $log]

# tolerances from the deck
set tolerance [figure $figures tolerance_v]
set tolerance_pct [figure $figures tolerance_idd_pct]
if {$tolerance <= 0 || $tolerance_pct <= 0} {
    fail "the tolerances must be positive"
}

set misses {}
foreach node $nodes {
    set settled [figure $figures ramp_$node]
    set expected [figure $figures op_$node]
    if {abs($settled - $expected) > $tolerance} {
        lappend misses [format "%s ends the ramp at %.4f V, the operating point has %.4f V" \
                            $node $settled $expected]
    }
}
set settled [figure $figures ramp_idd_ma]
set expected [figure $figures op_idd_ma]
if {$expected <= 0} {
    fail "the operating point draws no current from vdd"
}
if {abs($settled - $expected) > $tolerance_pct / 100.0 * $expected} {
    lappend misses [format "the supply current ends the ramp at %.4f mA, the operating point draws %.4f mA" \
                        $settled $expected]
}

# A miss prints no figure, so that the supply current row fails.
if {[llength $misses] > 0} {
    foreach miss $misses {
        puts "ramp check: $miss"
    }
    exit 0
}
puts "idd_ma = $settled"
