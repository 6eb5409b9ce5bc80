namespace eval keaprim {}

proc keaprim::guardring_defaults {} {
    return {tap ptap width 4 height 4 ring_width 0.5 net b}
}

proc keaprim::ring_min_width {tap} {
    # a contact strip in the middle of the tap diffusion
    set min [expr {[rule licon.1] + 2 * [rule licon.5c]}]
    if {$tap eq "ntap"} {
        # the well around the ring must be as wide as nwell.1 asks
        set min [expr {max($min, [rule nwell.1] - 2 * [rule difftap.10])}]
    }
    return $min
}

proc keaprim::check_ring_width {tap value} {
    if {![string is double -strict $value]} {
        error "ring_width: $value is not a number"
    }
    if {[catch {units $value} width]} {
        error "ring_width: $width"
    }
    if {$width % 2} {
        error "ring_width: $value um must be a multiple of 0.01 um"
    }
    set min [ring_min_width $tap]
    if {$width < $min} {
        error "ring_width: $value um is narrower than the [tech::um $min] um that a $tap ring needs"
    }
    return $width
}

proc keaprim::guardring_check {params} {
    set p [merge_params guardring $params]
    set tap [dict get $p tap]
    if {$tap ni {ptap ntap}} {
        error "tap: $tap is neither ptap nor ntap"
    }
    foreach key {width height} {
        set value [dict get $p $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$key: $value is not a positive size in um"
        }
        if {[catch {units $value} size]} {
            error "$key: $size"
        }
        if {$size < 2 * [rule li.3]} {
            error "$key: $value um leaves no room inside the ring"
        }
        dict set p ${key}_units $size
    }
    dict set p ring_width_units [check_ring_width $tap [dict get $p ring_width]]
    set net [dict get $p net]
    if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
        error "net: $net is not a plain lower-case net name"
    }
    return $p
}

# Adds the ring around an inner box (internal units) to the shape list and
# returns its geometry. The contact strips stop short of the corners, where
# two strips would otherwise meet at less than the cut spacing.
proc keaprim::ring_shapes {tap inner width net} {
    lassign $inner ix1 iy1 ix2 iy2
    set ox1 [expr {$ix1 - $width}]
    set oy1 [expr {$iy1 - $width}]
    set ox2 [expr {$ix2 + $width}]
    set oy2 [expr {$iy2 + $width}]
    set ring [dict create tap $tap net $net width $width \
                  inner [list $ix1 $iy1 $ix2 $iy2] outer [list $ox1 $oy1 $ox2 $oy2]]
    set sides [ring_sides $ring]

    # well
    if {$tap eq "ntap"} {
        set grow [rule difftap.10]
        set wx1 [expr {$ox1 - $grow}]
        set wy1 [expr {$oy1 - $grow}]
        set wx2 [expr {$ox2 + $grow}]
        set wy2 [expr {$oy2 + $grow}]
        set wi1 [expr {$ix1 + $grow}]
        set wj1 [expr {$iy1 + $grow}]
        set wi2 [expr {$ix2 - $grow}]
        set wj2 [expr {$iy2 - $grow}]
        rect nwell $wx1 $wy1 $wx2 $wj1
        rect nwell $wx1 $wj2 $wx2 $wy2
        rect nwell $wx1 $wj1 $wi1 $wj2
        rect nwell $wi2 $wj1 $wx2 $wj2
    }

    # tap diffusion
    foreach side $sides {
        rect $tap,diff {*}$side
    }

    # contacts, local interconnect, mcon, metal 1 strap
    set cut [rule licon.1]
    set offset [expr {($width - $cut) / 2}]
    # along a strip the tap must enclose its end by licon.7
    set inset [expr {max($offset, [rule licon.7])}]
    foreach {layer gap} [list $tap,cont [rule licon.2] mcon [rule ct.2]] {
        set a1 [expr {$ox1 + $offset}]
        set a2 [expr {$ox2 - $offset}]
        set b1 [expr {$oy1 + $offset}]
        set b2 [expr {$oy2 - $offset}]
        set e1 [expr {$ox1 + $inset}]
        set e2 [expr {$ox2 - $inset}]
        rect $layer $e1 $b1 $e2 [expr {$b1 + $cut}]
        rect $layer $e1 [expr {$b2 - $cut}] $e2 $b2
        set c1 [expr {$b1 + $cut + $gap}]
        set c2 [expr {$b2 - $cut - $gap}]
        rect $layer $a1 $c1 [expr {$a1 + $cut}] $c2
        rect $layer [expr {$a2 - $cut}] $c1 $a2 $c2
    }
    foreach layer {li m1} {
        foreach side $sides {
            rect $layer {*}$side
        }
    }
    dict set ring port [port_label $net m1 {*}[lindex $sides 0]]
    return $ring
}

proc keaprim::ring_report {ring} {
    return [dict create tap [dict get $ring tap] net [dict get $ring net] \
                width [format %.3f [tech::um [dict get $ring width]]] \
                inner [um_box [dict get $ring inner]] outer [um_box [dict get $ring outer]]]
}

proc keaprim::guardring_shapes {cell p} {
    set inner [list 0 0 [dict get $p width_units] [dict get $p height_units]]
    set ring [ring_shapes [dict get $p tap] $inner [dict get $p ring_width_units] [dict get $p net]]
    set net [dict get $p net]
    return [dict create generator guardring cell $cell bbox [um_box [bbox]] \
                ports [dict create $net [dict get $ring port]] \
                ring [ring_report $ring] rows {}]
}

proc keaprim::ring_sides {ring} {
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    return [list [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
                [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
}

proc keaprim::guardring_spice {cell p} {
    return [dict create cell $cell generator guardring ports [list [dict get $p net]] devices {}]
}
