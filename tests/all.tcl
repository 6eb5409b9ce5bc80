package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# In one process tcltest keeps running totals over the files, so the hook
# keeps the latest; the last line must be the plain count.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

configure -testdir [file join $root tests] -file *.test -singleproc 1 -verbose e {*}$argv
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
