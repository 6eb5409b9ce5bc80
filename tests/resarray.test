package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require keaprim

set scratch [file join $root build tests]
file mkdir $scratch
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
testConstraint magic [expr {[auto_execok magic] ne ""}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc resarray_error {params} {
    catch {keaprim::resarray_check $params} message
    return $message
}

proc resarray_params {args} {
    return [dict merge {
        width 1.41 segment_length 4 segments 4 resistors 2 connection parallel ring_width 0.5
    } $args]
}

proc resarray_text {params} {
    return [join [dict get [keaprim::resarray_check $params] order] {}]
}

proc read_text {path} {
    set in [open $path rb]
    set text [read $in]
    close $in
    return $text
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc fresh {name} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    return $folder
}

# parameters of every library cell drawn by resarray
proc resarray_cells {} {
    global root
    set cells [dict create]
    foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
        set params [keaprim::read_cell $path]
        if {[dict get $params generator] eq "resarray"} {
            dict unset params generator
            dict set cells [file rootname [file tail $path]] $params
        }
    }
    return $cells
}

proc magic_build {cells cell folder} {
    global root magicrc scratch env
    set env(CELL) $cell
    set env(CELLS) $cells
    set env(BUILD) $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root scripts build_cell.tcl] \
            2> [file join $scratch stderr.txt] > /dev/null
    }]
    unset env(CELL) env(CELLS) env(BUILD)
    return [list $status [string trim [read_text [file join $scratch stderr.txt]]]]
}

# Runs one deck in a folder of its own and returns the numbers that its
# control block echoes as "value NAME NUMBER". An error line in the log or
# a missing value is an error.
proc ngspice_values {name deck expected} {
    global scratch
    set folder [fresh $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    write_text [file join $folder deck.spice] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice 2>@1} log]
    cd $here
    write_text [file join $folder deck.log] $log
    if {$status || [regexp -line -nocase {^\s*error\M.*$} $log line]} {
        error "ngspice $name failed: [expr {[info exists line] ? $line : $log}]"
    }
    set values [dict create]
    foreach {- key number} [regexp -all -inline -line {^value (\S+) (\S+)$} $log] {
        if {![string is double -strict $number]} {
            error "ngspice $name: value $key is $number"
        }
        dict set values $key $number
    }
    foreach key $expected {
        if {![dict exists $values $key]} {
            error "ngspice $name: no value $key"
        }
    }
    return $values
}

proc deck_head {title} {
    global models
    return "$title\n.lib $models tt\n.temp 27\n"
}

proc off_by {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

# segment order

test resarray-order-mirror {every order reads the same from both ends and holds each resistor's segments} -body {
    set bad {}
    foreach {segments resistors} {1 1 3 1 2 2 4 2 6 2 10 2 2 3 4 3 2 4 8 5} {
        set order [keaprim::resarray_order $segments $resistors]
        if {$order ne [lreverse $order]} {
            lappend bad "$segments/$resistors not mirrored"
        }
        foreach letter [lsort -unique $order] {
            if {[llength [lsearch -all $order $letter]] != $segments} {
                lappend bad "$segments/$resistors $letter"
            }
        }
        if {[llength [lsort -unique $order]] != $resistors} {
            lappend bad "$segments/$resistors letters"
        }
    }
    set bad
} -result {}

test resarray-order-turns {the first half takes the resistors in turn} -body {
    list [resarray_text [resarray_params segments 4 resistors 2]] \
        [resarray_text [resarray_params segments 2 resistors 3]] \
        [resarray_text [resarray_params segments 3 resistors 1]]
} -result {ABABBABA ABCCBA AAA}

test resarray-order-library {the library cells' orders} -body {
    set out {}
    dict for {cell params} [resarray_cells] {
        lappend out $cell [resarray_text $params]
    }
    set out
} -result {res_bias AAAA res_gate_bias ABBA res_input_bias AAAAAAAAAAAA res_load_buffer ABABABABABBABABABABA res_load_converter ABABABBABABA res_vcm A}

test resarray-order-two-odd {two resistors of three segments each are refused and segments named} -body {
    resarray_error [resarray_params segments 3 resistors 2]
} -match glob -result {segments: 3 segments per resistor cannot be mirrored for 2 resistors*}

test resarray-order-one-odd {one resistor of three segments is taken} -body {
    dict get [keaprim::resarray_check [resarray_params segments 3 resistors 1]] order
} -result {A A A}

# nets

test resarray-nets-parallel {in parallel every segment runs from its pk at the top to its nk at the bottom} -body {
    keaprim::resarray_nets [keaprim::resarray_check [resarray_params segments 2 resistors 2]]
} -result {{b b} {p1 n1} {p2 n2} {p2 n2} {p1 n1} {b b}}

test resarray-nets-series-even {four segments in series wind from p1 and end at the top} -body {
    keaprim::resarray_nets [keaprim::resarray_check [resarray_params segments 4 resistors 1 connection series]]
} -result {{b b} {p1 join_1_1} {join_1_2 join_1_1} {join_1_2 join_1_3} {n1 join_1_3} {b b}}

test resarray-nets-series-odd {three segments in series end at the bottom} -body {
    keaprim::resarray_nets [keaprim::resarray_check [resarray_params segments 3 resistors 1 connection series]]
} -result {{b b} {p1 join_1_1} {join_1_2 join_1_1} {join_1_2 n1} {b b}}

test resarray-nets-series-single {one segment in series runs from p1 to n1} -body {
    keaprim::resarray_nets [keaprim::resarray_check [resarray_params segments 1 resistors 1 connection series]]
} -result {{b b} {p1 n1} {b b}}

test resarray-nets-opposite {with opposite ends the even resistors run from the bottom, the odd from the top} -body {
    list [keaprim::resarray_nets [keaprim::resarray_check [resarray_params segments 2 resistors 2 ends opposite]]] \
        [keaprim::resarray_nets [keaprim::resarray_check [resarray_params segments 2 resistors 3 ends opposite]]]
} -result {{{b b} {p1 n1} {n2 p2} {n2 p2} {p1 n1} {b b}} {{b b} {p1 n1} {n2 p2} {p3 n3} {p3 n3} {n2 p2} {p1 n1} {b b}}}

test resarray-nets-opposite-series {in series with opposite ends the second resistor winds from p2 at the bottom} -body {
    keaprim::resarray_nets [keaprim::resarray_check [resarray_params segments 2 resistors 2 connection series ends opposite]]
} -result {{b b} {p1 join_1_1} {join_2_1 p2} {join_2_1 n2} {n1 join_1_1} {b b}}

test resarray-nets-opposite-apart {with opposite ends no end holds two n nets, with alike ends the bottom holds both} -body {
    set out {}
    foreach ends {alike opposite} {
        set nets [keaprim::resarray_nets [keaprim::resarray_check [resarray_params segments 4 resistors 2 ends $ends]]]
        foreach side {0 1} {
            lappend out [lsort -unique [lmap pair $nets {expr {[string match n* [lindex $pair $side]] ? [lindex $pair $side] : [continue]}}]]
        }
    }
    set out
} -result {{} {n1 n2} n2 n1}

test resarray-check-ends {ends other than alike or opposite are refused and named} -body {
    resarray_error [resarray_params ends up]
} -result {ends: up is neither alike nor opposite}

# tracks

# Segment 3 is free on track 0 and on track 1, and takes the first. With the
# spans of the first two swapped, track 0 is busy and segment 3 takes track 1.
test resarray-tracks-first-free {a span takes the first track that is free, whichever track that is} -body {
    set first [keaprim::resarray_spans {{b b} {x x} {y y} {x x} {z z} {b b}} 0]
    set second [keaprim::resarray_spans {{b b} {x x} {y y} {y y} {z z} {x x} {b b}} 0]
    list [dict get $first tracks] [dict get $first nets z] [dict get $second tracks] [dict get $second nets z]
} -result {2 {0 4 4} 2 {1 4 4}}

test resarray-tracks-both-ends {the ends share the larger track count, whichever end has it} -body {
    set top [keaprim::resarray_layout {{b b} {x u} {y u} {x w} {y w} {b b}}]
    set bottom [keaprim::resarray_layout {{b b} {u x} {u y} {w x} {w y} {b b}}]
    list [dict get $top tracks] [dict get $bottom tracks]
} -result {2 2}

test resarray-tracks-height {tracks share the end's height down to a drawn via 1} -body {
    lmap count {1 2 5 6} {format %.3f [keaprim::tech::um [keaprim::resarray_track $count]]}
} -result {1.000 0.980 0.305 0.260}

# One end is 2.16 um, less 0.03 um at each edge: 2.1 um for the tracks.
test resarray-tracks-spread {narrow tracks are spread over the end, a lone track keeps the m2.2 space} -body {
    set p [keaprim::resarray_check [resarray_params track_width 0.5]]
    lmap count {1 2 3} {lmap value [keaprim::resarray_spacing $p $count] {format %.3f [keaprim::tech::um $value]}}
} -result {{0.500 0.140} {0.500 1.100} {0.500 0.300}}

test resarray-tracks-fill {the default fills the end as before} -body {
    lmap value [keaprim::resarray_spacing [keaprim::resarray_check [resarray_params]] 2] {format %.3f [keaprim::tech::um $value]}
} -result {0.980 0.140}

test resarray-tracks-crowded {three tracks of 0.65 um leave 0.125 um, under m2.2, and are refused} -body {
    list [catch {keaprim::resarray_spacing [keaprim::resarray_check [resarray_params track_width 0.65]] 3} message] $message \
        [lmap value [keaprim::resarray_spacing [keaprim::resarray_check [resarray_params track_width 0.6]] 3] {format %.3f [keaprim::tech::um $value]}]
} -result {1 {track_width: 3 tracks of 0.65 um do not fit one end with the m2.2 space} {0.600 0.150}}

test resarray-check-track-limits {a track narrower than a drawn via 1 or wider than the end is refused, the limits themselves are taken} -body {
    list [resarray_error [resarray_params track_width 0.255]] [resarray_error [resarray_params track_width 2.105]] \
        [dict get [keaprim::resarray_check [resarray_params track_width 0.26]] track_units] \
        [dict get [keaprim::resarray_check [resarray_params track_width 2.1]] track_units]
} -result {{track_width: 0.255 um is outside the 0.26 to 2.1 um that one end holds} {track_width: 2.105 um is outside the 0.26 to 2.1 um that one end holds} 52 420}

test resarray-check-track-text {a track width that is neither fill nor a number, or off the grid, is refused and named} -body {
    list [resarray_error [resarray_params track_width wide]] [resarray_error [resarray_params track_width 0.502]]
} -result {{track_width: wide is neither fill nor a number} {track_width: 0.502 um is off the 5 nm grid}}

# values

# A 1.41 um segment of l = 5.31 um at tt: weff = 1.41 - 0.001 = 1.409 um,
# head = 345.8312 / (1.409 + 0.1558) = 221.007 ohm, body = 325 * (5.31 +
# 0.247) / 1.409 = 1281.78 ohm at 30 C, times 1 - 3 * 0.514e-3 + 9 *
# 0.122e-5 = 0.998469 at 27 C: 1279.82 ohm. Ten in parallel: 150.08 ohm.
# Sigma: head 6.3 % / sqrt(1.41) * 221.007 / 1500.82 = 0.7813 %, body
# 2.06 % / sqrt(1.41 * 5.31) * 1279.82 / 1500.82 = 0.6420 %, together
# 1.0112 %, over sqrt(10): 0.320 %.
test resarray-value-by-hand {a 150 ohm load of ten 1.41 um segments has the hand-calculated value and sigma} -body {
    set p [keaprim::resarray_check [resarray_params segments 10 segment_length 5.31]]
    set segment [keaprim::resarray_segment $p]
    set load [lindex [keaprim::resarray_values $p] 0]
    list [format %.3f [dict get $segment head]] [format %.2f [dict get $segment body]] \
        [dict get $load value] [dict get $load sigma]
} -result {221.007 1279.82 150.08 0.320}

# A 0.35 um segment is narrowed by 0.0672 * (0.69 - 0.35) = 0.02285 um:
# weff = 0.35 - 0.001 - 0.02285 = 0.32615 um, head = 345.8312 / 0.48195
# = 717.56 ohm.
test resarray-value-narrow {a 0.35 um segment has the narrowed head of the kit model} -body {
    format %.2f [dict get [keaprim::resarray_segment [resarray_params width 0.35]] head]
} -result 717.56

test resarray-value-series {segments in series add up, and in parallel divide} -body {
    set series [keaprim::resarray_check [resarray_params connection series resistors 1]]
    set parallel [keaprim::resarray_check [resarray_params connection parallel resistors 1]]
    set segment [dict get [keaprim::resarray_segment $series] value]
    list [expr {abs([dict get [lindex [keaprim::resarray_values $series] 0] value] - 4 * $segment) < 0.01}] \
        [expr {abs([dict get [lindex [keaprim::resarray_values $parallel] 0] value] - $segment / 4) < 0.01}]
} -result {1 1}

test resarray-value-library {the library cells meet their targets within 1 % and the loads hold 0.4 %} -body {
    set out {}
    foreach {cell target} {
        res_load_converter 420 res_load_buffer 152 res_bias 20000 res_input_bias 100000 res_gate_bias 50000 res_vcm 2500
    } {
        set p [keaprim::resarray_check [dict get [resarray_cells] $cell]]
        foreach resistor [keaprim::resarray_values $p] {
            set close [expr {[off_by [dict get $resistor value] $target] <= 0.01}]
            set matched [expr {![string match res_load_* $cell] || [dict get $resistor sigma] <= 0.4}]
            lappend out "$cell $close $matched"
        }
    }
    set out
} -result {{res_load_converter 1 1} {res_load_converter 1 1} {res_load_buffer 1 1} {res_load_buffer 1 1} {res_bias 1 1} {res_input_bias 1 1} {res_gate_bias 1 1} {res_gate_bias 1 1} {res_vcm 1 1}}

# subcircuit

test resarray-spice-library {one instance per segment, dummies on b, fixed-width name, l only} -body {
    set out {}
    dict for {cell params} [resarray_cells] {
        set p [keaprim::resarray_check $params]
        set devices [dict get [keaprim::resarray_spice $cell $p] devices]
        set dummies [lsearch -all -inline -glob [lmap d $devices {dict get $d name}] XD*]
        set shapes [lsort -unique [lmap d $devices {list [dict get $d model] [dict get $d params]}]]
        set tied [lsort -unique [lmap d $devices {
            expr {[string match XD* [dict get $d name]] ? [dict get $d nets] : [lindex [dict get $d nets] 2]}
        }]]
        lappend out $cell [llength $devices] $dummies $shapes $tied
    }
    set out
} -result {res_bias 6 {XD1 XD2} {{sky130_fd_pr__res_high_po_0p35 {l 4.06}}} {b {b b b}} res_gate_bias 6 {XD1 XD2} {{sky130_fd_pr__res_high_po_0p35 {l 24.15}}} {b {b b b}} res_input_bias 14 {XD1 XD2} {{sky130_fd_pr__res_high_po_0p35 {l 7.405}}} {b {b b b}} res_load_buffer 22 {XD1 XD2} {{sky130_fd_pr__res_high_po_1p41 {l 5.395}}} {b {b b b}} res_load_converter 14 {XD1 XD2} {{sky130_fd_pr__res_high_po_1p41 {l 9.74}}} {b {b b b}} res_vcm 3 {XD1 XD2} {{sky130_fd_pr__res_high_po_1p41 {l 9.65}}} {b {b b b}}}

test resarray-spice-no-multiplier {no instance carries m=} -body {
    set text [keaprim::spice::text [keaprim::resarray_spice cell [keaprim::resarray_check [resarray_params]]]]
    regexp { m=} $text
} -result 0

# report

test resarray-report-row {the row reports its letters, its segment count and one dummy at each end} -body {
    keaprim::reset
    set p [keaprim::resarray_check [resarray_params segments 2 resistors 2 segment_length 1]]
    set report [keaprim::resarray_shapes cell $p]
    set row [lindex [dict get $report rows] 0]
    list [dict get $row kind] [dict get $row y] [dict get $row order] [dict get $row fingers] \
        [dict get $row dummies_left] [dict get $row dummies_right] [lsort [dict keys [dict get $report ports]]]
} -result {resistor {-2.160 3.000} ABBA 6 1 1 {b n1 n2 p1 p2}}

# bad parameters

test resarray-check-width {a width the kit does not extract is refused and named} -body {
    resarray_error [resarray_params width 1.0]
} -match glob -result {width: 1.0 is not one of the widths 0.35, 0.69, 1.41, 2.85, 5.73 um*}

test resarray-check-width-text {a width that is no number is refused and named} -body {
    resarray_error [resarray_params width wide]
} -match glob -result {width: wide is not one of*}

test resarray-check-width-form {a kit width written with a trailing zero is taken as that width} -body {
    dict get [keaprim::resarray_check [resarray_params width 0.690]] device
} -result sky130_fd_pr__res_high_po_0p69

test resarray-check-zero-segments {zero segments are refused and named} -body {
    resarray_error [resarray_params segments 0]
} -match glob -result {segments: 0 is not a count of one or more}

test resarray-check-zero-resistors {zero resistors are refused and named} -body {
    resarray_error [resarray_params resistors 0]
} -match glob -result {resistors: 0 is not a count of one or more}

test resarray-check-many-resistors {more resistors than letters are refused and named} -body {
    resarray_error [resarray_params resistors 27 segments 2]
} -match glob -result {resistors: 27 resistors, more than the 26*}

test resarray-check-connection {a connection other than series or parallel is refused and named} -body {
    resarray_error [resarray_params connection star]
} -match glob -result {connection: star is neither series nor parallel}

test resarray-check-length-grid {a segment length off the 5 nm grid is refused and named} -body {
    resarray_error [resarray_params segment_length 4.0025]
} -match glob -result {segment_length: 4.0025 um is off the 5 nm grid}

test resarray-check-length-short {a segment length just below 0.51 um is refused and named} -body {
    resarray_error [resarray_params segment_length 0.505]
} -match glob -result {segment_length: 0.505 um is below the 0.51 um*}

test resarray-check-length-limit {a segment length of exactly 0.51 um is taken} -body {
    dict get [keaprim::resarray_check [resarray_params segment_length 0.51]] length_units
} -result 102

test resarray-check-length-text {a segment length that is no number is refused and named} -body {
    resarray_error [resarray_params segment_length long]
} -match glob -result {segment_length: long is not a number}

test resarray-check-ring-width {a P+ ring narrower than its contact is refused and named} -body {
    resarray_error [resarray_params ring_width 0.28]
} -match glob -result {ring_width: 0.28 um is narrower than the 0.29 um*}

test resarray-check-unknown-key {an unknown parameter is refused and named} -body {
    resarray_error [resarray_params fingers 4]
} -match glob -result {fingers: not a parameter of resarray}

foreach {case parameter} {
    bad_res_width width bad_res_zero_segments segments bad_res_connection connection
    bad_res_length_grid segment_length bad_res_length_short segment_length
    bad_res_odd_segments segments
} {
    test resarray-build-$case "the build of $case stops, names $parameter and writes nothing" -constraints magic -body {
        set folder [fresh $case]
        lassign [magic_build [file join $root tests cases] $case $folder] status message
        set named [lsearch -glob [split $message \n] "$case: $parameter: *"]
        list $status [expr {$named >= 0}] [file exists $folder]
    } -result {1 1 0}
}

# sizes by hand

# Two 0.35 um segments in series and two dummies: 4 * 0.35 + 3 * 0.48 =
# 2.84 um across. Each end carries one track, so the pads stay inside the
# 2.16 um contact ends, and the row is 1.00 - 0.16 + 2 * 2.16 = 5.16 um
# high. Clearance 0.48 um and ring 0.5 um add 0.98 um on each side:
# 4.80 by 7.12 um.
test resarray-size-series {two 0.35 um segments in series measure as calculated by hand} -body {
    keaprim::reset
    set p [keaprim::resarray_check [resarray_params width 0.35 segment_length 1 segments 2 resistors 1 connection series]]
    lassign [dict get [keaprim::resarray_shapes cell $p] bbox] x1 y1 x2 y2
    format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]
} -result {4.800 7.120}

# Six resistors of two 0.35 um segments in parallel: 14 segments, 14 * 0.35
# + 13 * 0.48 = 11.14 um across, 13.10 um with clearance and ring. Six
# nested buses at each end need 6 * 0.26 + 5 * 0.14 = 2.26 um and 0.03 um
# of pad beyond each outer via, 2.32 um, so the pads reach 0.16 um past the
# contact ends. Height 0.51 - 0.16 + 2 * 2.32 + 2 * 0.98 = 6.95 um.
test resarray-size-many-tracks {six parallel resistors, whose buses outgrow the contact ends, measure as calculated by hand} -body {
    keaprim::reset
    set p [keaprim::resarray_check [resarray_params width 0.35 segment_length 0.51 segments 2 resistors 6]]
    lassign [dict get [keaprim::resarray_shapes cell $p] bbox] x1 y1 x2 y2
    format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]
} -result {13.100 6.950}

test resarray-build-repeatable {the same parameters give byte-identical files} -constraints magic -body {
    set first [fresh res_first]
    set second [fresh res_second]
    lassign [magic_build [file join $root cells] res_load_buffer $first] status_first
    lassign [magic_build [file join $root cells] res_load_buffer $second] status_second
    set differ {}
    foreach kind {mag/res_load_buffer.mag spice/res_load_buffer.spice report/res_load_buffer.tcl} {
        if {[read_text [file join $first $kind]] ne [read_text [file join $second $kind]]} {
            lappend differ $kind
        }
    }
    list $status_first $status_second $differ
} -result {0 0 {}}

# simulation

# The deck reader must fail on a broken deck, a missing value and a value
# that is no number, rather than pass with what it has.
test resarray-ngspice-reader-garbled {a deck that ngspice cannot read fails the reader} -constraints ngspice -body {
    set deck "garbled\nR1 a 0 1k\nQ9 a b\nV1 a 0 dc 1\n.control\nop\necho \"value x 5\"\n.endc\n.end\n"
    list [catch {ngspice_values reader_garbled $deck x} message] [string match "ngspice reader_garbled failed*" $message]
} -result {1 1}

test resarray-ngspice-reader-missing {a value that the deck does not echo fails the reader} -constraints ngspice -body {
    set deck "missing\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\necho \"value x 5\"\n.endc\n.end\n"
    list [catch {ngspice_values reader_missing $deck {x y}} message] $message
} -result {1 {ngspice reader_missing: no value y}}

test resarray-ngspice-reader-number {a value that is no number fails the reader} -constraints ngspice -body {
    set deck "number\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\necho \"value x nan5\"\n.endc\n.end\n"
    list [catch {ngspice_values reader_number $deck x} message] $message
} -result {1 {ngspice reader_number: value x is nan5}}

test resarray-ngspice-reader-good {a deck that runs gives its values} -constraints ngspice -body {
    set deck "good\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\nlet r = -1/i(V1)\necho \"value r \$&r\"\n.endc\n.end\n"
    dict get [ngspice_values reader_good $deck r] r
} -result 1000

# Finding R7: one kit resistor of a library cell's width and length, on its
# own, against the generator's value of one segment.
dict for {cell params} [resarray_cells] {
    test resarray-ngspice-segment-$cell "one kit resistor of $cell's segment size equals the generator's segment value within 1 %" -constraints ngspice -body {
        set p [keaprim::resarray_check $params]
        set deck [deck_head "one segment of $cell"]
        append deck "X1 a 0 0 sky130_fd_pr__res_high_po w=[dict get $p width] l=[dict get $p segment_length]\n"
        append deck "V1 a 0 dc 1\n.control\nop\nlet r = -1/i(V1)\necho \"value segment \$&r\"\n.endc\n.end\n"
        set simulated [dict get [ngspice_values segment_$cell $deck segment] segment]
        set written [dict get [keaprim::resarray_segment $p] value]
        expr {[off_by $simulated $written] <= 0.01 ? "within" : "$simulated against $written"}
    } -result within
}

dict for {cell params} [resarray_cells] {
    test resarray-ngspice-ports-$cell "each resistor of $cell between its ports equals its reported value within 1 %" -constraints ngspice -body {
        set p [keaprim::resarray_check $params]
        set netlist [keaprim::resarray_spice $cell $p]
        set deck [deck_head "resistors of $cell"]
        append deck [keaprim::spice::text $netlist]
        append deck "X1 [join [lreplace [dict get $netlist ports] end end 0]] $cell\n"
        set control ".control\nop\n"
        set keys {}
        foreach resistor [keaprim::resarray_values $p] {
            lassign [dict get $resistor ports] plus minus
            append deck "Vp_$plus $plus 0 dc 1\nVn_$minus $minus 0 dc 0\n"
            append control "let r_$plus = 1/i(Vn_$minus)\necho \"value $plus \$&r_$plus\"\n"
            lappend keys $plus
        }
        append deck $control ".endc\n.end\n"
        set simulated [ngspice_values ports_$cell $deck $keys]
        set differ {}
        foreach resistor [keaprim::resarray_values $p] {
            set plus [lindex [dict get $resistor ports] 0]
            set value [dict get $simulated $plus]
            if {[off_by $value [dict get $resistor value]] > 0.01} {
                lappend differ "$plus $value against [dict get $resistor value]"
            }
        }
        set differ
    } -result {}
}

# RB of the balun: a 0.35 um segment of l = 7.405 um has weff = 0.32615 um,
# a head of 345.8312 / 0.48195 = 717.56 ohm and a body of 325 * (7.405 +
# 0.247) / 0.32615 = 7625.02 ohm at 30 C, 7613.30 ohm at 27 C, 8330.86 ohm
# in all. Twelve in series: 99970.3 ohm.
# RG of the balun: a segment of l = 24.15 um has the same head and a body of
# 325 * (24.15 + 0.247) / 0.32615 = 24310.98 ohm at 30 C, 24273.61 ohm at
# 27 C, 24991.17 ohm in all. Two in series: 49982.3 ohm.
# The vcm drop: a 1.41 um segment of l = 9.65 um has a head of 221.01 ohm
# and a body of 325 * (9.65 + 0.247) / 1.409 = 2282.84 ohm at 30 C, 2279.35
# ohm at 27 C, 2500.35 ohm in all.
foreach {cell hand target} {res_input_bias 99970.3 100000 res_gate_bias 49982.3 50000 res_vcm 2500.35 2500} {
    test resarray-ngspice-target-$cell "$cell between its ports has the hand value and lies within 1 % of $target ohm" -constraints ngspice -body {
        set p [keaprim::resarray_check [dict get [resarray_cells] $cell]]
        set deck [deck_head "value of $cell"]
        set subcircuit [keaprim::resarray_spice $cell $p]
        append deck [keaprim::spice::text $subcircuit]
        set nets [lmap port [dict get $subcircuit ports] {expr {$port eq "p1" ? "p1" : "0"}}]
        append deck "X1 $nets $cell\nVp p1 0 dc 1\n"
        append deck ".control\nop\nlet r = -1/i(Vp)\necho \"value r \$&r\"\n.endc\n.end\n"
        set simulated [dict get [ngspice_values target_$cell $deck r] r]
        puts [outputChannel] "$cell simulated [format %.2f $simulated] ohm"
        list [expr {[off_by $simulated $hand] <= 0.01 ? "hand" : "$simulated against $hand"}] \
            [expr {[off_by $simulated $target] <= 0.01 ? "target" : "$simulated against $target"}]
    } -result {hand target}
}

# Two hundred copies of res_load_buffer in one tt_mm run, each segment with
# its own mismatch draw, and the sigma of load p1-n1 over the copies.
test resarray-ngspice-mismatch {the Monte Carlo sigma of a res_load_buffer load is within 20 % of the reported sigma} -constraints ngspice -body {
    set cell res_load_buffer
    set p [keaprim::resarray_check [dict get [resarray_cells] $cell]]
    set copies 200
    set deck "Monte Carlo of one load of $cell\n.option seed=20240611\n.lib $models tt_mm\n.temp 27\n"
    append deck [keaprim::spice::text [keaprim::resarray_spice $cell $p]]
    set control ".control\nop\n"
    set keys {}
    for {set i 1} {$i <= $copies} {incr i} {
        append deck "X$i a$i 0 0 0 0 $cell\nI$i 0 a$i dc 1m\n"
        append control "let r$i = v(a$i)/1e-3\necho \"value r$i \$&r$i\"\n"
        lappend keys r$i
    }
    append deck $control ".endc\n.end\n"
    set simulated [ngspice_values mismatch $deck $keys]
    set values [dict values $simulated]
    set mean [expr {[tcl::mathop::+ {*}$values] / $copies}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {100 * sqrt($square / ($copies - 1)) / $mean}]
    set reported [dict get [lindex [keaprim::resarray_values $p] 0] sigma]
    puts [outputChannel] "$cell Monte Carlo sigma [format %.3f $sigma] % against [format %.3f $reported] % reported"
    list [expr {[off_by $mean [dict get [lindex [keaprim::resarray_values $p] 0] value]] <= 0.01}] \
        [expr {[off_by $sigma $reported] <= 0.2 ? "within" : "$sigma against $reported"}]
} -result {1 within}

cleanupTests
