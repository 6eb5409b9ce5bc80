set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require keaprim

set cell $env(CELL)
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set cells [expr {[info exists env(CELLS)] ? $env(CELLS) : "cells"}]
set status 0
if {[catch {
    set params [keaprim::read_cell [file join $cells $cell.tcl]]
    set generator [dict get $params generator]
    dict unset params generator
    keaprim::generate $generator $cell $params $build
} message]} {
    puts stderr "$cell: $message"
    set status 1
}
exit $status
