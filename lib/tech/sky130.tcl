namespace eval keaprim::tech {
    namespace export units rule
    variable name sky130A

    # Magic draws sky130A on a 5 nm internal grid, so one um is 200 units.
    variable grid_um 0.005

    # magic layer names
    variable layer {
        nfet,diff       ndiff
        nfet,diffcont   ndc
        nfet,gate       nfetlvt
        pfet,diff       pdiff
        pfet,diffcont   pdc
        pfet,gate       pfetlvt
        ptap,diff       psubdiff
        ptap,cont       psc
        ntap,diff       nsubdiff
        ntap,cont       nsc
        nwell           nwell
        poly            poly
        polycont        pc
        li              li
        mcon            mcon
        m1              m1
        via1            via1
        m2              m2
        via2            via2
        m3              m3
        via3            via3
        m4              m4
        via4            via4
        m5              m5
        resistor,body   xhrpoly
        resistor,cont   xpc
        mim,plate       mimcap
        mim,cont        mimcc
        mim2,plate      mimcap2
        mim2,cont       mim2cc
    }

    # devices that the generators draw, with the limits that they enforce
    variable device {
        sky130_fd_pr__nfet_01v8_lvt {polarity nfet tap ptap min_l 0.35 min_w 0.42}
        sky130_fd_pr__pfet_01v8_lvt {polarity pfet tap ntap min_l 0.35 min_w 0.42}
    }

    # Precision poly resistor. Magic extracts a segment under the fixed-width
    # name of its width, with l the drawn body plus 0.16 um, so the body is
    # drawn that much shorter than l. The kit's device generator puts
    # segments 0.48 um apart and does not go below l of 0.5 um, where the
    # body would still be narrower than p+poly.1a allows.
    variable resistor {
        sky130_fd_pr__res_high_po {
            widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
            min_l 0.5 body_trim 0.16 spacing 0.48 tap ptap
        }
    }

    # res_high_po model terms at tt, from the kit's combined models, and the
    # temperature of the specification's tt corner, at which values are given
    variable resistor_model {
        sky130_fd_pr__res_high_po {
            rhead 345.8312 head_w 0.1558 rsh 325.0 dw -0.001
            narrow 0.0672 narrow_below 0.69 dl 0.247
            tc1 0.514e-3 tc2 0.122e-5 tnom 30 temp 27
            mm_head 0.063 mm_body 0.0206
        }
    }

    # capacitors that the generators draw: the nominal area capacitance in
    # fF per um2 and the growth of each side in um (the kit model's ca and
    # dw), and the largest plate side in um
    variable capacitor {
        sky130_fd_pr__cap_mim_m3_1 {area_fF 2.0 grow 0.15 max_side 30}
        sky130_fd_pr__cap_mim_m3_2 {area_fF 2.0 grow 0.15 max_side 30}
    }

    # rule values in um, each keyed by its name in the SKY130 rule manual
    variable rule {
        difftap.3   0.27
        difftap.10  0.18
        nwell.1     0.84
        poly.2      0.21
        poly.9      0.48
        p+poly.1a   0.35
        poly.7      0.25
        poly.8      0.13
        licon.1     0.17
        licon.1c    2.0
        licon.2     0.17
        licon.5c    0.06
        licon.7     0.12
        licon.8     0.05
        licon.11    0.055
        licon.14    0.19
        licon.9     0.11
        psdm.5a     0.125
        li.3        0.17
        li.5        0.08
        ct.1        0.17
        ct.2        0.19
        m1.2        0.14
        m1.5        0.06
        via.1a      0.15
        via.4a      0.055
        via.5a      0.085
        m2.2        0.14
        m2.5        0.085
        via2.1a     0.2
        via2.4      0.04
        via2.4a     0.085
        m3.1        0.3
        m3.2        0.3
        m3.4        0.065
        via3.1      0.2
        via3.4      0.06
        m4.1        0.3
        m4.2        0.3
        m4.3        0.065
        m4.5a       0.4
        via4.1      0.8
        via4.2      0.8
        via4.4      0.19
        m5.1        1.6
        m5.2        1.6
        m5.3        0.31
        capm.1      1.0
        capm.2a     0.84
        capm.2b     1.2
        capm.3      0.14
        capm.4      0.14
        capm.5      0.14
        capm.8      0.14
        capm.11     1.34
        cap2m.2a    0.84
        cap2m.2b    1.2
        cap2m.3     0.14
        cap2m.4     0.2
        cap2m.5     0.2
        cap2m.8     0.14
        cap2m.11    1.34
    }

    proc units {um} {
        variable grid_um
        set value [expr {$um / $grid_um}]
        set rounded [expr {round($value)}]
        if {abs($value - $rounded) > 1e-6} {
            error "$um um is off the [expr {round($grid_um * 1000)}] nm grid"
        }
        return $rounded
    }

    proc um {units} {
        variable grid_um
        return [expr {$units * $grid_um}]
    }

    proc rule {name} {
        variable rule
        if {![dict exists $rule $name]} {
            error "no rule $name in the sky130 technology file"
        }
        return [units [dict get $rule $name]]
    }

    proc layer {name} {
        variable layer
        if {![dict exists $layer $name]} {
            error "no layer $name in the sky130 technology file"
        }
        return [dict get $layer $name]
    }

    # one field of an entry of the device, resistor or capacitor table
    proc entry {table kind name field} {
        variable $table
        if {![dict exists [set $table] $name]} {
            error "unknown $kind $name"
        }
        return [dict get [set $table] $name $field]
    }

    proc device {name field} {
        return [entry device device $name $field]
    }

    proc resistor {name field} {
        return [entry resistor resistor $name $field]
    }

    proc capacitor {name field} {
        return [entry capacitor capacitor $name $field]
    }

    proc resistor_model {name} {
        variable resistor_model
        if {![dict exists $resistor_model $name]} {
            error "no model terms for resistor $name"
        }
        return [dict get $resistor_model $name]
    }

    proc devices {} {
        variable device
        return [dict keys $device]
    }

    # Magic draws contacts and vias at these sizes, with the cut and its
    # enclosure folded into one shape, and makes cut arrays of larger ones.
    proc drawn_contact {name} {
        switch -- $name {
            licon { return [rule licon.1] }
            mcon  { return [rule ct.1] }
            via1  { return [expr {[rule via.1a] + 2 * [rule via.4a]}] }
            via2  { return [expr {[rule via2.1a] + 2 * [rule via2.4]}] }
            via4  { return [expr {[rule via4.1] + 2 * [rule via4.4]}] }
        }
        error "no drawn size for contact $name"
    }
}
