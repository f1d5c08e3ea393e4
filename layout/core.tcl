# Magic with the kit's own generators, because Magic's extraction then reads every device as the generator drew it.

# COLPITTS SIZES
array set colpitts {
    pair_w 800   pair_l 0.25   finger 5   unit_nf 8   rows 4
    c1_plates 4  c1_side 22
    c2_side 9.45
    bypass_side 33
    gate_res_w 0.69   gate_res_l 40
    mb1_w 64   mb1_nf 8   mb1_l 8
    mbp_w 16   mbp_nf 2   mbp_l 0.5
    mr_w 10    mr_nf 2    mr_l 0.25
    mh_w 24    mh_nf 3    mh_l 1
    vg_cap_side 20
}

# TAIL DAC SIZES
array set tail_dac {
    unit_w 40   unit_nf 10   sink_l 1
    base_units 15   bits {1 2 4 8}
    switch_finger 4   switch_l 0.15
    cascode_w 200   cascode_nf 40   cascode_l 0.3
    rs_w 320   rs_nf 40   rs_l 8   rs_rows 2
    rp_w 80    rp_nf 10
    rm_w 170   rm_nf 20   ref_p_l 4
    cp_w 80    cp_nf 10
    rd_w 80    rd_nf 20
    cd_w 1.5   cd_l 0.3
    nt_cap_side 40
    vc_cap_side 25
    rows 6
}

# CAP BANK SIZES
array set cap_bank {
    plate_sides {6.15 8.7 12.3}
    switch_w {32 64 128}   switch_finger 4   switch_l 0.15
    bias_res_w 0.35   bias_res_l {100 100 100}
    inv_pw 1   inv_nw 0.5   inv_l 0.15
    vbk_mos_w 1   vbk_mos_l 1   vbk_res_l 170   vbk_cap_side 10
}

# GEOMETRY HELPERS
proc um {x} {
    return [expr {round($x * 200.0)}]
}

# Magic silently draws no cut in a contact box under its minimum, so such a box is an error here.
array set contact_min {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18 psc 0.17 nsc 0.17}

proc rect {layer x0 y0 x1 y1} {
    global contact_min
    if {[info exists contact_min($layer)] &&
            (abs($x1 - $x0) < $contact_min($layer) - 1e-6 || abs($y1 - $y0) < $contact_min($layer) - 1e-6)} {
        error "$layer box $x0 $y0 $x1 $y1 is under the minimum of $contact_min($layer) um"
    }
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Paints a via stack from layer index low to high (1 = met1 ... 5 = met5) over one box,
# with each metal grown by margin so every enclosure rule holds.
proc stack {low high x0 y0 x1 y1 {margin 0.1}} {
    set metals {li m1 m2 m3 m4 m5}
    set vias {mcon via1 via2 via3 via4}
    for {set k $low} {$k <= $high} {incr k} {
        rect [lindex $metals $k] [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    for {set k $low} {$k < $high} {incr k} {
        rect [lindex $vias $k] $x0 $y0 $x1 $y1
    }
}

# DEVICE PLACEMENT
# Generated cells are cached by parameters, and each instance is placed by its own origin,
# which the generators put at the centre of the device.
proc place {name type x y params {orient 0}} {
    global generated top
    set key [list $type {*}$params]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$type {*}$params]
        load $top
    }
    box values 0 0 0 0
    getcell $generated($key) $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# A MOSFET of nf fingers of width finger, centred at x y, with no guard ring.
proc fet {name type finger l nf x y} {
    place $name $type $x $y [list w $finger l $l nf $nf guard 0]
    fet_dims $name $type $finger $l $nf $x $y
}

proc fet_dims {name type finger l nf x y} {
    global fet
    if {$nf > 1} {
        set half [expr {ceil(max($l, 0.185) * 100.0 - 1e-6) / 200.0}]
    } else {
        set half [expr {$l / 2.0}]
    }
    set fet($name) [dict create x $x y $y w $finger l $l nf $nf \
        pitch [expr {2.0 * ($half + 0.145)}] type $type]
}

proc fet_get {name key} {
    global fet
    return [dict get $fet($name) $key]
}

# Source and drain stripe centres. Parity 0 or 1 picks every other stripe, anything else all of them.
proc strips {name {parity all}} {
    set x [fet_get $name x]
    set nf [fet_get $name nf]
    set pitch [fet_get $name pitch]
    if {$nf == 1} {
        set offset [expr {[fet_get $name l] / 2.0 + 0.145}]
        set all [list [expr {$x - $offset}] [expr {$x + $offset}]]
    } else {
        set all {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend all [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
    }
    if {$parity eq "all"} {
        return $all
    }
    set picked {}
    for {set k $parity} {$k < [llength $all]} {incr k 2} {
        lappend picked [lindex $all $k]
    }
    return $picked
}

proc diff_half {name} {
    set stripes [strips $name]
    return [expr {([lindex $stripes end] - [lindex $stripes 0]) / 2.0 + 0.145}]
}

# Poly contact row of one side, as met1 y range relative to the device centre.
proc pad_range {name side} {
    set inner [expr {[fet_get $name w] / 2.0 + 0.16}]
    if {[string match *pfet* [fet_get $name type]]} {
        set inner [expr {$inner + 0.045}]
    }
    set outer [expr {$inner + 0.23}]
    if {$side eq "top"} {
        return [list $inner $outer]
    }
    return [list [expr {-$outer}] [expr {-$inner}]]
}

# Met1 bar over the poly contacts of one side, from x0 to x1, grown outward by grow.
proc gate_bar {name side x0 x1 {grow 0.1}} {
    set y [fet_get $name y]
    lassign [pad_range $name $side] low high
    if {$side eq "top"} {
        set high [expr {$high + $grow}]
    } else {
        set low [expr {$low - $grow}]
    }
    rect m1 $x0 [expr {$y + $low}] $x1 [expr {$y + $high}]
    return [list $x0 [expr {$y + $low}] $x1 [expr {$y + $high}]]
}

# Via1 on the chosen stripes between y0 and y1 (relative), under a met2 band over them.
proc band {name parity y0 y1 {overhang 0.2}} {
    set y [fet_get $name y]
    set stripes [strips $name $parity]
    # Long-channel generators draw 0.23 um stripes, narrower than via1, so each via gets its own met1.
    foreach sx $stripes {
        rect m1 [expr {$sx - 0.13}] [expr {$y + $y0 + 0.06}] [expr {$sx + 0.13}] [expr {$y + $y1 - 0.06}]
        rect via1 [expr {$sx - 0.13}] [expr {$y + $y0 + 0.12}] [expr {$sx + 0.13}] [expr {$y + $y1 - 0.12}]
    }
    set x0 [expr {[lindex $stripes 0] - 0.13 - $overhang}]
    set x1 [expr {[lindex $stripes end] + 0.13 + $overhang}]
    rect m2 $x0 [expr {$y + $y0}] $x1 [expr {$y + $y1}]
    return [list $x0 [expr {$y + $y0}] $x1 [expr {$y + $y1}]]
}

# Met1 from a gate bar onto the end of one stripe, which shorts a dummy's gate to it.
proc gate_to_strip {name sx side} {
    set y [fet_get $name y]
    set edge [expr {[fet_get $name w] / 2.0}]
    lassign [pad_range $name $side] low high
    if {$side eq "top"} {
        rect m1 [expr {$sx - 0.115}] [expr {$y + $edge - 0.1}] [expr {$sx + 0.115}] [expr {$y + $low + 0.05}]
    } else {
        rect m1 [expr {$sx - 0.115}] [expr {$y + $high - 0.05}] [expr {$sx + 0.115}] [expr {$y - $edge + 0.1}]
    }
}

# MIM capacitor of side s centred at x y. Orient h mirrors it, so the bottom-plate strip faces left.
proc mim {name side x y {orient 0}} {
    global mim
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $side l $side] $orient
    set h [expr {$side / 2.0}]
    if {$orient eq "h"} {
        set top [list [expr {$x - $h + 0.925}] [expr {$y - $h + 0.195}] [expr {$x + $h + 0.535}] [expr {$y + $h - 0.195}]]
    } else {
        set top [list [expr {$x - $h - 0.535}] [expr {$y - $h + 0.195}] [expr {$x + $h - 0.925}] [expr {$y + $h - 0.195}]]
    }
    set bottom [list [expr {$x - $h - 0.93}] [expr {$y - $h - 0.2}] [expr {$x + $h + 0.93}] [expr {$y + $h + 0.2}]]
    set mim($name) [dict create top $top bottom $bottom]
}

proc mim_get {name key} {
    global mim
    return [dict get $mim($name) $key]
}

# Top plate up to met5 through via4 over the plate, inside margin.
proc mim_top_up {name {margin 0.6}} {
    lassign [mim_get $name top] x0 y0 x1 y1
    rect via4 [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
    rect m5 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
}

# Vertical res_high_po of width w and length l centred at x y, returning its met1 end pads.
# The 0.35 um head carries a met1 pad too narrow for via1, so both pads are widened to 0.59 um.
proc poly_res {name w l x y} {
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    place $name $type $x $y [list l $l guard 0]
    set near [expr {$l / 2.0 - 0.055}]
    set far [expr {$l / 2.0 + 2.05}]
    set pads {}
    foreach {low high} [list $near $far [expr {-$far}] [expr {-$near}]] {
        rect m1 [expr {$x - 0.295}] [expr {$y + $low}] [expr {$x + 0.295}] [expr {$y + $high}]
        lappend pads [list [expr {$x - 0.295}] [expr {$y + $low}] [expr {$x + 0.295}] [expr {$y + $high}]]
    }
    return $pads
}

# Substrate ring (ptap) or well ring (ntap) with its contact line on the box x0 y0 x1 y1,
# topped with met1 0.29 wide.
proc ring {kind x0 y0 x1 y1} {
    foreach name {x0 y0 x1 y1} {
        set $name [expr {round([set $name] * 100.0) / 100.0}]
    }
    if {$kind eq "ptap"} {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}
    } else {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell
            guard_sub_surround 0.18 full_metal 1}
    }
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] [dict merge $sky130::ruleset $params]
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect mcon [expr {$a - 0.085 + ($a < $c ? 0.3 : 0)}] [expr {$b - 0.085 + ($b < $d ? 0.3 : 0)}] \
            [expr {$c + 0.085 - ($a < $c ? 0.3 : 0)}] [expr {$d + 0.085 - ($b < $d ? 0.3 : 0)}]
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
}

# P-tap line along x at y, joined to the rings it meets.
proc tap_line {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect psc [expr {$x0 + 0.35}] [expr {$y - 0.085}] [expr {$x1 - 0.35}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.35}] [expr {$y - 0.085}] [expr {$x1 - 0.35}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
}

proc new_cell {name} {
    global top
    set top $name
    load $name
    box values 0 0 0 0
}

# YERVA_COLPITTS
proc draw_colpitts {} {
    global colpitts
    array set s [array get colpitts]
    new_cell yerva_colpitts

    # Pair array
    # Units of unit_nf fingers sit on a checkerboard, so both devices share one centroid. A units
    # belong to the P side and put their drains on the upper half of the row, B units the reverse.
    set w $s(finger)
    set hw [expr {$w / 2.0}]
    set units [expr {round($s(pair_w) / $s(finger) / $s(unit_nf))}]
    if {$units * $s(unit_nf) * $s(finger) != $s(pair_w) || (2 * $units) % $s(rows) != 0} {
        error "pair of $s(pair_w) um does not split into $s(rows) rows of $s(unit_nf)-finger units"
    }
    set cols [expr {2 * $units / $s(rows)}]
    fet_dims probe sky130_fd_pr__nfet_01v8 $w $s(pair_l) $s(unit_nf) 0 0
    set hd [diff_half probe]
    set cp [expr {round((2.0 * $hd + 0.7) * 100.0) / 100.0}]
    set rp [expr {$w + 5.0}]
    set xr [expr {($cols - 1) * $cp}]
    set xm [expr {$xr / 2.0}]
    set ytop [expr {($s(rows) - 1) * $rp}]
    set ymid [expr {$ytop / 2.0}]
    set lane_in [expr {$hw + 0.7}]
    set lane_out [expr {$hw + 2.2}]
    set band_in 0.8
    set band_out [expr {$hw - 0.05}]
    set track(P) [list [expr {$hw + 0.8}] [expr {$hw + 1.2}]]
    set track(N) [list [expr {$hw + 1.5}] [expr {$hw + 1.9}]]

    for {set r 0} {$r < $s(rows)} {incr r} {
        set y [expr {$r * $rp}]
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$c * $cp}]
            set side [expr {($r + $c) % 2 == 0 ? "P" : "N"}]
            set sign [expr {$side eq "P" ? 1 : -1}]
            set name xm1[string tolower $side]_${r}_$c
            fet $name sky130_fd_pr__nfet_01v8 $w $s(pair_l) $s(unit_nf) $x $y

            # drains to the tank strap, sources to their lane
            set dlo [expr {$sign > 0 ? $band_in : -$band_out}]
            set dhi [expr {$sign > 0 ? $band_out : -$band_in}]
            band $name 1 $dlo $dhi
            band $name 0 [expr {-$dhi}] [expr {-$dlo}]
            stack 2 4 [expr {$x - 1.2}] [expr {$y + $dlo + 0.15}] [expr {$x + 1.2}] [expr {$y + $dhi - 0.15}]
            set dmid [expr {$y + ($dlo + $dhi) / 2.0}]
            rect via4 [expr {$x - 0.59}] [expr {$dmid - 0.59}] [expr {$x + 0.59}] [expr {$dmid + 0.59}]
            stack 2 3 [expr {$x - 1.2}] [expr {$y - $dhi + 0.15}] [expr {$x + 1.2}] [expr {$y - $dlo - 0.15}]
            rect m3 [expr {$x - 0.6}] [expr {$y - $sign * ($band_in + $band_out) / 2.0}] [expr {$x + 0.6}] [expr {$y - $sign * $lane_out}]

            # gate bars joined on the right, then up to the side's gate track
            set cx0 [expr {$x + $hd + 0.135}]
            set cx1 [expr {$x + $hd + 0.435}]
            gate_bar $name top [expr {$x - $hd + 0.145}] $cx1
            gate_bar $name bottom [expr {$x - $hd + 0.145}] $cx1
            lassign $track($side) tlo thi
            lassign [pad_range $name bottom] blo bhi
            rect m1 $cx0 [expr {$y + $blo - 0.1}] $cx1 [expr {$y + $thi + 0.1}]
            rect via1 [expr {$cx0 + 0.02}] [expr {$y + $tlo + 0.07}] [expr {$cx1 - 0.02}] [expr {$y + $thi - 0.07}]
        }

        # dummies, shorted to the guard ring
        fet_dims probe sky130_fd_pr__nfet_01v8 $w $s(pair_l) 2 0 0
        set dx [expr {$hd + 0.7 + [diff_half probe]}]
        foreach {name x outer} [list xdl_$r [expr {-$dx}] -5.1 xdr_$r [expr {$xr + $dx}] [expr {$xr + 5.1}]] {
            fet $name sky130_fd_pr__nfet_01v8 $w $s(pair_l) 2 $x $y
            band $name all [expr {-$band_out}] $band_out 0.1
            set edge [lindex [strips $name] [expr {$outer < 0 ? 0 : 2}]]
            foreach half {top bottom} {
                gate_bar $name $half $outer [expr {$x - ($outer - $x) / abs($outer - $x) * 0.45}]
                gate_to_strip $name $edge $half
            }
        }

        # gate tracks, source lanes and tank straps of the row
        lassign $track(P) tlo thi
        rect m2 -6.6 [expr {$y + $tlo}] [expr {$xr + 3.0}] [expr {$y + $thi}]
        lassign $track(N) tlo thi
        rect m2 -3.0 [expr {$y + $tlo}] [expr {$xr + 6.6}] [expr {$y + $thi}]
        rect m3 -9.5 [expr {$y - $lane_out}] [expr {$xr + 1.5}] [expr {$y - $lane_in}]
        rect m3 -1.5 [expr {$y + $lane_in}] [expr {$xr + 9.5}] [expr {$y + $lane_out}]
        rect m5 -10.5 [expr {$y + 0.8}] [expr {$xr + 1.5}] [expr {$y + $hw + 0.5}]
        rect m5 -1.5 [expr {$y - $hw - 0.5}] [expr {$xr + 10.5}] [expr {$y - 0.8}]

        # substrate taps between rows hold every drain within the latch-up distance
        if {$r < $s(rows) - 1} {
            tap_line -5.0 [expr {$xr + 5.0}] [expr {$y + $rp / 2.0 + 0.75}]
        }
    }
    set ring_lo [expr {-$hw - 1.4}]
    set ring_hi [expr {$ytop + $hw + 2.4}]
    ring ptap -5.0 $ring_lo [expr {$xr + 5.0}] $ring_hi

    # C1, top plate on the drain
    set h1 [expr {$s(c1_side) / 2.0}]
    set c1_pitch [expr {$s(c1_side) + 3.0}]
    set c1_rows [expr {($s(c1_plates) + 1) / 2}]
    set inner [expr {-9.5 - $h1 - 0.93}]
    set c1_lo [expr {$ymid - ($c1_rows - 1) / 2.0 * $c1_pitch - $h1 - 0.2}]
    set c1_hi [expr {$ymid + ($c1_rows - 1) / 2.0 * $c1_pitch + $h1 + 0.2}]
    for {set k 0} {$k < $s(c1_plates)} {incr k} {
        set x [expr {$inner - ($k % 2) * $c1_pitch}]
        set y [expr {$ymid + ($k / 2 - ($c1_rows - 1) / 2.0) * $c1_pitch}]
        mim xc1p[expr {$k + 1}] $s(c1_side) $x $y
        mim_top_up xc1p[expr {$k + 1}]
        mim xc1n[expr {$k + 1}] $s(c1_side) [expr {$xr - $x}] $y h
        mim_top_up xc1n[expr {$k + 1}]
    }
    set outer [expr {$inner - $c1_pitch - $h1 - 0.93}]
    rect m3 $outer $c1_lo -9.5 $c1_hi
    rect m3 [expr {$xr - $outer}] $c1_lo [expr {$xr + 9.5}] $c1_hi
    set band [expr {$h1 - 0.495}]
    set c1_m5 [expr {($c1_rows - 1) / 2.0 * $c1_pitch + $band}]
    for {set k 0} {$k < $c1_rows} {incr k} {
        set y [expr {$ymid + ($k - ($c1_rows - 1) / 2.0) * $c1_pitch}]
        rect m5 [expr {$outer + 1.0}] [expr {$y - $band}] -6.0 [expr {$y + $band}]
        rect m5 [expr {$xr - $outer - 1.0}] [expr {$y - $band}] [expr {$xr + 6.0}] [expr {$y + $band}]
    }

    # Spines
    set ybot [expr {min($c1_lo, -$lane_out)}]
    rect m5 -10.5 [expr {$ymid - $c1_m5}] -6.0 [expr {max($ymid + $c1_m5, $ytop + $hw + 0.5)}]
    rect m5 [expr {$xr + 6.0}] [expr {min($ymid - $c1_m5, -$hw - 0.5)}] [expr {$xr + 10.5}] [expr {$ymid + $c1_m5}]
    pin TANKP m5 -10.5 [expr {$ymid - 1.0}] -6.0 [expr {$ymid + 1.0}]
    pin TANKN m5 [expr {$xr + 6.0}] [expr {$ymid - 1.0}] [expr {$xr + 10.5}] [expr {$ymid + 1.0}]

    # C2 below the array, with its own pair of buses
    set h2 [expr {$s(c2_side) / 2.0}]
    set c2y [expr {min($ring_lo, $c1_lo) - 3.0 - $h2 - 0.2}]
    set c2x [expr {$xm - $h2 - 0.93 - 1.0}]
    mim xc2a $s(c2_side) $c2x $c2y
    mim xc2b $s(c2_side) [expr {$xr - $c2x}] $c2y h
    set base [expr {$c2y - $h2 - 0.2}]
    set sp_bus [list [expr {$base - 1.5}] [expr {$base - 0.9}]]
    set sn_bus [list [expr {$base - 2.8}] [expr {$base - 2.2}]]
    set tab [list [expr {$c2x + $h2 - 1.4}] [expr {$c2x + $h2 + 0.4}]]

    # SP spine to the lanes, C1, the C2A top plate and the SP bus
    lassign $sp_bus lo hi
    rect m3 -9.5 $lo -7.0 [expr {$ytop - $lane_in}]
    rect via2 -9.3 [expr {$lo + 0.1}] -7.2 [expr {$hi - 0.1}]
    rect m2 -9.5 $lo [expr {$xr - [lindex $tab 0]}] $hi
    lassign [mim_get xc2a top] tx0 ty0 tx1 ty1
    stack 3 4 -9.2 [expr {$c2y - 1.0}] -7.3 [expr {$c2y + 1.0}]
    rect m4 -9.3 [expr {$c2y - 1.1}] [expr {$tx0 + 1.0}] [expr {$c2y + 1.1}]
    pin SP m3 -9.5 [expr {$ymid - 1.0}] -7.0 [expr {$ymid + 1.0}]

    # SN spine, the mirror image, on the lower bus
    lassign $sn_bus lo hi
    rect m3 [expr {$xr + 7.0}] $lo [expr {$xr + 9.5}] [expr {$ytop + $lane_out}]
    rect via2 [expr {$xr + 7.2}] [expr {$lo + 0.1}] [expr {$xr + 9.3}] [expr {$hi - 0.1}]
    rect m2 [lindex $tab 0] $lo [expr {$xr + 9.5}] $hi
    stack 3 4 [expr {$xr + 7.3}] [expr {$c2y - 1.0}] [expr {$xr + 9.2}] [expr {$c2y + 1.0}]
    rect m4 [expr {$xr - $tx0 - 1.0}] [expr {$c2y - 1.1}] [expr {$xr + 9.3}] [expr {$c2y + 1.1}]
    pin SN m3 [expr {$xr + 7.0}] [expr {$ymid - 1.0}] [expr {$xr + 9.5}] [expr {$ymid + 1.0}]

    # bottom plates reach the far side's bus
    lassign $tab ax0 ax1
    rect m3 $ax0 [expr {$base + 0.5}] $ax1 [lindex $sn_bus 0]
    rect via2 [expr {$ax0 + 0.2}] [expr {[lindex $sn_bus 0] + 0.1}] [expr {$ax1 - 0.2}] [expr {[lindex $sn_bus 1] - 0.1}]
    rect m3 [expr {$xr - $ax1}] [expr {$base + 0.5}] [expr {$xr - $ax0}] [lindex $sp_bus 0]
    rect via2 [expr {$xr - $ax1 + 0.2}] [expr {[lindex $sp_bus 0] + 0.1}] [expr {$xr - $ax0 - 0.2}] [expr {[lindex $sp_bus 1] - 0.1}]

    # Gate bypass above the array
    set hb [expr {$s(bypass_side) / 2.0}]
    set base [expr {max($ring_hi, $c1_hi) + 1.5}]
    set gn_bus [list $base [expr {$base + 0.6}]]
    set gp_bus [list [expr {$base + 1.2}] [expr {$base + 1.8}]]
    set cgy [expr {$base + 3.0 + $hb + 0.2}]
    set cgx [expr {$xm - $hb - 0.93 - 1.0}]
    mim xcga $s(bypass_side) $cgx $cgy
    mim xcgb $s(bypass_side) [expr {$xr - $cgx}] $cgy h
    set left [expr {$cgx - $hb - 0.93}]
    set xrg [expr {$left - 2.5}]
    set tab [list [expr {$cgx + $hb - 3.0}] [expr {$cgx + $hb - 1.0}]]

    # GP from its track spine to the upper bus and both bypass plates
    lassign $track(P) tlo thi
    rect m2 -6.6 $tlo -6.1 [lindex $gp_bus 1]
    lassign $gp_bus lo hi
    rect m2 [expr {$xrg - 0.5}] $lo [expr {$xr - [lindex $tab 0]}] $hi
    stack 2 4 [expr {$left - 1.2}] [expr {$lo + 0.1}] [expr {$left - 0.4}] [expr {$hi - 0.1}]
    lassign [mim_get xcga top] tx0 ty0 tx1 ty1
    rect m4 [expr {$left - 1.3}] $lo [expr {$tx0 + 1.0}] [expr {$cgy + 1.0}]

    # GN, the mirror image on the lower bus
    lassign $track(N) tlo thi
    rect m2 [expr {$xr + 6.1}] $tlo [expr {$xr + 6.6}] [lindex $gn_bus 1]
    lassign $gn_bus lo hi
    rect m2 [lindex $tab 0] $lo [expr {$xr - $xrg + 0.5}] $hi
    stack 2 4 [expr {$xr - $left + 0.4}] [expr {$lo + 0.1}] [expr {$xr - $left + 1.2}] [expr {$hi - 0.1}]
    rect m4 [expr {$xr - $tx0 - 1.0}] $lo [expr {$xr - $left + 1.3}] [expr {$cgy + 1.0}]

    lassign $tab ax0 ax1
    set cg_base [expr {$cgy - $hb - 0.2}]
    rect m3 $ax0 [expr {$cg_base + 0.5}] $ax1 [lindex $gn_bus 0]
    rect via2 [expr {$ax0 + 0.2}] [expr {[lindex $gn_bus 0] + 0.1}] [expr {$ax1 - 0.2}] [expr {[lindex $gn_bus 1] - 0.1}]
    rect m3 [expr {$xr - $ax1}] [expr {$cg_base + 0.5}] [expr {$xr - $ax0}] [lindex $gp_bus 0]
    rect via2 [expr {$xr - $ax1 + 0.2}] [expr {[lindex $gp_bus 0] + 0.1}] [expr {$xr - $ax0 - 0.2}] [expr {[lindex $gp_bus 1] - 0.1}]

    # Gate resistors from VG
    set ry [expr {[lindex $gp_bus 1] + 1.0 + $s(gate_res_l) / 2.0 + 2.05}]
    foreach {name x bus} [list xrgp $xrg $gp_bus xrgn [expr {$xr - $xrg}] $gn_bus] {
        lassign [poly_res $name $s(gate_res_w) $s(gate_res_l) $x $ry] upper lower
        lassign $lower px0 py0 px1 py1
        rect via1 [expr {$x - 0.13}] [expr {$py0 + 0.1}] [expr {$x + 0.13}] [expr {$py0 + 0.6}]
        rect m2 [expr {$x - 0.5}] [lindex $bus 0] [expr {$x + 0.5}] [expr {$py0 + 0.7}]
        set vg_pad($name) $upper
    }

    # VG replica
    # XMB1 has a row of its own below XMH and XMR, inside one ring, and the PMOS mirror sits above.
    set vg_y [expr {max($cgy + $hb + 0.2, [lindex $vg_pad(xrgp) 3]) - 1.5}]
    set mbw [expr {$s(mb1_w) / $s(mb1_nf)}]
    set mhw [expr {$s(mh_w) / $s(mh_nf)}]
    set mrw [expr {$s(mr_w) / $s(mr_nf)}]
    set pw [expr {$s(mbp_w) / $s(mbp_nf)}]
    set hb1 [expr {$mbw / 2.0}]
    set hn [expr {max($mhw, $mrw) / 2.0}]
    set hp [expr {$pw / 2.0}]
    set yb [expr {$vg_y + 6.0 + $hb1}]
    set yn [expr {$yb + $hb1 + 4.0 + $hn}]
    set yp [expr {$yn + $hn + 5.5 + $hp}]
    set xh [expr {$xm - 3.0}]
    set xmr [expr {$xm + 3.5}]
    fet xmb1 sky130_fd_pr__nfet_01v8 $mbw $s(mb1_l) $s(mb1_nf) $xm $yb
    fet xmh sky130_fd_pr__nfet_01v8 $mhw $s(mh_l) $s(mh_nf) $xh $yn
    fet xmr sky130_fd_pr__nfet_01v8 $mrw $s(mr_l) $s(mr_nf) $xmr $yn
    fet xmb2 sky130_fd_pr__pfet_01v8 $pw $s(mbp_l) $s(mbp_nf) [expr {$xm - 2.5}] $yp
    fet xmb3 sky130_fd_pr__pfet_01v8 $pw $s(mbp_l) $s(mbp_nf) [expr {$xm + 2.5}] $yp
    set mb1_half [diff_half xmb1]
    set nx0 [expr {$xm - $mb1_half - 2.0}]
    set nx1 [expr {$xm + $mb1_half + 2.0}]
    set nr_lo [expr {$yb - $hb1 - 1.6}]
    set nr_hi [expr {$yn + $hn + 1.6}]

    # MB1: drain PB high, sources to the ring, gate NB
    set b1 [band xmb1 1 0.5 [expr {$hb1 - 0.05}]]
    set s1 [band xmb1 0 [expr {-$hb1 + 0.05}] -0.5]
    rect m2 [expr {$nx0 - 0.2}] [lindex $s1 1] [expr {$nx1 + 0.2}] [lindex $s1 3]
    foreach x [list $nx0 $nx1] {
        rect via1 [expr {$x - 0.13}] [expr {[lindex $s1 1] + 0.15}] [expr {$x + 0.13}] [expr {[lindex $s1 3] - 0.15}]
    }
    set nb_bar [gate_bar xmb1 bottom [expr {$xm - $mb1_half + 0.145}] [expr {$xm + $mb1_half - 0.145}] 0.2]
    pin NB m1 {*}$nb_bar
    tap_line $nx0 $nx1 [expr {($yb + $hb1 + $yn - $hn) / 2.0}]

    # MH as a diode from VH to the tap line
    set hd_band [band xmh 1 0.5 [expr {$mhw / 2.0 - 0.05}]]
    set hs_band [band xmh 0 [expr {-$mhw / 2.0 + 0.05}] -0.5]
    set mh_half [diff_half xmh]
    set vh_bar [gate_bar xmh top [expr {$xh - $mh_half + 0.145}] [expr {$xh + $mh_half - 0.145}]]
    rect via1 [expr {$xh - 0.13}] [expr {[lindex $vh_bar 1] + 0.035}] [expr {$xh + 0.13}] [expr {[lindex $vh_bar 3] - 0.035}]
    rect m2 [expr {$xh - 0.3}] [lindex $hd_band 1] [expr {$xh + 0.3}] [lindex $vh_bar 3]
    set tap_y [expr {($yb + $hb1 + $yn - $hn) / 2.0}]
    set hsx [expr {[lindex $hs_band 0] + 0.3}]
    rect m2 [lindex $hs_band 0] [expr {$tap_y - 0.3}] [expr {$hsx + 0.3}] [lindex $hs_band 3]
    rect via1 [expr {$hsx - 0.13}] [expr {$tap_y - 0.13}] [expr {$hsx + 0.13}] [expr {$tap_y + 0.13}]

    # MR as a diode from VG to VH
    set mrd [band xmr 1 0.5 [expr {$mrw / 2.0 - 0.05}]]
    set mrs [band xmr 0 [expr {-$mrw / 2.0 + 0.05}] -0.5]
    set mr_half [diff_half xmr]
    set mcx0 [expr {$xmr + $mr_half + 0.2}]
    gate_bar xmr top [expr {$xmr - $mr_half + 0.145}] [expr {$mcx0 + 0.3}]
    gate_bar xmr bottom [expr {$xmr - $mr_half + 0.145}] [expr {$mcx0 + 0.3}]
    lassign [pad_range xmr bottom] blo bhi
    lassign [pad_range xmr top] tlo thi
    rect m1 $mcx0 [expr {$yn + $blo - 0.1}] [expr {$mcx0 + 0.3}] [expr {$yn + $thi + 0.1}]
    rect via1 [expr {$mcx0 + 0.02}] [expr {$yn + 0.7}] [expr {$mcx0 + 0.28}] [expr {$yn + 1.2}]
    rect m2 [lindex $mrd 0] [expr {$yn + 0.6}] [expr {$mcx0 + 0.4}] [expr {$yn + 1.3}]

    # VH: MR source across to MH drain on met3
    set vhx0 [expr {[lindex $hd_band 2] - 0.6}]
    set vhx1 [expr {[lindex $mrs 0] + 0.6}]
    stack 2 3 [expr {$vhx0 + 0.1}] [expr {[lindex $hd_band 1] + 0.1}] [expr {$vhx0 + 0.5}] [expr {[lindex $hd_band 3] - 0.1}] 0.05
    stack 2 3 [expr {$vhx1 - 0.5}] [expr {[lindex $mrs 1] + 0.1}] [expr {$vhx1 - 0.1}] [expr {[lindex $mrs 3] - 0.1}] 0.05
    rect m3 $vhx0 [lindex $mrs 1] $vhx1 [expr {[lindex $mrs 1] + 0.6}]
    rect m3 $vhx0 [lindex $mrs 1] [expr {$vhx0 + 0.6}] [lindex $hd_band 3]
    rect m3 [expr {$vhx1 - 0.6}] [lindex $mrs 1] $vhx1 [lindex $mrs 3]

    # PMOS sources low to VDD, both gates on PB
    set p2d [band xmb2 1 0.5 [expr {$hp - 0.05}]]
    set p2s [band xmb2 0 [expr {-$hp + 0.05}] -0.5]
    set p3d [band xmb3 1 0.5 [expr {$hp - 0.05}]]
    set p3s [band xmb3 0 [expr {-$hp + 0.05}] -0.5]
    set mp_half [diff_half xmb2]
    set pbar [gate_bar xmb2 top [expr {$xm - 2.5 - $mp_half - 0.3}] [expr {$xm + 2.5 + $mp_half - 0.145}] 0.2]
    set pb_x [expr {$xm - 2.5 - $mp_half - 0.3}]
    rect via1 [expr {$pb_x + 0.05}] [expr {[lindex $pbar 1] + 0.04}] [expr {$pb_x + 0.31}] [expr {[lindex $pbar 3] - 0.04}]
    rect m2 $pb_x [lindex $p2d 1] [lindex $p2d 2] [lindex $p2d 3]
    rect m2 $pb_x [lindex $p2d 1] [expr {$pb_x + 0.36}] [lindex $pbar 3]

    # PB down to MB1's drain, on met3 outside both rows
    set pbx [expr {$xh - $mh_half - 2.0}]
    stack 2 3 [expr {$pb_x + 0.03}] [expr {[lindex $pbar 3] - 0.35}] [expr {$pb_x + 0.33}] [expr {[lindex $pbar 3] - 0.05}] 0.05
    rect m3 [expr {$pbx - 0.6}] [expr {[lindex $pbar 3] - 0.4}] [expr {$pb_x + 0.36}] [lindex $pbar 3]
    rect m3 [expr {$pbx - 0.6}] [lindex $b1 1] $pbx [lindex $pbar 3]
    stack 2 3 [expr {$pbx - 0.5}] [expr {[lindex $b1 1] + 0.1}] [expr {$pbx - 0.1}] [expr {[lindex $b1 3] - 0.1}] 0.05

    # VG: MB3 drain down past MR's drain and MB1 to the gate resistors and the decoupling cap
    set vg_x [expr {$xmr + $mr_half + 1.5}]
    rect m2 [lindex $p3d 0] [lindex $p3d 1] [expr {$vg_x + 0.6}] [lindex $p3d 3]
    stack 2 3 $vg_x [expr {[lindex $p3d 1] + 0.05}] [expr {$vg_x + 0.5}] [expr {[lindex $p3d 3] - 0.05}] 0.05
    rect m2 [lindex $mrd 0] [lindex $mrd 1] [expr {$vg_x + 0.6}] [lindex $mrd 3]
    stack 2 3 $vg_x [expr {[lindex $mrd 1] + 0.1}] [expr {$vg_x + 0.5}] [expr {[lindex $mrd 3] - 0.1}] 0.05
    rect m3 [expr {$vg_x - 0.05}] [expr {$vg_y - 0.6}] [expr {$vg_x + 0.55}] [lindex $p3d 3]
    rect m3 [expr {$xrg - 0.5}] [expr {$vg_y - 0.6}] [expr {$xr - $xrg + 0.5}] $vg_y
    foreach name {xrgp xrgn} {
        lassign $vg_pad($name) px0 py0 px1 py1
        stack 1 3 [expr {$px0 + 0.02}] [expr {$py1 - 0.6}] [expr {$px1 - 0.02}] [expr {$py1 - 0.1}] 0.05
        rect m3 [expr {$px0 - 0.1}] [expr {$vg_y - 0.6}] [expr {$px1 + 0.1}] $py1
    }
    set hv [expr {$s(vg_cap_side) / 2.0}]
    set pr_lo [expr {$yp - $hp - 1.4}]
    set pr_hi [expr {$yp + $hp + 1.8}]
    set cvx [expr {$xm + 8.0 + $hv + 0.93}]
    set cvy [expr {$nr_hi + 2.5 + $hv + 0.2}]
    mim xcvg $s(vg_cap_side) $cvx $cvy
    lassign [mim_get xcvg top] tx0 ty0 tx1 ty1
    stack 2 4 [expr {$vg_x + 0.05}] [expr {$yp - 0.5}] [expr {$vg_x + 0.45}] [expr {$yp + 0.5}] 0.05
    rect m4 $vg_x [expr {$yp - 0.6}] [expr {$tx0 + 1.0}] [expr {$yp + 0.6}]

    # replica wells and rings
    ring ptap $nx0 $nr_lo $nx1 $nr_hi
    set px0 [expr {$xm - 2.5 - $mp_half - 1.5}]
    set px1 [expr {$xm + 2.5 + $mp_half + 1.5}]
    rect nwell [expr {$px0 - 0.5}] [expr {$pr_lo - 0.5}] [expr {$px1 + 0.5}] [expr {$pr_hi + 0.5}]
    ring ntap $px0 $pr_lo $px1 $pr_hi
    foreach band_box [list $p2s $p3s] {
        lassign $band_box bx0 by0 bx1 by1
        rect m2 $bx0 $pr_lo $bx1 $by1
        rect via1 [expr {$bx0 + 0.1}] [expr {$pr_lo - 0.13}] [expr {$bx1 - 0.1}] [expr {$pr_lo + 0.13}]
    }
    pin VDD m1 [expr {$px0 - 0.145}] [expr {$pr_hi - 0.145}] [expr {$px1 + 0.145}] [expr {$pr_hi + 0.145}]

    # VSS: replica ring and decoupling cap bottom to the pair's ring
    set vss_x [expr {$xm - 0.3}]
    rect m1 $vss_x $ring_hi [expr {$vss_x + 0.6}] $nr_lo
    lassign [mim_get xcvg bottom] bx0 by0 bx1 by1
    stack 1 3 [expr {$bx1 - 1.2}] [expr {$nr_hi - 0.15}] [expr {$bx1 - 0.6}] [expr {$nr_hi + 0.15}] 0.05
    rect m3 [expr {$bx1 - 1.3}] [expr {$nr_hi - 0.2}] [expr {$bx1 - 0.5}] [expr {$by0 + 0.5}]
    pin VSS m1 -5.145 [expr {$ymid - 1.0}] -4.855 [expr {$ymid + 1.0}]
}


# YERVA_TAIL_DAC
# Common-centroid order: each pair of points mirrored through the centre takes one net, except the
# odd base and bit-0 units, which pair the two sides. Pair kinds are dealt in proportion, so every
# weight spreads over the whole array.
proc dac_order {base bits rows cols} {
    set kinds {}
    foreach net [concat B [lrange {0 1 2 3 4 5 6 7} 0 [expr {[llength $bits] - 1}]]] count [concat $base $bits] {
        foreach side {P N} {
            if {$count / 2 > 0} {
                lappend kinds [list $side$net $side$net] [expr {$count / 2}]
            }
        }
        if {$count % 2} {
            lappend kinds [list P$net N$net] 1
        }
    }
    set points {}
    set half [expr {$rows * $cols / 2}]
    for {set k 0} {$k < $half} {incr k} {
        set r [expr {$k / $cols}]
        set c [expr {$k % $cols}]
        set distance [expr {hypot($r - ($rows - 1) / 2.0, $c - ($cols - 1) / 2.0)}]
        lappend points [list $distance $r $c]
    }
    set points [lsort -real -index 0 $points]
    foreach {kind count} $kinds {
        set used($kind) 0
    }
    set order {}
    foreach point $points {
        set best {}
        foreach {kind count} $kinds {
            if {$used($kind) >= $count} {
                continue
            }
            set share [expr {($used($kind) + 0.5) / $count}]
            if {$best eq {} || $share < $best_share} {
                set best $kind
                set best_share $share
            }
        }
        if {$best eq {}} {
            break
        }
        incr used($best)
        lassign $point distance r c
        lassign $best first second
        lappend order $r $c $first [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}] $second
    }
    return $order
}

proc draw_tail_dac {} {
    global tail_dac
    array set s [array get tail_dac]
    new_cell yerva_tail_dac

    set uw [expr {$s(unit_w) / double($s(unit_nf))}]
    set hw [expr {$uw / 2.0}]
    set total [expr {2 * ($s(base_units) + [tcl::mathop::+ {*}$s(bits)])}]
    # Slots beyond the unit count stay empty, in mirrored pairs at the corners.
    set cols [expr {($total + $s(rows) - 1) / $s(rows)}]
    fet_dims probe sky130_fd_pr__nfet_01v8 $uw $s(sink_l) $s(unit_nf) 0 0
    set hd [diff_half probe]
    fet_dims probe sky130_fd_pr__nfet_01v8 $uw $s(sink_l) 2 0 0
    set hdd [diff_half probe]
    set cp [expr {ceil((2.0 * $hd + 0.6) * 100.0) / 100.0}]
    set rp [expr {2.0 * $hw + 8.2}]
    fet_dims probe sky130_fd_pr__nfet_01v8 $uw $s(sink_l) $s(unit_nf) 0 0
    set xr [expr {($cols - 1) * $cp}]
    set xm [expr {$xr / 2.0}]
    set ytop [expr {($s(rows) - 1) * $rp}]
    set dx [expr {$hd + 0.6 + $hdd}]
    set ring_x [expr {$dx + $hdd + 1.2}]
    set ring_lo [expr {-$hw - 7.4}]
    set ring_hi [expr {$ytop + $hw + 1.8}]
    set nets {PB P0 P1 P2 P3 NB N0 N1 N2 N3}
    set bit_count [llength $s(bits)]
    for {set t 0} {$t < 5} {incr t} {
        set spine($t) [expr {-($ring_x + 2.0 + 1.2 * $t)}]
        set spine([expr {$t + 5}]) [expr {$xr - $spine($t)}]
    }

    # Sink array
    foreach {r c net} [dac_order $s(base_units) $s(bits) $s(rows) $cols] {
        set unit($r,$c) $net
    }
    for {set r 0} {$r < $s(rows)} {incr r} {
        set y [expr {$r * $rp}]
        for {set c 0} {$c < $cols} {incr c} {
            if {![info exists unit($r,$c)]} {
                continue
            }
            set x [expr {$c * $cp}]
            set net $unit($r,$c)
            set name xmt[string tolower $net]_${r}_$c
            fet $name sky130_fd_pr__nfet_01v8 $uw $s(sink_l) $s(unit_nf) $x $y
            band $name 0 [expr {-$hw + 0.05}] -0.55
            band $name 1 0.55 [expr {$hw - 0.05}]

            # drain down to the net's track in the channel under the row
            set t [lsearch $nets $net]
            set tlo [expr {$y - $hw - 1.3 - 0.6 * $t}]
            stack 2 3 [expr {$x - 0.5}] [expr {$y + 0.7}] [expr {$x + 0.5}] [expr {$y + $hw - 0.2}]
            rect m3 [expr {$x - 0.5}] [expr {$tlo - 0.05}] [expr {$x + 0.5}] [expr {$y + 1.0}]
            rect via2 [expr {$x - 0.25}] [expr {$tlo + 0.01}] [expr {$x + 0.25}] [expr {$tlo + 0.29}]
        }

        # dummies, gate tied to a stripe on the source band
        foreach {name x} [list xdl_$r [expr {-$dx}] xdr_$r [expr {$xr + $dx}]] {
            fet $name sky130_fd_pr__nfet_01v8 $uw $s(sink_l) 2 $x $y
            band $name all [expr {-$hw + 0.05}] -0.55 0.1
            gate_bar $name top [expr {$x - $hdd + 0.145}] [expr {$x + $hdd - 0.145}]
            gate_to_strip $name [lindex [strips $name] 1] top
        }

        # NT bar, source band to the ring, channel tracks
        fet_dims probe sky130_fd_pr__nfet_01v8 $uw $s(sink_l) $s(unit_nf) 0 $y
        gate_bar probe top [expr {-$hd + 0.145}] [expr {$xr + $hd - 0.145}]
        rect m2 [expr {-$ring_x}] [expr {$y - $hw + 0.05}] [expr {$xr + $ring_x}] [expr {$y - 0.55}]
        foreach x [list [expr {-$ring_x}] [expr {$xr + $ring_x}]] {
            rect via1 [expr {$x - 0.13}] [expr {$y - $hw + 0.2}] [expr {$x + 0.13}] [expr {$y - 0.7}]
        }
        for {set t 0} {$t < 10} {incr t} {
            set thi [expr {$y - $hw - 1.0 - 0.6 * $t}]
            if {$t < 5} {
                rect m2 [expr {$spine($t) - 0.3}] [expr {$thi - 0.3}] [expr {$xr + $hd}] $thi
            } else {
                rect m2 [expr {-$hd}] [expr {$thi - 0.3}] [expr {$spine($t) + 0.3}] $thi
            }
            rect via2 [expr {$spine($t) - 0.25}] [expr {$thi - 0.29}] [expr {$spine($t) + 0.25}] [expr {$thi - 0.01}]
        }

        # NT up to its met4 spine between the middle columns
        # The stack sits on the bar itself, because the tap line above leaves no room for met1.
        set yb [expr {$y + ([lindex [pad_range probe top] 0] + [lindex [pad_range probe top] 1] + 0.1) / 2.0}]
        rect via1 [expr {$xm - 0.13}] [expr {$yb - 0.13}] [expr {$xm + 0.13}] [expr {$yb + 0.13}]
        rect m2 [expr {$xm - 0.3}] [expr {$yb - 0.33}] [expr {$xm + 0.3}] [expr {$yb + 0.33}]
        rect via2 [expr {$xm - 0.14}] [expr {$yb - 0.14}] [expr {$xm + 0.14}] [expr {$yb + 0.14}]
        rect m3 [expr {$xm - 0.3}] [expr {$yb - 0.33}] [expr {$xm + 0.3}] [expr {$yb + 0.33}]
        rect via3 [expr {$xm - 0.16}] [expr {$yb - 0.16}] [expr {$xm + 0.16}] [expr {$yb + 0.16}]
        if {$r > 0} {
            tap_line [expr {-$ring_x}] [expr {$xr + $ring_x}] [expr {$y - $hw - 7.4}]
        }
    }
    ring ptap [expr {-$ring_x}] $ring_lo [expr {$xr + $ring_x}] $ring_hi
    pin VSS m1 [expr {-$ring_x - 0.145}] [expr {$ytop / 2.0 - 1.0}] [expr {-$ring_x + 0.145}] [expr {$ytop / 2.0 + 1.0}]

    # Track spines
    set spine_lo [expr {-$hw - 1.0 - 0.6 * 9 - 0.4}]
    for {set t 0} {$t < 10} {incr t} {
        rect m3 [expr {$spine($t) - 0.3}] $spine_lo [expr {$spine($t) + 0.3}] [expr {$ytop - $hw - 0.95}]
    }

    # Switch columns, one switch per row beside its spine
    set sf $s(switch_finger)
    set nfs [concat $s(base_units) $s(bits)]
    fet_dims probe sky130_fd_pr__nfet_01v8 $sf $s(switch_l) [tcl::mathfunc::max {*}$nfs] 0 0
    set sh [diff_half probe]
    set xsw [expr {$spine(4) - 0.3 - 2.5 - $sh - 0.5}]
    set xsp [expr {$xsw - $sh - 2.0}]
    set xp_y [expr {$ring_hi + 7.0}]
    set controls [concat TAILON [lmap k [lrange {0 1 2 3 4 5 6 7} 0 [expr {$bit_count - 1}]] {string cat D $k}]]
    foreach side {P N} mirror {0 1} {
        set sp_x [expr {$mirror ? $xr - $xsp : $xsp}]
        for {set k 0} {$k <= $bit_count} {incr k} {
            set y [expr {$k * $rp}]
            set x [expr {$mirror ? $xr - $xsw : $xsw}]
            set name xst[string tolower $side][string tolower [lindex {B 0 1 2 3 4 5 6 7} $k]]
            set nf [lindex $nfs $k]
            fet $name sky130_fd_pr__nfet_01v8 $sf $s(switch_l) $nf $x $y
            set half [diff_half $name]
            set t [expr {$k + ($mirror ? 5 : 0)}]

            # tail side to its spine, cascode side out to the XP spine
            set tb [band $name 0 [expr {-$hw + 0.05}] -0.55]
            set sb [band $name 1 0.55 [expr {$hw - 0.05}]]
            rect m2 [lindex $tb 0] [lindex $tb 1] [expr {$spine($t) + ($mirror ? -0.3 : 0.3)}] [lindex $tb 3]
            rect via2 [expr {$spine($t) - 0.25}] [expr {[lindex $tb 1] + 0.1}] [expr {$spine($t) + 0.25}] [expr {[lindex $tb 3] - 0.1}]
            rect m2 [expr {$sp_x + ($mirror ? 0.3 : -0.3)}] [lindex $sb 1] [lindex $sb 2] [lindex $sb 3]
            rect via2 [expr {$sp_x - 0.25}] [expr {[lindex $sb 1] + 0.1}] [expr {$sp_x + 0.25}] [expr {[lindex $sb 3] - 0.1}]

            # gate: both bars, joined on the inner side, then out to the control column
            set sign [expr {$mirror ? -1 : 1}]
            set cx0 [expr {$x + $sign * ($half + 0.135)}]
            set cx1 [expr {$x + $sign * ($half + 0.435)}]
            gate_bar $name top [expr {$x - $sign * ($half - 0.145)}] $cx1
            gate_bar $name bottom [expr {$x - $sign * ($half - 0.145)}] $cx1
            lassign [pad_range $name bottom] blo bhi
            rect m1 $cx0 [expr {$y + $blo - 0.1}] $cx1 [expr {$y + $hw + 1.1}]
            rect via1 [expr {min($cx0, $cx1) + 0.02}] [expr {$y + $hw + 0.67}] [expr {max($cx0, $cx1) - 0.02}] [expr {$y + $hw + 0.93}]
            set gx [expr {$xsp - 1.5 - 1.0 * $k}]
            if {$mirror} {
                set gx [expr {$xr - $gx}]
            }
            rect m2 $gx [expr {$y + $hw + 0.6}] $cx1 [expr {$y + $hw + 1.0}]
            set yc [expr {$ring_hi + 2.0 + 1.0 * $k}]
            stack 2 3 [expr {$gx - 0.2}] [expr {$y + $hw + 0.64}] [expr {$gx + 0.2}] [expr {$y + $hw + 0.96}] 0.04
            rect m3 [expr {$gx - 0.25}] [expr {$y + $hw + 0.6}] [expr {$gx + 0.25}] [expr {$yc + 0.5}]
            stack 3 4 [expr {$gx - 0.2}] [expr {$yc + 0.05}] [expr {$gx + 0.2}] [expr {$yc + 0.45}] 0.05
            if {!$mirror} {
                set gxl($k) $gx
            } else {
                rect m4 [expr {$gxl($k) - 0.25}] $yc [expr {$gx + 0.25}] [expr {$yc + 0.5}]
                pin [lindex $controls $k] m4 [expr {$gxl($k) - 0.25}] $yc [expr {$gxl($k) + 0.75}] [expr {$yc + 0.5}]
            }
        }
        rect m3 [expr {$sp_x - 0.3}] [expr {-$hw - 0.5}] [expr {$sp_x + 0.3}] [expr {$xp_y + 0.6}]
        set wx0 [expr {$xsw - $sh - 1.0}]
        set wx1 [expr {$xsw + $sh + 1.45}]
        if {$mirror} {
            lassign [list [expr {$xr - $wx1}] [expr {$xr - $wx0}]] wx0 wx1
        }
        ring ptap $wx0 [expr {-$hw - 2.0}] $wx1 [expr {$bit_count * $rp + $hw + 2.0}]
    }

    # Cascodes
    # Mirrored about the centre line above the control lines, dummies at the outer ends, drains up
    # towards the pair's sources and gates joined in the gap between them.
    set cw [expr {$s(cascode_w) / double($s(cascode_nf))}]
    set hc [expr {$cw / 2.0}]
    fet_dims probe sky130_fd_pr__nfet_01v8 $cw $s(cascode_l) $s(cascode_nf) 0 0
    set ch [diff_half probe]
    fet_dims probe sky130_fd_pr__nfet_01v8 $cw $s(cascode_l) 2 0 0
    set chd [diff_half probe]
    set ycas [expr {$xp_y + 0.6 + 1.5 + 1.6 + $hc}]
    set casc_lo [expr {$ycas - $hc - 1.6}]
    set casc_hi [expr {$ycas + $hc + 1.8}]
    set xcp [expr {$xm - 1.6 - $ch}]
    set cdx [expr {$ch + 0.6 + $chd}]
    set casc_x0 [expr {$xcp - $cdx - $chd - 1.2}]
    set casc_x1 [expr {$xr - $casc_x0}]
    set vc_lo [expr {$ycas - $hc - 0.45}]
    set vc_hi [expr {$ycas - $hc + 0.95}]
    foreach {name x side mirror} [list xcp $xcp P 0 xcn [expr {$xr - $xcp}] N 1] {
        set sign [expr {$mirror ? -1 : 1}]
        fet $name sky130_fd_pr__nfet_01v8 $cw $s(cascode_l) $s(cascode_nf) $x $ycas
        lassign [band $name 1 0.55 [expr {$hc - 0.05}]] dx0 dy0 dx1 dy1
        lassign [band $name 0 [expr {-$hc + 0.05}] -0.55] sx0 sy0 sx1 sy1
        stack 2 3 [expr {$dx0 + 0.15}] [expr {$dy0 + 0.1}] [expr {$dx1 - 0.15}] [expr {$dy1 - 0.1}] 0.05
        pin S$side m3 [expr {$dx0 + 0.1}] [expr {$dy0 + 0.05}] [expr {$dx1 - 0.1}] [expr {$dy1 - 0.05}]
        gate_bar $name bottom [expr {$x - $sign * ($ch - 0.145)}] $xm
        gate_bar $name top [expr {$x - $ch + 0.145}] [expr {$x + $ch - 0.145}]

        # source down to the switches' spine under the ring
        set sx [expr {$x - $sign * ($ch - 1.0)}]
        set column [expr {$mirror ? $xr - $xsp : $xsp}]
        stack 2 3 [expr {$sx - 0.25}] [expr {$sy0 + 0.1}] [expr {$sx + 0.25}] [expr {$sy1 - 0.1}] 0.05
        rect m3 [expr {$sx - 0.3}] $xp_y [expr {$sx + 0.3}] $sy1
        rect m3 [expr {min($column, $sx) - 0.3}] $xp_y [expr {max($column, $sx) + 0.3}] [expr {$xp_y + 0.6}]

        # dummy, tied to the ring
        set dummy xdc[string tolower $side]
        set xd [expr {$x - $sign * $cdx}]
        fet $dummy sky130_fd_pr__nfet_01v8 $cw $s(cascode_l) 2 $xd $ycas
        lassign [band $dummy all [expr {-$hc + 0.05}] -0.55 0.1] bx0 by0 bx1 by1
        gate_bar $dummy top [expr {$xd - $chd + 0.145}] [expr {$xd + $chd - 0.145}]
        gate_bar $dummy bottom [expr {$xd - $chd + 0.145}] [expr {$xd + $chd - 0.145}]
        gate_to_strip $dummy [lindex [strips $dummy] 1] top
        set edge [expr {$mirror ? $casc_x1 : $casc_x0}]
        if {$mirror} {
            rect m2 $bx1 $by0 [expr {$edge + 0.2}] $by1
        } else {
            rect m2 [expr {$edge - 0.2}] $by0 $bx0 $by1
        }
        rect via1 [expr {$edge - 0.13}] [expr {$by0 + 0.15}] [expr {$edge + 0.13}] [expr {$by1 - 0.15}]
    }
    ring ptap $casc_x0 $casc_lo $casc_x1 $casc_hi
    rect m1 [expr {$xm - 0.3}] $ring_hi [expr {$xm + 0.3}] $casc_lo
    stack 1 5 [expr {$xm - 0.7}] $vc_lo [expr {$xm + 0.7}] $vc_hi

    # Local reference under the array
    # NMOS rows in one ring (the two diodes next to the array, then XMRS split in rows), the PMOS
    # mirror row under them and the two hold capacitors at the bottom.
    set rsw [expr {$s(rs_w) / double($s(rs_nf))}]
    set rs_nf [expr {$s(rs_nf) / $s(rs_rows)}]
    set rdw [expr {$s(rd_w) / double($s(rd_nf))}]
    set hrs [expr {$rsw / 2.0}]
    set hrd [expr {$rdw / 2.0}]
    fet_dims probe sky130_fd_pr__nfet_01v8 $rsw $s(rs_l) $rs_nf 0 0
    set rs_half [diff_half probe]
    set yd [expr {$ring_lo - 2.0 - 1.6 - $hrd}]
    set nr_hi [expr {$yd + $hrd + 1.6}]
    set nx0 [expr {$xm - $rs_half - 2.5}]
    set nx1 [expr {$xm + $rs_half + 2.5}]

    # PMOS row: XMRP, XMRM and XMCP side by side on one gate line
    set pws {}
    set halves {}
    foreach key {rp rm cp} {
        set pw [expr {$s(${key}_w) / double($s(${key}_nf))}]
        fet_dims probe sky130_fd_pr__pfet_01v8 $pw $s(ref_p_l) $s(${key}_nf) 0 0
        lappend pws $pw
        lappend halves [diff_half probe]
    }
    lassign $halves rp_half rm_half cp_half
    set xrp [expr {$xm - $rm_half - 1.5 - $rp_half}]
    set xcm [expr {$xm + $rm_half + 1.5 + $cp_half}]
    set x_pr $xrp
    set x_vc $xcm

    # Diode row: XMRD on the centre line, XMCD under the VC column
    fet xmrd sky130_fd_pr__nfet_01v8 $rdw $s(sink_l) $s(rd_nf) $xm $yd
    set rd_d [band xmrd 1 0.55 [expr {$hrd - 0.05}]]
    set rd_s [band xmrd 0 [expr {-$hrd + 0.05}] -0.55]
    set rd_half [diff_half xmrd]
    set nt_bar [gate_bar xmrd top [expr {$xm - $rd_half + 0.145}] [expr {$xm + $rd_half - 0.145}]]
    rect via1 [expr {$xm - 0.13}] [expr {[lindex $nt_bar 1] + 0.035}] [expr {$xm + 0.13}] [expr {[lindex $nt_bar 3] - 0.035}]
    rect m2 [expr {$xm - 0.3}] [lindex $rd_d 1] [expr {$xm + 0.3}] [lindex $nt_bar 3]
    stack 2 4 [expr {$xm - 0.2}] [expr {[lindex $rd_d 1] + 0.1}] [expr {$xm + 0.2}] [expr {[lindex $rd_d 3] - 0.1}] 0.05
    rect m2 [expr {$nx0 - 0.2}] [lindex $rd_s 1] [expr {$nx1 + 0.2}] [lindex $rd_s 3]
    foreach x [list $nx0 $nx1] {
        rect via1 [expr {$x - 0.13}] [expr {[lindex $rd_s 1] + 0.15}] [expr {$x + 0.13}] [expr {[lindex $rd_s 3] - 0.15}]
    }
    set tap_y [expr {$yd - $hrd - 0.39 - 1.0 - 0.145}]

    set xcd [expr {$x_vc - 1.5}]
    fet xmcd sky130_fd_pr__nfet_01v8 $s(cd_w) $s(cd_l) 1 $xcd $yd
    lassign [strips xmcd] cd_s cd_d
    set vc_bar [gate_bar xmcd top [expr {$xcd - 0.2}] [expr {$x_vc + 0.3}]]
    gate_to_strip xmcd $cd_d top
    gate_bar xmcd bottom [expr {$xcd - 0.2}] [expr {$xcd + 0.2}]
    stack 1 3 [expr {$x_vc - 0.15}] [expr {[lindex $vc_bar 1] + 0.025}] [expr {$x_vc + 0.15}] [expr {[lindex $vc_bar 1] + 0.305}] 0.05
    rect m1 [expr {$xcd - 1.6}] [expr {$yd - 0.25}] [expr {$cd_s + 0.115}] [expr {$yd + 0.25}]
    rect m1 [expr {$xcd - 1.6}] $tap_y [expr {$xcd - 1.0}] [expr {$yd + 0.25}]
    set y [expr {$yd - $hrd - 0.39 - 2.0 - 0.39 - $hrs}]

    # XMRS rows, gates joined at the left end
    set rs_rows {}
    for {set k 0} {$k < $s(rs_rows)} {incr k} {
        set name xmrs_$k
        tap_line $nx0 $nx1 $tap_y
        fet $name sky130_fd_pr__nfet_01v8 $rsw $s(rs_l) $rs_nf $xm $y
        set drain [band $name 1 0.55 [expr {$hrs - 0.05}]]
        set source [band $name 0 [expr {-$hrs + 0.05}] -0.55]
        rect m2 [expr {$nx0 - 0.2}] [lindex $source 1] [expr {$nx1 + 0.2}] [lindex $source 3]
        foreach x [list $nx0 $nx1] {
            rect via1 [expr {$x - 0.13}] [expr {[lindex $source 1] + 0.15}] [expr {$x + 0.13}] [expr {[lindex $source 3] - 0.15}]
        }
        set nb_bar [gate_bar $name bottom [expr {$xm - $rs_half - 1.3}] [expr {$xm + $rs_half - 0.145}] 0.3]
        lassign $nb_bar gx0 gy0 gx1 gy1
        stack 1 3 [expr {$gx0 + 0.1}] [expr {$gy0 + 0.02}] [expr {$gx0 + 0.4}] [expr {$gy0 + 0.32}] 0.05
        stack 2 3 [expr {$x_pr - 0.25}] [expr {[lindex $drain 1] + 0.1}] [expr {$x_pr + 0.25}] [expr {[lindex $drain 3] - 0.1}] 0.05
        lappend rs_rows [list $y $gy0 $gy1]
        set tap_y [expr {$gy0 - 1.0 - 0.145}]
        set y [expr {$tap_y - 1.0 - 0.145 - 0.39 - $hrs}]
    }
    lassign [lindex $rs_rows 0] y_first top_bar_lo top_bar_hi
    lassign [lindex $rs_rows end] y_last bar_lo bar_hi
    rect m3 [expr {$xm - $rs_half - 1.25}] [expr {$bar_lo + 0.01}] [expr {$xm - $rs_half - 0.65}] [expr {$top_bar_hi - 0.01}]
    pin NB m1 [expr {$xm - $rs_half - 1.3}] $bar_lo [expr {$xm - $rs_half + 1.0}] $bar_hi
    set nr_lo $tap_y
    ring ptap $nx0 $nr_lo $nx1 $nr_hi
    rect m1 [expr {$xm - 20.3}] $nr_hi [expr {$xm - 19.7}] $ring_lo

    set yp [expr {$nr_lo - 1.5 - 1.4 - [tcl::mathfunc::max {*}$pws] / 2.0}]
    set p_devices [list xmrp $xrp [lindex $pws 0] $s(rp_nf) xmrm $xm [lindex $pws 1] $s(rm_nf) xmcp $xcm [lindex $pws 2] $s(cp_nf)]
    set gate_lo 1e9
    set gate_hi -1e9
    foreach {name x pw nf} $p_devices {
        fet $name sky130_fd_pr__pfet_01v8 $pw $s(ref_p_l) $nf $x $yp
        lassign [pad_range $name top] lo hi
        set gate_lo [expr {min($gate_lo, $lo)}]
        set gate_hi [expr {max($gate_hi, $hi + 0.1)}]
    }
    set hp [expr {[lindex $pws 0] / 2.0}]
    set gaps [list [expr {$xm - $rm_half - 0.75}] [expr {$xm + $rm_half + 0.75}]]
    set pr_bar [gate_bar xmrp top [expr {$xrp - $rp_half + 0.145}] [lindex $gaps 0]]
    gate_bar xmrm top [lindex $gaps 0] [lindex $gaps 1]
    gate_bar xmcp top [lindex $gaps 1] [expr {$xcm + $cp_half - 0.145}]
    foreach x $gaps {
        rect m1 [expr {$x - 0.55}] [expr {$yp + $gate_lo}] [expr {$x + 0.55}] [expr {$yp + $gate_hi}]
    }
    set pd1 [band xmrp 1 0.55 [expr {$hp - 0.05}]]
    set pd2 [band xmrm 1 0.55 [expr {$hp - 0.05}]]
    set pd3 [band xmcp 1 0.55 [expr {$hp - 0.05}]]
    foreach name {xmrp xmrm xmcp} {
        set ps [band $name 0 [expr {-$hp + 0.05}] -0.55]
    }
    set px0 [expr {$xrp - $rp_half - 1.5}]
    set px1 [expr {$xcm + $cp_half + 1.5}]
    set pr_lo [expr {$yp - $hp - 1.4}]
    set pr_hi [expr {$yp + [tcl::mathfunc::max {*}$pws] / 2.0 + 1.8}]
    rect m2 [expr {$px0 - 0.2}] [lindex $ps 1] [expr {$px1 + 0.2}] [lindex $ps 3]
    foreach x [list $px0 $px1] {
        rect via1 [expr {$x - 0.13}] [expr {[lindex $ps 1] + 0.15}] [expr {$x + 0.13}] [expr {[lindex $ps 3] - 0.15}]
    }
    rect nwell [expr {$px0 - 0.5}] [expr {$pr_lo - 0.5}] [expr {$px1 + 0.5}] [expr {$pr_hi + 0.5}]
    ring ntap $px0 $pr_lo $px1 $pr_hi
    pin VDD m1 [expr {$px0 - 0.145}] [expr {$pr_lo - 0.145}] [expr {$px1 + 0.145}] [expr {$pr_lo + 0.145}]

    # PR: MRP as a diode, and down from the XMRS drains
    set tie [lindex [strips xmrp 1] 1]
    rect via1 [expr {$tie - 0.13}] [expr {[lindex $pr_bar 1] + 0.035}] [expr {$tie + 0.13}] [expr {[lindex $pr_bar 3] - 0.035}]
    rect m2 [expr {$tie - 0.3}] [lindex $pd1 1] [expr {$tie + 0.3}] [lindex $pr_bar 3]
    stack 2 3 [expr {$x_pr - 0.25}] [expr {[lindex $pd1 1] + 0.1}] [expr {$x_pr + 0.25}] [expr {[lindex $pd1 3] - 0.1}] 0.05
    rect m3 [expr {$x_pr - 0.3}] [lindex $pd1 1] [expr {$x_pr + 0.3}] [expr {$y_first + $hrs - 0.05}]

    # NT: the array spine down through MRD's drain and MRM's drain to the hold capacitor
    stack 2 4 [expr {$xm - 0.2}] [expr {[lindex $pd2 1] + 0.1}] [expr {$xm + 0.2}] [expr {[lindex $pd2 3] - 0.1}] 0.05
    set hn [expr {$s(nt_cap_side) / 2.0}]
    set hv [expr {$s(vc_cap_side) / 2.0}]
    set cap_top [expr {$pr_lo - 3.0}]
    mim xcnt $s(nt_cap_side) [expr {$xm + 0.73}] [expr {$cap_top - 0.2 - $hn}]
    mim xcvc $s(vc_cap_side) $x_vc [expr {$cap_top - 0.2 - $hv}]
    lassign [mim_get xcnt top] tx0 ty0 tx1 ty1
    rect m4 [expr {$xm - 0.5}] [expr {$ty1 - 1.0}] [expr {$xm + 0.5}] [expr {$ytop + $hw + 1.0}]

    # VC: MCP's drain up to MCD, and from the hold capacitor up to the cascodes on met5
    stack 2 5 [expr {$x_vc - 0.7}] [expr {[lindex $pd3 1] + 0.1}] [expr {$x_vc + 0.7}] [expr {[lindex $pd3 1] + 1.5}] 0.1
    rect m3 [expr {$x_vc - 0.3}] [lindex $pd3 1] [expr {$x_vc + 0.3}] [expr {[lindex $vc_bar 1] + 0.355}]
    mim_top_up xcvc
    lassign [mim_get xcvc top] vx0 vy0 vx1 vy1
    rect m5 [expr {$x_vc - 0.8}] [expr {$vy1 - 2.0}] [expr {$x_vc + 0.8}] [expr {$vc_hi + 0.1}]
    rect m5 [expr {$xm - 0.8}] [expr {$vc_lo - 0.1}] [expr {$x_vc + 0.8}] [expr {$vc_hi + 0.1}]

    # hold capacitor bottoms joined, then up to the NMOS ring
    lassign [mim_get xcnt bottom] bx0 by0 bx1 by1
    lassign [mim_get xcvc bottom] cx0 cy0 cx1 cy1
    rect m3 [expr {$bx1 - 1.0}] [expr {$by1 - 1.2}] [expr {$cx0 + 1.0}] [expr {$by1 - 0.2}]
    rect m3 [expr {$bx0 + 0.2}] [expr {$by1 - 0.5}] [expr {$bx0 + 1.2}] [expr {$nr_lo + 0.2}]
    stack 1 3 [expr {$bx0 + 0.35}] [expr {$nr_lo - 0.15}] [expr {$bx0 + 1.05}] [expr {$nr_lo + 0.15}] 0.05
}

# YERVA_CAP_BANK
# Bit slices are stacked on the centre line above the bias resistors, P plates left and N plates
# right, and each slice's gate reaches its inverter below on a met4 line of its own.
proc draw_cap_bank {} {
    global cap_bank
    array set s [array get cap_bank]
    new_cell yerva_cap_bank

    set sf $s(switch_finger)
    set hw [expr {$sf / 2.0}]
    set bits [llength $s(plate_sides)]
    fet_dims probe sky130_fd_pr__nfet_01v8 $sf $s(switch_l) [expr {round([lindex $s(switch_w) end] / $sf)}] 0 0
    set res_x 5.0
    set res_pitch 2.2
    set ring_x [expr {max([diff_half probe] + 2.5, $res_x + $res_pitch * ($bits - 1) + 1.0) + 1.5}]
    set cap_x [expr {$ring_x + 1.5}]

    # Inverters, PMOS row in its own well and NMOS row inside the ring
    set yp 0.0
    set yn 3.5
    set ring_lo [expr {($yp + $yn) / 2.0}]
    set pitch 3.0
    for {set k 0} {$k < $bits} {incr k} {
        set x [expr {($k - ($bits - 1) / 2.0) * $pitch}]
        set xinv($k) $x
        fet xip$k sky130_fd_pr__pfet_01v8 $s(inv_pw) $s(inv_l) 1 $x $yp
        fet xin$k sky130_fd_pr__nfet_01v8 $s(inv_nw) $s(inv_l) 1 $x $yn
        lassign [strips xin$k] left right

        # gate: pads widened, joined on met2 across the ring line
        set pbar [gate_bar xip$k top [expr {$x - 0.2}] [expr {$x + 0.2}]]
        set nbar [gate_bar xin$k bottom [expr {$x - 0.2}] [expr {$x + 0.2}]]
        gate_bar xip$k bottom [expr {$x - 0.2}] [expr {$x + 0.2}]
        gate_bar xin$k top [expr {$x - 0.2}] [expr {$x + 0.2}]
        rect via1 [expr {$x - 0.13}] [expr {[lindex $pbar 1] + 0.035}] [expr {$x + 0.13}] [expr {[lindex $pbar 3] - 0.035}]
        rect via1 [expr {$x - 0.13}] [expr {[lindex $nbar 1] + 0.035}] [expr {$x + 0.13}] [expr {[lindex $nbar 3] - 0.035}]
        rect m2 [expr {$x - 0.2}] [lindex $pbar 1] [expr {$x + 0.2}] [lindex $nbar 3]
        stack 2 4 [expr {$x - 0.16}] [expr {$ring_lo - 0.16}] [expr {$x + 0.16}] [expr {$ring_lo + 0.16}] 0.1
        pin B$k m2 [expr {$x - 0.2}] [expr {$ring_lo - 0.6}] [expr {$x + 0.2}] [expr {$ring_lo - 0.4}]

        # drains joined on a met2 column to the right, sources out to the left (PMOS to VBK)
        foreach {name y w} [list xip$k $yp $s(inv_pw) xin$k $yn $s(inv_nw)] {
            foreach sx [list $left $right] {
                rect m1 [expr {$sx - 0.13}] [expr {$y - $w / 2.0}] [expr {$sx + 0.13}] [expr {$y + $w / 2.0}]
                rect via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] [expr {$sx + 0.13}] [expr {$y + 0.13}]
            }
            rect m2 [expr {$right - 0.13}] [expr {$y - 0.2}] [expr {$x + 1.1}] [expr {$y + 0.2}]
            rect m2 [expr {$x - 1.1}] [expr {$y - 0.2}] [expr {$left + 0.13}] [expr {$y + 0.2}]
        }
        rect m2 [expr {$x + 0.7}] [expr {$yp - 0.2}] [expr {$x + 1.1}] [expr {$yn + 0.2}]
        stack 2 4 [expr {$x + 0.74}] [expr {$ring_lo + 0.4}] [expr {$x + 1.06}] [expr {$ring_lo + 0.72}] 0.1
        set nw_tap [expr {$yp - $s(inv_pw) / 2.0 - 1.3}]
        set vbk_y [expr {$nw_tap - 1.0}]
        rect m2 [expr {$x - 1.1}] [expr {$vbk_y - 0.3}] [expr {$x - 0.7}] [expr {$yp + 0.15}]
        stack 2 4 [expr {$x - 1.06}] [expr {$vbk_y - 0.16}] [expr {$x - 0.74}] [expr {$vbk_y + 0.16}] 0.1
        rect m2 [expr {$x - 1.1}] [expr {$ring_lo - 0.2}] [expr {$x - 0.7}] [expr {$yn + 0.15}]
        rect via1 [expr {$x - 1.03}] [expr {$ring_lo - 0.13}] [expr {$x - 0.77}] [expr {$ring_lo + 0.13}]
    }
    set inv_x [expr {($bits - 1) / 2.0 * $pitch + 1.8}]
    rect nwell [expr {-$inv_x - 0.4}] [expr {$nw_tap - 0.5}] [expr {$inv_x + 0.4}] [expr {$yp + $s(inv_pw) / 2.0 + 0.5}]
    rect nsd [expr {-$inv_x}] [expr {$nw_tap - 0.085}] $inv_x [expr {$nw_tap + 0.085}]
    rect nsc [expr {-$inv_x + 0.2}] [expr {$nw_tap - 0.085}] [expr {$inv_x - 0.2}] [expr {$nw_tap + 0.085}]
    rect li [expr {-$inv_x}] [expr {$nw_tap - 0.085}] $inv_x [expr {$nw_tap + 0.085}]
    rect mcon [expr {-$inv_x + 0.3}] [expr {$nw_tap - 0.085}] [expr {$inv_x - 0.3}] [expr {$nw_tap + 0.085}]
    pin VDD m1 [expr {-$inv_x}] [expr {$nw_tap - 0.145}] $inv_x [expr {$nw_tap + 0.145}]

    # Bias resistors
    # The six resistors stand in one block between the inverters and the slices, bit 0 innermost,
    # so the slices stay compact and the tank straps short. Each bit's BB bar has its own height in
    # the bottom pads.
    set l [lindex $s(bias_res_l) 0]
    set y_res [expr {$yn + 2.0 + $l / 2.0 + 2.05}]
    for {set k 0} {$k < $bits} {incr k} {
        if {[lindex $s(bias_res_l) $k] != $l} {
            error "the bias resistors of one block must share a length"
        }
        set xres($k) [expr {$res_x + $res_pitch * $k}]
        lassign [poly_res xra$k $s(bias_res_w) $l [expr {-$xres($k)}] $y_res] a_pad($k) a_bottom
        lassign [poly_res xrc$k $s(bias_res_w) $l $xres($k) $y_res] c_pad($k) c_bottom
        set bar_lo [expr {[lindex $a_bottom 1] + 0.1 + 0.7 * $k}]
        foreach x [list [expr {-$xres($k)}] $xres($k)] {
            rect via1 [expr {$x - 0.13}] [expr {$bar_lo + 0.1}] [expr {$x + 0.13}] [expr {$bar_lo + 0.4}]
        }
        rect m2 [expr {-$xres($k) - 0.3}] $bar_lo [expr {$xres($k) + 0.3}] [expr {$bar_lo + 0.5}]
        set bbx [expr {$xinv($k) + 0.9}]
        stack 2 4 [expr {$bbx - 0.16}] [expr {$bar_lo + 0.09}] [expr {$bbx + 0.16}] [expr {$bar_lo + 0.41}] 0.1
        rect m4 [expr {$bbx - 0.25}] [expr {$ring_lo + 0.2}] [expr {$bbx + 0.25}] [expr {$bar_lo + 0.5}]
        foreach pad [list $a_pad($k) $c_pad($k)] {
            lassign $pad px0 py0 px1 py1
            stack 1 4 [expr {$px0 + 0.02}] [expr {$py1 - 0.6}] [expr {$px1 - 0.02}] [expr {$py1 - 0.1}] 0.05
        }
    }

    # Off-state bias
    # XMK, XRK and XCK sit in the free column left of the ring, VBK runs on met4 under the
    # inverters. XRK is drawn as two halves in series, so it fits beside the resistor block.
    set y_slices [expr {$y_res + $l / 2.0 + 2.05 + 1.5}]
    set x1 [expr {-$ring_x - 2.0}]
    set x2 [expr {$x1 - $res_pitch}]
    set half_l [expr {$s(vbk_res_l) / 2.0}]
    set yk [expr {$ring_lo + 0.5 + $half_l / 2.0 + 2.05}]
    lassign [poly_res xrk_0 $s(bias_res_w) $half_l $x1 $yk] k0_top k0_bottom
    lassign [poly_res xrk_1 $s(bias_res_w) $half_l $x2 $yk] k1_top k1_bottom
    rect m1 [expr {$x2 - 0.295}] [lindex $k0_top 1] [expr {$x1 + 0.295}] [lindex $k0_top 3]
    rect m1 [expr {$x1 - 0.295}] [lindex $k0_bottom 1] [expr {-$ring_x + 0.145}] [lindex $k0_bottom 3]
    lassign $k1_bottom px0 py0 px1 py1
    stack 1 4 [expr {$px0 + 0.02}] [expr {$py0 + 0.1}] [expr {$px1 - 0.02}] [expr {$py0 + 0.6}] 0.05

    set hk [expr {$s(vbk_cap_side) / 2.0}]
    set yck [expr {[lindex $k0_top 3] + 1.5 + $hk + 0.2}]
    if {$yck + $hk + 0.2 > $y_slices - 0.5} {
        error "the VBK capacitor reaches the bit slices"
    }
    mim xck $s(vbk_cap_side) [expr {$x2 - 3.0}] $yck
    lassign [mim_get xck top] tx0 ty0 tx1 ty1
    rect m4 [expr {$x2 - 0.25}] [expr {$vbk_y - 0.26}] [expr {$x2 + 0.25}] [expr {$ty1 - 1.0}]
    lassign [mim_get xck bottom] bx0 by0 bx1 by1
    rect m3 [expr {$bx1 - 0.5}] [expr {$yck - 0.5}] [expr {-$ring_x + 0.3}] [expr {$yck + 0.5}]
    stack 1 3 [expr {-$ring_x - 0.15}] [expr {$yck - 0.35}] [expr {-$ring_x + 0.15}] [expr {$yck + 0.35}] 0.05

    # XMK from VDD, gate tied to its drain
    set xk [expr {$x2 - 2.5}]
    set ym [expr {$yp + 0.6}]
    fet xmk sky130_fd_pr__nfet_01v8 $s(vbk_mos_w) $s(vbk_mos_l) 1 $xk $ym
    lassign [strips xmk] mk_s mk_d
    set mk_bar [gate_bar xmk top [expr {$xk - 0.2}] [expr {$xk + 1.3}]]
    gate_bar xmk bottom [expr {$xk - 0.2}] [expr {$xk + 0.2}]
    gate_to_strip xmk $mk_d top
    lassign $mk_bar gx0 gy0 gx1 gy1
    stack 1 2 [expr {$xk + 0.95}] [expr {$gy0 + 0.035}] [expr {$xk + 1.25}] [expr {$gy1 - 0.035}] 0.05
    rect m2 [expr {$xk + 0.9}] [expr {$nw_tap - 0.2}] [expr {$xk + 1.3}] $gy1
    rect m2 [expr {$xk + 0.9}] [expr {$nw_tap - 0.2}] [expr {-$inv_x + 0.5}] [expr {$nw_tap + 0.2}]
    rect m1 [expr {-$inv_x}] [expr {$nw_tap - 0.2}] [expr {-$inv_x + 0.5}] [expr {$nw_tap + 0.2}]
    rect via1 [expr {-$inv_x + 0.12}] [expr {$nw_tap - 0.13}] [expr {-$inv_x + 0.38}] [expr {$nw_tap + 0.13}]
    rect m1 [expr {$xk - 1.9}] [expr {$ym - 0.25}] [expr {$mk_s + 0.115}] [expr {$ym + 0.25}]
    stack 1 4 [expr {$xk - 1.85}] [expr {$ym - 0.2}] [expr {$xk - 1.45}] [expr {$ym + 0.2}] 0.05
    rect m4 [expr {$xk - 1.9}] [expr {$vbk_y - 0.26}] [expr {$xk - 1.4}] [expr {$ym + 0.25}]
    rect m4 [expr {$xk - 1.9}] [expr {$vbk_y - 0.26}] [expr {$xinv([expr {$bits - 1}]) - 0.6}] [expr {$vbk_y + 0.26}]

    # Bit slices
    set y $y_slices
    for {set k 0} {$k < $bits} {incr k} {
        set side [lindex $s(plate_sides) $k]
        set h [expr {$side / 2.0}]
        set nf [expr {round([lindex $s(switch_w) $k] / $sf)}]
        set half_height [expr {max($h + 0.2, 3.5)}]
        set y [expr {$y + $half_height}]

        # switch with A stripes high and C stripes low
        fet xs$k sky130_fd_pr__nfet_01v8 $sf $s(switch_l) $nf 0 $y
        set half [diff_half xs$k]
        set ab [band xs$k 1 0.55 [expr {$hw - 0.05}]]
        set cb [band xs$k 0 [expr {-$hw + 0.05}] -0.55]
        stack 2 3 [expr {[lindex $ab 0] + 0.1}] [expr {[lindex $ab 1] + 0.1}] [expr {[lindex $ab 0] + 0.6}] [expr {[lindex $ab 3] - 0.1}] 0.05
        stack 2 3 [expr {[lindex $cb 2] - 0.6}] [expr {[lindex $cb 1] + 0.1}] [expr {[lindex $cb 2] - 0.1}] [expr {[lindex $cb 3] - 0.1}] 0.05

        set cx0 [expr {$half + 0.135}]
        set cx1 [expr {$half + 0.435}]
        gate_bar xs$k top [expr {-$half + 0.145}] $cx1
        gate_bar xs$k bottom [expr {-$half + 0.145}] $cx1
        lassign [pad_range xs$k bottom] blo bhi
        rect m1 $cx0 [expr {$y + $blo - 0.1}] $cx1 [expr {$y + $hw + 1.1}]
        rect via1 [expr {$cx0 + 0.02}] [expr {$y + $hw + 0.67}] [expr {$cx1 - 0.02}] [expr {$y + $hw + 0.93}]
        rect m2 [expr {$xinv($k) - 0.25}] [expr {$y + $hw + 0.6}] $cx1 [expr {$y + $hw + 1.0}]
        stack 2 4 [expr {$xinv($k) - 0.16}] [expr {$y + $hw + 0.64}] [expr {$xinv($k) + 0.16}] [expr {$y + $hw + 0.96}] 0.1
        rect m4 [expr {$xinv($k) - 0.25}] $ring_lo [expr {$xinv($k) + 0.25}] [expr {$y + $hw + 1.0}]

        # A and C on met3 to the bottom plates, and on met4 down to their resistors
        set xc [expr {-$cap_x - $h - 0.93}]
        mim xcp$k $side $xc $y
        mim xcn$k $side [expr {-$xc}] $y h
        mim_top_up xcp$k 0.6
        mim_top_up xcn$k 0.6
        rect m3 [expr {-$cap_x - 0.3}] [expr {[lindex $ab 1] + 0.05}] [expr {[lindex $ab 0] + 0.65}] [expr {[lindex $ab 3] - 0.05}]
        rect m3 [expr {[lindex $cb 2] - 0.65}] [expr {[lindex $cb 1] + 0.05}] [expr {$cap_x + 0.3}] [expr {[lindex $cb 3] - 0.05}]
        foreach x [list [expr {-$xres($k)}] $xres($k)] wire [list $ab $cb] pad [list $a_pad($k) $c_pad($k)] {
            stack 3 4 [expr {$x - 0.2}] [expr {[lindex $wire 1] + 0.2}] [expr {$x + 0.2}] [expr {[lindex $wire 3] - 0.2}] 0.05
            rect m4 [expr {$x - 0.25}] [expr {[lindex $pad 3] - 0.65}] [expr {$x + 0.25}] [expr {[lindex $wire 3] - 0.15}]
        }

        set y [expr {$y + $half_height + 1.5}]
        set top_plate($k) [mim_get xcp$k top]
    }
    set ring_hi [expr {$y - 0.5}]
    ring ptap [expr {-$ring_x}] $ring_lo $ring_x $ring_hi
    pin VSS m1 [expr {-$ring_x - 0.145}] [expr {$ring_hi - 2.0}] [expr {-$ring_x + 0.145}] [expr {$ring_hi - 1.0}]

    # Tank straps over the top plates
    set strap_lo [expr {[lindex $top_plate(0) 1] + 0.3}]
    set strap_hi [expr {[lindex $top_plate([expr {$bits - 1}]) 3] - 0.3}]
    set inner [expr {[lindex $top_plate(0) 2] - 0.3}]
    rect m5 [expr {$inner - 3.5}] $strap_lo $inner $strap_hi
    rect m5 [expr {-$inner}] $strap_lo [expr {-$inner + 3.5}] $strap_hi
    pin TANKP m5 [expr {$inner - 3.5}] $strap_lo $inner [expr {$strap_lo + 2.0}]
    pin TANKN m5 [expr {-$inner}] $strap_lo [expr {-$inner + 3.5}] [expr {$strap_lo + 2.0}]
}

# OUTPUT
drc off
units internal
snap internal
file mkdir build/layout
foreach cell $env(LAYOUT_CELLS) {
    if {[catch {draw_$cell} message]} {
        puts stderr "yerva_$cell: $message"
        exit 1
    }
    select top cell
    gds write build/layout/yerva_$cell.gds
}
quit -noprompt
