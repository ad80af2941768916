# ring and bank, drawn as one flat cell; run by make with magic -dnull -noconsole
# and the kit's magicrc, writes build/layout/ring.gds (and ring.mag beside it)

set outdir [expr {[info exists env(RING_OUT)] ? $env(RING_OUT) : "build/layout"}]
file mkdir $outdir

# coordinates in um, on the 5 nm grid of magic's internal units
proc q {v} { return [expr {round($v / 0.005)}] }
proc r {layer x1 y1 x2 y2} {
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}
proc label_on {name layer x1 y1 x2 y2} {
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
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

# floorplan: a slice per ring node, pmos above a bus of node tracks, nmos and bank below
set slice 13.7
set xleft -6.0
set xright [expr {8 * $slice}]

# bus tracks, enb at the bottom, en at the top; at the minimum spacing the coupling between
# neighbouring node tracks was half of a node's wiring load, so the pitch is 1.4 um
set bus_pitch 1.4
set track_y {}
for {set k 0} {$k < 10} {incr k} {
    lappend track_y [expr {$bus_pitch * $k + 0.17}]
}
set bus_bottom -0.4
set bus_top [expr {9 * $bus_pitch + 0.74}]
set lift [expr {$bus_top - 6.9}]
set nodes {n0 n1 n2 n3 n4 n5 n6 n7}
proc track {net} {
    global track_y nodes
    if {$net eq "enb"} { return [lindex $track_y 0] }
    if {$net eq "en"} { return [lindex $track_y 9] }
    return [lindex $track_y [expr {[lsearch $nodes $net] + 1}]]
}

# starving devices, each half of a stage's pair: fingers and finger width (the schematic's
# headers are 240 um and footers 72.85 um a stage)
set p_nf 8
set p_w 15.0
set n_nf 5
set n_w 7.285

# pmos levels
set y_po [expr {7.6 + $lift}]
set y_p2 [expr {14.0 + $lift}]
set y_pgate [expr {15.0 + $lift}]
set y_rp [expr {15.55 + $lift}]
set y_p1 [expr {16.1 + $lift}]
set y_vpg [expr {$y_p1 + $p_w + 1.0}]
set y_vdd1 [expr {$y_p1 + $p_w + 1.35}]
set y_vdd2 [expr {$y_p1 + $p_w + 2.55}]

# nmos levels
set y_no -1.7
set y_n2 -5.9
set y_ngate -6.9
set y_rn -7.45
set y_n1 -16.5
set y_vng -17.5
set y_vss1 -19.05
set y_vss2 -17.85

# bank levels
set y_sw -20.2
set y_b {-21.2 -21.8 -22.4 -23.0 -23.6}
set y_stack -24.3
set y_mim -24.9
set y_top -25.55
set y_land -30.7
set y_mim2 -31.2
set y_top2 -31.9

load ring -force
snap internal
drc off

# slices in ring order: output, main input, assist input
set slices {
    {n5 n0 n1} {n1 n4 n5} {n2 n5 n6} {n6 n1 n2}
    {n7 n2 n3} {n3 n6 n7} {n4 n7 n0} {n0 n3 n4}
}

set x_i 1.4
set x_q 4.05
set x_o 7.0
set x_bank 9.0

# start switches just past the starving pmos
set xs [expr {0.3 + $p_nf * 1.0 + ($p_nf + 1) * 0.29 + 0.6}]
set x_start [expr {$xs + 0.35}]

# bank per bit: capacitor side, switch width, fingers, switch x, capacitor row and x
set bank {
    {1.4 0.5 1 7.5 2 7.83}
    {2.042 1.0 1 0.4 1 0.3}
    {2.95 1.0 2 5.9 1 3.82}
    {4.234 1.0 4 8.7 1 8.25}
    {6.05 1.0 8 1.6 2 0.3}
}

# bus
foreach y $track_y {
    r m3 $xleft [expr {$y - 0.17}] $xright [expr {$y + 0.17}]
}

for {set s 0} {$s < 8} {incr s} {
    lassign [lindex $slices $s] out in_main in_assist
    set x0 [expr {$s * $slice}]
    set high [expr {[lsearch $nodes $out] >= 4}]

    # starving pmos half: sources into vdd, drains to rp
    mos plvt [expr {$x0 + 0.3}] $y_p1 $p_w 1.0 $p_nf 1 [alternate $p_nf [expr {$y_vdd1 + 0.3}] 0 $y_rp 0] $y_vpg 1

    # inverter and assist pmos, sources to rp, drains to the output
    mos p [expr {$x0 + 0.3}] [expr {$y_p2 - 5.4}] 5.4 0.15 4 1 [alternate 4 $y_rp 0 $y_po 1] $y_pgate 1
    mos p [expr {$x0 + 3.0}] [expr {$y_p2 - 3.0}] 3.0 0.15 4 1 [alternate 4 $y_rp 0 $y_po 1] $y_pgate 1
    r m2 [expr {$x0 + 0.2}] [expr {$y_pgate - 0.2}] [expr {$x0 + 2.35}] [expr {$y_pgate + 0.2}]
    r m2 [expr {$x0 + 2.9}] [expr {$y_pgate - 0.2}] [expr {$x0 + 5.05}] [expr {$y_pgate + 0.2}]

    # start switches: n0..n3 held low through enb, n4..n7 high through en
    set ends [list [list $y_po 1] [list [expr {$y_vdd1 + 0.3}] 0]]
    if {$high} {
        mos p [expr {$x0 + $xs}] [expr {$y_p2 - 0.42}] 0.42 1.0 1 1 $ends $y_pgate 1
        r m2 [expr {$x0 + $xs}] [expr {$y_pgate - 0.2}] [expr {$x0 + $xs + 0.5}] [expr {$y_pgate + 0.2}]
        m2m4 [expr {$x0 + $x_start}] $y_pgate
        r m4 [expr {$x0 + $x_start - 0.15}] $bus_bottom [expr {$x0 + $x_start + 0.15}] $y_pgate
        via3 [expr {$x0 + $x_start}] [track en]
    } else {
        mos p [expr {$x0 + $xs}] [expr {$y_p2 - 0.42}] 0.42 1.0 1 1 $ends [expr {$y_vdd1 + 0.3}] 0
    }
    set ends [list [list $y_no 1] [list [expr {$y_vss2 - 0.3}] 0]]
    if {$high} {
        mos n [expr {$x0 + $xs}] $y_n2 0.42 1.0 1 -1 $ends [expr {$y_vss2 - 0.3}] 0
    } else {
        mos n [expr {$x0 + $xs}] $y_n2 0.42 1.0 1 -1 $ends $y_ngate 1
        r m2 [expr {$x0 + $xs}] [expr {$y_ngate - 0.2}] [expr {$x0 + $xs + 0.5}] [expr {$y_ngate + 0.2}]
        m2m4 [expr {$x0 + $x_start}] $y_ngate
        r m4 [expr {$x0 + $x_start - 0.15}] $y_ngate [expr {$x0 + $x_start + 0.15}] $bus_top
        via3 [expr {$x0 + $x_start}] [track enb]
    }

    # output straps and their bus tap
    r m2 [expr {$x0 + 0.2}] [expr {$y_po - 0.2}] [expr {$x0 + $xs + 1.6}] [expr {$y_po + 0.2}]
    r m2 [expr {$x0 + 0.2}] [expr {$y_no - 0.2}] [expr {$x0 + $xs + 1.6}] [expr {$y_no + 0.2}]
    r m2 [expr {$x0 + $x_o - 0.15}] $y_no [expr {$x0 + $x_o + 0.15}] $y_po
    via2 [expr {$x0 + $x_o}] [track $out]

    # inverter and assist nmos, sources to rn, drains to the output
    mos n [expr {$x0 + 0.3}] $y_n2 3.6 0.15 2 -1 [alternate 2 $y_rn 0 $y_no 1] $y_ngate 1
    mos n [expr {$x0 + 3.0}] $y_n2 2.0 0.15 2 -1 [alternate 2 $y_rn 0 $y_no 1] $y_ngate 1
    r m2 [expr {$x0 + 0.2}] [expr {$y_ngate - 0.2}] [expr {$x0 + 1.77}] [expr {$y_ngate + 0.2}]
    r m2 [expr {$x0 + 2.9}] [expr {$y_ngate - 0.2}] [expr {$x0 + 4.47}] [expr {$y_ngate + 0.2}]

    # gate risers across the bus, every node crossing it in the same way
    foreach {x net} [list $x_i $in_main $x_q $in_assist] {
        m2m4 [expr {$x0 + $x}] $y_pgate
        m2m4 [expr {$x0 + $x}] $y_ngate
        r m4 [expr {$x0 + $x - 0.15}] $y_ngate [expr {$x0 + $x + 0.15}] $y_pgate
        via3 [expr {$x0 + $x}] [track $net]
    }

    # starving nmos half: sources into vss, drains to rn
    mos n [expr {$x0 + 0.3}] [expr {$y_n1 + 8.5 - $n_w}] $n_w 1.0 $n_nf -1 [alternate $n_nf [expr {$y_vss2 - 0.3}] 0 $y_rn 0] $y_vng 1

    # rp and rn gathered on metal1, then up to the straps that join the stage's halves
    foreach y [list $y_rp $y_rn] {
        r m1 [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$x0 + $xs - 0.6}] [expr {$y + 0.13}]
        foreach x {3.0 6.5 10.0} {
            via1 [expr {$x0 + $x}] $y
        }
    }

    # well and substrate taps beside the output straps, tied through the start switches' sources
    r nsd [expr {$x0 + 0.2}] [expr {$y_po + 0.35}] [expr {$x0 + $xs + 1.7}] [expr {$y_po + 0.7}]
    r nsc [expr {$x0 + 0.35}] [expr {$y_po + 0.44}] [expr {$x0 + $xs + 1.55}] [expr {$y_po + 0.61}]
    r li [expr {$x0 + 0.27}] [expr {$y_po + 0.44}] [expr {$x0 + $xs + 1.63}] [expr {$y_po + 0.61}]
    r mcon [expr {$x0 + $xs + 1.35}] [expr {$y_po + 0.44}] [expr {$x0 + $xs + 1.52}] [expr {$y_po + 0.61}]
    r m1 [expr {$x0 + $xs + 1.32}] [expr {$y_po + 0.38}] [expr {$x0 + $xs + 1.58}] $y_p2
    r psd [expr {$x0 + 0.2}] [expr {$y_no + 0.5}] [expr {$x0 + $xs + 1.7}] [expr {$y_no + 0.85}]
    r psc [expr {$x0 + 0.35}] [expr {$y_no + 0.59}] [expr {$x0 + $xs + 1.55}] [expr {$y_no + 0.76}]
    r li [expr {$x0 + 0.27}] [expr {$y_no + 0.59}] [expr {$x0 + $xs + 1.63}] [expr {$y_no + 0.76}]
    r mcon [expr {$x0 + $xs + 1.35}] [expr {$y_no + 0.59}] [expr {$x0 + $xs + 1.52}] [expr {$y_no + 0.76}]
    r m1 [expr {$x0 + $xs + 1.32}] $y_n2 [expr {$x0 + $xs + 1.58}] [expr {$y_no + 0.82}]

    # bank: switches under the vss rail, their capacitors in two rows below the control lines
    set right {0 0 0}
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex $bank $k] side width fingers xsw row xc
        set xsw [expr {$x0 + $xsw}]
        set px [expr {$x0 + $xc}]
        set ends [alternate $fingers [expr {$y_vss2 - 0.3}] 0 $y_stack 1]
        mos n $xsw $y_sw $width 0.15 $fingers -1 $ends [lindex $y_b $k] 1
        if {$row == 1} {
            set yland $y_stack
            set ymim $y_mim
            set ytop $y_top
        } else {
            set yland $y_land
            set ymim $y_mim2
            set ytop $y_top2
        }
        for {set i 1} {$i <= $fingers} {incr i 2} {
            set xd [expr {$xsw + $i * 0.44 + 0.145}]
            r m2 [expr {$xd - 0.15}] $yland [expr {$xd + 0.15}] $y_stack
            via2 $xd $yland
        }
        r m3 $px [expr {$ymim - $side - 0.14}] [expr {$px + $side + 0.28}] [expr {$yland + 0.2}]
        r mimcap [expr {$px + 0.14}] [expr {$ymim - $side}] [expr {$px + 0.14 + $side}] $ymim
        set cx [expr {$px + 0.14 + $side / 2.0}]
        r mimcc [expr {$cx - 0.16}] [expr {$ytop - 0.16}] [expr {$cx + 0.16}] [expr {$ytop + 0.16}]
        lset right $row [expr {max([lindex $right $row], $px + $side + 0.28)}]
    }
    r m4 [expr {$x0 + 0.3}] [expr {$y_top - 0.2}] [lindex $right 1] [expr {$y_top + 0.2}]
    r m4 [expr {$x0 + 0.3}] [expr {$y_top2 - 0.2}] [lindex $right 2] [expr {$y_top2 + 0.2}]
    m2m4 [expr {$x0 + $x_bank}] $y_no
    r m4 [expr {$x0 + $x_bank - 0.15}] $y_top2 [expr {$x0 + $x_bank + 0.15}] $y_no
}

# rp and rn shared by the two halves of a stage
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {2 * $k * $slice}]
    r m2 [expr {$x0 + 0.2}] [expr {$y_rp - 0.2}] [expr {$x0 + $slice + $xs - 0.6}] [expr {$y_rp + 0.2}]
    r m2 [expr {$x0 + 0.2}] [expr {$y_rn - 0.2}] [expr {$x0 + $slice + $xs - 0.6}] [expr {$y_rn + 0.2}]
}

# enable: vpg pulled up and vng down while en is low
mos p -5.0 [expr {$y_p2 - 0.84}] 0.84 0.15 1 1 [list [list $y_po 1] [list [expr {$y_vdd1 + 0.3}] 0]] $y_pgate 1
mos p -3.0 [expr {$y_p2 - 1.0}] 1.0 0.15 1 1 [list [list $y_po 1] [list [expr {$y_vdd1 + 0.3}] 0]] $y_pgate 1
r m2 -5.2 [expr {$y_pgate - 0.2}] -1.1 [expr {$y_pgate + 0.2}]
via2 -1.3 $y_pgate
r m3 -1.47 [track en] -1.13 $y_pgate
r m2 -5.7 [expr {$y_po - 0.2}] -4.7 [expr {$y_po + 0.2}]
m2m4 -5.5 $y_po
m2m4 -5.5 $y_vpg
r m4 -5.65 $y_po -5.35 $y_vpg
mos n -3.0 $y_n2 0.42 0.15 1 -1 [list [list $y_no 1] [list [expr {$y_vss2 - 0.3}] 0]] $y_ngate 1
mos n -5.0 $y_n2 0.42 0.15 1 1 [list [list $y_vng 1] [list [expr {$y_vss2 - 0.3}] 0]] $y_no 1
r m2 -3.03 $y_no -2.68 $y_po
via2 -2.855 [track enb]
r m2 -5.0 [expr {$y_no - 0.2}] -2.68 [expr {$y_no + 0.2}]
r m2 -3.8 [expr {$y_ngate - 0.2}] -2.7 [expr {$y_ngate + 0.2}]
m2m4 -3.8 $y_ngate
r m4 -3.95 $y_ngate -3.65 [track en]
via3 -3.8 [track en]

# rails, taps, wells and control lines
r m1 $xleft $y_vdd1 $xright $y_vdd2
r nsd [expr {$xleft + 0.2}] [expr {$y_vdd1 + 0.3}] [expr {$xright - 0.2}] [expr {$y_vdd2 - 0.3}]
set yc [expr {($y_vdd1 + $y_vdd2) / 2.0}]
r nsc [expr {$xleft + 0.35}] [expr {$yc - 0.085}] [expr {$xright - 0.35}] [expr {$yc + 0.085}]
r li [expr {$xleft + 0.27}] [expr {$yc - 0.085}] [expr {$xright - 0.27}] [expr {$yc + 0.085}]
r mcon [expr {$xleft + 0.35}] [expr {$yc - 0.085}] [expr {$xright - 0.35}] [expr {$yc + 0.085}]
r nwell $xleft [expr {$y_po + 0.1}] $xright [expr {$y_vdd2 + 0.1}]
r m1 $xleft $y_vss1 $xright $y_vss2
r psd [expr {$xleft + 0.2}] [expr {$y_vss1 + 0.3}] [expr {$xright - 0.2}] [expr {$y_vss2 - 0.3}]
set yc [expr {($y_vss1 + $y_vss2) / 2.0}]
r psc [expr {$xleft + 0.35}] [expr {$yc - 0.085}] [expr {$xright - 0.35}] [expr {$yc + 0.085}]
r li [expr {$xleft + 0.27}] [expr {$yc - 0.085}] [expr {$xright - 0.27}] [expr {$yc + 0.085}]
r mcon [expr {$xleft + 0.35}] [expr {$yc - 0.085}] [expr {$xright - 0.35}] [expr {$yc + 0.085}]
r m2 $xleft [expr {$y_vpg - 0.2}] $xright [expr {$y_vpg + 0.2}]
r m2 $xleft [expr {$y_vng - 0.2}] $xright [expr {$y_vng + 0.2}]
foreach y $y_b {
    r m2 $xleft [expr {$y - 0.2}] $xright [expr {$y + 0.2}]
}

# ports, labelled on metal in the top cell
label_on vdd m1 $xleft $y_vdd1 [expr {$xleft + 1}] $y_vdd2
label_on vss m1 $xleft $y_vss1 [expr {$xleft + 1}] $y_vss2
label_on en m3 $xleft [expr {[track en] - 0.17}] [expr {$xleft + 1}] [expr {[track en] + 0.17}]
label_on vpg m2 $xleft [expr {$y_vpg - 0.2}] [expr {$xleft + 1}] [expr {$y_vpg + 0.2}]
label_on vng m2 $xleft [expr {$y_vng - 0.2}] [expr {$xleft + 1}] [expr {$y_vng + 0.2}]
for {set k 0} {$k < 5} {incr k} {
    set y [lindex $y_b $k]
    label_on b$k m2 $xleft [expr {$y - 0.2}] [expr {$xleft + 1}] [expr {$y + 0.2}]
}
foreach net $nodes {
    set y [track $net]
    label_on $net m3 [expr {$xright - 1}] [expr {$y - 0.17}] $xright [expr {$y + 0.17}]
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
