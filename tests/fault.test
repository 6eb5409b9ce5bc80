package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
testConstraint magic [expr {[auto_execok magic] ne ""}]
testConstraint patch [expr {[auto_execok patch] ne ""}]

# A copy of the library, scripts and one parameter set, with or without the
# deliberate test bug, is built and checked in a folder of its own.
proc checked_copy {name patch cell} {
    global root magicrc env
    set copy [file join $root build tests $name]
    file delete -force $copy
    file mkdir [file join $copy cells]
    file copy [file join $root lib] [file join $root scripts] $copy
    file copy [file join $root cells $cell.tcl] [file join $copy cells]
    set here [pwd]
    cd $copy
    try {
        if {$patch ne ""} {
            exec patch -p1 -s < [file join $root $patch]
        }
        set env(CELL) $cell
        foreach script {build_cell.tcl flatten.tcl} {
            exec magic -dnull -noconsole -rcfile $magicrc [file join scripts $script] > /dev/null 2>@1
        }
        unset env(CELL)
        set status [catch {exec tclsh [file join scripts check_layout.tcl] $cell 2>@1} output]
    } finally {
        cd $here
    }
    return [list $status $output]
}

test fault-ring-gap-clean {the ring check passes on an unpatched copy} -constraints {magic patch} -body {
    lassign [checked_copy clean {} ring_ptap_small] status output
    list $status [string match "*guard ring open*" $output]
} -result {0 0}

test fault-ring-gap {the guard ring gap fault fails the ring check of a ring cell} -constraints {magic patch} -body {
    lassign [checked_copy ring_gap tests/faults/guard_ring_gap.patch ring_ptap_small] status output
    list $status [string match "*guard ring open*" $output]
} -result {1 1}

test fault-ring-gap-pair {the guard ring gap fault fails the ring check of a pair cell} -constraints {magic patch} -body {
    lassign [checked_copy ring_gap_pair tests/faults/guard_ring_gap.patch pair_ratio] status output
    list $status [string match "*guard ring open*" $output]
} -result {1 1}

test fault-dummy-stripe-clean {the dummy check passes on an unpatched pair copy} -constraints {magic patch} -body {
    lassign [checked_copy dummy_clean {} pair_ratio] status output
    list $status [string match "*which is no port of the cell*" $output]
} -result {0 0}

test fault-dummy-stripe {a floating outer stripe fails the dummy check at the left end only} -constraints {magic patch} -body {
    lassign [checked_copy dummy_stripe tests/faults/dummy_stripe_floating.patch pair_ratio] status output
    list $status [string match "*FAIL dummies pair_ratio:*dummy at the left end with a diffusion terminal on*" $output] \
        [string match "*dummy at the right end*" $output]
} -result {1 1 0}

cleanupTests
