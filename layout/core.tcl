# Magic with the kit's own generators, because Magic's extraction then reads every device as the generator drew it.

# COLPITTS SIZES
array set colpitts {
    pair_w 800   pair_l 0.25   finger 5   unit_nf 8   rows 4   q_pitch 25.0
    c1_plates 4  c1_side 21
    c2_side 7.2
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
    base_units 11   bits {1 2 4 8}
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

# A MOSFET of nf fingers of width finger, centred at x y, with no guard ring. Further generator
# parameters, such as the via coverage of the stripes, may follow.
proc fet {name type finger l nf x y {extra {}}} {
    place $name $type $x $y [list w $finger l $l nf $nf guard 0 {*}$extra]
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

# LOCAL FRAMES
# A part drawn once in a local frame is mirrored into place: fx and fy map local coordinates
# through the frame's origin and the sign of each axis.
proc frame {x y sx sy} {
    global frame
    set frame [list $x $y $sx $sy]
}

proc fx {x} {
    global frame
    return [expr {[lindex $frame 0] + [lindex $frame 2] * $x}]
}

proc fy {y} {
    global frame
    return [expr {[lindex $frame 1] + [lindex $frame 3] * $y}]
}

proc frect {layer x0 y0 x1 y1} {
    rect $layer [fx $x0] [fy $y0] [fx $x1] [fy $y1]
}

proc fstack {low high x0 y0 x1 y1 {margin 0.1}} {
    lassign [lsort -real [list [fx $x0] [fx $x1]]] gx0 gx1
    lassign [lsort -real [list [fy $y0] [fy $y1]]] gy0 gy1
    stack $low $high $gx0 $gy0 $gx1 $gy1 $margin
}

proc fpin {name layer x0 y0 x1 y1} {
    frect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Band of a device in the frame, from a to b relative to its centre in local y.
proc fband {name parity a b {overhang 0.2}} {
    global frame
    set sy [lindex $frame 3]
    lassign [lsort -real [list [expr {$sy * $a}] [expr {$sy * $b}]]] low high
    return [band $name $parity $low $high $overhang]
}

proc new_cell {name} {
    global top
    set top $name
    load $name
    box values 0 0 0 0
}

# YERVA_COLPITTS
# Pair geometry, shared by the quadrants
proc pair_geometry {} {
    global colpitts pair
    array set s [array get colpitts]
    set w $s(finger)
    set units [expr {round($s(pair_w) / $s(finger) / $s(unit_nf))}]
    if {$units * $s(unit_nf) * $s(finger) != $s(pair_w) || $s(rows) != 4 || $units % 4 != 0} {
        error "pair of $s(pair_w) um does not split into four quadrant rows of $s(unit_nf)-finger units"
    }
    set cols [expr {$units / 4}]
    set row_nf [expr {$cols * $s(unit_nf)}]
    fet_dims probe sky130_fd_pr__nfet_01v8 $w $s(pair_l) $row_nf 0 0
    set hd [diff_half probe]
    set cp [expr {$s(unit_nf) * [fet_get probe pitch]}]
    fet_dims probe sky130_fd_pr__nfet_01v8 $w $s(pair_l) 2 0 0
    set hdd [diff_half probe]
    set ring_out -5.0
    set xc [expr {$ring_out + 2.695 + $hd}]
    set pd [expr {$w + 1.5}]
    array set pair [list w $w hw [expr {$w / 2.0}] hd $hd hdd $hdd cp $cp cols $cols row_nf $row_nf \
        xc $xc pd $pd dx [expr {$hd + 0.7 + $hdd}] ring_out $ring_out ring_in [expr {2.0 * $xc - $ring_out}] \
        ring_y [expr {$pd / 2.0 + $w / 2.0 + 1.4}] strap 2.6 plate_edge -8.0 plate_shift -3.0]
}

# One quadrant of the pair with its half of C1, in the current frame. Local x runs from the C1
# side towards the centre line, local y from the outer row to the inner one. Each row is one
# device of its units side by side, sharing their end stripes. Both rows put their drains on the
# middle channel under the tank strap and their sources on the outer halves, where the source
# lanes run on met3.
proc draw_quadrant {q side} {
    global colpitts pair frame
    array set s [array get colpitts]
    array set p [array get pair]
    set sy [lindex $frame 3]
    set half [expr {$p(pd) / 2.0}]
    set pad_in [expr {$p(hw) + 0.16}]
    set pad_out [expr {$p(hw) + 0.39}]
    set x_first [expr {$p(xc) - $p(hd) - 0.435}]
    set x_last [expr {$p(xc) + $p(hd) + 0.435}]
    set tag [string tolower $side]

    for {set k 0} {$k < 2} {incr k} {
        set yk [expr {$k == 0 ? -$half : $half}]
        set toward [expr {$k == 0 ? 1 : -1}]

        # The generator's met1 covers only the half of each stripe that its band contacts, so drain
        # and source stripes never face each other on met1.
        if {$toward * $sy > 0} {
            set vias {viasrc -40 viadrn 40}
        } else {
            set vias {viasrc 40 viadrn -40}
        }
        set name xm1${tag}_$q$k
        fet $name sky130_fd_pr__nfet_01v8 $p(w) $s(pair_l) $p(row_nf) [fx $p(xc)] [fy $yk] $vias
        lassign [fband $name 1 [expr {$toward * 0.8}] [expr {$toward * ($p(hw) - 0.05)}]] dx0 dy0 dx1 dy1
        lassign [fband $name 0 [expr {-$toward * 0.8}] [expr {-$toward * ($p(hw) - 0.05)}]] sx0 sy0 sx1 sy1
        set dmid [expr {($dy0 + $dy1) / 2.0}]
        for {set c 0} {$c < $p(cols)} {incr c} {
            set gx [fx [expr {$p(xc) + ($c - ($p(cols) - 1) / 2.0) * $p(cp)}]]
            stack 2 4 [expr {$gx - 1.2}] [expr {$dy0 + 0.15}] [expr {$gx + 1.2}] [expr {$dy1 - 0.15}]
            rect via4 [expr {$gx - 0.59}] [expr {$dmid - 0.59}] [expr {$gx + 0.59}] [expr {$dmid + 0.59}]
            stack 2 3 [expr {$gx - 1.2}] [expr {$sy0 + 0.15}] [expr {$gx + 1.2}] [expr {$sy1 - 0.15}]
        }

        # source lane, from the C1 bottom plate out past the inner ring
        frect m3 [expr {$p(plate_edge) - 0.2}] [expr {$yk - $toward * 2.3}] [expr {$p(ring_in) + 0.5}] [expr {$yk - $toward * 0.95}]

        # source-side gate bar, out through the inner ring on met2
        set g0 [expr {$yk - $toward * $pad_in}]
        set g1 [expr {$yk - $toward * ($pad_out + 0.2)}]
        frect m1 $x_first $g0 $x_last $g1
        set gm [expr {($g0 + $g1) / 2.0}]
        frect via1 [expr {$x_last - 0.35}] [expr {$gm - 0.13}] [expr {$x_last - 0.09}] [expr {$gm + 0.13}]
        frect m2 [expr {$x_last - 0.4}] $g0 [expr {$p(ring_in) + 1.0}] $g1

        # dummies, gate and stripes tied to the ring
        foreach {name x ring} [list xd${tag}o_$q$k [expr {$p(xc) - $p(dx)}] $p(ring_out) \
                xd${tag}i_$q$k [expr {$p(xc) + $p(dx)}] $p(ring_in)] {
            set out [expr {$ring < $x ? -1 : 1}]
            fet $name sky130_fd_pr__nfet_01v8 $p(w) $s(pair_l) 2 [fx $x] [fy $yk]
            fband $name all [expr {$toward * 0.2}] [expr {$toward * ($p(hw) - 0.05)}] 0.1
            frect m1 [expr {$ring + $out * 0.1}] $g0 [expr {$x - $out * 0.45}] [expr {$yk - $toward * ($pad_out + 0.1)}]
            frect m1 [expr {$ring + $out * 0.1}] [expr {-$half + $pad_in}] [expr {$x - $out * 0.45}] [expr {$half - $pad_in}]
            set edge [fx [expr {$x + $out * [fet_get $name pitch]}]]
            gate_to_strip $name $edge [expr {$toward * $sy > 0 ? "bottom" : "top"}]
            gate_to_strip $name $edge [expr {$toward * $sy > 0 ? "top" : "bottom"}]
        }
    }

    # shared drain-side gate bar and the joins at both row ends
    frect m1 $x_first [expr {-$half + $pad_in}] $x_last [expr {$half - $pad_in}]
    foreach x0 [list $x_first [expr {$x_last - 0.3}]] {
        frect m1 $x0 [expr {-$half - $pad_out - 0.2}] [expr {$x0 + 0.3}] [expr {$half + $pad_out + 0.2}]
    }
    lassign [lsort -real [list [fx $p(ring_out)] [fx $p(ring_in)]]] rx0 rx1
    lassign [lsort -real [list [fy -$p(ring_y)] [fy $p(ring_y)]]] ry0 ry1
    ring ptap $rx0 $ry0 $rx1 $ry1

    # C1 beside the quadrant, top plates up to the tank strap through a row of via4 under it
    set h1 [expr {$s(c1_side) / 2.0}]
    set plates {}
    for {set k 0} {$k < $s(c1_plates) / 2} {incr k} {
        set x [expr {$p(plate_edge) - $h1 - 0.93 - $k * ($s(c1_side) + 3.0)}]
        set name xc1${tag}_$q$k
        mim $name $s(c1_side) [fx $x] [fy $p(plate_shift)] [expr {[lindex $frame 2] > 0 ? 0 : "h"}]
        lassign [mim_get $name top] tx0 ty0 tx1 ty1
        lassign [lsort -real [list [fy [expr {-$p(strap) + 0.35}]] [fy [expr {$p(strap) - 0.35}]]]] vy0 vy1
        rect via4 [expr {$tx0 + 0.65}] $vy0 [expr {$tx1 - 0.65}] $vy1
        lappend plates $x
    }
    set far [lindex $plates end]
    frect m3 [expr {$far + $h1 + 0.93}] [expr {$p(plate_shift) - $h1 - 0.2}] \
        [expr {$far + $h1 + 3.0 - 0.93}] [expr {$p(plate_shift) + $h1 + 0.2}]
    frect m5 [expr {$far - $h1 - 0.235}] -$p(strap) [expr {$p(ring_in) + 0.5}] $p(strap)
}

proc draw_colpitts {} {
    global colpitts pair
    array set s [array get colpitts]
    new_cell yerva_colpitts
    pair_geometry
    array set p [array get pair]

    # Pair quadrants
    # Each device is split over two diagonal quadrants (P bottom left and top right), so both share
    # one centroid, every quadrant holds one device only and the tank straps of the two sides
    # never run side by side. Each half (the bottom and the top pair of quadrants) has its own C1,
    # C2 and gate bypass, so the links between the halves carry little current.
    set q_pitch $s(q_pitch)
    set xm [expr {$p(ring_in) + 8.5}]
    set ym [expr {$q_pitch / 2.0}]
    set x_right [expr {2.0 * $xm}]
    foreach {q side x y sx sy} [list lb P 0 0 1 1  rb N $x_right 0 -1 1 \
            lt N 0 $q_pitch 1 -1  rt P $x_right $q_pitch -1 -1] {
        frame $x $y $sx $sy
        draw_quadrant $q $side
    }

    # pins on the bottom quadrants, and the rings of each side joined
    set st $p(strap)
    set lane_lo [expr {$p(pd) / 2.0 + 0.95}]
    set lane_hi [expr {$p(pd) / 2.0 + 2.3}]
    foreach {tank source sx} {TANKP SP 1 TANKN SN -1} {
        frame [expr {$sx > 0 ? 0 : $x_right}] 0 $sx 1
        fpin $tank m5 [expr {$p(plate_edge) + 0.2}] -1.0 [expr {$p(ring_out) - 0.4}] 1.0
        fpin $source m3 [expr {$p(plate_edge) + 0.2}] -$lane_hi [expr {$p(ring_out) - 0.4}] -$lane_lo
        frect m1 [expr {$p(ring_out) - 0.145}] [expr {$p(ring_y) - 0.1}] [expr {$p(ring_out) + 0.145}] \
            [expr {$q_pitch - $p(ring_y) + 0.1}]
    }
    frame 0 0 1 1
    fpin VSS m1 [expr {$p(ring_out) - 0.145}] -1.0 [expr {$p(ring_out) + 0.145}] 1.0
    foreach x [list $p(ring_in) [expr {$x_right - $p(ring_in)}]] {
        rect m1 [expr {$x - 0.145}] [expr {$p(ring_y) - 0.1}] [expr {$x + 0.145}] [expr {$q_pitch - $p(ring_y) + 0.1}]
    }
    rect m1 $p(ring_in) [expr {$ym - 0.145}] [expr {$x_right - $p(ring_in)}] [expr {$ym + 0.145}]

    # Tank crossing
    # The P strap rises left of the centre line and crosses over at yp, the N strap rises further
    # right and crosses over at yn, under the P riser on met4. A P and an N riser run side by side
    # only between the two crossovers.
    set t 0.9
    set a 2.5
    set b 6.5
    set yp [expr {$ym - 3.0}]
    set yn [expr {$ym + 3.0}]
    set top [expr {$q_pitch + $st}]
    rect m5 $p(ring_in) -$st [expr {$xm - $a + $t}] $st
    rect m5 [expr {$xm - $a - $t}] -$st [expr {$xm - $a + $t}] [expr {$yp + $t}]
    rect m5 [expr {$xm - $a - $t}] [expr {$yp - $t}] [expr {$xm + $a + $t}] [expr {$yp + $t}]
    rect m5 [expr {$xm + $a - $t}] [expr {$yp - $t}] [expr {$xm + $a + $t}] $top
    rect m5 [expr {$xm + $a - $t}] [expr {$q_pitch - $st}] [expr {$x_right - $p(ring_in)}] $top

    set gap_left [expr {$xm + $a - $t - 1.7}]
    set gap_right [expr {$xm + $a + $t + 1.7}]
    rect m5 [expr {$xm + $b - $t}] -$st [expr {$x_right - $p(ring_in)}] $st
    rect m5 [expr {$xm + $b - $t}] -$st [expr {$xm + $b + $t}] [expr {$yn + $t}]
    rect m5 $gap_right [expr {$yn - $t}] [expr {$xm + $b + $t}] [expr {$yn + $t}]
    rect m5 [expr {$xm - $b - $t}] [expr {$yn - $t}] $gap_left [expr {$yn + $t}]
    rect m5 [expr {$xm - $b - $t}] [expr {$yn - $t}] [expr {$xm - $b + $t}] $top
    rect m5 $p(ring_in) [expr {$q_pitch - $st}] [expr {$xm - $b + $t}] $top
    foreach x [list [expr {$gap_left - 1.5}] [expr {$gap_right + 0.32}]] {
        rect via4 $x [expr {$yn - 0.59}] [expr {$x + 1.18}] [expr {$yn + 0.59}]
    }
    rect m4 [expr {$gap_left - 1.7}] [expr {$yn - $t}] [expr {$gap_right + 1.7}] [expr {$yn + $t}]

    # Source links, each under its own tank strap, SN under SP on met2
    set u 0.4
    set lane_top [expr {$q_pitch - $lane_lo}]
    rect m3 $p(ring_in) $lane_lo [expr {$xm - $a + $u}] $lane_hi
    rect m3 [expr {$xm - $a - $u}] $lane_lo [expr {$xm - $a + $u}] [expr {$yp + $u}]
    rect m3 [expr {$xm - $a - $u}] [expr {$yp - $u}] [expr {$xm + $a + $u}] [expr {$yp + $u}]
    rect m3 [expr {$xm + $a - $u}] [expr {$yp - $u}] [expr {$xm + $a + $u}] $lane_top
    rect m3 [expr {$xm + $a - $u}] [expr {$q_pitch - $lane_hi}] [expr {$x_right - $p(ring_in)}] $lane_top

    set cut_left [expr {$xm + $a - $u - 0.8}]
    set cut_right [expr {$xm + $a + $u + 0.8}]
    rect m3 [expr {$xm + $b - $u}] $lane_lo [expr {$x_right - $p(ring_in)}] $lane_hi
    rect m3 [expr {$xm + $b - $u}] $lane_lo [expr {$xm + $b + $u}] [expr {$yn + $u}]
    rect m3 $cut_right [expr {$yn - $u}] [expr {$xm + $b + $u}] [expr {$yn + $u}]
    rect m3 [expr {$xm - $b - $u}] [expr {$yn - $u}] $cut_left [expr {$yn + $u}]
    rect m3 [expr {$xm - $b - $u}] [expr {$yn - $u}] [expr {$xm - $b + $u}] $lane_top
    rect m3 $p(ring_in) [expr {$q_pitch - $lane_hi}] [expr {$xm - $b + $u}] $lane_top
    foreach x [list [expr {$cut_left - 0.45}] [expr {$cut_right + 0.1}]] {
        rect via2 $x [expr {$yn - 0.15}] [expr {$x + 0.3}] [expr {$yn + 0.15}]
    }
    rect m2 [expr {$cut_left - 0.55}] [expr {$yn - $u}] [expr {$cut_right + 0.5}] [expr {$yn + $u}]

    # Gate links on met2, GN passing under GP on met1
    set g_lo [expr {$p(pd) / 2.0 + $p(hw) + 0.16}]
    set g_hi [expr {$p(pd) / 2.0 + $p(hw) + 0.59}]
    set gx [expr {$xm - 4.65}]
    rect m2 $p(ring_in) $g_lo [expr {$gx + 0.2}] $g_hi
    rect m2 [expr {$gx - 0.2}] $g_lo [expr {$gx + 0.2}] [expr {$q_pitch - $g_lo}]
    rect m2 [expr {$gx - 0.2}] [expr {$q_pitch - $g_hi}] [expr {$x_right - $p(ring_in)}] [expr {$q_pitch - $g_lo}]
    set gx [expr {$xm + 4.65}]
    set under [expr {$q_pitch - $p(ring_y) - 0.65}]
    set drop [expr {$p(ring_in) + 0.55}]
    rect m2 [expr {$gx - 0.2}] $g_lo [expr {$x_right - $p(ring_in)}] $g_hi
    rect m2 [expr {$gx - 0.2}] $g_lo [expr {$gx + 0.2}] [expr {$under + 0.2}]
    rect m1 [expr {$drop - 0.2}] [expr {$under - 0.2}] [expr {$gx + 0.2}] [expr {$under + 0.2}]
    foreach x [list $drop $gx] {
        rect via1 [expr {$x - 0.13}] [expr {$under - 0.13}] [expr {$x + 0.13}] [expr {$under + 0.13}]
    }
    rect m2 [expr {$drop - 0.2}] [expr {$under - 0.2}] [expr {$drop + 0.2}] [expr {$q_pitch - $g_lo}]

    # C2 and gate bypass
    # Each half has one C2 plate and one bypass plate on the centre line outside it. The left
    # quadrant reaches the top plate on met4 and the right one the bottom plate on met3.
    set h2 [expr {$s(c2_side) / 2.0}]
    set hb [expr {$s(bypass_side) / 2.0}]
    set c2y [expr {-$st - 2.0 - $h2 - 0.2}]
    set cgy [expr {$c2y - $h2 - 0.2 - 1.5 - $hb - 0.2}]
    set outer_lane [list [expr {-$lane_hi}] [expr {-$lane_lo}]]
    set outer_gate [list [expr {-$g_hi}] [expr {-$g_lo}]]
    set riser 1.2
    foreach {sy c2 cg} {1 xc2a xcga -1 xc2b xcgb} {
        frame 0 [expr {$sy > 0 ? 0 : $q_pitch}] 1 $sy
        mim $c2 $s(c2_side) $xm [fy $c2y]
        mim $cg $s(bypass_side) $xm [fy $cgy]
        lassign [mim_get $c2 top] tx0
        lassign [mim_get $c2 bottom] bx0 by0 bx1

        # source of the left quadrant to the top plate, of the right one to the bottom plate
        lassign $outer_lane l0 l1
        set sx [expr {$p(ring_in) + 0.3}]
        fstack 3 4 [expr {$sx - 0.16}] [expr {$l0 + 0.2}] [expr {$sx + 0.16}] [expr {$l1 - 0.2}]
        frect m4 [expr {$sx - 0.26}] [expr {$c2y + $h2 - 1.5}] [expr {$tx0 + 1.0}] [expr {$l1 - 0.1}]
        frect m3 [expr {$bx1 - 0.2}] $l0 [expr {$x_right - $p(ring_in)}] $l1

        # gate of the left quadrant to the bypass top plate, of the right one to its bottom plate
        lassign $outer_gate o0 o1
        set gl [expr {$p(ring_in) + $riser}]
        set gr [expr {$x_right - $gl}]
        frect m2 $p(ring_in) $o0 [expr {$gl + 0.2}] $o1
        frect m2 [expr {$gl - 0.2}] [expr {$c2y - 3.5}] [expr {$gl + 0.2}] $o1
        fstack 2 4 [expr {$gl - 0.16}] [expr {$c2y - 3.5}] [expr {$gl + 0.16}] [expr {$c2y - 3.18}]
        frect m4 [expr {$gl - 0.26}] [expr {$cgy + $hb - 0.7}] [expr {$gl + 0.26}] [expr {$c2y - 3.08}]
        frect m2 [expr {$gr - 0.2}] $o0 [expr {$x_right - $p(ring_in)}] $o1
        frect m2 [expr {$gr - 0.2}] [expr {$cgy + $hb + 0.6}] [expr {$gr + 0.2}] $o1
        frect via2 [expr {$gr - 0.15}] [expr {$cgy + $hb + 0.65}] [expr {$gr + 0.15}] [expr {$cgy + $hb + 0.95}]
        frect m3 [expr {$gr - 0.3}] [expr {$cgy + $hb - 0.3}] [expr {$gr + 0.3}] [expr {$cgy + $hb + 1.05}]
    }
    frame 0 0 1 1

    # Gate resistors from VG, beside the top bypass plate, fed from the gate risers
    set xrg [expr {$xm - $hb - 0.93 - 2.5}]
    set feed [expr {$q_pitch + 9.25}]
    set ry [expr {$feed - 0.75 + 2.05 + $s(gate_res_l) / 2.0}]
    foreach {name x gate} [list xrgn $xrg [expr {$p(ring_in) + $riser}] xrgp [expr {$x_right - $xrg}] \
            [expr {$x_right - $p(ring_in) - $riser}]] {
        lassign [poly_res $name $s(gate_res_w) $s(gate_res_l) $x $ry] upper lower
        rect via1 [expr {$x - 0.13}] [expr {$feed - 0.13}] [expr {$x + 0.13}] [expr {$feed + 0.13}]
        rect m2 [expr {min($x, $gate) - 0.3}] [expr {$feed - 0.25}] [expr {max($x, $gate) + 0.3}] [expr {$feed + 0.25}]
        set vg_pad($name) $upper
    }

    # VG replica
    # XMB1 has a row of its own below XMH and XMR, inside one ring, and the PMOS mirror sits above.
    # The replica fills the corner above the top left C1 plates, up to the VG resistor.
    set base [expr {$q_pitch - $p(plate_shift) + $s(c1_side) / 2.0 + 0.2 + 4.0}]
    set mbw [expr {$s(mb1_w) / $s(mb1_nf)}]
    set mhw [expr {$s(mh_w) / $s(mh_nf)}]
    set mrw [expr {$s(mr_w) / $s(mr_nf)}]
    set pw [expr {$s(mbp_w) / $s(mbp_nf)}]
    set hb1 [expr {$mbw / 2.0}]
    set hn [expr {max($mhw, $mrw) / 2.0}]
    set hp [expr {$pw / 2.0}]
    fet_dims probe sky130_fd_pr__nfet_01v8 $mbw $s(mb1_l) $s(mb1_nf) 0 0
    set xv [expr {$xrg - 1.5 - 2.145 - [diff_half probe]}]
    set yb [expr {$base + 1.6 + $hb1}]
    set yn [expr {$yb + $hb1 + 4.0 + $hn}]
    set yp [expr {$yn + $hn + 5.5 + $hp}]
    set xh [expr {$xv - 3.0}]
    set xmr [expr {$xv + 3.5}]
    fet xmb1 sky130_fd_pr__nfet_01v8 $mbw $s(mb1_l) $s(mb1_nf) $xv $yb
    fet xmh sky130_fd_pr__nfet_01v8 $mhw $s(mh_l) $s(mh_nf) $xh $yn
    fet xmr sky130_fd_pr__nfet_01v8 $mrw $s(mr_l) $s(mr_nf) $xmr $yn
    fet xmb2 sky130_fd_pr__pfet_01v8 $pw $s(mbp_l) $s(mbp_nf) [expr {$xv - 2.5}] $yp
    fet xmb3 sky130_fd_pr__pfet_01v8 $pw $s(mbp_l) $s(mbp_nf) [expr {$xv + 2.5}] $yp
    set mb1_half [diff_half xmb1]
    set nx0 [expr {$xv - $mb1_half - 2.0}]
    set nx1 [expr {$xv + $mb1_half + 2.0}]
    set nr_lo [expr {$yb - $hb1 - 1.6}]
    set nr_hi [expr {$yn + $hn + 1.6}]

    # MB1: drain PB high, sources to the ring, gate NB
    set b1 [band xmb1 1 0.5 [expr {$hb1 - 0.05}]]
    set s1 [band xmb1 0 [expr {-$hb1 + 0.05}] -0.5]
    rect m2 [expr {$nx0 - 0.2}] [lindex $s1 1] [expr {$nx1 + 0.2}] [lindex $s1 3]
    foreach x [list $nx0 $nx1] {
        rect via1 [expr {$x - 0.13}] [expr {[lindex $s1 1] + 0.15}] [expr {$x + 0.13}] [expr {[lindex $s1 3] - 0.15}]
    }
    set nb_bar [gate_bar xmb1 bottom [expr {$xv - $mb1_half + 0.145}] [expr {$xv + $mb1_half - 0.145}] 0.2]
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
    set pbar [gate_bar xmb2 top [expr {$xv - 2.5 - $mp_half - 0.3}] [expr {$xv + 2.5 + $mp_half - 0.145}] 0.2]
    set pb_x [expr {$xv - 2.5 - $mp_half - 0.3}]
    rect via1 [expr {$pb_x + 0.05}] [expr {[lindex $pbar 1] + 0.04}] [expr {$pb_x + 0.31}] [expr {[lindex $pbar 3] - 0.04}]
    rect m2 $pb_x [lindex $p2d 1] [lindex $p2d 2] [lindex $p2d 3]
    rect m2 $pb_x [lindex $p2d 1] [expr {$pb_x + 0.36}] [lindex $pbar 3]

    # PB down to MB1's drain, on met3 outside both rows
    set pbx [expr {$xh - $mh_half - 2.0}]
    stack 2 3 [expr {$pb_x + 0.03}] [expr {[lindex $pbar 3] - 0.35}] [expr {$pb_x + 0.33}] [expr {[lindex $pbar 3] - 0.05}] 0.05
    rect m3 [expr {$pbx - 0.6}] [expr {[lindex $pbar 3] - 0.4}] [expr {$pb_x + 0.36}] [lindex $pbar 3]
    rect m3 [expr {$pbx - 0.6}] [lindex $b1 1] $pbx [lindex $pbar 3]
    stack 2 3 [expr {$pbx - 0.5}] [expr {[lindex $b1 1] + 0.1}] [expr {$pbx - 0.1}] [expr {[lindex $b1 3] - 0.1}] 0.05

    # VG: MB3 drain down to MR's drain, and over to the decoupling cap and the gate resistors
    set vg_x [expr {$xmr + $mr_half + 1.5}]
    rect m2 [lindex $p3d 0] [lindex $p3d 1] [expr {$vg_x + 0.6}] [lindex $p3d 3]
    stack 2 3 $vg_x [expr {[lindex $p3d 1] + 0.05}] [expr {$vg_x + 0.5}] [expr {[lindex $p3d 3] - 0.05}] 0.05
    rect m2 [lindex $mrd 0] [lindex $mrd 1] [expr {$vg_x + 0.6}] [lindex $mrd 3]
    stack 2 3 $vg_x [expr {[lindex $mrd 1] + 0.1}] [expr {$vg_x + 0.5}] [expr {[lindex $mrd 3] - 0.1}] 0.05
    rect m3 [expr {$vg_x - 0.05}] [lindex $mrd 1] [expr {$vg_x + 0.55}] [lindex $p3d 3]
    lassign $vg_pad(xrgn) px0 py0 px1 py1
    stack 1 4 [expr {$px0 + 0.02}] [expr {$py1 - 0.6}] [expr {$px1 - 0.02}] [expr {$py1 - 0.1}] 0.05
    lassign $vg_pad(xrgp) px0 py0 px1 py1
    stack 1 3 [expr {$px0 + 0.02}] [expr {$py1 - 0.6}] [expr {$px1 - 0.02}] [expr {$py1 - 0.1}] 0.05
    rect m3 [expr {$xrg - 0.5}] [expr {$py1 - 0.65}] [expr {$x_right - $xrg + 0.5}] [expr {$py1 - 0.05}]
    set hv [expr {$s(vg_cap_side) / 2.0}]
    set pr_lo [expr {$yp - $hp - 1.4}]
    set pr_hi [expr {$yp + $hp + 1.8}]
    set cvx [expr {$xv + 8.0 + $hv + 0.93}]
    set cvy [expr {$nr_hi + 2.5 + $hv + 0.2}]
    mim xcvg $s(vg_cap_side) $cvx $cvy
    lassign [mim_get xcvg top] tx0 ty0 tx1 ty1
    stack 2 4 [expr {$vg_x + 0.05}] [expr {$yp - 0.5}] [expr {$vg_x + 0.45}] [expr {$yp + 0.5}] 0.05
    rect m4 $vg_x [expr {$yp - 0.6}] [expr {$tx0 + 1.0}] [expr {$yp + 0.6}]

    # VG to the gate resistors under the cap, which has a met4 strip on its bottom plate
    set vg_run [expr {$nr_hi + 1.0}]
    stack 3 4 [expr {$vg_x + 0.09}] [expr {$vg_run - 0.16}] [expr {$vg_x + 0.41}] [expr {$vg_run + 0.16}]
    rect m4 [expr {$vg_x - 0.01}] [expr {$vg_run - 0.3}] [expr {$xrg + 0.3}] [expr {$vg_run + 0.3}]
    rect m4 [expr {$xrg - 0.3}] [expr {$vg_run - 0.3}] [expr {$xrg + 0.3}] [expr {$py1 - 0.05}]

    # replica wells and rings
    ring ptap $nx0 $nr_lo $nx1 $nr_hi
    set px0 [expr {$xv - 2.5 - $mp_half - 1.5}]
    set px1 [expr {$xv + 2.5 + $mp_half + 1.5}]
    rect nwell [expr {$px0 - 0.5}] [expr {$pr_lo - 0.5}] [expr {$px1 + 0.5}] [expr {$pr_hi + 0.5}]
    ring ntap $px0 $pr_lo $px1 $pr_hi
    foreach band_box [list $p2s $p3s] {
        lassign $band_box bx0 by0 bx1 by1
        rect m2 $bx0 $pr_lo $bx1 $by1
        rect via1 [expr {$bx0 + 0.1}] [expr {$pr_lo - 0.13}] [expr {$bx1 - 0.1}] [expr {$pr_lo + 0.13}]
    }
    pin VDD m1 [expr {$px0 - 0.145}] [expr {$pr_hi - 0.145}] [expr {$px1 + 0.145}] [expr {$pr_hi + 0.145}]

    # VSS: replica ring down to the top left quadrant's ring, decoupling cap bottom to the replica ring
    set ring_top [expr {$q_pitch + $p(ring_y)}]
    rect m1 [expr {$xrg - 7.0}] [expr {$ring_top - 0.1}] [expr {$xrg - 6.4}] $nr_lo
    lassign [mim_get xcvg bottom] bx0 by0 bx1 by1
    stack 1 3 [expr {$bx1 - 1.2}] [expr {$nr_hi - 0.15}] [expr {$bx1 - 0.6}] [expr {$nr_hi + 0.15}] 0.05
    rect m3 [expr {$bx1 - 1.3}] [expr {$nr_hi - 0.2}] [expr {$bx1 - 0.5}] [expr {$by0 + 0.5}]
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
    # Slots beyond the unit count stay empty, in mirrored pairs at the corners. The column count is
    # kept even, because the NT spine and the cascodes sit on the centre line between two columns.
    set cols [expr {($total + $s(rows) - 1) / $s(rows)}]
    if {$cols % 2} {
        incr cols
    }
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
        fet $name sky130_fd_pr__nfet_01v8 $cw $s(cascode_l) $s(cascode_nf) $x $ycas {viasrc -40 viadrn 40}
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

        # switch with A stripes high and C stripes low, each with met1 on its own half only
        fet xs$k sky130_fd_pr__nfet_01v8 $sf $s(switch_l) $nf 0 $y {viasrc -40 viadrn 40}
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


# YERVA_CORE
# The leaf cells come in as their own GDS, read-only, so each is written out exactly as its own
# run drew it. A generated cell written into a second GDS in the same run loses its poly resistor
# marker, so the assembly never regenerates them.
array set core {
    gap_tail 4.0   gap_bank 3.0
    tank_w 4.0   tank_out 1.5
    source_x0 -8.2
    tie_x 3.0   tie_w 1.0
    bias_w 0.6   bias_out 3.0
    trunk_w 2.0   trunk_gap 3.0
}

# Cell outline and one port's box of a leaf cell, in its own um
# findlabel finds nothing until the cell has been selected, and then leaves the box where it was.
proc leaf_box {cell {label {}}} {
    load $cell
    select top cell
    if {$label ne ""} {
        box values 0 0 0 0
        findlabel $label
        if {[box values] eq {0 0 0 0}} {
            error "$cell has no label $label"
        }
    }
    return [lmap v [box values] {expr {$v / 200.0}}]
}

# Places a leaf with orient 0 or 180, its origin at x y, and records the map into the parent.
proc leaf {name cell orient x y} {
    global top leaves
    load $top
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    set leaves($name) [list $cell [expr {$orient == 180 ? -1 : 1}] $x $y]
}

# A leaf's port box in the parent's um
proc leaf_pin {name label} {
    global top leaves
    lassign $leaves($name) cell sign x y
    lassign [leaf_box $cell $label] x0 y0 x1 y1
    load $top
    lassign [lsort -real [list [expr {$x + $sign * $x0}] [expr {$x + $sign * $x1}]]] px0 px1
    lassign [lsort -real [list [expr {$y + $sign * $y0}] [expr {$y + $sign * $y1}]]] py0 py1
    return [list $px0 $py0 $px1 $py1]
}

# The rectangle and its mirror image about the centre line
proc twin {layer x0 y0 x1 y1} {
    global centre
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {2.0 * $centre - $x1}] $y0 [expr {2.0 * $centre - $x0}] $y1
}

# Top-cell port over a leaf's own port metal
proc relabel {name label layer} {
    lassign [leaf_pin $name $label] x0 y0 x1 y1
    pin $label $layer $x0 $y0 $x1 $y1
}

proc draw_core {} {
    global core pair centre colpitts
    array set s [array get core]
    foreach cell {colpitts tail_dac cap_bank} {
        gds readonly true
        gds read build/layout/yerva_$cell.gds
    }
    pair_geometry
    set centre [expr {$pair(ring_in) + 8.5}]
    lassign [leaf_box yerva_colpitts] cx0 cy0 cx1 cy1
    lassign [leaf_box yerva_tail_dac] tx0 ty0 tx1 ty1
    lassign [leaf_box yerva_cap_bank] bx0 by0 bx1 by1
    lassign [leaf_box yerva_tail_dac SP] tail_sp
    lassign [leaf_box yerva_tail_dac SN] - - tail_sn
    new_cell yerva_core

    # Placement
    # The pair stays at its own origin. The tail DAC hangs below it with its cascodes facing the
    # pair's sources, and the bank is turned over above it, plates down and TANKP on the right.
    set tail_x [expr {round(($centre - ($tail_sp + $tail_sn) / 2.0) * 200.0) / 200.0}]
    set tail_y [expr {$cy0 - $s(gap_tail) - $ty1}]
    set bank_y [expr {$cy1 + $s(gap_bank) + $by1}]
    leaf xpair yerva_colpitts 0 0 0
    leaf xtail yerva_tail_dac 0 $tail_x $tail_y
    leaf xbank yerva_cap_bank 180 $centre $bank_y

    # Tank straps
    # Each side leaves the pair's upper tank strap at its outer end, rises outside the pair, clear
    # of the VG replica on the left, and runs in under the bank's strap.
    set h1 [expr {$colpitts(c1_side) / 2.0}]
    set far [expr {$pair(plate_edge) - $h1 - 0.93 - ($colpitts(c1_plates) / 2 - 1) * ($colpitts(c1_side) + 3.0)}]
    set left_end [expr {$far - $h1 - 0.235}]
    set strap_lo [expr {$colpitts(q_pitch) - $pair(strap)}]
    set strap_hi [expr {$colpitts(q_pitch) + $pair(strap)}]
    set outer1 [expr {$cx0 - $s(tank_out)}]
    set outer0 [expr {$outer1 - $s(tank_w)}]
    lassign [leaf_pin xbank TANKN] nx0 ny0 nx1 ny1
    set top0 $ny0
    set top1 [expr {$ny0 + $s(tank_w)}]
    twin m5 $outer0 $strap_lo [expr {$left_end + 1.0}] $strap_hi
    twin m5 $outer0 $strap_lo $outer1 $top1
    twin m5 $outer0 $top0 $nx1 $top1
    set mid [expr {($strap_hi + $top0) / 2.0}]
    pin TANKN m5 $outer0 [expr {$mid - 1.0}] $outer1 [expr {$mid + 1.0}]
    pin TANKP m5 [expr {2.0 * $centre - $outer1}] [expr {$mid - 1.0}] [expr {2.0 * $centre - $outer0}] [expr {$mid + 1.0}]

    # Source links
    # SP drops from the pair's outer source lane, beside its C1 plates, to the outer end of the
    # cascode drain band.
    lassign [leaf_pin xpair SP] px0 py0 px1 py1
    lassign [leaf_pin xtail SP] dx0 dy0 dx1 dy1
    twin m3 $s(source_x0) $dy0 $px1 $py1
    twin m3 $s(source_x0) $dy0 [expr {$dx0 + 1.0}] $dy1

    # VSS ties from the pair's lower quadrant rings to the cascode ring
    set ring_line [expr {$tail_y + $ty1 - 0.21}]
    twin m1 $s(tie_x) [expr {$ring_line - 0.1}] [expr {$s(tie_x) + $s(tie_w)}] [expr {-$pair(ring_y) + 0.1}]

    # IBIAS
    # The pair's replica and the tail's local reference both mirror it. It runs on met4 outside the
    # left tank strap, and reaches the tail through the met3 line that joins its reference gates.
    set bias_x1 [expr {$outer0 - $s(bias_out)}]
    set bias_x0 [expr {$bias_x1 - $s(bias_w)}]
    # The stack hangs below the replica's gate bar, because the wide source band above it needs
    # 0.28 um of met2 spacing.
    lassign [leaf_pin xpair NB] gx0 gy0 gx1 gy1
    set gy [expr {$gy0 - 0.2}]
    rect m1 [expr {$gx0 + 0.05}] [expr {$gy0 - 0.41}] [expr {$gx0 + 0.47}] $gy1
    stack 1 4 [expr {$gx0 + 0.1}] [expr {$gy - 0.16}] [expr {$gx0 + 0.42}] [expr {$gy + 0.16}] 0.05
    rect m3 [expr {$gx0 + 0.05}] [expr {$gy - 0.3}] [expr {$gx0 + 0.6}] [expr {$gy + 0.21}]
    rect m4 $bias_x0 [expr {$gy - 0.3}] [expr {$gx0 + 0.47}] [expr {$gy + 0.3}]
    lassign [leaf_pin xtail NB] rx0 ry0 rx1 ry1
    set ry [expr {($ry0 + $ry1) / 2.0}]
    rect via3 [expr {$rx0 + 0.19}] [expr {$ry - 0.16}] [expr {$rx0 + 0.51}] [expr {$ry + 0.16}]
    rect m4 $bias_x0 [expr {$ry - 0.3}] [expr {$rx0 + 0.6}] [expr {$ry + 0.3}]
    pin IBIAS m4 $bias_x0 [expr {$ry - 0.3}] $bias_x1 [expr {$gy + 0.3}]

    # Supply trunks
    # VDD and VSS run on met3 outside IBIAS, and each leaf's supply ring reaches them on met2.
    set vdd_x1 [expr {$bias_x0 - $s(trunk_gap)}]
    set vdd_x0 [expr {$vdd_x1 - $s(trunk_w)}]
    set vss_x1 [expr {$vdd_x0 - $s(trunk_gap)}]
    set vss_x0 [expr {$vss_x1 - $s(trunk_w)}]
    set feeds(VDD) {}
    foreach leaf {xpair xtail} {
        lassign [leaf_pin $leaf VDD] x0 y0 x1 y1
        lappend feeds(VDD) [list $x0 [expr {($y0 + $y1) / 2.0}]]
    }
    # The bank's VDD label sits at the left end of its tap line, next to the VBK columns, so the
    # feed takes the line's other end, which the turn puts on the left.
    lassign [leaf_box yerva_cap_bank VDD] x0 y0 x1 y1
    load yerva_core
    lappend feeds(VDD) [list [expr {$centre + $x0 + 0.14}] [expr {$bank_y - ($y0 + $y1) / 2.0}]]
    lassign [leaf_pin xtail VSS] x0 y0 x1 y1
    set feeds(VSS) [list [list $x0 [expr {($y0 + $y1) / 2.0}]]]
    lassign [leaf_box yerva_cap_bank VSS] x0 - x1
    load yerva_core
    set ring_x [expr {-($x0 + $x1) / 2.0}]
    lappend feeds(VSS) [list [expr {$centre - $ring_x - 0.145}] [expr {$bank_y - 60.0}]]
    foreach net {VDD VSS} t0 [list $vdd_x0 $vss_x0] t1 [list $vdd_x1 $vss_x1] {
        set ys {}
        foreach feed $feeds($net) {
            lassign $feed x y
            rect m1 [expr {$x - 0.055}] [expr {$y - 0.2}] [expr {$x + 0.345}] [expr {$y + 0.2}]
            rect via1 [expr {$x + 0.015}] [expr {$y - 0.13}] [expr {$x + 0.275}] [expr {$y + 0.13}]
            rect m2 [expr {$t0 + 0.3}] [expr {$y - 0.2}] [expr {$x + 0.375}] [expr {$y + 0.2}]
            rect via2 [expr {$t0 + 0.4}] [expr {$y - 0.15}] [expr {$t1 - 0.4}] [expr {$y + 0.15}]
            lappend ys $y
        }
        set ys [lsort -real $ys]
        pin $net m3 $t0 [expr {[lindex $ys 0] - 0.5}] $t1 [expr {[lindex $ys end] + 0.5}]
    }

    # Control ports, labelled on the leaves' own port metal
    foreach label {TAILON D0 D1 D2 D3} {
        relabel xtail $label m4
    }
    foreach label {B0 B1 B2} {
        relabel xbank $label m2
    }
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
