package provide keaprim 0.1

namespace eval keaprim {
    variable home [file dirname [file normalize [info script]]]
    variable shapes {}
    variable labels {}
}

source [file join $keaprim::home tech sky130.tcl]
source [file join $keaprim::home spice.tcl]
source [file join $keaprim::home guardring.tcl]
source [file join $keaprim::home pair.tcl]
source [file join $keaprim::home mirror.tcl]
source [file join $keaprim::home resarray.tcl]
source [file join $keaprim::home mimarray.tcl]
source [file join $keaprim::home assembly.tcl]

namespace eval keaprim {
    namespace import ::keaprim::tech::units ::keaprim::tech::rule
}

# shape list
#
# Generators collect rectangles in internal units and labels first, and paint
# them only once the whole cell is known, so that a bad parameter leaves
# nothing behind.

proc keaprim::reset {} {
    variable shapes
    variable labels
    set shapes {}
    set labels {}
}

proc keaprim::rect {name x1 y1 x2 y2} {
    variable shapes
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $name rectangle $x1 $y1 $x2 $y2"
    }
    lappend shapes [list [tech::layer $name] $x1 $y1 $x2 $y2]
}

# returns the port's layer and box for the report
proc keaprim::port_label {net name x1 y1 x2 y2} {
    variable labels
    lappend labels [list $net [tech::layer $name] $x1 $y1 $x2 $y2]
    return [dict create layer $name box [um_box [list $x1 $y1 $x2 $y2]]]
}

proc keaprim::bbox {} {
    variable shapes
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
            continue
        }
        lassign $box a1 b1 a2 b2
        set box [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                     [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
    }
    return $box
}

proc keaprim::um_box {box} {
    set out {}
    foreach value $box {
        lappend out [format %.3f [tech::um $value]]
    }
    return $out
}

# defaults merged under the given parameters, none of them unknown
proc keaprim::merge_params {generator params} {
    set defaults [${generator}_defaults]
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "$key: not a parameter of $generator"
        }
    }
    return [dict merge $defaults $params]
}

# cell files

# A dict file with its comment lines dropped. The name of the parameter that
# points to the file leads every error.
proc keaprim::read_dict {path name} {
    if {![file isfile $path]} {
        error "$name: missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $text} size]} {
        error "$name: $path is no dict of keys and values"
    }
    if {2 * $size != [llength $text]} {
        error "$name: $path sets a key twice"
    }
    return [dict create {*}$text]
}

# The parameters of a cell file, generator included. A cell file with a key
# sizes takes its parameters from the entry of the same cell in that file,
# whose path is relative to the project's root. A key may not come from
# both files, so that neither silently overrides the other.
proc keaprim::read_cell {path} {
    variable home
    set params [read_dict $path cell]
    if {![dict exists $params sizes]} {
        return $params
    }
    set sizes [dict get $params sizes]
    dict unset params sizes
    set cell [file rootname [file tail $path]]
    set entries [read_dict [file join [file dirname $home] $sizes] sizes]
    if {![dict exists $entries $cell]} {
        error "sizes: $sizes has no entry for $cell"
    }
    set entry [dict get $entries $cell]
    if {[catch {dict size $entry}]} {
        error "sizes: the entry for $cell in $sizes is no dict of parameters"
    }
    foreach key [dict keys $entry] {
        if {[dict exists $params $key]} {
            error "sizes: $key is set both in $path and in $sizes"
        }
    }
    return [dict merge $params $entry]
}

# Each length in keys against its device limit, on the 5 nm grid, with its
# value in internal units stored under KEY_units.
proc keaprim::device_sizes {p device keys limits} {
    foreach key $keys limit $limits {
        set value [dict get $p $key]
        if {![string is double -strict $value]} {
            error "$key: $value is not a number"
        }
        set min [tech::device $device $limit]
        if {$value < $min - 1e-9} {
            error "$key: $value um is below the $min um that $device allows"
        }
        if {[catch {units $value} size]} {
            error "$key: $size"
        }
        dict set p ${key}_units $size
    }
    return $p
}

# painting, inside magic

proc keaprim::paint_all {cell} {
    variable shapes
    variable labels
    cellname create $cell
    load $cell -silent
    # box values are read in the snap units, and shapes are in internal units
    snap internal
    select top cell
    # Gates go down after diffusion and poly, so that Magic keeps the
    # low-threshold transistor types where they overlap.
    set order {
        nwell ndiff pdiff psubdiff nsubdiff poly xhrpoly ndc pdc psc nsc pc xpc
        li mcon m1 via1 m2 via2 m3 via3 mimcap mimcc m4 via4 mimcap2 mim2cc m5 nfetlvt pfetlvt
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "no painting order for layer [lindex $shape 0]"
        }
    }
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape name x1 y1 x2 y2
            if {$name ne $layer} {
                continue
            }
            box values $x1 $y1 $x2 $y2
            paint $layer
        }
    }
    set index 0
    foreach item $labels {
        lassign $item net layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net FreeSans 0.1 0 0 0 c $layer
        port make [incr index]
    }
    select clear
}

proc keaprim::write_mag {cell folder} {
    file mkdir $folder
    set path [file join $folder $cell.mag]
    save $path
    # Magic stamps the save time into the file, and the build must be
    # repeatable, so the stamp is set to zero.
    set in [open $path r]
    set text [read $in]
    close $in
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc keaprim::write_report {cell folder report} {
    file mkdir $folder
    set out [open [file join $folder $cell.tcl] w]
    puts $out "# written by the keaprim generator [dict get $report generator]"
    foreach key [dict keys $report] {
        puts $out [list $key [dict get $report $key]]
    }
    close $out
}

# Runs a generator end to end: check, shapes, subcircuit, then the cell.
# Nothing is written when any step before painting fails.
proc keaprim::generate {generator cell params {build build}} {
    reset
    set checked [${generator}_check $params]
    set report [${generator}_shapes $cell $checked]
    set netlist [${generator}_spice $cell $checked]
    paint_all $cell
    write_mag $cell [file join $build mag]
    spice::write [file join $build spice $cell.spice] $netlist
    write_report $cell [file join $build report] $report
    return $report
}
