set cell $env(CELL)
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set folder [file join $build check $cell]
file mkdir $folder
set status 0
if {[catch {
    load [file join $build mag $cell.mag] -silent
    snap internal
    flatten ${cell}_flat
    load ${cell}_flat -silent
    save [file join $folder ${cell}_flat.mag]
    extract path $folder
    extract do local
    extract all
} message]} {
    puts stderr "$cell: $message"
    set status 1
}
exit $status
