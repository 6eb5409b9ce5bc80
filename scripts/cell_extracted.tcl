package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] operating_point.tcl]

namespace eval cell_extracted {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable designs {design/bias/bias_tree.spice design/balun/balun.spice design/balun/balun_uncomp.spice}
    variable tops {balun balun_uncomp}
    # blocks with a layout of their own, extracted whole like a library cell
    variable blocks {bias_tree design/bias/bias_tree.spice}
    variable configuration signoff/keaprim.toml
}

# design subcircuits

proc cell_extracted::design {paths} {
    set subcircuits [dict create]
    foreach path $paths {
        dict for {name subcircuit} [operating_point::subcircuits [operating_point::read_text $path]] {
            if {[dict exists $subcircuits $name]} {
                error "$path defines $name a second time"
            }
            dict set subcircuits $name [dict merge $subcircuit [dict create path $path]]
        }
    }
    return $subcircuits
}

# The model of an instance line is its last word that is no parameter.
proc cell_extracted::instance_model {line} {
    set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
    if {[llength $words] < 3} {
        error "instance line without nets and model: $line"
    }
    return [lindex $words end]
}

# Subcircuits that top needs, design ones first in the order reached, then
# the library cells in the order of first use.
proc cell_extracted::needed {subcircuits top} {
    if {![dict exists $subcircuits $top]} {
        error "no design subcircuit $top"
    }
    set designs [list $top]
    set cells {}
    for {set index 0} {$index < [llength $designs]} {incr index} {
        set name [lindex $designs $index]
        foreach line [dict get $subcircuits $name body] {
            if {![string match -nocase x* $line]} {
                continue
            }
            set model [instance_model $line]
            if {[dict exists $subcircuits $model]} {
                if {$model ni $designs} {
                    lappend designs $model
                }
            } elseif {$model ni $cells} {
                lappend cells $model
            }
        }
    }
    return [dict create designs $designs cells $cells]
}

# An extracted netlist must define its cell once with the schematic's
# ports in the schematic's order, because the design instantiates it by
# position.
proc cell_extracted::cell_text {cell extracted_path schematic_path} {
    set text [operating_point::read_text $extracted_path]
    set extracted [operating_point::subcircuits $text]
    if {[dict keys $extracted] ne [list $cell]} {
        error "$extracted_path defines [list [dict keys $extracted]], not $cell alone"
    }
    set schematic [operating_point::subcircuits [operating_point::read_text $schematic_path]]
    if {![dict exists $schematic $cell]} {
        error "$schematic_path does not define $cell"
    }
    set ports [dict get $extracted $cell ports]
    set expected [dict get $schematic $cell ports]
    if {$ports ne $expected} {
        error "$cell: $extracted_path has ports [list $ports], the schematic [list $expected]"
    }
    return $text
}

# Cells named in kept stay on their schematic, for studies that take the
# parasitics of one cell at a time. A kept cell that top does not use is
# left alone. Blocks, a dict of name and design file, are cells whose
# schematic is that file.
# One netlist can hold several tops, each subcircuit defined once, as the
# trim of CF and CB needs balun and balun_uncomp together.
proc cell_extracted::netlist {subcircuits tops extracted_folder schematic_folder {kept {}} {blocks {}}} {
    set needed [dict create designs {} cells {}]
    foreach top $tops {
        dict for {kind names} [needed $subcircuits $top] {
            foreach name $names {
                if {$name ni [dict get $needed $kind]} {
                    dict lappend needed $kind $name
                }
            }
        }
    }
    set top [join $tops " and "]
    set what "every library cell"
    set laid [lmap cell [dict keys $blocks] {expr {$cell in [dict get $needed cells] ? $cell : [continue]}}]
    if {[llength $laid] > 0} {
        append what " and [join $laid {, }]"
    }
    set lines [list "* $top with $what replaced by its extracted netlist"]
    set used [lmap cell $kept {expr {$cell in [dict get $needed cells] ? $cell : [continue]}}]
    if {[llength $used] > 0} {
        set lines [list "* $top with $what but [join $used {, }] replaced by its extracted netlist"]
    }
    foreach name [dict get $needed designs] {
        set subcircuit [dict get $subcircuits $name]
        lappend lines "" ".subckt $name [join [dict get $subcircuit ports]]" {*}[dict get $subcircuit body] ".ends $name"
    }
    foreach cell [dict get $needed cells] {
        set schematic [file join $schematic_folder $cell.spice]
        if {[dict exists $blocks $cell]} {
            set schematic [dict get $blocks $cell]
        }
        if {$cell in $kept} {
            set text [cell_text $cell $schematic $schematic]
        } else {
            set text [cell_text $cell [file join $extracted_folder $cell.spice] $schematic]
        }
        lappend lines "" [string trimright $text]
    }
    return "[join $lines \n]\n"
}

proc cell_extracted::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc cell_extracted::run {kept} {
    variable root
    variable designs
    variable tops
    variable configuration
    variable blocks
    cd $root

    # A kept block stays a design, so that its own cells are extracted.
    set laid [dict filter $blocks script {name path} {expr {$name ni $kept}}]
    set paths [lmap path $designs {expr {$path in [dict values $laid] ? [continue] : $path}}]
    set subcircuits [design $paths]
    set cells {}
    foreach top $tops {
        foreach cell [dict get [needed $subcircuits $top] cells] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }

    foreach cell $kept {
        if {$cell ni $cells && ![dict exists $blocks $cell]} {
            error "$cell is kept on its schematic, but no design uses it"
        }
    }

    # stale netlists must not stand in for a cell that failed to extract
    foreach cell $cells {
        file delete [file join build extracted $cell.spice]
    }
    if {[catch {exec signoff extract $configuration {*}$cells 2>@1} output]} {
        error "signoff extract failed:\n$output"
    }

    foreach top $tops {
        set path [file join build cell_extracted $top.spice]
        write $path [netlist $subcircuits $top [file join build extracted] [file join build spice] $kept $laid]
        puts "wrote $path"
    }
    set path [file join build cell_extracted trim.spice]
    write $path [netlist $subcircuits $tops [file join build extracted] [file join build spice] $kept $laid]
    puts "wrote $path"
}

# The trim of CF and CB on the laid-out blocks: both extracted whole by
# signoff, in one netlist.
proc cell_extracted::layout_trim {} {
    variable root
    variable tops
    variable configuration
    cd $root
    foreach top $tops {
        file delete [file join build extracted $top.spice]
    }
    if {[catch {exec signoff extract $configuration {*}$tops 2>@1} output]} {
        error "signoff extract failed:\n$output"
    }
    set lines [list "* [join $tops { and }] extracted from their layouts"]
    foreach top $tops {
        set text [cell_text $top [file join build extracted $top.spice] [file join design balun $top.spice]]
        lappend lines "" [string trimright $text]
    }
    set path [file join build layout trim.spice]
    write $path "[join $lines \n]\n"
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set kept {}
    set command {cell_extracted::run $kept}
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-schematic"} {
        set kept [lindex $argv 1]
    } elseif {$argv eq "-layout"} {
        set command cell_extracted::layout_trim
    } elseif {[llength $argv] > 0} {
        puts stderr "usage: tclsh scripts/cell_extracted.tcl ?-schematic {CELL ...}? | -layout"
        exit 2
    }
    if {[catch $command message]} {
        puts stderr "cell_extracted: $message"
        exit 1
    }
}
