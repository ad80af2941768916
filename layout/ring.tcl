# ring and bank, drawn as one flat cell; run by make with magic -dnull -noconsole
# and the kit's magicrc, writes build/layout/ring.gds (and ring.mag beside it)

set outdir [expr {[info exists env(RING_OUT)] ? $env(RING_OUT) : "build/layout"}]
file mkdir $outdir

# device sizes, totals a stage or a half as in cells/ring.sch; the drawing follows them.
# Inverters: width, fingers and length; p or plvt, n or nlvt (plvt needs 0.35 um or more)
set header_w 117.0
set footer_w 34.5
set main_p {25.9 4 0.15}
set main_n {8.6 2 0.15}
set assist_p {13.0 4 0.15}
set assist_n {4.3 2 0.15}
set inverter_p p
set inverter_n nlvt
set start_w 0.42

# fixed pair and its steering, widths a stage; the dummy stage, width and length of the ring's
# one pair, is drawn as a quarter in every stage
set fixed_header_w 187.5
set fixed_footer_w 57.0
set steer_p_w 60.0
set steer_n_w 30.0
set dummy_p {170.0 0.35}
set dummy_n {26.0 0.15}

# bank per bit: capacitor side, switch finger width and fingers, capacitor row (1 next to the
# switches, 2 below it)
set bank {
    {1.635 0.5 1 1}
    {2.385 1.0 1 2}
    {3.445 1.0 2 2}
    {4.95 1.0 4 2}
    {7.07 1.0 8 1}
}

# longest finger of the starving and steering devices
set header_finger 15.0
set footer_finger 14.6
set steer_finger 5.0

# RING_STAGE=0 draws that stage alone, for a first extraction
set only_stage [expr {[info exists env(RING_STAGE)] ? $env(RING_STAGE) : ""}]

# coordinates in um, on the 5 nm grid of magic's internal units; every shape goes through
# the placement of the stage being drawn, a quarter turn clockwise for each stage, and bank B's
# shapes first through its mirror about the diagonal, x' = cx - y and y' = cy - x
set turns 0
set mirror {}
proc q {v} { return [expr {round($v / 0.005)}] }
proc place {x y} {
    global turns half_gap mirror
    if {$mirror ne ""} {
        lassign $mirror cx cy
        lassign [list [expr {$cx - $y}] [expr {$cy - $x}]] x y
    }
    set gx [expr {$x - $half_gap}]
    set gy [expr {$y + $half_gap}]
    for {set i 0} {$i < $turns} {incr i} {
        set t $gx
        set gx $gy
        set gy [expr {-$t}]
    }
    return [list $gx $gy]
}
proc placed_box {x1 y1 x2 y2} {
    lassign [place $x1 $y1] ax ay
    lassign [place $x2 $y2] bx by
    box values [q [expr {min($ax, $bx)}]] [q [expr {min($ay, $by)}]] [q [expr {max($ax, $bx)}]] [q [expr {max($ay, $by)}]]
}
proc r {layer x1 y1 x2 y2} {
    placed_box $x1 $y1 $x2 $y2
    paint $layer
}
proc label_on {name layer x1 y1 x2 y2 {port 1}} {
    placed_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    if {$port} { port make }
}

# vias centred on x y
proc via1 {x y} {
    r m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    r m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    r m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    r m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    r m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc m2m4 {x y} {
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
    via3 $x $y
}
proc m1m4 {x y} {
    via1 $x $y
    m2m4 $x $y
}

# wires of width w between two points on one axis
proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    r $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    r $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# a finger transistor: gates vertical from x, diffusion y..y+w, gate bar on the
# side gside (1 above, -1 below); ends holds, for each source or drain region,
# the y at which its metal1 stripe ends and whether a via1 lands there; gate pads
# over the regions whose stripes leave on the other side run to ygate, and a
# via1 lands there when gvia is set
proc mos {type x y w l nf gside ends ygate gvia} {
    set sd 0.29
    set pitch [expr {$l + $sd}]
    set len [expr {$nf * $l + ($nf + 1) * $sd}]
    switch $type {
        n    { set diff ndiff; set fet nfet;    set cont ndc }
        nlvt { set diff ndiff; set fet nfetlvt; set cont ndc }
        p    { set diff pdiff; set fet pfet;    set cont pdc }
        plvt { set diff pdiff; set fet pfetlvt; set cont pdc }
    }
    r $diff $x $y [expr {$x + $len}] [expr {$y + $w}]
    if {$gside > 0} {
        set yb1 [expr {$y + $w + 0.25}]
        set yb2 [expr {$yb1 + 0.35}]
    } else {
        set yb2 [expr {$y - 0.25}]
        set yb1 [expr {$yb2 - 0.35}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + $sd + $i * $pitch}]
        r $fet $xg $y [expr {$xg + $l}] [expr {$y + $w}]
        r poly $xg [expr {min($yb1, $y - 0.13)}] [expr {$xg + $l}] [expr {max($yb2, $y + $w + 0.13)}]
    }

    # gate pads over the regions whose stripes leave on the other side
    set pads {}
    for {set i 0} {$i <= $nf} {incr i} {
        set yend [lindex [lindex $ends $i] 0]
        if {($yend - $y - $w / 2.0) * $gside > 0} continue
        lappend pads [expr {$x + $i * $pitch + $sd / 2.0}]
    }

    # gate bar, reaching every pad
    set xb1 [expr {min($x + $sd, [lindex $pads 0] - 0.2)}]
    set xb2 [expr {max($x + $len - $sd, [lindex $pads end] + 0.2)}]
    r poly $xb1 $yb1 $xb2 $yb2
    r pc [expr {$xb1 + 0.05}] [expr {$yb1 + 0.09}] [expr {$xb2 - 0.05}] [expr {$yb2 - 0.09}]
    r li [expr {$xb1 - 0.03}] [expr {$yb1 + 0.05}] [expr {$xb2 + 0.03}] [expr {$yb2 - 0.05}]

    # source and drain stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set xc1 [expr {$x + $i * $pitch + 0.06}]
        set xc2 [expr {$xc1 + 0.17}]
        r $cont $xc1 [expr {$y + 0.06}] $xc2 [expr {$y + $w - 0.06}]
        r li $xc1 [expr {$y - 0.02}] $xc2 [expr {$y + $w + 0.02}]
        r mcon $xc1 [expr {$y + 0.06}] $xc2 [expr {$y + $w - 0.06}]
        lassign [lindex $ends $i] yend v
        set reach [expr {$v ? 0.16 : 0.0}]
        r m1 [expr {$xc1 - 0.03}] [expr {min($y, $yend - $reach)}] [expr {$xc2 + 0.03}] [expr {max($y + $w, $yend + $reach)}]
        if {$v} { via1 [expr {($xc1 + $xc2) / 2.0}] $yend }
    }

    # pads closer than a via apart share one piece of metal1 and one via
    set yc [expr {($yb1 + $yb2) / 2.0}]
    set last -1e9
    foreach xs $pads {
        r mcon [expr {$xs - 0.085}] [expr {$yc - 0.085}] [expr {$xs + 0.085}] [expr {$yc + 0.085}]
        if {$xs - $last < 0.6} {
            r m1 [expr {$last - 0.13}] [expr {$yc - 0.145}] [expr {$xs + 0.13}] [expr {$yc + 0.145}]
            continue
        }
        r m1 [expr {$xs - 0.13}] [expr {min($yc - 0.145, $ygate - 0.16)}] [expr {$xs + 0.13}] [expr {max($yc + 0.145, $ygate + 0.16)}]
        if {$gvia} { via1 $xs $ygate }
        set last $xs
    }
    return $len
}

# stripe ends alternating between two, region 0 at the first
proc alternate {nf a va b vb} {
    set ends {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend ends [expr {$i % 2 ? [list $b $vb] : [list $a $va]}]
    }
    return $ends
}

proc span {nf l} { return [expr {$nf * $l + ($nf + 1) * 0.29}] }
proc fingers {total longest} { return [expr {int(ceil($total / $longest - 1e-9))}] }
proc finger_width {total nf} { return [expr {round($total / $nf / 0.005) * 0.005}] }

# the dummy's quarters must add up to its width exactly, so they take the fewest fingers
# whose width is on the grid
proc grid_fingers {total longest} {
    set nf [fingers $total $longest]
    for {set i 0} {$i < 8} {incr i} {
        set units [expr {$total / ($nf + $i) / 0.005}]
        if {abs($units - round($units)) < 1e-6} { return [expr {$nf + $i}] }
    }
    return $nf
}

# fingers, finger width and span of every device; the starving devices take as many
# fingers as their longest finger allows
set devices [list main_p $main_p main_n $main_n assist_p $assist_p assist_n $assist_n \
    header [list $header_w [fingers $header_w $header_finger] 1.0] \
    footer [list $footer_w [fingers $footer_w $footer_finger] 1.0] \
    fixed_header [list $fixed_header_w [fingers $fixed_header_w $header_finger] 1.0] \
    fixed_footer [list $fixed_footer_w [fingers $fixed_footer_w $footer_finger] 1.0] \
    steer_p [list $steer_p_w [fingers $steer_p_w $steer_finger] 0.15] \
    steer_n [list $steer_n_w [fingers $steer_n_w $steer_finger] 0.15] \
    dummy_p [list [expr {[lindex $dummy_p 0] / 4.0}] [grid_fingers [expr {[lindex $dummy_p 0] / 4.0}] $steer_finger] [lindex $dummy_p 1]] \
    dummy_n [list [expr {[lindex $dummy_n 0] / 4.0}] [grid_fingers [expr {[lindex $dummy_n 0] / 4.0}] $steer_finger] [lindex $dummy_n 1]]]
foreach {name size} $devices {
    lassign $size w nf l
    set ${name}_nf $nf
    set ${name}_l $l
    set ${name}_f [finger_width $w $nf]
    set ${name}_len [span $nf $l]
}

# bank plan, the same for every bank: the capacitors of each row packed against the right
# edge, where the node arrives, largest first, each switch over its own capacitor, and the top
# plates contacted near their right edges so that the riser between the rows sits at the edge
proc bank_plan {} {
    global bank bank_w bank_h bank_x bank_levels bank_riser
    set gap 1.2
    set widths {0 0 0}
    set tallest {0 0 0}
    set order {}
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex $bank $k] side width fingers row
        lappend order [list $k $side $row]
        lset widths $row [expr {[lindex $widths $row] + $side + 0.28 + $gap}]
        lset tallest $row [expr {max([lindex $tallest $row], $side)}]
    }
    set switches [expr {-0.45}]
    foreach bit $bank { set switches [expr {$switches + [span [lindex $bit 2] 0.15] + 0.45}] }
    set bank_w [expr {max([lindex $widths 1] - $gap, [lindex $widths 2] - $gap, $switches) + 0.6}]
    set right [expr {$bank_w - 0.3}]

    # capacitors
    set plate {}
    set edge [list 0 $right $right]
    foreach entry [lsort -real -decreasing -index 1 $order] {
        lassign $entry k side row
        set px [expr {[lindex $edge $row] - $side - 0.28}]
        lset edge $row [expr {$px - $gap}]
        dict set plate $k [list $px $side $row]
    }

    # switches centred over their capacitors on the grid, then pushed apart within the edges
    set ideal {}
    for {set k 0} {$k < 5} {incr k} {
        lassign [dict get $plate $k] px side
        set len [span [lindex $bank $k 2] 0.15]
        lappend ideal [list $k [expr {round(($px + ($side + 0.28 - $len) / 2.0) / 0.005) * 0.005}] $len]
    }
    set ideal [lsort -real -index 1 $ideal]
    set xs {}
    set end 0.3
    foreach entry $ideal {
        lassign $entry k x len
        set x [expr {max($x, $end)}]
        lappend xs $x
        set end [expr {$x + $len + 0.45}]
    }
    set start [expr {$right + 0.45}]
    for {set i 4} {$i >= 0} {incr i -1} {
        lassign [lindex $ideal $i] k x len
        set x [expr {min([lindex $xs $i], $start - 0.45 - $len)}]
        lset xs $i $x
        set start $x
    }
    set bank_x {}
    foreach entry $ideal x $xs {
        lassign $entry k
        lassign [dict get $plate $k] px side row
        set fingers [lindex $bank $k 2]
        for {set i 1} {$i <= $fingers} {incr i 2} {
            set xd [expr {$x + $i * 0.44 + 0.145}]
            if {$xd < $px + 0.17 || $xd > $px + $side + 0.11} {
                error "bank bit $k: switch drain at $xd off its capacitor plate"
            }
        }
        dict set bank_x $k [list $x $px $row]
    }
    if {[lindex $xs 0] < 0.3} { error "bank switches do not fit" }

    # levels from the top of the bank: vss rail, switches, control lines, rows
    set y_mim 7.05
    set y_land [expr {$y_mim + [lindex $tallest 1] + 0.14 + 1.43}]
    set y_mim2 [expr {$y_land + 0.5}]
    set bank_h [expr {$y_mim2 + [lindex $tallest 2] + 0.15}]
    set bank_levels [list $y_mim [expr {$y_mim + 0.65}] 6.45 $y_mim2 [expr {$y_mim2 + 0.7}] $y_land]
    set bank_riser [expr {$right - 0.6}]
}
bank_plan

# levels in a half, from its rn line
set h_ngate 0.55
set h_n2 1.55
set h_no [expr {$h_n2 + max($main_n_f, $assist_n_f) + 0.6}]
set h_po [expr {$h_no + 1.6}]
set h_p2 [expr {$h_po + 1.0 + max($main_p_f, $assist_p_f)}]
set h_pgate [expr {$h_p2 + 1.0}]
set h_rp [expr {$h_pgate + 0.55}]

# columns in a half: main inverter, assist inverter, output joiner
set x_assist [expr {0.3 + max($main_p_len, $main_n_len) + 0.65}]
set x_in 1.4
set x_cross [expr {$x_assist + 1.05 + 2 * ($assist_p_l - 0.15)}]
set x_out [expr {$x_assist + max($assist_p_len, $assist_n_len) + 0.55}]
set half_w [expr {$x_out + 0.45}]

# The two halves of a stage sit one diagonal step apart, B to the right of and above A, at
# the corner where the stage's inputs arrive from below and its outputs leave to the right.
# With the step equal in x and y every node has the same length of wire from its driver to
# the next stage's gate, whichever half it joins.
set step [expr {$half_w + 0.45}]
set x_b [expr {-$half_w - 0.4}]
set x_a [expr {$x_b - $step}]
set y_a 1.2
set y_b [expr {$y_a + $step}]

# outputs cross the channel at the heights where the next stage's inputs arrive
set hop_a [expr {-($x_b + $x_in)}]
set hop_b [expr {-($x_a + $x_in)}]
set h_drop [expr {$hop_a - $y_a}]

# channel: half of it belongs to each stage, with the exit risers of A and B and a vss
# shield between them; every node runs 0.7 um below its landing height to pass the other
set riser_b 0.45
set riser_shield [expr {$riser_b + 1.34}]
set riser_a [expr {$riser_shield + 1.34}]
set half_gap [expr {$riser_a + 0.7}]
set riser_low [expr {$hop_a - 0.7}]
set riser_high [expr {$hop_b + 0.35}]

# static lines around the ring, innermost first, each an L in every stage: width and net
set band {
    {0.4 vpg} {0.4 vpf} {1.0 vdd} {1.0 vss} {0.4 en} {0.4 enb} {0.4 vng} {0.4 vnf}
    {0.4 dp} {0.4 dn} {0.4 dx} {0.4 b0} {0.4 b1} {0.4 b2} {0.4 b3} {0.4 b4}
}
set band_w 0.5
foreach line $band { set band_w [expr {$band_w + [lindex $line 0] + 0.4}] }

# bank B above half B, drawn mirrored so that its taps rise to the top arm; the header to
# its left with the fixed header beyond it, the footers left of half A
set start_d 3.5

# bank B is lifted clear of half B so that B's riser to it is as long as A's route across the
# footer slot; it was set by extraction, with the eight nodes within 0.6 fF
set bank_b_lift 7.0
set bank_b_bottom [expr {$y_b + $h_rp + 1.0 + $bank_b_lift}]
set bank_b_right [expr {$x_b + $half_w}]
set bank_b_frame [list $bank_b_right [expr {$bank_b_bottom + $bank_w}]]
set yrp [expr {$y_b + $h_rp}]

# under the fixed header its steering pmos hang from the hp strap, their gate and dp lines
# below them; under the header the dummy stage sits between the rp strap and the dummy's lines
set dummy_w [expr {$dummy_p_len + $dummy_n_len + 1.9}]
set fixed_w [expr {max($fixed_header_len, 2 * $steer_p_len + 1.0)}]
set x_header [expr {$bank_b_right - $bank_h - 0.7 - max($header_len, $dummy_w)}]
set x_fixed_header [expr {$x_header - 1.6 - $fixed_w}]
set x_link [expr {$x_header - 0.8}]
set tall_header [expr {max($header_f, $fixed_header_f)}]
set x_dummy_p [expr {$x_header + 0.3}]
set x_dummy_n [expr {$x_dummy_p + $dummy_p_len + 1.3}]

# footer slot, from bank A to half A: fixed footer, steering to dn, steering to rn, footer
set x_footer [expr {$x_a - 0.6 - $footer_len}]
set x_steer_rn [expr {$x_footer - 0.6 - $steer_n_len}]
set x_steer_dn [expr {$x_steer_rn - 0.6 - $steer_n_len}]
set x_fixed_footer [expr {$x_steer_dn - 0.6 - $fixed_footer_len}]
set y_footer [expr {$y_a + 1.0}]
set y_hn [expr {$y_a - 0.8}]
set tall_footer [expr {max($footer_f, $fixed_footer_f)}]
set y_footer_pad [expr {$y_footer + $tall_footer + 1.0}]

# the vss bar sets bank A's top, and short footers must not push the bank into the channel
set y_footer_vss [expr {max($y_footer + $tall_footer + 2.0, $bank_h - 0.78)}]
set y_steer_gate [expr {$y_footer + $steer_n_f + 1.0}]

# the slot's static lines leave above bank A, one level each
set footer_routes {}
foreach net {vnf vng en enb dn} level {0 1 2 3 4} {
    dict set footer_routes $net [expr {$y_footer_vss + 1.2 + 0.6 * $level}]
}

# left of half A the rp strap runs above the slot's lines, higher than B's rp line when the
# halves are short
set yrp_left [expr {max($yrp, [dict get $footer_routes dn] + 0.6)}]
set y_dummy [expr {$yrp_left + 2.4}]
set dummy_top [expr {$y_dummy + max($dummy_p_f, $dummy_n_f) + 0.45}]
set y_header [expr {1.3 + max($yrp_left + 3.8 + $steer_p_f, $dummy_top + 1.4)}]
set y_vpg [expr {$y_header + $tall_header + 1.0}]

# bank A left of the footers, its start switches in a column beside it
set x_bank [expr {$x_fixed_footer - 0.8 - $bank_w}]
set x_start [expr {$x_bank - $start_d}]
set top_bank_a [expr {$y_footer_vss + 0.6}]

# square stage cell, its inner corner at the channel
set cell [expr {max(-$x_start + 2.0 + $band_w, -$x_fixed_header + 2.2 + $band_w, $y_vpg + 0.2 + $band_w - 0.6,
    $bank_b_bottom + $bank_w + $start_d + 1.9 + $band_w)}]
set cell [expr {ceil($cell * 10) / 10.0}]
proc depth {net} {
    global band
    set d 0.5
    foreach line $band {
        lassign $line w name
        if {$name eq $net} { return [expr {$d + $w / 2.0}] }
        set d [expr {$d + $w + 0.4}]
    }
    error "no static line $net"
}
proc width_of {net} {
    global band
    foreach line $band { if {[lindex $line 1] eq $net} { return [lindex $line 0] } }
}
# a static line's x on the left arm and y on the top arm; in a mirrored bank the left arm
# of its own frame is the stage's top arm
proc line_x {net} {
    global cell band_w mirror
    if {$mirror ne ""} { return [expr {[lindex $mirror 1] - [line_y $net]}] }
    return [expr {-$cell + $band_w - [depth $net]}]
}
proc line_y {net} { global cell band_w; return [expr {$cell - $band_w + [depth $net]}] }

# the header sits under the top arm, so that its fingers stay within reach of the vdd tap
# there when a wide header widens the cell
set y_header [expr {max($y_header, [line_y vpg] - $tall_header - 1.8)}]
set y_strap [expr {$y_header - 1.3}]
set y_steer [expr {$y_strap - 0.6 - $steer_p_f}]

# a static line's tap: from metal1 or metal2 at x y, left to the line on the left arm
proc tap_left {net layer x y} {
    set xl [line_x $net]
    hwire $layer $x $xl $y [expr {$layer eq "m1" ? 0.3 : 0.4}]
    if {$layer eq "m1"} { via1 $xl $y }
    via2 $xl $y
}

# one half: inverter and assist inverter, output straps and joiner, gate risers
proc half {x0 y0} {
    global inverter_p inverter_n main_p_f main_p_nf main_n_f main_n_nf assist_p_f assist_p_nf
    global assist_n_f assist_n_nf main_p_len main_n_len assist_p_len assist_n_len
    global main_p_l main_n_l assist_p_l assist_n_l
    global h_ngate h_n2 h_no h_po h_p2 h_pgate h_rp h_drop x_assist x_in x_cross x_out half_w
    set yrn $y0
    set yng [expr {$y0 + $h_ngate}]
    set yno [expr {$y0 + $h_no}]
    set ypo [expr {$y0 + $h_po}]
    set yp2 [expr {$y0 + $h_p2}]
    set ypg [expr {$y0 + $h_pgate}]
    set yrp [expr {$y0 + $h_rp}]
    set xa [expr {$x0 + $x_assist}]

    # pmos, sources to rp, drains to the output
    mos $inverter_p [expr {$x0 + 0.3}] [expr {$yp2 - $main_p_f}] $main_p_f $main_p_l $main_p_nf 1 [alternate $main_p_nf $yrp 0 $ypo 1] $ypg 1
    mos $inverter_p $xa [expr {$yp2 - $assist_p_f}] $assist_p_f $assist_p_l $assist_p_nf 1 [alternate $assist_p_nf $yrp 0 $ypo 1] $ypg 1
    r m2 [expr {$x0 + 0.2}] [expr {$ypg - 0.2}] [expr {$x0 + 0.3 + $main_p_len}] [expr {$ypg + 0.2}]
    r m2 [expr {$xa - 0.1}] [expr {$ypg - 0.2}] [expr {$xa + $assist_p_len}] [expr {$ypg + 0.2}]

    # nmos, sources to rn, drains to the output
    mos $inverter_n [expr {$x0 + 0.3}] [expr {$y0 + $h_n2}] $main_n_f $main_n_l $main_n_nf -1 [alternate $main_n_nf $yrn 0 $yno 1] $yng 1
    mos $inverter_n $xa [expr {$y0 + $h_n2}] $assist_n_f $assist_n_l $assist_n_nf -1 [alternate $assist_n_nf $yrn 0 $yno 1] $yng 1
    r m2 [expr {$x0 + 0.2}] [expr {$yng - 0.2}] [expr {$x0 + 0.6 + $main_n_len}] [expr {$yng + 0.2}]
    r m2 [expr {$xa - 0.1}] [expr {$yng - 0.2}] [expr {max($xa + 0.3 + $assist_n_len, $x0 + $x_cross + 0.25)}] [expr {$yng + 0.2}]

    # output straps, joiner down to the height where the output leaves
    r m2 [expr {$x0 + 0.15}] [expr {$yno - 0.2}] [expr {$x0 + $x_out + 0.15}] [expr {$yno + 0.2}]
    r m2 [expr {$x0 + 0.15}] [expr {$ypo - 0.2}] [expr {$x0 + $x_out + 0.15}] [expr {$ypo + 0.2}]
    r m2 [expr {$x0 + $x_out - 0.15}] [expr {$y0 + $h_drop}] [expr {$x0 + $x_out + 0.15}] $ypo
    via2 [expr {$x0 + $x_out}] [expr {$y0 + $h_drop}]

    # gate risers of the inverter and of the assist
    foreach x [list $x_in $x_cross] {
        m2m4 [expr {$x0 + $x}] $ypg
        m2m4 [expr {$x0 + $x}] $yng
        vwire m4 [expr {$x0 + $x}] $yng $ypg 0.3
    }

    # well tap above the pmos drain strap, substrate tap above the nmos one
    set xt [expr {$x0 + $x_out - 0.4}]
    r nsd [expr {$x0 + 0.2}] [expr {$ypo + 0.35}] $xt [expr {$ypo + 0.7}]
    r nsc [expr {$x0 + 0.35}] [expr {$ypo + 0.44}] [expr {$xt - 0.15}] [expr {$ypo + 0.61}]
    r li [expr {$x0 + 0.27}] [expr {$ypo + 0.44}] [expr {$xt - 0.07}] [expr {$ypo + 0.61}]
    r psd [expr {$x0 + 0.2}] [expr {$yno + 0.5}] $xt [expr {$yno + 0.85}]
    r psc [expr {$x0 + 0.35}] [expr {$yno + 0.59}] [expr {$xt - 0.15}] [expr {$yno + 0.76}]
    r li [expr {$x0 + 0.27}] [expr {$yno + 0.59}] [expr {$xt - 0.07}] [expr {$yno + 0.76}]

    # rn and rp on metal1, with metal2 over them
    foreach y [list $yrn $yrp] {
        r m1 [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$x0 + $half_w - 0.2}] [expr {$y + 0.13}]
        r m2 [expr {$x0 + 0.2}] [expr {$y - 0.2}] [expr {$x0 + $half_w - 0.2}] [expr {$y + 0.2}]
        foreach x {1.0 2.6 4.6} { via1 [expr {$x0 + $x}] $y }
    }
}

# a small device, gate bar below: source and gate to static lines on the left, drain to a
# static line too or, when drain is empty, right to a node stack; pmos ones get their own
# well and tap
proc mini {type x y w l source drain gate} {
    set ys [expr {$y + $w + 1.0}]
    set yd [expr {$y + $w + 0.45}]
    set xd [expr {$x + $l + 0.29 + 0.145}]
    mos $type $x $y $w $l 1 -1 [list [list $ys 0] [list $yd 1]] [expr {$y - 1.0}] 1
    tap_left $source m1 [expr {$x + 0.145}] $ys
    tap_left $gate m2 [expr {$x + 0.145}] [expr {$y - 1.0}]
    r m2 [expr {$x - 0.05}] [expr {$y - 1.2}] [expr {$xd + 0.16}] [expr {$y - 0.8}]
    if {$type eq "p"} {
        r nwell [expr {$x - 1.3}] [expr {$y - 0.5}] [expr {$xd + 0.55}] [expr {$y + $w + 0.5}]
        lassign {nsd nsc} tap contact
    } else {
        lassign {psd psc} tap contact
    }
    r $tap [expr {$x - 0.95}] $y [expr {$x - 0.35}] [expr {$y + $w}]
    r $contact [expr {$x - 0.735}] [expr {$y + 0.09}] [expr {$x - 0.565}] [expr {$y + $w - 0.09}]
    r li [expr {$x - 0.735}] [expr {$y + 0.01}] [expr {$x - 0.565}] [expr {$ys + 0.1}]
    r mcon [expr {$x - 0.735}] [expr {$ys - 0.085}] [expr {$x - 0.565}] [expr {$ys + 0.085}]
    r m1 [expr {$x - 0.78}] [expr {$ys - 0.15}] [expr {$x + 0.26}] [expr {$ys + 0.15}]
    if {$drain ne ""} {
        tap_left $drain m2 $xd $yd
        return {}
    }
    r m2 [expr {$xd - 0.16}] [expr {$yd - 0.2}] [expr {$x + 2.3}] [expr {$yd + 0.2}]
    m2m4 [expr {$x + 2.3}] $yd
    return [list [expr {$x + 2.3}] $yd]
}

# bank of one node: switches under a vss rail whose top is at ytop, control lines, capacitors
# in two rows; returns the x of its riser and the heights of the two rows of top plates
proc bank_block {x0 ytop} {
    global bank bank_w bank_x bank_levels bank_riser
    lassign $bank_levels d_mim d_top d_stack d_mim2 d_top2 d_land
    set y_vss1 [expr {$ytop - 1.2}]
    set y_sw [expr {$ytop - 2.35}]
    set y_b {}
    for {set k 0} {$k < 5} {incr k} { lappend y_b [expr {$ytop - 3.35 - 0.6 * $k}] }
    set y_stack [expr {$ytop - $d_stack}]
    set y_mim [expr {$ytop - $d_mim}]
    set y_top [expr {$ytop - $d_top}]
    set y_land [expr {$ytop - $d_land}]
    set y_mim2 [expr {$ytop - $d_mim2}]
    set y_top2 [expr {$ytop - $d_top2}]

    set left {1e9 1e9 1e9}
    set right {-1e9 -1e9 -1e9}
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex $bank $k] side width fingers
        lassign [dict get $bank_x $k] xsw px row
        set xsw [expr {$x0 + $xsw}]
        set px [expr {$x0 + $px}]
        set ends [alternate $fingers [expr {$ytop - 0.3}] 0 $y_stack 1]
        mos n $xsw $y_sw $width 0.15 $fingers -1 $ends [lindex $y_b $k] 1
        if {$row == 1} {
            set yland $y_stack
            set ymim $y_mim
            set ytopc $y_top
        } else {
            set yland $y_land
            set ymim $y_mim2
            set ytopc $y_top2
        }
        for {set i 1} {$i <= $fingers} {incr i 2} {
            set xd [expr {$xsw + $i * 0.44 + 0.145}]
            r m2 [expr {$xd - 0.15}] $yland [expr {$xd + 0.15}] $y_stack
            via2 $xd $yland
        }
        r m3 $px [expr {$ymim - $side - 0.14}] [expr {$px + $side + 0.28}] [expr {$yland + 0.2}]
        r mimcap [expr {$px + 0.14}] [expr {$ymim - $side}] [expr {$px + 0.14 + $side}] $ymim
        set cx [expr {$px + 0.14 + $side - 0.46}]
        r mimcc [expr {$cx - 0.16}] [expr {$ytopc - 0.16}] [expr {$cx + 0.16}] [expr {$ytopc + 0.16}]
        lset left $row [expr {min([lindex $left $row], $cx)}]
        lset right $row [expr {max([lindex $right $row], $cx)}]
    }

    # top plates: row 2 reaches the start switches at the left edge
    hwire m4 [lindex $left 1] [lindex $right 1] $y_top 0.4
    hwire m4 [expr {$x0 + 0.5}] [lindex $right 2] $y_top2 0.4
    set xr [expr {$x0 + $bank_riser}]
    vwire m4 $xr $y_top2 $y_top 0.3

    # vss rail with its substrate tap, control lines, both out to the static lines
    r m1 $x0 $y_vss1 [expr {$x0 + $bank_w}] $ytop
    r psd [expr {$x0 + 0.2}] [expr {$y_vss1 + 0.3}] [expr {$x0 + $bank_w - 0.2}] [expr {$ytop - 0.3}]
    set yc [expr {$ytop - 0.6}]
    r psc [expr {$x0 + 0.35}] [expr {$yc - 0.085}] [expr {$x0 + $bank_w - 0.35}] [expr {$yc + 0.085}]
    r li [expr {$x0 + 0.27}] [expr {$yc - 0.085}] [expr {$x0 + $bank_w - 0.27}] [expr {$yc + 0.085}]
    r mcon [expr {$x0 + 0.35}] [expr {$yc - 0.085}] [expr {$x0 + $bank_w - 0.35}] [expr {$yc + 0.085}]
    set xl [line_x vss]
    r m1 [expr {$xl - 0.5}] $y_vss1 $x0 $ytop
    via1 $xl [expr {$yc - 0.2}]
    via2 $xl [expr {$yc - 0.2}]
    for {set k 0} {$k < 5} {incr k} {
        set y [lindex $y_b $k]
        r m2 [line_x b$k] [expr {$y - 0.2}] [expr {$x0 + $bank_w}] [expr {$y + 0.2}]
        via2 [line_x b$k] $y
    }
    return [list $xr $y_top2 $y_top]
}

# start switches of one node beside its bank, on the row-2 top plate
proc start_switches {node x_bank top lo} {
    global start_w start_d
    if {[held_low $node]} { lassign {enb vdd} gate_n gate_p } else { lassign {vss en} gate_n gate_p }
    set x [expr {$x_bank - $start_d}]
    lassign [mini n $x [expr {$top - 8.3}] $start_w 1.0 vss "" $gate_n] xs ys
    mini p $x [expr {$top - 11.8}] $start_w 1.0 vdd "" $gate_p
    vwire m4 $xs $ys $lo 0.3
    hwire m4 $xs [expr {$x_bank + 0.5}] $lo 0.4
}

# stage k: outputs (A, B), whether they are held low while en is low
set stage_nodes {{n1 n5} {n6 n2} {n3 n7} {n0 n4}}
proc held_low {net} { return [expr {[string index $net 1] < 4}] }

proc stage {k} {
    global turns stage_nodes cell band_w half_gap
    global x_a y_a x_b y_b h_ngate h_no h_po h_pgate h_rp h_drop x_in x_cross x_out half_w step
    global hop_a hop_b riser_a riser_b riser_shield riser_low riser_high
    global header_nf header_f header_len x_header y_header y_strap yrp yrp_left x_link
    global fixed_header_nf fixed_header_f fixed_header_len x_fixed_header
    global steer_p_nf steer_p_f steer_p_len y_steer steer_n_nf steer_n_f steer_n_len y_steer_gate
    global footer_nf footer_f footer_len x_footer y_footer y_footer_pad y_footer_vss y_hn
    global fixed_footer_nf fixed_footer_f fixed_footer_len x_fixed_footer x_steer_dn x_steer_rn
    global footer_routes fixed_w x_dummy_p x_dummy_n y_dummy dummy_top
    global dummy_p_nf dummy_p_f dummy_p_l dummy_p_len dummy_n_nf dummy_n_f dummy_n_l dummy_n_len
    global x_bank x_start top_bank_a x_assist band start_w start_d mirror bank_b_frame bank_h bank_w
    set turns $k
    lassign [lindex $stage_nodes $k] node_a node_b

    half $x_a $y_a
    half $x_b $y_b

    # A's output: right across the channel, through B's assist gate on the way
    set xqa [expr {$x_a + $x_cross}]
    set xqb [expr {$x_b + $x_cross}]
    hwire m3 [expr {$x_a + $x_out}] $riser_a $hop_a 0.3
    vwire m4 $xqb $hop_a [expr {$y_b + $h_ngate}] 0.3
    via3 $xqb $hop_a

    # B's output: left to A's assist gate and right across the channel
    hwire m3 $xqa $riser_b $hop_b 0.3
    via3 $xqa $hop_b

    # inputs from the channel below. A's input is a step shorter than B's, so it takes a jog
    # of one step; with equal inputs the wrap, where A drives B and B drives A, loads its
    # nodes as the other hops do
    set xia [expr {$x_a + $x_in}]
    set xja [expr {$xia - $step / 2.0}]
    set yj1 -1.0
    set yj2 0.4
    vwire m4 $xia -$half_gap $yj1 0.3
    hwire m4 $xja $xia $yj1 0.3
    vwire m4 $xja $yj1 $yj2 0.3
    hwire m4 $xja $xia $yj2 0.3
    vwire m4 $xia $yj2 [expr {$y_a + $h_ngate}] 0.3
    vwire m4 [expr {$x_b + $x_in}] -$half_gap [expr {$y_b + $h_ngate}] 0.3

    # exit risers in the channel, each over the same span in every stage, and their vss
    # shield. The wrap from stage 3 to stage 0 swaps the halves: there each node turns to
    # the other landing height on the same length of riser.
    foreach x [list $riser_a $riser_b] {
        vwire m4 $x $riser_low $riser_high 0.34
    }
    vwire m4 $riser_shield $riser_low $cell 0.34
    via3 $riser_a $hop_a
    via3 $riser_b $hop_b
    set low_a [expr {$hop_a - 0.7}]
    set low_b [expr {$hop_b - 0.7}]
    if {$k == 3} {
        via3 $riser_a $low_a
        hwire m3 $riser_a $half_gap $low_a 0.3
        via3 $riser_b $low_b
        hwire m3 $riser_b $half_gap $low_b 0.3
    } else {
        via3 $riser_a $low_b
        hwire m3 $riser_a $half_gap $low_b 0.3
        via3 $riser_b $low_a
        hwire m3 $riser_b $half_gap $low_a 0.3
    }
    foreach low [list $low_a $low_b] {
        via3 $half_gap $low
        vwire m4 $half_gap $low [expr {$low + 0.7}] 0.3
    }
    via3 $riser_shield [line_y vss]

    # rn: A's line runs left to the footer and the steering nmos, B's comes down between its
    # inverters
    set xrn [expr {$x_b + $x_assist - 0.55}]
    r m2 [expr {$x_steer_rn + 0.1}] [expr {$y_a - 0.2}] [expr {$xrn + 0.2}] [expr {$y_a + 0.2}]
    vwire m2 $xrn $y_a $y_b 0.4

    # rp: a wide strap above A joins A's line, B's line and the steering pmos' drains; a link
    # in the gap between the headers carries it up to the header's drains
    set yrp_a [expr {$y_a + $h_rp}]
    set yrp_b $yrp
    set x_steer_rp [expr {$x_fixed_header + $steer_p_len + 1.0}]
    r m1 [expr {$x_a + 0.5}] [expr {$yrp_a - 0.13}] [expr {$x_a + 3.0}] [expr {$yrp_left + 0.13}]
    foreach {x1 x2 y xv} [list [expr {$x_steer_rp - 0.1}] [expr {$x_a + 3.0}] $yrp_left $x_a \
        [expr {$x_a + 0.5}] [expr {$x_b + $half_w - 0.2}] $yrp_b $x_b] {
        r m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        r m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        for {set x [expr {$x1 + 1.1}]} {$x < $xv} {set x [expr {$x + 2.58}]} {
            via1 $x $y
        }
    }
    vwire m1 $x_link $yrp_left $y_strap 0.6
    set x_left $x_fixed_header
    set x_right [expr {$x_header + $header_len}]
    r m1 [expr {$x_link - 0.3}] [expr {$y_strap - 0.25}] [expr {$x_right + 0.1}] [expr {$y_strap + 0.25}]

    # hp: the fixed header's drains and the steering pmos' sources
    r m1 [expr {$x_left - 0.1}] [expr {$y_strap - 0.25}] [expr {$x_left + $fixed_w + 0.1}] [expr {$y_strap + 0.25}]

    # headers: drains down to rp and hp, sources up to vdd, gates to vpg and vpf
    set yvpg [line_y vpg]
    set yvpf [line_y vpf]
    set yvdd [line_y vdd]
    mos plvt $x_header $y_header $header_f 1.0 $header_nf 1 [alternate $header_nf $yvdd 1 $y_strap 0] $yvpg 1
    mos plvt $x_left $y_header $fixed_header_f 1.0 $fixed_header_nf 1 [alternate $fixed_header_nf $yvdd 1 $y_strap 0] $yvpf 1
    foreach x0 [list $x_header $x_left] nf [list $header_nf $fixed_header_nf] ygate [list $yvpg $yvpf] {
        for {set i 0} {$i <= $nf} {incr i} {
            via2 [expr {$x0 + $i * 1.29 + 0.145}] [expr {$i % 2 ? $ygate : $yvdd}]
        }
    }
    r m1 [expr {$x_left - 0.1}] [expr {$yvdd - 0.35}] [expr {$x_right + 0.1}] [expr {$yvdd + 0.35}]
    r nsd $x_left [expr {$yvdd - 0.25}] $x_right [expr {$yvdd + 0.25}]
    r nsc [expr {$x_left + 0.15}] [expr {$yvdd - 0.085}] [expr {$x_right - 0.15}] [expr {$yvdd + 0.085}]
    r li [expr {$x_left + 0.07}] [expr {$yvdd - 0.085}] [expr {$x_right - 0.07}] [expr {$yvdd + 0.085}]
    r mcon [expr {$x_left + 0.15}] [expr {$yvdd - 0.085}] [expr {$x_right - 0.15}] [expr {$yvdd + 0.085}]

    set yt [expr {$y_header - 0.5}]
    r nsd [expr {$x_left - 0.95}] [expr {$yt - 0.2}] $x_right [expr {$yt + 0.2}]
    r nsc [expr {$x_left + 0.15}] [expr {$yt - 0.085}] [expr {$x_right - 0.15}] [expr {$yt + 0.085}]
    r li [expr {$x_left + 0.07}] [expr {$yt - 0.085}] [expr {$x_right - 0.07}] [expr {$yt + 0.085}]
    r nsd [expr {$x_left - 0.95}] $yt [expr {$x_left - 0.4}] [expr {$y_header + $fixed_header_f}]
    r nsc [expr {$x_left - 0.76}] [expr {$y_header + 0.1}] [expr {$x_left - 0.59}] [expr {$y_header + $fixed_header_f - 0.1}]
    r li [expr {$x_left - 0.76}] [expr {$y_header + 0.02}] [expr {$x_left - 0.59}] [expr {$y_header + $fixed_header_f - 0.02}]

    # steering pmos under the fixed header, gate bars below: to dp on the left, to rp on the right
    set yg_en [expr {$y_steer - 1.0}]
    set y_dp [expr {$y_steer - 1.8}]
    set yg_enb [expr {$y_steer - 2.6}]
    mos p $x_left $y_steer $steer_p_f 0.15 $steer_p_nf -1 [alternate $steer_p_nf $y_strap 0 $y_dp 1] $yg_en 1
    mos p $x_steer_rp $y_steer $steer_p_f 0.15 $steer_p_nf -1 [alternate $steer_p_nf $y_strap 0 $yrp_left 0] $yg_enb 1
    r m2 [expr {$x_left - 0.05}] [expr {$yg_en - 0.2}] [expr {$x_left + $steer_p_len + 0.05}] [expr {$yg_en + 0.2}]
    tap_left en m2 [expr {$x_left + 0.145}] $yg_en
    r m2 [expr {$x_steer_rp - 0.05}] [expr {$yg_enb - 0.2}] [expr {$x_steer_rp + $steer_p_len + 0.05}] [expr {$yg_enb + 0.2}]
    tap_left enb m2 [expr {$x_steer_rp + 0.145}] $yg_enb
    hwire m2 [line_x dp] $x_link $y_dp 0.4
    via2 [line_x dp] $y_dp

    # wells: the halves' pmos, the headers and the steering pmos in one, with a notch for the
    # dummy nmos under the header
    set y_well [expr {$yrp_left - 0.35}]
    set y_notch [expr {$dummy_top + 0.6}]
    r nwell [expr {$x_a - 0.1}] [expr {$y_a + $h_po + 0.1}] [expr {$x_b - 0.3}] [expr {$y_b + $h_rp + 0.25}]
    r nwell [expr {$x_b - 0.3}] [expr {$y_b + $h_po + 0.1}] -0.1 [expr {$y_b + $h_rp + 0.25}]
    r nwell [expr {$x_left - 1.2}] $y_notch [expr {$x_right + 0.5}] [expr {$yvdd + 0.6}]
    r nwell [expr {$x_left - 1.2}] $y_well [expr {$x_header - 0.25}] $y_notch
    r nwell [expr {$x_dummy_p - 0.6}] $y_well [expr {$x_dummy_p + $dummy_p_len + 0.6}] $y_notch
    r nwell [expr {$x_header - 0.3}] $y_well [expr {$x_a - 0.1}] [expr {$yrp_left + 0.55}]
    r nwell [expr {$x_a - 0.1}] [expr {$yrp_b - 0.35}] -0.1 [expr {$yrp_left + 0.55}]

    # footers: drains down to rn and hn, sources up to vss, gates to vng and vnf
    mos n $x_footer $y_footer $footer_f 1.0 $footer_nf 1 [alternate $footer_nf $y_footer_vss 0 $y_a 1] $y_footer_pad 1
    mos n $x_fixed_footer $y_footer $fixed_footer_f 1.0 $fixed_footer_nf 1 [alternate $fixed_footer_nf $y_footer_vss 0 $y_hn 0] $y_footer_pad 1
    r m1 [expr {$x_bank + $bank_w}] [expr {$y_footer_vss - 0.6}] [expr {$x_footer + $footer_len + 0.1}] [expr {$y_footer_vss + 0.6}]
    foreach x0 [list $x_footer $x_fixed_footer] len [list $footer_len $fixed_footer_len] {
        r m2 [expr {$x0 + 0.1}] [expr {$y_footer_pad - 0.2}] [expr {$x0 + $len}] [expr {$y_footer_pad + 0.2}]
    }

    # substrate tap under the fixed footer, joined to its sources by local interconnect, since
    # the slot is beyond latch-up reach of the bank's taps
    set ytap [expr {$y_footer - 0.55}]
    set x_end [expr {$x_fixed_footer + $fixed_footer_len}]
    r psd $x_fixed_footer [expr {$ytap - 0.2}] $x_end [expr {$ytap + 0.2}]
    r psc [expr {$x_fixed_footer + 0.15}] [expr {$ytap - 0.085}] [expr {$x_end - 0.15}] [expr {$ytap + 0.085}]
    r li [expr {$x_fixed_footer + 0.07}] [expr {$ytap - 0.085}] [expr {$x_end - 0.07}] [expr {$ytap + 0.085}]
    for {set i 0} {$i <= $fixed_footer_nf} {incr i 2} {
        set xc [expr {$x_fixed_footer + $i * 1.29 + 0.06}]
        r li $xc $ytap [expr {$xc + 0.17}] $y_footer
    }

    # steering nmos between them, gate bars above: hn down to its strap, to rn and to dn
    set yg $y_steer_gate
    set y_dn [expr {$yg + 0.8}]
    mos n $x_steer_dn $y_footer $steer_n_f 0.15 $steer_n_nf 1 [alternate $steer_n_nf $y_hn 0 $y_dn 1] $yg 1
    mos n $x_steer_rn $y_footer $steer_n_f 0.15 $steer_n_nf 1 [alternate $steer_n_nf $y_hn 0 $y_a 1] $yg 1
    r m1 [expr {$x_fixed_footer - 0.1}] [expr {$y_hn - 0.2}] [expr {$x_steer_rn + $steer_n_len + 0.1}] [expr {$y_hn + 0.2}]
    foreach x0 [list $x_steer_dn $x_steer_rn] {
        r m2 [expr {$x0 - 0.05}] [expr {$yg - 0.2}] [expr {$x0 + $steer_n_len + 0.05}] [expr {$yg + 0.2}]
    }
    r m2 [expr {$x_steer_dn + 0.3}] [expr {$y_dn - 0.2}] [expr {$x_steer_dn + $steer_n_len + 0.05}] [expr {$y_dn + 0.2}]

    # the slot's lines rise on metal3 and leave left above bank A
    set x_dn [expr {$x_steer_dn + ($steer_n_nf - 1) * 0.44 + 0.145}]
    foreach {net x y} [list \
        vnf [expr {$x_fixed_footer + 1.435}] $y_footer_pad \
        vng [expr {$x_footer + $footer_len - 0.3}] $y_footer_pad \
        en [expr {$x_steer_rn + 0.145}] $yg \
        enb [expr {$x_steer_dn + 0.145}] $yg \
        dn $x_dn $y_dn] {
        set yr [dict get $footer_routes $net]
        via2 $x $y
        vwire m3 $x $y $yr 0.3
        via2 $x $yr
        tap_left $net m2 $x $yr
    }

    # a quarter of the dummy stage: dp and dn to the diode-connected pair, gates and drains on dx
    set y_dd [expr {$y_dummy - 1.8}]
    set y_dg [expr {$y_dummy - 1.0}]
    set pitch_p [expr {$dummy_p_l + 0.29}]
    set pitch_n [expr {$dummy_n_l + 0.29}]
    mos plvt $x_dummy_p $y_dummy $dummy_p_f $dummy_p_l $dummy_p_nf -1 [alternate $dummy_p_nf $y_dd 1 $dummy_top 1] $y_dg 1
    mos nlvt $x_dummy_n $y_dummy $dummy_n_f $dummy_n_l $dummy_n_nf -1 [alternate $dummy_n_nf $y_dd 1 $dummy_top 1] $y_dg 1
    set x_dx [expr {$x_dummy_n + $dummy_n_len + 0.3}]
    set x_dn_first [expr {$x_dummy_n + 0.145}]
    set y_route_dn [dict get $footer_routes dn]
    vwire m2 $x_link $y_dd $y_dp 0.4
    hwire m2 $x_link [expr {$x_dummy_p + int($dummy_p_nf / 2) * 2 * $pitch_p + 0.145}] $y_dd 0.4
    hwire m2 [expr {$x_dummy_p + $pitch_p + 0.145}] $x_dx $y_dg 0.4
    vwire m2 $x_dx $y_dg $dummy_top 0.4
    tap_left dx m2 $x_dx $dummy_top

    # dn: the slot's riser carries on up when it lands under the dummy nmos, otherwise the
    # line runs on to a riser of its own there
    set x_jump [expr {max($x_dn, $x_dn_first)}]
    if {$x_jump > $x_dn && $x_jump < $x_dn + 0.7} { set x_jump [expr {$x_dn + 0.7}] }
    if {$x_jump > $x_dn} {
        hwire m2 $x_dn $x_jump $y_route_dn 0.4
        via2 $x_jump $y_route_dn
    }
    vwire m3 $x_jump $y_route_dn $y_dd 0.3
    via2 $x_jump $y_dd
    hwire m2 $x_dn_first [expr {max($x_jump, $x_dummy_n + int($dummy_n_nf / 2) * 2 * $pitch_n + 0.145)}] $y_dd 0.4

    # bank A, joined to its node by metal4 over the footer slot
    lassign [bank_block $x_bank $top_bank_a] xr_a lo_a hi_a
    set y_route_a [expr {$y_a + $h_no}]
    m2m4 [expr {$x_a + 0.4}] $y_route_a
    hwire m4 [expr {$x_a + 0.4}] $xr_a $y_route_a 0.3
    vwire m4 $xr_a $y_route_a [expr {min(max($y_route_a, $lo_a), $hi_a)}] 0.3
    start_switches $node_a $x_bank $top_bank_a $lo_a

    # bank B, mirrored above half B; its riser is reached from the top of B's output joiner,
    # away from the input riser
    set mirror $bank_b_frame
    lassign [bank_block 0 $bank_h] xr_b lo_b hi_b
    start_switches $node_b 0 $bank_h $lo_b
    # the enb inverter, in stage 0 only
    if {$k == 0} {
        mini n -$start_d 1.2 0.42 0.15 vss enb en
        mini p -$start_d 4.15 1.0 0.15 vdd enb en
    }
    set mirror {}
    set x_route_b [expr {$x_b + $x_out}]
    set y_route_b [expr {[lindex $bank_b_frame 1] - $xr_b}]
    m2m4 $x_route_b [expr {$y_b + $h_po}]
    vwire m4 $x_route_b [expr {$y_b + $h_po}] $y_route_b 0.3
    set x_riser [expr {min(max($x_route_b, [lindex $bank_b_frame 0] - $hi_b), [lindex $bank_b_frame 0] - $lo_b)}]
    hwire m4 $x_route_b $x_riser $y_route_b 0.3

    # the static lines' Ls, meeting the next stage's at the middle of the channel
    foreach line $band {
        lassign $line w net
        set x [line_x $net]
        set y [line_y $net]
        set h [expr {$w / 2.0}]
        r m3 [expr {$x - $h}] [expr {-$half_gap - $h}] [expr {$x + $h}] [expr {$y + $h}]
        r m3 [expr {$x - $h}] [expr {$y - $h}] [expr {$half_gap + $h}] [expr {$y + $h}]
    }

    # the stage's own rails named, for the wiring figures, and the fixed pair's
    label_on rp$k m2 [expr {$x_b + 1.0}] [expr {$yrp_b - 0.2}] [expr {$x_b + 1.4}] [expr {$yrp_b + 0.2}] 0
    label_on rn$k m2 [expr {$x_a + 1.0}] [expr {$y_a - 0.2}] [expr {$x_a + 1.4}] [expr {$y_a + 0.2}] 0
    label_on hp$k m1 [expr {$x_left + 0.5}] [expr {$y_strap - 0.2}] [expr {$x_left + 0.9}] [expr {$y_strap + 0.2}] 0
    label_on hn$k m1 [expr {$x_fixed_footer + 0.5}] [expr {$y_hn - 0.15}] [expr {$x_fixed_footer + 0.9}] [expr {$y_hn + 0.15}] 0

    # nodes end at the top of their risers, for the phase buffers in the channel's arms
    foreach node [list $node_a $node_b] x [list $riser_a $riser_b] {
        label_on $node m4 [expr {$x - 0.15}] [expr {$riser_high - 0.3}] [expr {$x + 0.15}] $riser_high
    }
}

load ring -force
snap internal
drc off

if {$only_stage ne ""} {
    stage $only_stage
} else {
    for {set k 0} {$k < 4} {incr k} { stage $k }
}

# enable: vpg pulled up and vng down while en is low, in stage 0's start column of bank A;
# enb comes from the inverter in the start column of its bank B
set turns 0
mini p $x_start [expr {$top_bank_a - $bank_h - 0.42}] 0.84 0.15 vdd vpg en
mini n $x_start [expr {$top_bank_a - $bank_h + 2.98}] 0.42 0.15 vss vng enb

# static ports, on stage 0's top arm
foreach net {vdd vss en vpg vng vpf vnf b0 b1 b2 b3 b4} {
    set y [line_y $net]
    set h [expr {[width_of $net] / 2.0}]
    label_on $net m3 -10.0 [expr {$y - $h}] -9.0 [expr {$y + $h}]
}

# inner lines named as in the schematic
foreach net {enb dp dn dx} {
    set y [line_y $net]
    set h [expr {[width_of $net] / 2.0}]
    label_on $net m3 -10.0 [expr {$y - $h}] -9.0 [expr {$y + $h}] 0
}

select top cell
if {[info exists env(RING_DRC)]} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "drc count [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "[llength $boxes] $why: [lrange $boxes 0 5]" }
}
cd $outdir
gds write ring.gds
save ring.mag
quit -noprompt
