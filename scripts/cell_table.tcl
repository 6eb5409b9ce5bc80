set rows {}
foreach cell $argv {
    set path [file join build report $cell.tcl]
    set in [open $path r]
    set report [join [lsearch -all -inline -not -regexp [split [read $in] \n] {^#}] \n]
    close $in
    lassign [dict get $report bbox] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    lappend rows [list $cell [dict get $report generator] $width $height [expr {$width * $height}]]
}

puts [format "%-22s %-10s %10s %10s %12s" cell generator "width um" "height um" "area um2"]
foreach row $rows {
    lassign $row cell generator width height area
    puts [format "%-22s %-10s %10.3f %10.3f %12.2f" $cell $generator $width $height $area]
}
