namespace eval keaprim::spice {}

proc keaprim::spice::number {value} {
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        error "value $value needs a scale factor"
    }
    return $text
}

# A netlist is a dict: cell, ports, generator, and devices, each a dict of
# name, nets, model and params (an ordered key and value list).
proc keaprim::spice::text {netlist} {
    set cell [dict get $netlist cell]
    set lines [list "* $cell, written by the keaprim generator [dict get $netlist generator]"]
    lappend lines ".subckt $cell [join [dict get $netlist ports]]"
    foreach device [dict get $netlist devices] {
        set line "[dict get $device name] [join [dict get $device nets]] [dict get $device model]"
        foreach {key value} [dict get $device params] {
            append line " $key=[number $value]"
        }
        lappend lines $line
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc keaprim::spice::write {path netlist} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out [text $netlist]
    close $out
    return $path
}
