# =============================================================================
# leerx_core.tcl    Magic drawing of the leerx core
# =============================================================================

# =============================================================================
# Device sizes, from the schematics
# =============================================================================

# slice (leerx_slice.sch)
set slice_m1_w       1.75   ;# input nfet finger
set slice_m1_nf      8
set slice_m2_w       3.5    ;# nfet cascode finger
set slice_m2_nf      4
set slice_m3_w       5      ;# pfet cascode finger
set slice_m3_nf      8
set slice_m4_w       5      ;# input pfet finger
set slice_m4_nf      8
set slice_m5_w       1      ;# vcn pass pfet
set slice_m6_w       1      ;# cn pull-down
set slice_m7_w       1      ;# vcp pass nfet
set slice_m8_w       1      ;# cp pull-up
set slice_m9_w       0.42   ;# enable inverter nfet
set slice_m10_w      0.84   ;# enable inverter pfet
set slice_l          0.15
set slice_c_w        10     ;# cascode gate decoupling
set slice_c_l        10

# common gate (leerx_cg.sch)
set cg_n_w           0.84   ;# nfet unit, M0 M1 M3
set cg_n_l           0.3
set cg_n_units       40     ;# M3
set cg_p_w           2      ;# pfet unit, M2 M4
set cg_p_l           0.15
set cg_p_units       48     ;# M4
set cg_r_l           27.7   ;# source strip, R1 R2
set cg_r_units       48     ;# R1
set cg_c1_w          27     ;# rfin to psrc
set cg_c1_l          27
set cg_c2_w          40     ;# ibcg hold
set cg_c2_l          40
set cg_c3_w          40     ;# pbias hold
set cg_c3_l          40

# input coupling and gate bias (leerx_core.spice)
set front_cin_w      32     ;# rfin to gn
set front_cin_l      32
set front_cip_w      50     ;# rfin to gp
set front_cip_l      50
set front_rg_l       18.3   ;# gate bias strip

# RF TIA
set tia_m1_w      24      ;# input nfet, lvt
set tia_m1_l      0.15
set tia_m1_nf     6
set tia_m2_w      105     ;# current source pfet
set tia_m2_l      0.15
set tia_m2_nf     20
set tia_m3_w      80      ;# lp switch nfet, lvt
set tia_m3_l      0.15
set tia_m3_nf     16
set tia_m4_w      80      ;# lp switch pfet
set tia_m4_l      0.15
set tia_m4_nf     16
set tia_m5_w      0.42    ;# lp inverter nfet
set tia_m5_l      0.15
set tia_m6_w      0.84    ;# lp inverter pfet
set tia_m6_l      0.15
set tia_m7_w      3.36    ;# ibcg mirror, four units of 0.84
set tia_m7_l      0.3
set tia_m7_nf     4
set tia_m8_w      5.8     ;# pfet bias diode
set tia_m8_l      0.15
set tia_r1_l      1.15    ;# feedback, lp = 1
set tia_r2_l      1.27    ;# feedback in series with the switch
set tia_r3_l      18.3    ;# pfet gate feed
set tia_c1_w      32      ;# pfet gate coupling
set tia_c1_l      32

# core bias and range decode
set bias_mb1_w    2       ;# ibcs diode, two units of 1
set bias_mb1_nf   2
set bias_mb2_w    9       ;# vbp source, nine units of 1
set bias_mb2_nf   9
set bias_mb_l     0.15
set bias_mbp_w    5       ;# replica pfets MB3 to MB6
set bias_mbn_w    1.75    ;# replica nfets MB7, MB8
set bias_mbc_w    0.42    ;# cascode mirror nfets MB9, MB10
set bias_mbc_l    1.6
set bias_mb11_w   0.84    ;# vcp diode pfet
set bias_ml1_w    0.42    ;# decode inverter
set bias_ml2_w    0.84
set bias_cap_w    20      ;# bias decoupling MIM caps
set bias_cap_l    20

# CG trim
set back_rfb_l    0.85

# =============================================================================
# Slice row, common gate and input coupling
# =============================================================================

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc front_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc front_rect {layer x1 y1 x2 y2} {
    box [front_snap $x1]um [front_snap $y1]um [front_snap $x2]um [front_snap $y2]um
    paint $layer
}

proc front_crect {layer x y width height} {
    front_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Metal pads go down before the cut, since paint over a contact can split it.
proc front_mcon {x y} {
    front_crect m1 $x $y 0.29 0.29
    front_crect mcon $x $y 0.17 0.17
}

proc front_via1 {x y {m1dir v} {m2dir h}} {
    if {$m1dir eq "v"} {front_crect m1 $x $y 0.26 0.32} else {front_crect m1 $x $y 0.32 0.26}
    if {$m2dir eq "v"} {front_crect m2 $x $y 0.26 0.32} else {front_crect m2 $x $y 0.32 0.26}
    front_crect via1 $x $y 0.26 0.26
}

proc front_via2 {x y {m2dir h}} {
    if {$m2dir eq "v"} {front_crect m2 $x $y 0.28 0.37} else {front_crect m2 $x $y 0.37 0.28}
    front_crect m3 $x $y 0.33 0.33
    front_crect via2 $x $y 0.28 0.28
}

proc front_via3 {x y {m3dir h}} {
    if {$m3dir eq "v"} {front_crect m3 $x $y 0.32 0.38} else {front_crect m3 $x $y 0.38 0.32}
    front_crect m4 $x $y 0.33 0.33
    front_crect via3 $x $y 0.32 0.32
}

# li ring to m1 and m2, cuts kept apart along the ring side
proc front_tie {x y dx dy} {
    front_rect m1 [expr {min($x, $x + $dx) - 0.16}] [expr {min($y, $y + $dy) - 0.16}] \
        [expr {max($x, $x + $dx) + 0.16}] [expr {max($y, $y + $dy) + 0.16}]
    front_crect mcon [expr {$x + $dx}] [expr {$y + $dy}] 0.17 0.17
    front_via1 $x $y
}

# p-tap guard ring on the centre line x1 y1 x2 y2, with m1 over the sides
# named in m1sides (bottom, left, right, top)
proc front_ring {x1 y1 x2 y2 {m1sides {}}} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        front_rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        front_rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        front_rect psc [expr {$a + 0.395}] [expr {$b - 0.085}] [expr {$c - 0.395}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        front_rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        front_rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        front_rect psc [expr {$a - 0.085}] [expr {$b + 0.395}] [expr {$c + 0.085}] [expr {$d - 0.395}]
    }
    foreach side $m1sides {
        switch $side {
            bottom {set box [list [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1]}
            top    {set box [list [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2]}
            left   {set box [list $x1 [expr {$y1 + 0.4}] $x1 [expr {$y2 - 0.4}]]}
            right  {set box [list $x2 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]]}
        }
        lassign $box a b c d
        front_rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        front_rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

proc front_label {name layer x1 y1 x2 y2} {
    box [front_snap $x1]um [front_snap $y1]um [front_snap $x2]um [front_snap $y2]um
    label $name c $layer
    port make
}

# The generators draw at the origin of the edit cell, so each device is drawn
# in a scratch cell, placed, and flattened into the cell being built.
set front_device_count 0

proc front_device {type x y params} {
    global front_device_count
    set target [cellname list self]
    incr front_device_count
    set scratch front_device_$front_device_count
    load $scratch
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    load $target
    getcell $scratch child 0 0 parent [front_snap $x]um [front_snap $y]um
    flatten -doinplace
    select clear
    cellname delete $scratch
}

# -----------------------------------------------------------------------------
# Generator geometry
# -----------------------------------------------------------------------------

# Offsets are those of the kit generators for L 0.15 and 0.3 with a guard
# ring: contact pitch, gate contact row and ring centre line.
proc front_pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {set l 0.185}
    return [expr {$l + 0.29}]
}

proc front_sd {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * [front_pitch $l $nf]}]
}

proc front_finger {x l nf j} {
    return [expr {$x + ($j - ($nf - 1) / 2.0) * [front_pitch $l $nf]}]
}

proc front_pad {type w} {
    if {$type eq "p"} {return [expr {$w / 2.0 + 0.32}]}
    return [expr {$w / 2.0 + 0.275}]
}

proc front_ringx {l nf} {
    return [expr {$nf / 2.0 * [front_pitch $l $nf] + 0.57}]
}

proc front_ringy {type w} {
    if {$type eq "p"} {return [expr {$w / 2.0 + 0.83}]}
    return [expr {$w / 2.0 + 0.785}]
}

# Multi-finger device at L 0.15, both source/drain sets on m2 bars and the
# alternating gate contacts joined by two m1 bars and a connector over the
# right ring side.  Returns the connector x.
proc front_fingers {type x y w nf evenbar oddbar evenspan oddspan} {
    set l 0.15
    set gen sky130_fd_pr__nfet_01v8
    if {$type eq "p"} {set gen sky130_fd_pr__pfet_01v8}
    front_device $gen $x $y [list w $w l $l nf $nf]

    # source and drain bars
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [front_sd $x $l $nf $i]
        if {$i % 2 == 0} {front_via1 $sx [expr {$y + $evenbar}]} else {front_via1 $sx [expr {$y + $oddbar}]}
    }
    front_rect m2 [lindex $evenspan 0] [expr {$y + $evenbar - 0.15}] [lindex $evenspan 1] [expr {$y + $evenbar + 0.15}]
    front_rect m2 [lindex $oddspan 0] [expr {$y + $oddbar - 0.15}] [lindex $oddspan 1] [expr {$y + $oddbar + 0.15}]

    # gate bars and connector
    set pad [front_pad $type $w]
    set connect [expr {$x + [front_ringx $l $nf]}]
    set left_bottom [expr {[front_finger $x $l $nf 0] - 0.145}]
    set left_top [expr {[front_finger $x $l $nf 1] - 0.145}]
    front_rect m1 $left_bottom [expr {$y - $pad - 0.205}] [expr {$connect + 0.15}] [expr {$y - $pad + 0.115}]
    front_rect m1 $left_top [expr {$y + $pad - 0.115}] [expr {$connect + 0.15}] [expr {$y + $pad + 0.115}]
    front_rect m1 [expr {$connect - 0.15}] [expr {$y - $pad - 0.205}] [expr {$connect + 0.15}] [expr {$y + $pad + 0.115}]
    return $connect
}

# Single-finger device.  Both gate contacts are enlarged to clear the m1
# minimum area, since often only one of them is wired.
proc front_single {type x y w} {
    set gen sky130_fd_pr__nfet_01v8
    if {$type eq "p"} {set gen sky130_fd_pr__pfet_01v8}
    front_device $gen $x $y [list w $w l 0.15 nf 1]
    set pad [front_pad $type $w]
    front_rect m1 [expr {$x - 0.145}] [expr {$y + $pad - 0.115}] [expr {$x + 0.145}] [expr {$y + $pad + 0.185}]
    front_rect m1 [expr {$x - 0.145}] [expr {$y - $pad - 0.185}] [expr {$x + 0.145}] [expr {$y - $pad + 0.115}]
}

# -----------------------------------------------------------------------------
# Slice
# -----------------------------------------------------------------------------

# The slice is a column of fixed pitch.  Every shared net is an m2 bus across
# the full width, so slices placed side by side join without wiring.  The
# pitch keeps each C2 bottom plate (cp, a net of its own) 1.34 um from the
# cap layer of the next slice.
set slice_width      13.0
set slice_height     26.3

# Centre lines of the four big devices in a slice.  The nfet wells abut, the
# pfet wells are joined by a fill, and the pfets sit 0.6 um above the nfets.
proc front_slice_rows {} {
    global slice_m1_w slice_m2_w slice_m3_w slice_m4_w
    set y1 3.26
    set y2 [expr {$y1 + [front_ringy n $slice_m1_w] + 0.265 + [front_ringy n $slice_m2_w] + 0.265}]
    set y3 [expr {$y2 + [front_ringy n $slice_m2_w] + 0.265 + 0.6 + [front_ringy p $slice_m3_w] + 0.265}]
    set y4 [expr {$y3 + [front_ringy p $slice_m3_w] + [front_ringy p $slice_m4_w] + 0.73}]
    return [list $y1 $y2 $y3 $y4]
}

# Heights of the m2 buses in a slice
proc front_slice_buses {} {
    global slice_m1_w slice_m4_w
    lassign [front_slice_rows] y1 y2 y3 y4
    return [dict create \
        vss  [expr {$y1 - 0.44}] \
        gn   [expr {$y1 - [front_pad n $slice_m1_w] - 0.045}] \
        vcp  5.6 \
        out  [expr {$y3 - 1.25}] \
        vcn  17.5 \
        gp   [expr {$y4 - [front_pad p $slice_m4_w] - 0.045}] \
        vdd  [expr {$y4 + [front_ringy p $slice_m4_w]}]]
}

# Cascode gate track: a metal1 riser at x joined on metal2 to the switch
# drains at xd (stub and high rows) and to the cascode gate connector.
proc front_gate_track {x xd stub high gate ygate} {
    front_rect m1 [expr {$x - 0.15}] [expr {$stub - 0.16}] [expr {$x + 0.15}] [expr {$high + 0.16}]
    foreach y [list $stub $high] {
        front_via1 [expr {$xd + 0.22}] $y v v
        front_rect m2 [expr {$xd + 0.09}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        front_via1 $x $y
    }
    front_via1 $gate $ygate
    front_rect m2 [expr {$gate - 0.16}] [expr {$ygate - 0.13}] [expr {$x + 0.16}] [expr {$ygate + 0.13}]
    front_via1 $x $ygate
}

proc draw_slice {} {
    global slice_width slice_height slice_l slice_c_w slice_c_l
    global slice_m1_w slice_m2_w slice_m3_w slice_m4_w slice_m5_w
    global slice_m6_w slice_m7_w slice_m8_w slice_m9_w slice_m10_w
    global slice_m1_nf slice_m2_nf slice_m3_nf slice_m4_nf
    load leerx_slice
    set width $slice_width

    # big devices, one column
    set x 3.0
    lassign [front_slice_rows] y1 y2 y3 y4
    set buses [front_slice_buses]
    set rail [dict get $buses vdd]
    set riser 6.1

    set sd1 [front_sd $x $slice_l $slice_m1_nf 1]
    set sd0 [front_sd $x $slice_l $slice_m1_nf 0]
    set sdn [front_sd $x $slice_l $slice_m1_nf $slice_m1_nf]
    front_fingers n $x $y1 $slice_m1_w $slice_m1_nf -0.44 0.44 [list 0 $width] \
        [list [expr {$sd1 - 0.16}] [expr {$riser + 0.16}]]
    set sd0_2 [front_sd $x $slice_l $slice_m2_nf 0]
    set sd1_2 [front_sd $x $slice_l $slice_m2_nf 1]
    set gate2 [front_fingers n $x $y2 $slice_m2_w $slice_m2_nf -0.9 0.9 \
        [list [expr {$sd0_2 - 0.16}] [expr {$riser + 0.16}]] \
        [list [expr {$sd1_2 - 0.16}] [expr {$riser + 0.16}]]]
    set gate3 [front_fingers p $x $y3 $slice_m3_w $slice_m3_nf 1.25 -1.25 \
        [list [expr {$sd0 - 0.16}] [expr {$riser + 0.16}]] [list 0 $width]]
    front_fingers p $x $y4 $slice_m4_w $slice_m4_nf 1.25 -1.25 \
        [list 0.36 [expr {$sdn + 0.16}]] [list [expr {$sd1 - 0.16}] [expr {$riser + 0.16}]]

    # gate buses on the bottom gate bars
    set gn [dict get $buses gn]
    set gp [dict get $buses gp]
    front_rect m2 0 [expr {$gn - 0.145}] $width [expr {$gn + 0.145}]
    front_rect m2 0 [expr {$gp - 0.145}] $width [expr {$gp + 0.145}]
    for {set j 0} {$j < $slice_m1_nf} {incr j 2} {
        front_via1 [front_finger $x $slice_l $slice_m1_nf $j] $gn
        front_via1 [front_finger $x $slice_l $slice_m4_nf $j] $gp
    }
    set gate1 [expr {$x + [front_ringx $slice_l $slice_m1_nf]}]
    front_via1 $gate1 $gn
    front_via1 $gate1 $gp

    # source risers between the stacked devices
    front_rect m1 [expr {$riser - 0.15}] [expr {$y1 + 0.28}] [expr {$riser + 0.15}] [expr {$y2 - 0.74}]
    front_via1 $riser [expr {$y1 + 0.44}]
    front_via1 $riser [expr {$y2 - 0.9}]
    front_rect m1 [expr {$riser - 0.15}] [expr {$y2 + 0.74}] [expr {$riser + 0.15}] [expr {$y3 - 1.09}]
    front_via1 $riser [expr {$y2 + 0.9}]
    front_via1 $riser [expr {$y3 - 1.25}]
    front_rect m1 [expr {$riser - 0.15}] [expr {$y3 + 1.09}] [expr {$riser + 0.15}] [expr {$y4 - 1.09}]
    front_via1 $riser [expr {$y3 + 1.25}]
    front_via1 $riser [expr {$y4 - 1.25}]

    # supply spines over the left ring sides
    set spine [expr {$x - [front_ringx $slice_l $slice_m1_nf]}]
    set vss [dict get $buses vss]
    front_rect m1 [expr {$spine - 0.15}] [expr {$vss - 0.58}] [expr {$spine + 0.15}] [expr {$y2 - 1.325}]
    front_tie $spine $vss 0 -0.42
    set ring2 [expr {$x - [front_ringx $slice_l $slice_m2_nf]}]
    front_rect m1 [expr {$spine - 0.15}] [expr {$y2 - 1.645}] [expr {$ring2 + 0.16}] [expr {$y2 - 1.325}]
    front_mcon $ring2 [expr {$y2 - 1.485}]
    front_rect m1 [expr {$spine - 0.15}] [expr {$y3 - 0.38}] [expr {$spine + 0.15}] [expr {$rail + 0.16}]
    front_mcon $spine [expr {$y3 + 0.52}]
    front_mcon $spine [expr {$y4 + 0.53}]
    front_via1 $spine [expr {$y4 + 1.25}]
    front_via1 $spine $rail
    front_rect m2 0 [expr {$rail - 0.15}] $width [expr {$rail + 0.15}]

    # full-width buses for the cascode gate bias
    set vcp [dict get $buses vcp]
    set vcn [dict get $buses vcn]
    front_rect m2 0 [expr {$vcp - 0.15}] $width [expr {$vcp + 0.15}]
    front_rect m2 0 [expr {$vcn - 0.15}] $width [expr {$vcn + 0.15}]

    # switches, two columns of single-finger devices sharing ring sides
    set xp 7.6
    set xq 10.3
    set low [expr {$vss + [front_ringy n $slice_m6_w]}]
    set high [expr {$rail - [front_ringy p $slice_m5_w]}]
    set m9y [expr {$low + [front_ringy n $slice_m7_w] + [front_ringy n $slice_m9_w]}]
    set m10y [expr {$high - [front_ringy p $slice_m8_w] - [front_ringy p $slice_m10_w]}]
    front_single n $xp $low $slice_m6_w
    front_single n $xq $low $slice_m7_w
    front_single n $xq $m9y $slice_m9_w
    front_single p $xp $high $slice_m5_w
    front_single p $xq $high $slice_m8_w
    front_single p $xq $m10y $slice_m10_w
    set ringp [expr {$xp - 0.79}]
    set ringq [expr {$xq - 0.79}]
    set ringr [expr {$xq + 0.79}]
    set cn [expr {$xp + 0.79}]
    set cp 11.75
    set stub [expr {$low - 0.205}]

    # switch supply ties
    front_tie $ringp $vss 0 0.38
    front_tie $ringq $vss 0 0.38
    front_tie $ringp $rail 0 -0.4
    front_tie $ringq $rail 0 -0.4
    front_rect m1 [expr {$ringp - 0.15}] [expr {$low - 0.15}] [expr {$xp - 0.22}] [expr {$low + 0.15}]
    front_mcon $ringp $low
    front_rect m1 [expr {$xq + 0.22}] [expr {$m9y - 0.15}] [expr {$ringr + 0.15}] [expr {$m9y + 0.15}]
    front_mcon $ringr $m9y
    front_rect m1 [expr {$xq + 0.22}] [expr {$m10y - 0.15}] [expr {$ringr + 0.15}] [expr {$m10y + 0.15}]
    front_mcon $ringr $m10y
    front_rect m1 [expr {$ringq - 0.15}] [expr {$high - 0.15}] [expr {$xq - 0.22}] [expr {$high + 0.15}]
    front_mcon $ringq $high
    front_rect m1 [expr {$ringq - 0.15}] [expr {$high - 0.15}] [expr {$ringq + 0.15}] [expr {$rail + 0.16}]

    # cn and cp tracks
    set cngate 10.0
    set cpgate 15.0
    front_gate_track $cn $xp $stub $high $gate2 $cngate
    front_gate_track $cp $xq $stub $high $gate3 $cpgate

    # vcp and vcn taps
    set tap 9.0
    front_via1 [expr {$xq - 0.22}] $stub v v
    front_rect m2 [expr {$tap - 0.16}] [expr {$stub - 0.13}] [expr {$xq - 0.09}] [expr {$stub + 0.13}]
    front_via1 $tap $stub
    front_rect m1 [expr {$tap - 0.15}] [expr {$stub - 0.16}] [expr {$tap + 0.15}] [expr {$vcp + 0.16}]
    front_via1 $tap $vcp
    front_via1 [expr {$xp - 0.22}] $high v v
    front_rect m2 [expr {$ringp - 0.16}] [expr {$high - 0.13}] [expr {$xp - 0.09}] [expr {$high + 0.13}]
    front_via1 $ringp $high
    front_rect m1 [expr {$ringp - 0.15}] [expr {$vcn - 0.16}] [expr {$ringp + 0.15}] [expr {$high + 0.16}]
    front_via1 $ringp $vcn

    # enb, from the inverter drains to the gates of M5 and M6
    set padn [front_pad n $slice_m6_w]
    set padp [front_pad p $slice_m5_w]
    front_rect m1 [expr {$xp - 0.15}] [expr {$low + $padn - 0.115}] [expr {$xp + 0.15}] [expr {$high - $padp + 0.115}]
    foreach y [list $m9y $m10y] {
        front_via1 [expr {$xq - 0.22}] $y v v
        front_rect m2 [expr {$xp - 0.16}] [expr {$y - 0.13}] [expr {$xq - 0.09}] [expr {$y + 0.13}]
        front_via1 $xp $y
    }

    # en, through the gates of column q to the top edge
    set stops [list \
        [expr {$low + $padn - 0.115}] [expr {$m9y - [front_pad n $slice_m9_w] + 0.115}] \
        [expr {$m9y + [front_pad n $slice_m9_w] - 0.115}] [expr {$m10y - [front_pad p $slice_m10_w] + 0.115}] \
        [expr {$m10y + [front_pad p $slice_m10_w] - 0.115}] [expr {$high - $padp + 0.115}] \
        [expr {$high + $padp - 0.115}] $slice_height]
    foreach {bottom top} $stops {
        front_rect m1 [expr {$xq - 0.15}] $bottom [expr {$xq + 0.15}] $top
    }

    # decoupling capacitors, bottom plates reached from the right margin
    set cx [expr {$width / 2.0}]
    set c2top [expr {$rail - 0.25 - 1.4}]
    set island [expr {$c2top - $slice_c_l - 1.4 - 0.25}]
    set c1top [expr {$island - 0.25 - 1.4}]
    set c1y [expr {$c1top - $slice_c_l / 2.0}]
    set c2y [expr {$c2top - $slice_c_l / 2.0}]
    front_device sky130_fd_pr__cap_mim_m3_1 $cx $c1y [list w $slice_c_w l $slice_c_l]
    front_device sky130_fd_pr__cap_mim_m3_1 $cx $c2y [list w $slice_c_w l $slice_c_l]
    set margin [expr {$cx + $slice_c_w / 2.0 - 0.2}]
    front_via2 $margin $vss
    front_via2 $margin $cpgate

    # C1 top plate to cn, C2 top plate to vdd, each through an m3 island
    # kept 1.4 um from the cap layer
    front_via1 $cn $island
    front_rect m2 [expr {$cn - 0.69}] [expr {$island - 0.14}] [expr {$cn + 0.16}] [expr {$island + 0.14}]
    front_via2 [expr {$cn - 0.5}] $island
    front_rect m3 [expr {$cn - 1.24}] [expr {$island - 0.25}] [expr {$cn - 0.24}] [expr {$island + 0.25}]
    front_via3 [expr {$cn - 1.0}] $island
    front_rect m4 [expr {$cn - 1.17}] [expr {$c1top - 0.195}] [expr {$cn - 0.83}] [expr {$island + 0.165}]
    front_via2 [expr {$x - 0.3}] $rail
    front_rect m3 [expr {$x - 0.55}] [expr {$rail - 0.25}] [expr {$x + 0.55}] [expr {$rail + 0.25}]
    front_via3 [expr {$x + 0.3}] $rail
    front_rect m4 [expr {$x + 0.13}] [expr {$c2top - 0.195}] [expr {$x + 0.47}] [expr {$rail + 0.165}]

    # one well over the pfets
    set top [expr {$rail + 0.265}]
    front_rect nwell [expr {$x - 2.755}] [expr {$y3 + 3.5}] [expr {$x + 2.755}] [expr {$y4 - 3.5}]
    front_rect nwell [expr {$x + 2.7}] [expr {$high - 1.595}] [expr {$xq + 1.055}] $top
    front_rect nwell [expr {$xq - 1.055}] [expr {$m10y - 1.515}] [expr {$xq + 1.055}] $top

    # pins
    front_label vdd m2 0 [expr {$rail - 0.15}] 0.3 [expr {$rail + 0.15}]
    front_label vss m2 0 [expr {$vss - 0.15}] 0.3 [expr {$vss + 0.15}]
    front_label gn m2 0 [expr {$gn - 0.145}] 0.3 [expr {$gn + 0.145}]
    front_label gp m2 0 [expr {$gp - 0.145}] 0.3 [expr {$gp + 0.145}]
    front_label out m2 0 [expr {$y3 - 1.4}] 0.3 [expr {$y3 - 1.1}]
    front_label vcn m2 0 [expr {$vcn - 0.15}] 0.3 [expr {$vcn + 0.15}]
    front_label vcp m2 0 [expr {$vcp - 0.15}] 0.3 [expr {$vcp + 0.15}]
    front_label en m1 [expr {$xq - 0.15}] [expr {$slice_height - 0.3}] [expr {$xq + 0.15}] $slice_height
    save leerx_slice
}

# -----------------------------------------------------------------------------
# Common gate
# -----------------------------------------------------------------------------

# Eight columns, each with 6 source strips, 6 pfet units and 5 nfet units,
# so every unit of M3, M4 and R1 shares the same gradients.  The replica
# (R2, M2, M0, M1) takes the middle column.  C1 sits over the strips and C3
# to the right; C2 sits above the devices.
set cg_width         86.0
set cg_height        87.0

proc draw_cg {} {
    global cg_n_w cg_n_l cg_n_units cg_p_w cg_p_l cg_p_units cg_r_l cg_r_units
    global cg_c1_w cg_c1_l cg_c2_w cg_c2_l cg_c3_w cg_c3_l cg_width
    load leerx_cg
    set columns 8
    set pnf [expr {$cg_p_units / $columns}]
    set nnf [expr {$cg_n_units / $columns}]
    set strips [expr {$cg_r_units + 1}]
    set middle [expr {$cg_r_units / 2}]

    # source strips, one array with R2 in the middle
    set x 22.6
    set yr 17.2
    front_device sky130_fd_pr__res_high_po_0p35 $x $yr [list l $cg_r_l nx $strips]
    set low [expr {$yr - $cg_r_l / 2.0 - 1.0}]
    set high [expr {$yr + $cg_r_l / 2.0 + 1.0}]
    for {set k 0} {$k < $strips} {incr k} {
        set sx [expr {$x + ($k - $middle) * 0.83}]
        front_via1 $sx [expr {$low - 0.5}]
        front_via1 $sx [expr {$low + 0.5}]
        if {$k != $middle} {
            front_via1 $sx [expr {$high - 0.55}]
        }
        front_via1 $sx [expr {$high + 0.5}]
    }
    set first [expr {$x - $middle * 0.83}]
    set last [expr {$x + $middle * 0.83}]
    set vdd $low
    set island 59.7
    front_rect m2 0 [expr {$vdd - 0.75}] [expr {$island + 0.2}] [expr {$vdd + 0.75}]
    set psrc [expr {$high - 0.025}]
    front_rect m2 [expr {$first - 0.3}] [expr {$psrc - 0.725}] [expr {$x - 0.55}] [expr {$psrc + 0.725}]
    front_rect m2 [expr {$x + 0.55}] [expr {$psrc - 0.725}] [expr {$last + 0.3}] [expr {$psrc + 0.725}]

    # strip ring to the vss spine
    set ringx [expr {$middle * 0.83 + 0.74}]
    set spine 1.0
    foreach y {10 25} {
        front_rect m1 [expr {$spine - 0.15}] [expr {$y - 0.15}] [expr {$x - $ringx + 0.15}] [expr {$y + 0.15}]
        front_mcon [expr {$x - $ringx}] $y
    }

    # pfet row
    set yp [expr {$yr + $cg_r_l / 2.0 + 2.645 + 0.265 + 0.5 + 2.095}]
    set pcols {}
    for {set g 0} {$g < $columns} {incr g} {
        if {$g < $columns / 2} {
            lappend pcols [expr {$x - 3.53 - ($columns / 2 - 1 - $g) * 4.98}]
        } else {
            lappend pcols [expr {$x + 3.53 + ($g - $columns / 2) * 4.98}]
        }
    }
    set ppad [front_pad p $cg_p_w]
    foreach cx $pcols {
        front_fingers p $cx $yp $cg_p_w $pnf -0.5 0.5 \
            [list [expr {$cx - 1.6}] [expr {$cx + 1.6}]] [list [expr {$cx - 1.12}] [expr {$cx + 1.12}]]
        for {set i 0} {$i <= $pnf} {incr i 2} {
            set sx [front_sd $cx $cg_p_l $pnf $i]
            front_rect m2 [expr {$sx - 0.15}] [expr {$psrc - 0.7}] [expr {$sx + 0.15}] [expr {$yp - 0.35}]
        }
        front_mcon $cx [expr {$yp + [front_ringy p $cg_p_w]}]
    }
    set pleft [expr {[lindex $pcols 0] - [front_ringx $cg_p_l $pnf]}]
    set pright [expr {[lindex $pcols end] + [front_ringx $cg_p_l $pnf]}]
    front_rect nwell [expr {$pleft - 0.265}] [expr {$yp - 2.095}] [expr {$pright + 0.265}] [expr {$yp + 2.095}]
    set pbias [expr {$yp + $ppad + 0.045}]
    front_rect m1 [expr {$pleft + 0.4}] [expr {$pbias - 0.16}] [expr {$pright + 0.15}] [expr {$pbias + 0.16}]
    set outbar [expr {$yp + 0.5}]
    front_rect m2 2.5 [expr {$outbar - 0.15}] $cg_width [expr {$outbar + 0.15}]

    # replica pfet M2, diode through a bridge to its gate contact
    front_single p $x $yp $cg_p_w
    front_mcon $x [expr {$yp + [front_ringy p $cg_p_w]}]
    front_rect m1 [expr {$x + 0.105}] [expr {$yp + $cg_p_w / 2.0 - 0.06}] [expr {$x + 0.335}] [expr {$yp + $ppad + 0.115}]
    front_via1 [expr {$x - 0.22}] [expr {$yp - 0.5}] v v
    front_rect m2 [expr {$x - 0.35}] [expr {$high + 0.37}] [expr {$x - 0.09}] [expr {$yp - 0.34}]
    front_rect m2 [expr {$x - 0.35}] [expr {$high + 0.37}] [expr {$x + 0.16}] [expr {$high + 0.63}]

    # vdd rail over the pfet ring tops, spine down to the strip heads
    set rail [expr {$yp + [front_ringy p $cg_p_w]}]
    set vspine 44.5
    front_rect m1 [expr {$pleft - 0.15}] [expr {$rail - 0.145}] [expr {$vspine + 0.15}] [expr {$rail + 0.145}]
    front_rect m1 [expr {$vspine - 0.15}] [expr {$vdd - 0.16}] [expr {$vspine + 0.15}] [expr {$rail + 0.145}]
    front_via1 $vspine $vdd

    # nfet row, top gate contacts left off so the sources rise to rfin
    set ring_n 1.05
    set yn [expr {$yp + 2.095 + 0.6 + $ring_n + 0.265}]
    set ncols {}
    for {set g 0} {$g < $columns} {incr g} {
        if {$g < $columns / 2} {
            lappend ncols [expr {$x - 3.935 - ($columns / 2 - 1 - $g) * 4.98}]
        } else {
            lappend ncols [expr {$x + 3.935 + ($g - $columns / 2) * 4.98}]
        }
    }
    set diff [expr {$yn + 0.155}]
    set npad [expr {$yn - 0.54}]
    set rfin [expr {$yn + 1.55}]
    set nleft [expr {[lindex $ncols 0] - [front_ringx $cg_n_l $nnf]}]
    set nright [expr {[lindex $ncols end] + [front_ringx $cg_n_l $nnf]}]
    set half {}
    foreach cx $ncols {
        front_device sky130_fd_pr__nfet_01v8 $cx $yn [list w $cg_n_w l $cg_n_l nf $nnf topc 0]
        for {set i 0} {$i <= $nnf} {incr i} {
            set sx [front_sd $cx $cg_n_l $nnf $i]
            if {$i % 2 == 0} {
                front_rect m1 [expr {$sx - 0.115}] [expr {$diff}] [expr {$sx + 0.115}] [expr {$rfin + 0.16}]
            } else {
                front_via1 $sx $diff v v
                front_rect m2 [expr {$sx - 0.13}] [expr {$outbar - 0.13}] [expr {$sx + 0.13}] [expr {$diff + 0.13}]
            }
        }
        front_mcon $cx [expr {$yn - $ring_n}]
        front_via1 [expr {$cx - 0.6}] $rfin
        front_via2 $cx $rfin
        front_via3 [expr {$cx + 0.6}] [expr {$rfin + 0.85}]
    }
    foreach {a b} {0 3 4 7} {
        set ca [lindex $ncols $a]
        set cb [lindex $ncols $b]
        set left [expr {[front_sd $ca $cg_n_l $nnf 0] - 0.115}]
        set right [expr {[front_sd $cb $cg_n_l $nnf [expr {$nnf - 1}]] + 0.115}]
        front_rect m1 $left [expr {$rfin - 0.16}] $right [expr {$rfin + 0.16}]
        front_rect m2 $left [expr {$rfin - 0.16}] $right [expr {$rfin + 0.16}]
        set dl [expr {[front_sd $ca $cg_n_l $nnf 1] - 0.16}]
        set dr [expr {[front_sd $cb $cg_n_l $nnf $nnf] + 0.16}]
        front_rect m2 $dl [expr {$diff - 0.13}] $dr [expr {$diff + 0.13}]
    }
    set ibcg [expr {$npad - 0.045}]
    front_rect m1 1.4 [expr {$ibcg - 0.16}] [expr {$nright + 0.8}] [expr {$npad + 0.115}]
    set vss [expr {$yn - $ring_n}]
    front_rect m1 [expr {$spine - 0.15}] [expr {$vss - 0.145}] 43.71 [expr {$vss + 0.145}]
    front_rect m1 [expr {$spine - 0.15}] 0 [expr {$spine + 0.15}] [expr {$vss + 0.145}]

    # rfin on m3 and m4 over the nfet row, down the left edge as the pin
    set rtop [expr {$rfin + 2.0}]
    front_rect m3 2.45 [expr {$rfin - 0.16}] 42.5 $rtop
    front_rect m4 0 [expr {$rfin - 0.16}] 42.5 $rtop
    front_rect m4 0 33.0 2.0 $rtop

    # replica nfets M0 and M1, one two-finger device: ibcg, vss, pbias
    front_device sky130_fd_pr__nfet_01v8 $x $yn [list w $cg_n_w l $cg_n_l nf 2 topc 0]
    front_rect m1 [expr {$x - 0.705}] [expr {$ibcg - 0.16}] [expr {$x - 0.475}] $diff
    front_rect m1 [expr {$x - 0.115}] $diff [expr {$x + 0.115}] [expr {$yn + $ring_n}]
    front_mcon $x [expr {$yn + $ring_n}]
    front_mcon $x [expr {$yn - $ring_n}]
    front_via1 [expr {$x + 0.59}] $diff v v
    front_rect m2 [expr {$x + 0.46}] [expr {$pbias - 0.16}] [expr {$x + 0.72}] [expr {$diff + 0.16}]
    front_via1 [expr {$x + 0.59}] $pbias
    set pmid [expr {$yp + 2.4}]
    front_via2 [expr {$x + 0.59}] $pmid v

    # C1 over the strips: rfin on top, psrc below through a plate extension
    set c1y [expr {$psrc - 0.725 - 0.1 - $cg_c1_l / 2.0}]
    front_device sky130_fd_pr__cap_mim_m3_1 $x $c1y [list w $cg_c1_w l $cg_c1_l]
    front_rect m3 9.0 [expr {$c1y + $cg_c1_l / 2.0}] 36.0 [expr {$psrc + 0.7}]
    foreach sx {10 12 14 16 18 20 25.2 27.2 29.2 31.2 33.2 35.2} {
        front_via2 $sx $psrc
    }
    front_rect m4 10.0 [expr {$c1y + $cg_c1_l / 2.0 - 0.4}] 14.0 [expr {$rfin}]

    # C3 right of the devices: pbias below on m3, vdd on top through an island
    set c3x [expr {44.07 + $cg_c3_w / 2.0 + 0.73}]
    set c3y [expr {4.0 + $cg_c3_l / 2.0}]
    front_device sky130_fd_pr__cap_mim_m3_1 $c3x $c3y [list w $cg_c3_w l $cg_c3_l]
    front_rect m3 [expr {$x + 0.4}] [expr {$pmid - 0.15}] [expr {$c3x - $cg_c3_w / 2.0 - 0.8}] [expr {$pmid + 0.15}]
    front_via2 $island $vdd
    front_rect m3 [expr {$island - 0.25}] [expr {$vdd - 0.25}] [expr {$island + 0.85}] [expr {$vdd + 0.25}]
    front_via3 [expr {$island + 0.6}] $vdd
    front_rect m4 [expr {$island + 0.43}] [expr {$vdd - 0.165}] [expr {$island + 0.77}] 4.3

    # C2 above the devices: ibcg on top through an island, vss below
    set c2x [expr {0.47 + $cg_c2_w / 2.0 + 0.73}]
    set c2bottom [expr {$rtop + 0.64 + 0.5 + 1.4}]
    set c2y [expr {$c2bottom + $cg_c2_l / 2.0}]
    front_device sky130_fd_pr__cap_mim_m3_1 $c2x $c2y [list w $cg_c2_w l $cg_c2_l]
    set top_island [expr {$c2bottom - 1.4 - 0.25}]
    front_via1 1.55 $ibcg
    front_rect m2 1.42 $ibcg 1.68 $top_island
    front_via2 1.55 $top_island v
    front_rect m3 0.8 [expr {$top_island - 0.25}] 2.0 [expr {$top_island + 0.25}]
    front_via3 1.05 $top_island
    front_rect m4 0.885 [expr {$top_island - 0.165}] 1.215 [expr {$c2bottom + 0.3}]
    set c2margin [expr {$c2x + $cg_c2_w / 2.0 - 0.73 + 0.88}]
    set c2tap [expr {$c2bottom + 1.0}]
    front_via2 $c2margin $c2tap
    front_rect m2 [expr {$c2margin - 0.16}] [expr {$c2tap - 0.13}] 43.68 [expr {$c2tap + 0.13}]
    front_rect m2 43.42 [expr {$vss - 0.16}] 43.68 [expr {$c2tap + 0.13}]
    front_via1 43.55 $vss

    # ibcg and out leave on the right edge under C3
    front_via1 44.3 $ibcg
    front_rect m1 [expr {$nright}] [expr {$ibcg - 0.16}] 44.43 [expr {$ibcg + 0.16}]
    front_rect m2 44.14 [expr {$ibcg - 0.13}] $cg_width [expr {$ibcg + 0.13}]

    # guard ring round the devices, tied under the vss spine
    front_ring $spine 0.15 45.2 43.0
    foreach y {0.15 5.0 20.0 30.0} {
        front_mcon $spine $y
    }

    # pins
    front_label vdd m2 0 [expr {$vdd - 0.75}] 0.3 [expr {$vdd + 0.75}]
    front_label vss m1 [expr {$spine - 0.15}] 0 [expr {$spine + 0.15}] 0.3
    front_label rfin m4 0 33.0 2.0 34.0
    front_label out m2 [expr {$cg_width - 0.3}] [expr {$outbar - 0.15}] $cg_width [expr {$outbar + 0.15}]
    front_label ibcg m2 [expr {$cg_width - 0.3}] [expr {$ibcg - 0.13}] $cg_width [expr {$ibcg + 0.13}]
    save leerx_cg
}

# -----------------------------------------------------------------------------
# Front: slice row, common gate and input coupling
# -----------------------------------------------------------------------------

# Dummy with every finger, gate and source/drain on one m1 mesh, tied to its
# own ring at the connector.  Returns the connector x.
proc front_dummy {type x y w nf} {
    set l 0.15
    set gen sky130_fd_pr__nfet_01v8
    if {$type eq "p"} {set gen sky130_fd_pr__pfet_01v8}
    front_device $gen $x $y [list w $w l $l nf $nf]
    set pad [front_pad $type $w]
    set connect [expr {$x + [front_ringx $l $nf]}]
    set left [expr {[front_sd $x $l $nf 0] - 0.115}]
    front_rect m1 $left [expr {$y - $pad - 0.205}] [expr {$connect + 0.15}] [expr {$y - $pad + 0.115}]
    front_rect m1 $left [expr {$y + $pad - 0.115}] [expr {$connect + 0.15}] [expr {$y + $pad + 0.115}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [front_sd $x $l $nf $i]
        front_rect m1 [expr {$sx - 0.115}] [expr {$y - $pad}] [expr {$sx + 0.115}] [expr {$y + $pad}]
    }
    front_rect m1 [expr {$connect - 0.15}] [expr {$y - $pad - 0.205}] [expr {$connect + 0.15}] [expr {$y + $pad + 0.115}]
    front_mcon $connect $y
    return $connect
}

# Dummy column matching the four big slice devices at their finger width,
# nfets on vss and pfets on vdd.  Two fingers hold the row edge; more would
# only add devices to the extracted netlist.
proc front_dummies {x ys} {
    global slice_m1_w slice_m2_w slice_m3_w slice_m4_w
    lassign [front_slice_rows] y1 y2 y3 y4
    set nf 2
    set spine [front_dummy n $x [expr {$ys + $y1}] $slice_m1_w $nf]
    front_dummy n $x [expr {$ys + $y2}] $slice_m2_w $nf
    front_dummy p $x [expr {$ys + $y3}] $slice_m3_w $nf
    front_dummy p $x [expr {$ys + $y4}] $slice_m4_w $nf
    set rail [expr {$ys + $y4 + [front_ringy p $slice_m4_w]}]
    front_rect m1 [expr {$spine - 0.15}] [expr {$ys + $y1 - [front_pad n $slice_m1_w] - 0.205}] \
        [expr {$spine + 0.15}] [expr {$ys + $y2 + [front_pad n $slice_m2_w] + 0.115}]
    front_rect m1 [expr {$spine - 0.15}] [expr {$ys + $y3 - [front_pad p $slice_m3_w] - 0.205}] \
        [expr {$spine + 0.15}] [expr {$rail + 0.16}]
    set well [expr {[front_ringx 0.15 $nf] + 0.315}]
    front_rect nwell [expr {$x - $well}] [expr {$ys + $y3 - [front_ringy p $slice_m3_w] - 0.265}] \
        [expr {$x + $well}] [expr {$rail + 0.265}]
    front_via1 $spine [expr {$ys + [dict get [front_slice_buses] vss]}]
    front_via1 $spine $rail
    return $spine
}

proc draw_front {} {
    global slice_width slice_height slice_m1_w slice_m4_w cg_width cg_height
    global front_cin_w front_cin_l front_cip_w front_cip_l front_rg_l
    load leerx_front
    set pitch $slice_width

    # slice rows and buses, in slice coordinates
    lassign [front_slice_rows] y1 y2 y3 y4
    set buses [front_slice_buses]
    foreach name {vss gn vcp out vcn gp} {
        set $name [dict get $buses $name]
    }
    set rail [dict get $buses vdd]

    # floor plan
    set ys 3.6
    set xs 9.6
    set xend [expr {$xs + 8 * $pitch}]
    set left_dummy 6.5
    set right_dummy [expr {$xend + 1.6}]
    set ring_left 1.0
    set ring_right [expr {$right_dummy + 2.0}]
    set ring_bottom [expr {$ys - 0.6}]
    set ring_top [expr {$ys + $slice_height + 0.7}]
    set cgx 53.6
    set cgy 31.7
    set width [expr {$cgx + $cg_width}]
    set gn_drop 2.2
    set gp_drop 3.0
    set xrgn [expr {$ring_right + 1.8}]
    set xrgp [expr {$xrgn + 2.0}]
    set lpb 31.3
    set strap_low 32.3
    set strap_high 34.3

    # slice row
    for {set k 0} {$k < 8} {incr k} {
        box [front_snap [expr {$xs + $k * $pitch}]]um [front_snap $ys]um [front_snap [expr {$xs + $k * $pitch}]]um [front_snap $ys]um
        getcell leerx_slice child 0 0 parent [front_snap [expr {$xs + $k * $pitch}]]um [front_snap $ys]um
        identify slice$k
        select clear
    }

    # dummy columns
    set spine_left [front_dummies $left_dummy $ys]
    set spine_right [front_dummies $right_dummy $ys]

    # buses past the row ends
    front_rect m2 [expr {$spine_left - 0.16}] [expr {$ys + $vss - 0.15}] $xs [expr {$ys + $vss + 0.15}]
    front_rect m2 [expr {$spine_left - 0.16}] [expr {$ys + $rail - 0.15}] $xs [expr {$ys + $rail + 0.15}]
    front_rect m2 [expr {$gn_drop - 0.14}] [expr {$ys + $gn - 0.145}] $xs [expr {$ys + $gn + 0.145}]
    front_rect m2 [expr {$gp_drop - 0.14}] [expr {$ys + $gp - 0.145}] $xs [expr {$ys + $gp + 0.145}]
    front_rect m2 $xend [expr {$ys + $vss - 0.15}] [expr {$ring_right + 0.16}] [expr {$ys + $vss + 0.15}]
    front_rect m2 $xend [expr {$ys + $rail - 0.15}] [expr {$spine_right + 0.16}] [expr {$ys + $rail + 0.15}]
    front_rect m2 $xend [expr {$ys + $gn - 0.145}] [expr {$xrgn + 0.16}] [expr {$ys + $gn + 0.145}]
    front_rect m2 $xend [expr {$ys + $gp - 0.145}] [expr {$xrgp + 0.16}] [expr {$ys + $gp + 0.145}]
    foreach y [list $out $vcp $vcn] {
        front_rect m2 $xend [expr {$ys + $y - 0.15}] $width [expr {$ys + $y + 0.15}]
    }

    # guard ring round the row, vss strap below it
    front_ring $ring_left $ring_bottom $ring_right $ring_top {bottom left right}
    front_rect m2 0 0 $width 3.2
    for {set x 5.0} {$x < $ring_right - 1.0} {set x [expr {$x + 5.0}]} {
        front_via1 $x $ring_bottom
    }
    front_via1 $ring_right [expr {$ys + $vss}]

    # gate bias strips
    set cy [expr {$ys + 12.2}]
    front_device sky130_fd_pr__res_high_po_0p35 $xrgn $cy [list l $front_rg_l]
    front_device sky130_fd_pr__res_high_po_0p35 $xrgp $cy [list l $front_rg_l]
    set head [expr {$front_rg_l / 2.0 + 1.0}]
    set ring [expr {$front_rg_l / 2.0 + 2.645}]
    front_via1 $xrgn [expr {$ys + $gn}]
    front_via1 $xrgn [expr {$cy + $head - 0.15}]
    front_rect m2 [expr {$xrgn - 0.16}] [expr {$cy + $head - 0.28}] $width [expr {$cy + $head - 0.02}]
    front_rect m1 [expr {$xrgp - 0.125}] [expr {$ys + $gp - 0.16}] [expr {$xrgp + 0.125}] [expr {$cy + $head - 0.9}]
    front_via1 $xrgp [expr {$ys + $gp}]
    front_via1 $xrgp [expr {$cy - $head - 0.65}]
    front_rect m2 [expr {$xrgp - 0.16}] [expr {$cy - $head - 0.78}] $width [expr {$cy - $head - 0.52}]
    foreach x [list $xrgn $xrgp] {
        front_tie $x $ring_bottom 0 [expr {$cy - $ring - $ring_bottom}]
    }

    # enable: slices 0 to 3 on vdd, 4 to 7 on lpb
    front_rect m3 [expr {$xs + 4 * $pitch + 10.1}] [expr {$lpb - 0.35}] $width [expr {$lpb + 0.35}]
    front_rect m3 0.5 $strap_low $width $strap_high
    for {set k 0} {$k < 8} {incr k} {
        set ex [expr {$xs + $k * $pitch + 10.3}]
        front_rect m1 [expr {$ex - 0.15}] [expr {$ys + $slice_height}] [expr {$ex + 0.15}] [expr {$lpb + 0.16}]
        front_via1 $ex $lpb
        if {$k < 4} {
            front_rect m2 [expr {$ex - 0.14}] [expr {$lpb - 0.13}] [expr {$ex + 0.14}] [expr {$strap_low + 0.55}]
            front_via2 $ex [expr {$strap_low + 0.4}] v
        } else {
            front_rect m2 [expr {$ex - 0.16}] [expr {$lpb - 0.13}] [expr {$ex + 0.735}] [expr {$lpb + 0.13}]
            front_via2 [expr {$ex + 0.55}] $lpb
        }
    }

    # row vdd up to the strap at both dummy columns
    foreach x [list $spine_left $spine_right] {
        front_rect m2 [expr {$x - 0.14}] [expr {$ys + $rail}] [expr {$x + 0.14}] [expr {$strap_low + 0.55}]
        front_via2 $x [expr {$strap_low + 0.4}] v
    }

    # common gate, vdd bus on the strap and vss spine down to the row ring
    box [front_snap $cgx]um [front_snap $cgy]um [front_snap $cgx]um [front_snap $cgy]um
    getcell leerx_cg child 0 0 parent [front_snap $cgx]um [front_snap $cgy]um
    identify cg
    select clear
    front_rect m1 [expr {$cgx + 0.85}] [expr {$ring_top - 0.15}] [expr {$cgx + 1.15}] [expr {$cgy + 0.3}]
    front_mcon [expr {$cgx + 1.0}] $ring_top
    foreach x {1.7 46.4 48.4 50.4 52.4 54.4 56.4 58.4} {
        front_via2 [expr {$cgx + $x}] [expr {$strap_high - 0.5}]
    }

    # coupling capacitors, left column; bottom plates dropped at the left edge
    set cinx [expr {0.5 + $front_cin_w / 2.0 + 0.93}]
    set ciny [expr {$strap_high + 1.5 + $front_cin_l / 2.0}]
    set cipx [expr {0.5 + $front_cip_w / 2.0 + 0.93}]
    set cipbottom [expr {$ciny + $front_cin_l / 2.0 + 4.8}]
    set cipy [expr {$cipbottom + $front_cip_l / 2.0}]
    front_device sky130_fd_pr__cap_mim_m3_1 $cinx $ciny [list w $front_cin_w l $front_cin_l]
    front_device sky130_fd_pr__cap_mim_m3_1 $cipx $cipy [list w $front_cip_w l $front_cip_l]
    set cinbottom [expr {$ciny - $front_cin_l / 2.0}]
    front_rect m3 [expr {$gn_drop - 0.4}] [expr {$cinbottom - 0.9}] [expr {$gn_drop + 0.6}] [expr {$cinbottom - 0.1}]
    front_via2 $gn_drop [expr {$cinbottom - 0.6}] v
    front_rect m2 [expr {$gn_drop - 0.14}] [expr {$ys + $gn}] [expr {$gn_drop + 0.14}] [expr {$cinbottom - 0.6}]
    set cintop [expr {$ciny + $front_cin_l / 2.0}]
    front_rect m3 [expr {$gp_drop - 0.5}] [expr {$cintop + 1.6}] [expr {$gp_drop + 0.5}] [expr {$cipbottom - 0.1}]
    front_via2 $gp_drop [expr {$cintop + 2.0}] v
    front_rect m2 [expr {$gp_drop - 0.14}] [expr {$ys + $gp}] [expr {$gp_drop + 0.14}] [expr {$cintop + 2.0}]

    # rfin: left edge to both top plates and the common gate, m4 under m5
    set band_low [expr {$cintop + 0.6}]
    set band_high [expr {$cipbottom - 0.6}]
    front_rect m4 0 $band_low [expr {$cgx + 2.0}] $band_high
    front_rect m4 1.0 [expr {$cintop - 0.4}] 30.0 $band_low
    front_rect m4 1.0 $band_high 45.0 [expr {$cipbottom + 0.4}]
    front_rect m5 0 [expr {$band_low + 0.1}] [expr {$cgx + 1.4}] [expr {$band_high - 0.1}]
    for {set x 1.5} {$x < $cgx} {set x [expr {$x + 3.0}]} {
        front_crect via4 $x [expr {($band_low + $band_high) / 2.0}] 1.18 1.18
    }

    # pins
    set edge [expr {$width - 0.3}]
    front_label rfin m4 0 $band_low 0.3 $band_high
    front_label vss m2 $edge 0 $width 3.2
    front_label vdd m3 $edge $strap_low $width $strap_high
    front_label tincs m2 $edge [expr {$ys + $out - 0.15}] $width [expr {$ys + $out + 0.15}]
    front_label vcp m2 $edge [expr {$ys + $vcp - 0.15}] $width [expr {$ys + $vcp + 0.15}]
    front_label ibcas m2 $edge [expr {$ys + $vcn - 0.15}] $width [expr {$ys + $vcn + 0.15}]
    front_label vbn m2 $edge [expr {$cy + $head - 0.28}] $width [expr {$cy + $head - 0.02}]
    front_label vbp m2 $edge [expr {$cy - $head - 0.78}] $width [expr {$cy - $head - 0.52}]
    front_label lpb m3 $edge [expr {$lpb - 0.35}] $width [expr {$lpb + 0.35}]
    set cgout [expr {$cgy + 37.055}]
    set cgibcg [expr {$cgy + 39.98}]
    front_rect m2 $edge [expr {$cgout - 0.15}] $width [expr {$cgout + 0.15}]
    front_label tincg m2 $edge [expr {$cgout - 0.15}] $width [expr {$cgout + 0.15}]
    front_rect m2 $edge [expr {$cgibcg - 0.13}] $width [expr {$cgibcg + 0.13}]
    front_label ibcg m2 $edge [expr {$cgibcg - 0.13}] $width [expr {$cgibcg + 0.13}]
    save leerx_front
}

# =============================================================================
# RF TIAs, CG trim resistor and core bias
# =============================================================================

# -----------------------------------------------------------------------------
# Drawing primitives of the TIA and bias part
# -----------------------------------------------------------------------------

namespace eval back {
    variable cell {}
    variable count 0
    variable device
    variable pins
    array set device {}
    array set pins {}
}

proc back::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc back::um {value} {
    return [format %.3fum [back::grid $value]]
}

proc back::rect {layer x1 y1 x2 y2} {
    box [back::um $x1] [back::um $y1] [back::um $x2] [back::um $y2]
    paint $layer
}

# Via pads are grown 0.03 (via1) and 0.05 (via2, via3) beyond the contact
# area, which meets the larger one-sided enclosure on every side. The via3
# pads are at least 0.5 square, which meets the metal3 minimum area.
proc back::via {lower cut upper grow least x y w h} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    set pa [expr {max($a + $grow, $least)}]
    set pb [expr {max($b + $grow, $least)}]
    back::rect $lower [expr {$x-$pa}] [expr {$y-$pb}] [expr {$x+$pa}] [expr {$y+$pb}]
    back::rect $upper [expr {$x-$pa}] [expr {$y-$pb}] [expr {$x+$pa}] [expr {$y+$pb}]
    back::rect $cut [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
}

proc back::via1 {x y {w 0.26} {h 0.26}} {back::via m1 via1 m2 0.03 0 $x $y $w $h}
proc back::via2 {x y {w 0.28} {h 0.28}} {back::via m2 via2 m3 0.05 0 $x $y $w $h}
proc back::via3 {x y {w 0.32} {h 0.32}} {back::via m3 via3 m4 0.05 0.25 $x $y $w $h}

# vss rail at the bottom and vdd rail above the pfet row, metal1 and metal2
# strapped by one long via1
proc back::rails {width ylp} {
    foreach {y1 y2 via} [list 0 1.0 0.2 [expr {$ylp - 0.115}] [expr {$ylp + 0.885}] [expr {$ylp + 0.1}]] {
        back::rect m1 0 $y1 $width $y2
        back::rect m2 0 $y1 $width $y2
        back::rect via1 0.1 $via [expr {$width - 0.1}] [expr {$via + 0.6}]
    }
}

# Metal3 riser at x from a contact at y to a routing track, with via2 at both
# ends, reaching down to from where that is given. back::riser also drops a
# via1 at y onto the metal1 below.
proc back::riser2 {x y track {from {}}} {
    back::via2 $x $y
    back::via2 $x $track
    back::vertical m3 $x [expr {$from eq "" ? $y : $from}] $track 0.4
}

proc back::riser {x y track {from {}}} {
    back::via1 $x $y
    back::riser2 $x $y $track $from
}

# vertical and horizontal wires by centre line
proc back::vertical {layer x y1 y2 width} {
    set a [expr {$width / 2.0}]
    back::rect $layer [expr {$x-$a}] $y1 [expr {$x+$a}] $y2
}

proc back::horizontal {layer y x1 x2 width} {
    set a [expr {$width / 2.0}]
    back::rect $layer $x1 [expr {$y-$a}] $x2 [expr {$y+$a}]
}

proc back::pin {name layer x1 y1 x2 y2} {
    variable cell
    variable pins
    set pins($cell,$name) [list $layer $x1 $y1 $x2 $y2]
    back::rect $layer $x1 $y1 $x2 $y2
    box [back::um $x1] [back::um $y1] [back::um $x2] [back::um $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# A kit device is drawn centred in a scratch cell of its own, measured, then
# flattened into the current cell with its centre at x y.  Scratch cells are
# kept until Magic exits, because deleting a flattened source
# cell makes a later DRC check crash.
proc back::draw {command} {
    variable count
    incr count
    load back_scratch_$count
    box values 0 0 0 0
    eval $command
    select top cell
    set bbox {}
    foreach value [box values] {lappend bbox [magic::i2u $value]}
    return $bbox
}

proc back::drop {x y} {
    variable cell
    variable count
    load $cell
    getcell back_scratch_$count child 0 0 parent [back::um $x] [back::um $y]
    identify back_device_$count
    flatten -doinplace back_device_$count
    select clear
}

# -----------------------------------------------------------------------------
# MOS with guard ring
# -----------------------------------------------------------------------------

# The lower-left corner of the bounding box goes to x y.  The ring carries
# metal1 on its bottom side (nfet) or top side (pfet), which the supply rail
# of the row overlaps.  Gate contacts alternate top and bottom when the kit
# interleaves them (nf > 1 and l < 0.26).
proc back::mos {name kind w l nf x y} {
    variable device
    set pmos [string match p* $kind]
    set tie [expr {$pmos ? {viagt 100} : {viagb 100}}]
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf] $tie]
    lassign [back::draw "sky130::sky130_fd_pr__${kind}_draw {$parameters}"] bx1 by1 bx2 by2
    set xc [back::grid [expr {$x - $bx1}]]
    set yc [back::grid [expr {$y - $by1}]]
    back::drop $xc $yc

    # The kit widens short multi-finger gates to 0.185 and rounds the half
    # pitch up to the grid, so the fingers sit 0.48 apart at l = 0.15.
    set half [expr {($nf > 1 && $l < 0.185) ? 0.095 : $l / 2.0}]
    set pitch [expr {2.0 * ($half + 0.145)}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [back::grid [expr {$xc + ($i - $nf / 2.0) * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [back::grid [expr {$xc + ($i - ($nf - 1) / 2.0) * $pitch}]]
    }
    set poly [expr {$pmos ? 0.32 : 0.275}]
    set contact [expr {$l - 0.16 > 0.17 ? $l - 0.16 : 0.17}]
    dict set d xc $xc
    dict set d yc $yc
    dict set d strips $strips
    dict set d gates $gates
    dict set d alternate [expr {$nf > 1 && $l < 0.26}]
    dict set d ptop [back::grid [expr {$yc + $w / 2.0 + $poly}]]
    dict set d pbot [back::grid [expr {$yc - $w / 2.0 - $poly}]]
    dict set d pad [expr {$contact / 2.0 + 0.06}]
    dict set d s0 [back::grid [expr {$yc - $w / 2.0}]]
    dict set d s1 [back::grid [expr {$yc + $w / 2.0}]]
    dict set d x1 $x
    dict set d y1 $y
    dict set d x2 [back::grid [expr {$xc + $bx2}]]
    dict set d y2 [back::grid [expr {$yc + $by2}]]
    dict set d rx1 [expr {$x + 0.265}]
    dict set d rx2 [expr {[dict get $d x2] - 0.265}]
    dict set d ry1 [expr {$y + 0.265}]
    dict set d ry2 [expr {[dict get $d y2] - 0.265}]
    set device($name) $d
    return $d
}

proc back::get {name key} {
    variable device
    return [dict get $device($name) $key]
}

# Gate bars over the contact rows and a metal1 join outside the ring.
# The bars cross the ring side that carries only local interconnect.
proc back::gate {name {side left} {joinx {}}} {
    variable device
    set d $device($name)
    if {$joinx eq {}} {
        if {$side eq "left"} {
            set joinx [expr {[dict get $d rx1] - 0.5}]
        } else {
            set joinx [expr {[dict get $d rx2] + 0.5}]
        }
    }
    set hw [dict get $d pad]
    foreach row {bottom top} y [list [dict get $d pbot] [dict get $d ptop]] {
        set xs {}
        set i 0
        foreach g [dict get $d gates] {
            if {![dict get $d alternate] || ($row eq "bottom") == ($i % 2 == 0)} {
                lappend xs $g
            }
            incr i
        }
        set xa [expr {min([tcl::mathfunc::min {*}$xs] - $hw, $joinx - 0.115)}]
        set xb [expr {max([tcl::mathfunc::max {*}$xs] + $hw, $joinx + 0.115)}]
        back::rect m1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    }
    back::rect m1 [expr {$joinx - 0.115}] [expr {[dict get $d pbot] - 0.115}] \
        [expr {$joinx + 0.115}] [expr {[dict get $d ptop] + 0.115}]
    return $joinx
}

# Metal2 strap from xa to xb over the band ya to yb, with a via1 on every
# strip of the given parity (0 for the strips at both ends).  The via sits
# 0.03 inside the band, and the strip is widened to the via over the band.
proc back::strap {name parity ya yb xa xb} {
    back::rect m2 $xa $ya $xb $yb
    set i 0
    foreach s [back::get $name strips] {
        if {$i % 2 == $parity} {
            back::rect m1 [expr {$s - 0.13}] $ya [expr {$s + 0.13}] $yb
            back::rect via1 [expr {$s - 0.13}] [expr {$ya + 0.03}] [expr {$s + 0.13}] [expr {$yb - 0.03}]
        }
        incr i
    }
}

# via1 onto a resistor head under a strap band
proc back::head {name ya yb} {
    set x [back::get $name xc]
    back::rect via1 [expr {$x - 0.13}] [expr {$ya + 0.03}] [expr {$x + 0.13}] [expr {$yb - 0.03}]
}

# x of the outer edge of the first or last strip of a parity
proc back::edge {name parity end} {
    set strips [back::get $name strips]
    set picked {}
    set i 0
    foreach s $strips {
        if {$i % 2 == $parity} {lappend picked $s}
        incr i
    }
    if {$end eq "left"} {
        return [expr {[lindex $picked 0] - 0.13}]
    }
    return [expr {[lindex $picked end] + 0.13}]
}

# -----------------------------------------------------------------------------
# Poly resistor and MIM capacitor
# -----------------------------------------------------------------------------

# Lower-left corner of the ring at x y.  The ring has metal1 on its bottom
# side.  The head centres are htop and hbot, on the centre line xc.
proc back::res {name kind l x y} {
    variable device
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_${kind}_defaults] \
        [list l $l viagb 100]]
    lassign [back::draw "sky130::sky130_fd_pr__res_high_po_${kind}_draw {$parameters}"] bx1 by1 bx2 by2
    set xc [back::grid [expr {$x - $bx1}]]
    set yc [back::grid [expr {$y - $by1}]]
    back::drop $xc $yc
    set head [expr {$by2 - 1.9}]
    dict set d xc $xc
    dict set d yc $yc
    dict set d htop [back::grid [expr {$yc + $head}]]
    dict set d hbot [back::grid [expr {$yc - $head}]]
    dict set d x1 $x
    dict set d y1 $y
    dict set d x2 [back::grid [expr {$xc + $bx2}]]
    dict set d y2 [back::grid [expr {$yc + $by2}]]
    dict set d ry1 [expr {$y + 0.265}]
    set device($name) $d
    return $d
}

# Lower-left corner of the metal3 bottom plate at x y.  The kit brings the
# bottom plate up to a metal4 strip on the right side.
proc back::cap {name w l x y} {
    variable device
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l]]
    set xc [back::grid [expr {$x + ($w + 1.86) / 2.0}]]
    set yc [back::grid [expr {$y + $l / 2.0 + 0.2}]]
    back::draw "sky130::sky130_fd_pr__cap_mim_m3_1_draw {$parameters}"
    back::drop $xc $yc
    dict set d x1 $x
    dict set d y1 $y
    dict set d x2 [expr {$x + $w + 1.86}]
    dict set d y2 [expr {$y + $l + 0.4}]
    dict set d tx1 [expr {$x + 0.395}]
    dict set d ty1 [expr {$y + 0.395}]
    dict set d tx2 [expr {$x + $w + 0.005}]
    dict set d ty2 [expr {$y + $l + 0.005}]
    set device($name) $d
    return $d
}

proc back::new {name} {
    variable cell
    variable device
    array unset device
    array set device {}
    catch {cellname delete $name}
    cellname create $name
    load $name
    set cell $name
    snap internal
}

# -----------------------------------------------------------------------------
# RF TIA cell
# -----------------------------------------------------------------------------

# Rows from the bottom: vss rail, nfets with the feedback resistors, pfets
# under the vdd rail, then R3 and C1.  Pins leave on the bottom edge.
proc draw_tia {} {
    global tia_m1_w tia_m1_l tia_m1_nf tia_m2_w tia_m2_l tia_m2_nf
    global tia_m3_w tia_m3_l tia_m3_nf tia_m4_w tia_m4_l tia_m4_nf
    global tia_m5_w tia_m5_l tia_m6_w tia_m6_l tia_m7_w tia_m7_l tia_m7_nf
    global tia_m8_w tia_m8_l tia_r1_l tia_r2_l tia_r3_l tia_c1_w tia_c1_l
    back::new leerx_tia

    set gap   1.5
    set left  3.0
    set xvss  0.45
    set xpb   1.6

    # nfet row
    set y 0.62
    back::mos m7 nfet_01v8 [expr {double($tia_m7_w) / $tia_m7_nf}] $tia_m7_l $tia_m7_nf $left $y
    back::mos m1 nfet_01v8_lvt [expr {double($tia_m1_w) / $tia_m1_nf}] $tia_m1_l $tia_m1_nf \
        [expr {[back::get m7 x2] + $gap}] $y
    back::mos m3 nfet_01v8_lvt [expr {double($tia_m3_w) / $tia_m3_nf}] $tia_m3_l $tia_m3_nf \
        [expr {[back::get m1 x2] + $gap}] $y
    back::mos m5 nfet_01v8 $tia_m5_w $tia_m5_l 1 [expr {[back::get m3 x2] + $gap}] $y
    back::res r1 1p41 $tia_r1_l [expr {[back::get m5 x2] + $gap}] $y
    back::res r2 1p41 $tia_r2_l [expr {[back::get r1 x2] + 1.0}] $y
    set ntop 0
    foreach name {m7 m1 m3 m5 r1 r2} {
        set ntop [expr {max($ntop, [back::get $name y2])}]
    }

    # pfet row, aligned at the top of the ring
    set row [list \
        m8 $tia_m8_w $tia_m8_l 1 \
        m2 [expr {double($tia_m2_w) / $tia_m2_nf}] $tia_m2_l $tia_m2_nf \
        m4 [expr {double($tia_m4_w) / $tia_m4_nf}] $tia_m4_l $tia_m4_nf \
        m6 $tia_m6_w $tia_m6_l 1]
    set tallest 0
    foreach {name w l nf} $row {
        set tallest [expr {max($tallest, $w)}]
    }
    set ytop [expr {$ntop + 2.0 + $tallest + 2.19}]
    set x $left
    set bottom $ytop
    foreach {name w l nf} $row {
        back::mos $name pfet_01v8 $w $l $nf $x [expr {$ytop - $w - 2.19}]
        set x [expr {[back::get $name x2] + $gap}]
        set bottom [expr {min($bottom, [back::get $name y1])}]
    }
    set ylp [expr {$ytop - 0.265}]
    set top [back::get m2 s1]
    back::rect nwell [back::get m8 x1] $bottom [back::get m6 x2] $ytop

    # resistor R3 and coupling capacitor C1
    set yt [expr {$ylp + 0.885 + 1.6}]
    back::res r3 0p35 $tia_r3_l [expr {$xpb - 1.005}] $yt
    back::cap c1 $tia_c1_w $tia_c1_l [expr {[back::get r3 x2] + 1.0}] $yt
    set width [expr {max([back::get c1 x2], [back::get r2 x2]) + 0.5}]

    # supply rails
    back::rails $width $ylp

    # gates
    set j7 [back::gate m7 left]
    set j1 [back::gate m1 left]
    set j3 [back::gate m3 right]
    set j5 [back::gate m5 left]
    set j8 [back::gate m8 left]
    set j2 [back::gate m2 left]
    set j4 [back::gate m4 right]
    back::gate m6 left $j4

    # nfet sources to vss
    set s0 [back::get m7 s0]
    back::strap m7 1 $s0 [expr {$s0 + 0.32}] [back::edge m7 1 left] [back::edge m7 1 right]
    back::rect m2 [back::edge m7 1 left] 0.5 [back::edge m7 1 right] [expr {$s0 + 0.32}]
    back::strap m1 0 $s0 [expr {$s0 + 0.56}] [back::edge m1 0 left] [back::edge m1 0 right]
    back::rect m2 [back::edge m1 0 left] 0.5 [back::edge m1 0 right] [expr {$s0 + 0.56}]
    back::strap m5 1 [expr {$s0 + 0.05}] [expr {$s0 + 0.37}] [back::edge m5 1 left] [back::edge m5 1 right]
    back::rect m2 [back::edge m5 1 left] 0.5 [back::edge m5 1 right] [expr {$s0 + 0.37}]

    # pb: M7 drain, M8 drain and gate, R3
    set yb [expr {[back::get m7 s1] - 0.16}]
    back::strap m7 0 [expr {$yb - 0.16}] [expr {$yb + 0.16}] [expr {$xpb - 0.2}] [back::edge m7 0 right]
    back::via2 $xpb $yb
    set y8 [expr {[back::get m8 s0] + 0.23}]
    back::strap m8 0 [expr {$y8 - 0.16}] [expr {$y8 + 0.16}] [expr {$xpb - 0.2}] [back::edge m8 0 right]
    back::via1 $j8 $y8
    back::via2 $xpb $y8
    set yr3 [back::get r3 hbot]
    back::via1 $xpb $yr3
    back::via2 $xpb $yr3
    back::vertical m3 $xpb $yb $yr3 0.4

    # out: M1 and M2 drains, M3 and M4 sources, R1
    set yo [expr {[back::get m1 s1] - 0.31}]
    back::strap m1 1 [expr {$yo - 0.25}] [expr {$yo + 0.25}] [back::edge m1 1 left] [expr {[back::get r1 xc] + 0.3}]
    back::strap m3 1 [expr {$yo - 0.25}] [expr {$yo + 0.25}] [back::edge m3 1 left] [back::edge m3 1 right]
    back::head r1 [expr {$yo - 0.25}] [expr {$yo + 0.25}]
    set floor [expr {max([back::get m2 s0], [back::get m4 s0])}]
    set ypo [expr {$floor + 0.35}]
    back::strap m2 1 [expr {$ypo - 0.25}] [expr {$ypo + 0.25}] [back::edge m2 1 left] [back::edge m4 1 right]
    back::strap m4 1 [expr {$ypo - 0.25}] [expr {$ypo + 0.25}] [back::edge m4 1 left] [back::edge m4 1 right]

    # mid: M3 and M4 drains, R2
    set ym [expr {[back::get m3 s1] - 0.34}]
    back::strap m3 0 [expr {$ym - 0.28}] [expr {$ym + 0.28}] [back::edge m3 0 left] [expr {[back::get r2 xc] + 0.3}]
    back::head r2 [expr {$ym - 0.28}] [expr {$ym + 0.28}]
    set ypm [expr {$floor + 1.2}]
    back::strap m4 0 [expr {$ypm - 0.3}] [expr {$ypm + 0.3}] [back::edge m4 0 left] [back::edge m4 0 right]

    # pfet sources to vdd
    back::strap m2 0 [expr {$top - 0.56}] $top [back::edge m2 0 left] [back::edge m2 0 right]
    back::rect m2 [back::edge m2 0 left] [expr {$top - 0.56}] [back::edge m2 0 right] [expr {$ylp + 0.5}]
    foreach name {m8 m6} {
        back::strap $name 1 [expr {$top - 0.32}] $top [back::edge $name 1 left] [back::edge $name 1 right]
        back::rect m2 [back::edge $name 1 left] [expr {$top - 0.32}] [back::edge $name 1 right] [expr {$ylp + 0.5}]
    }

    # lpb: M3 gate, M5 and M6 drains
    set yl [expr {$s0 + 0.21}]
    back::strap m5 0 [expr {$yl - 0.16}] [expr {$yl + 0.16}] [expr {$j3 - 0.19}] [back::edge m5 0 right]
    back::via1 $j3 $yl
    back::via2 $j3 $yl
    set y6 [expr {$top - 0.68}]
    back::strap m6 0 [expr {$y6 - 0.16}] [expr {$y6 + 0.16}] [expr {$j3 - 0.19}] [back::edge m6 0 right]
    back::via2 $j3 $y6
    back::vertical m3 $j3 $yl $y6 0.4

    # lp: M4, M5 and M6 gates, with the M5 join raised clear of the lpb strap
    set ylp5 [expr {[back::get m5 ptop] + 0.9}]
    back::rect m1 [expr {$j5 - 0.115}] [back::get m5 ptop] [expr {$j5 + 0.115}] [expr {$ylp5 + 0.3}]
    back::via1 $j5 $ylp5
    back::via2 $j5 $ylp5
    set yg [expr {$ntop + 0.7}]
    back::via2 $j5 $yg
    back::horizontal m2 $yg $j5 $j4 0.38
    back::via2 $j4 $yg
    set y4 [expr {$top - 2.5}]
    back::via1 $j4 $y4
    back::via2 $j4 $y4
    back::vertical m3 $j5 0 $yg 0.4
    back::vertical m3 $j4 $yg $y4 0.4

    # pg: M2 gate, R3, C1 bottom plate
    set yp [expr {$top - 2.5}]
    back::via1 $j2 $yp
    back::via2 $j2 $yp
    back::vertical m3 $j2 $yp [expr {[back::get c1 y1] + 0.5}] 0.4
    set yr [back::get r3 htop]
    back::via1 $xpb $yr
    back::via2 $xpb $yr
    back::horizontal m3 $yr [expr {$xpb - 0.2}] [expr {[back::get c1 x1] + 0.5}] 0.4

    # in: M1 gate, C1 top plate
    set yin [expr {$s0 + 1.83}]
    back::via1 $j1 $yin
    back::via2 $j1 $yin
    back::via3 $j1 $yin
    back::vertical m4 $j1 0 [expr {[back::get c1 ty1] + 0.5}] 0.8

    # ibcg
    set yg7 [expr {$s0 - 0.24}]
    back::via1 $j7 $yg7
    back::via2 $j7 $yg7
    back::vertical m3 $j7 0 $yg7 0.4

    # fb: R1 and R2 bottom heads
    set yf [back::get r1 hbot]
    back::horizontal m1 $yf [back::get r1 xc] [back::get r2 xc] 0.5
    set xf [expr {([back::get r1 x2] + [back::get r2 x1]) / 2.0}]
    back::via1 $xf $yf
    back::via2 $xf $yf
    back::vertical m3 $xf 0 $yf 0.4

    # vss: rail, R3 ring
    back::via2 $xvss 0.5
    set yr3ring [expr {[back::get r3 ry1]}]
    back::rect m1 0.2 [expr {$yr3ring - 0.115}] [expr {[back::get r3 xc]}] [expr {$yr3ring + 0.115}]
    back::via1 $xvss $yr3ring
    back::via2 $xvss $yr3ring
    back::vertical m3 $xvss 0 $yr3ring 0.5

    # vdd to the bottom edge
    set xvdd [expr {([back::get m1 x2] + [back::get m3 x1]) / 2.0 - 1.0}]
    back::via2 $xvdd [expr {$ylp + 0.385}] 0.9 0.7
    back::vertical m3 $xvdd 0 [expr {$ylp + 0.885}] 1.0

    # out and mid between the rows
    set xout [expr {[back::get m3 x1] + 1.02}]
    foreach x [list $xout [expr {[back::get m4 x1] - 0.38}]] {
        back::via2 $x $yo 0.28 0.4
        back::via2 $x $ypo 0.28 0.4
        back::vertical m3 $x $yo $ypo 0.4
    }
    back::vertical m3 $xout 0 $yo 0.4
    foreach x [list [expr {[back::get m4 x1] + 1.22}] [expr {[back::get m4 x1] + 3.22}]] {
        back::via2 $x $ym 0.28 0.46
        back::via2 $x $ypm 0.28 0.5
        back::vertical m3 $x $ym $ypm 0.4
    }

    # substrate guard ring around the cell, contacted under the vss rail
    box [back::um 0.1] [back::um 0.2] [back::um [expr {$width - 0.1}]] \
        [back::um [expr {[back::get c1 y2] + 0.5}]]
    sky130::subconn_guard_draw
    back::rect mcon 0.5 0.115 [expr {$width - 0.5}] 0.285

    # pins
    back::pin vdd m3 [expr {$xvdd - 0.5}] 0 [expr {$xvdd + 0.5}] 0.6
    back::pin vss m3 [expr {$xvss - 0.25}] 0 [expr {$xvss + 0.25}] 0.6
    back::pin in m4 [expr {$j1 - 0.4}] 0 [expr {$j1 + 0.4}] 0.6
    back::pin out m3 [expr {$xout - 0.2}] 0 [expr {$xout + 0.2}] 0.6
    back::pin fb m3 [expr {$xf - 0.2}] 0 [expr {$xf + 0.2}] 0.6
    back::pin lp m3 [expr {$j5 - 0.2}] 0 [expr {$j5 + 0.2}] 0.6
    back::pin ibcg m3 [expr {$j7 - 0.2}] 0 [expr {$j7 + 0.2}] 0.6
    save leerx_tia
}

# -----------------------------------------------------------------------------
# Core bias and range decode
# -----------------------------------------------------------------------------

# nfets over the vss rail, four metal2 tracks, pfets under the vdd rail, then
# the four decoupling capacitors in two columns.  Pins leave on the bottom.
proc draw_bias {} {
    global bias_mb1_w bias_mb1_nf bias_mb2_w bias_mb2_nf bias_mb_l bias_mbp_w
    global bias_mbn_w bias_mbc_w bias_mbc_l bias_mb11_w bias_ml1_w bias_ml2_w
    global bias_cap_w bias_cap_l
    back::new leerx_core_bias

    set gap 1.5
    set x   2.0

    # nfet row
    set y 0.62
    foreach {name kind w l nf} [list \
        ml1  nfet_01v8 $bias_ml1_w $bias_mb_l 1 \
        mb9  nfet_01v8 $bias_mbc_w $bias_mbc_l 1 \
        mb10 nfet_01v8 $bias_mbc_w $bias_mbc_l 1 \
        mb1  nfet_01v8 [expr {double($bias_mb1_w) / $bias_mb1_nf}] $bias_mb_l $bias_mb1_nf \
        mb2  nfet_01v8 [expr {double($bias_mb2_w) / $bias_mb2_nf}] $bias_mb_l $bias_mb2_nf \
        mb7  nfet_01v8 $bias_mbn_w $bias_mb_l 1 \
        mb8  nfet_01v8 $bias_mbn_w $bias_mb_l 1] {
        back::mos $name $kind $w $l $nf $x $y
        set x [expr {[back::get $name x2] + $gap}]
    }
    set ntop 0
    foreach name {ml1 mb9 mb10 mb1 mb2 mb7 mb8} {
        set ntop [expr {max($ntop, [back::get $name y2])}]
    }
    set track1 [expr {$ntop + 0.8}]
    set track2 [expr {$ntop + 1.6}]
    set track3 [expr {$ntop + 2.4}]
    set track4 [expr {$ntop + 3.2}]

    # pfet row, aligned at the top of the ring
    set row [list \
        ml2  $bias_ml2_w  $bias_mb_l \
        mb11 $bias_mb11_w $bias_mbc_l \
        mb4  $bias_mbp_w  $bias_mb_l \
        mb3  $bias_mbp_w  $bias_mb_l \
        mb5  $bias_mbp_w  $bias_mb_l \
        mb6  $bias_mbp_w  $bias_mb_l]
    set tallest 0
    foreach {name w l} $row {
        set tallest [expr {max($tallest, $w)}]
    }
    set ytop [expr {$ntop + 4.0 + $tallest + 2.19}]
    set x 2.0
    foreach {name w l} $row {
        back::mos $name pfet_01v8 $w $l 1 $x [expr {$ytop - $w - 2.19}]
        set x [expr {[back::get $name x2] + $gap}]
    }
    set ylp [expr {$ytop - 0.265}]
    set top [back::get mb3 s1]
    set bottom 1e9
    foreach name {ml2 mb11 mb4 mb3 mb5 mb6} {
        set bottom [expr {min($bottom, [back::get $name y1])}]
    }
    back::rect nwell [back::get ml2 x1] $bottom [back::get mb6 x2] $ytop

    # decoupling capacitors: vbn and vbp below, ibcas and vcp above
    set yc [expr {$ylp + 0.885 + 2.0}]
    set pitch [expr {$bias_cap_l + 0.4 + 1.6}]
    set column [expr {$bias_cap_w + 1.86 + 2.0}]
    back::cap cb1 $bias_cap_w $bias_cap_l 1.5 $yc
    back::cap cb2 $bias_cap_w $bias_cap_l [expr {1.5 + $column}] $yc
    back::cap cb3 $bias_cap_w $bias_cap_l 1.5 [expr {$yc + $pitch}]
    back::cap cb4 $bias_cap_w $bias_cap_l [expr {1.5 + $column}] [expr {$yc + $pitch}]
    set xvcp [expr {[back::get cb4 x2] + 0.8}]
    set width [expr {$xvcp + 0.7}]

    # supply rails
    back::rails $width $ylp

    # gates, with shared joins between mirror pairs
    set jl   [back::gate ml1 left]
    back::gate ml2 left
    set j910 [back::gate mb9 right]
    back::gate mb10 left $j910
    set j12  [back::gate mb1 right]
    back::gate mb2 left $j12
    set j7   [back::gate mb7 left]
    set j8   [back::gate mb8 left]
    set j114 [back::gate mb11 right]
    back::gate mb4 left $j114
    set j35  [back::gate mb3 right]
    back::gate mb5 left $j35
    set j6   [back::gate mb6 right]

    # nfet sources to vss
    set s0 [back::get mb1 s0]
    foreach {name parity} {ml1 0 mb9 0 mb10 0 mb1 0 mb2 0 mb8 1} {
        set xa [back::edge $name $parity left]
        set xb [back::edge $name $parity right]
        back::strap $name $parity $s0 [expr {$s0 + 0.32}] $xa $xb
        back::rect m2 $xa 0.5 $xb [expr {$s0 + 0.32}]
    }

    # pfet sources to vdd
    foreach {name parity} {ml2 0 mb11 0 mb3 1 mb5 0} {
        set xa [back::edge $name $parity left]
        set xb [back::edge $name $parity right]
        back::strap $name $parity [expr {$top - 0.32}] $top $xa $xb
        back::rect m2 $xa [expr {$top - 0.32}] $xb [expr {$ylp + 0.5}]
    }

    # ibcs: MB1 drain and both gates
    set y1 [expr {[back::get mb1 s1] - 0.16}]
    back::strap mb1 1 [expr {$y1 - 0.16}] [expr {$y1 + 0.16}] [back::edge mb1 1 left] [expr {$j12 + 0.16}]
    back::via1 $j12 $y1
    back::via2 $j12 $y1
    back::vertical m3 $j12 0 $y1 0.4

    # ibcas: MB9 drain and gates of MB9, MB10, MB7, CB3 top plate
    set yd [expr {$s0 + 0.21}]
    back::strap mb9 1 [expr {$yd - 0.16}] [expr {$yd + 0.16}] [back::edge mb9 1 left] [expr {$j910 + 0.16}]
    back::riser $j910 $yd $track1 0
    back::riser $j7 2.5 $track1
    back::horizontal m2 $track1 0.3 [expr {$j7 + 0.19}] 0.38
    back::via2 0.5 $track1
    back::via3 0.5 $track1
    set y3 [expr {([back::get cb3 ty1] + [back::get cb3 ty2]) / 2.0}]
    back::vertical m4 0.5 [expr {$track1 - 0.21}] [expr {$y3 + 0.4}] 0.8
    back::horizontal m4 $y3 0.1 [expr {[back::get cb3 tx1] + 0.5}] 0.8

    # vcp: MB10 drain, MB11 drain and gates of MB11, MB4, MB6, CB4 bottom plate
    set xvn [expr {[back::get mb10 x2] + 0.75}]
    back::strap mb10 1 [expr {$yd - 0.16}] [expr {$yd + 0.16}] [back::edge mb10 1 left] [expr {$xvn + 0.19}]
    back::riser2 $xvn $yd $track2 0
    set y11 [expr {$top - 0.68}]
    back::strap mb11 1 [expr {$y11 - 0.16}] [expr {$y11 + 0.16}] [back::edge mb11 1 left] [expr {$j114 + 0.16}]
    back::riser $j114 $y11 $track2
    set y6 [expr {$top - 4.0}]
    back::riser $j6 $y6 $track2
    back::horizontal m2 $track2 $j114 [expr {$xvcp + 0.21}] 0.38
    back::via2 $xvcp $track2
    back::via3 $xvcp $track2
    set y4 [expr {([back::get cb4 y1] + [back::get cb4 y2]) / 2.0}]
    back::vertical m4 $xvcp [expr {$track2 - 0.21}] [expr {$y4 + 0.4}] 0.8
    back::horizontal m4 $y4 [expr {[back::get cb4 x2] - 0.4}] [expr {$xvcp + 0.4}] 0.8

    # vbn: MB7 and MB6 drains, MB8 gate, CB1 top plate
    set yv [expr {[back::get mb7 s1] - 0.26}]
    back::strap mb7 0 [expr {$yv - 0.16}] [expr {$yv + 0.16}] [back::edge mb7 0 left] [expr {$j8 + 0.16}]
    back::riser $j8 $yv $track3 0
    set xvp [expr {$j6 + 1.0}]
    set yn [expr {$top - 2.64}]
    back::strap mb6 1 [expr {$yn - 0.16}] [expr {$yn + 0.16}] [back::edge mb6 1 left] [expr {$xvp + 0.19}]
    back::riser2 $xvp $yn $track3
    set xcb1 [expr {[back::get mb10 x1] + 0.33}]
    back::horizontal m2 $track3 [expr {$xcb1 - 0.21}] [expr {$j8 + 0.19}] 0.38
    back::via2 $xcb1 $track3
    back::via3 $xcb1 $track3
    back::vertical m4 $xcb1 [expr {$track3 - 0.21}] [expr {[back::get cb1 ty1] + 0.5}] 0.8

    # rn: MB7 source to MB8 drain
    set yr [expr {$s0 + 0.24}]
    back::strap mb7 1 [expr {$yr - 0.16}] [expr {$yr + 0.16}] [back::edge mb7 1 left] [back::edge mb8 0 right]
    back::strap mb8 0 [expr {$yr - 0.16}] [expr {$yr + 0.16}] [back::edge mb8 0 left] [back::edge mb8 0 right]

    # vbp: MB2 and MB4 drains, MB3 and MB5 gates, CB2 bottom plate
    set yp [expr {[back::get mb2 s1] - 0.16}]
    back::strap mb2 1 [expr {$yp - 0.16}] [expr {$yp + 0.16}] [back::edge mb2 1 left] [back::edge mb2 1 right]
    set xbn [expr {[back::get mb2 xc] - 1.35}]
    back::riser2 $xbn $yp $track4 0
    set yq [expr {$top - 1.84}]
    back::strap mb4 0 [expr {$yq - 0.16}] [expr {$yq + 0.16}] [back::edge mb4 0 left] [expr {$j35 + 0.16}]
    back::riser $j35 $yq $track4
    set xcb2 [expr {[back::get cb2 x1] + 10.0}]
    back::horizontal m2 $track4 [expr {$j35 - 0.19}] [expr {$xcb2 + 0.19}] 0.38
    back::via2 $xcb2 $track4
    back::vertical m3 $xcb2 $track4 [expr {[back::get cb2 y1] + 0.5}] 0.4

    # rp and rq: cascode source nodes
    set yc2 [expr {$top - 1.04}]
    back::strap mb4 1 [expr {$yc2 - 0.16}] [expr {$yc2 + 0.16}] [back::edge mb4 1 left] [back::edge mb3 0 right]
    back::strap mb3 0 [expr {$yc2 - 0.16}] [expr {$yc2 + 0.16}] [back::edge mb3 0 left] [back::edge mb3 0 right]
    back::strap mb5 1 [expr {$yc2 - 0.16}] [expr {$yc2 + 0.16}] [back::edge mb5 1 left] [back::edge mb6 0 right]
    back::strap mb6 0 [expr {$yc2 - 0.16}] [expr {$yc2 + 0.16}] [back::edge mb6 0 left] [back::edge mb6 0 right]

    # lp and lpb: decode inverter
    set yl2 [expr {$top - 0.42}]
    back::via1 $jl 1.9
    back::via2 $jl 1.9
    back::via1 $jl $yl2
    back::via2 $jl $yl2
    back::vertical m3 $jl 0 $yl2 0.4
    set xlb [expr {[back::get ml1 x2] + 0.75}]
    back::strap ml1 1 [expr {$yd - 0.16}] [expr {$yd + 0.16}] [back::edge ml1 1 left] [expr {$xlb + 0.19}]
    back::via2 $xlb $yd
    set yl3 [expr {$top - 0.68}]
    back::strap ml2 1 [expr {$yl3 - 0.16}] [expr {$yl3 + 0.16}] [back::edge ml2 1 left] [expr {$xlb + 0.19}]
    back::via2 $xlb $yl3
    back::vertical m3 $xlb 0 $yl3 0.4

    # capacitor bridges: vss bottom plates, vdd top plates
    set xvss [expr {[back::get mb9 x1] + 1.39}]
    back::rect m3 [expr {[back::get cb1 x1] + 2.0}] [back::get cb1 y2] [expr {[back::get cb1 x2] - 4.0}] [back::get cb3 y1]
    back::rect m4 [expr {[back::get cb2 tx1] + 2.0}] [expr {[back::get cb2 ty2] - 0.5}] \
        [expr {[back::get cb2 tx2] - 2.0}] [expr {[back::get cb4 ty1] + 0.5}]
    back::via2 $xvss 0.5
    back::vertical m3 $xvss 0 [expr {[back::get cb1 y1] + 0.5}] 0.5
    set xvdd [expr {[back::get mb10 x1] + 2.33}]
    back::via2 $xvdd [expr {$ylp + 0.385}] 0.9 0.7
    back::vertical m3 $xvdd 0 [expr {$ylp + 0.885}] 1.0
    set xtop [expr {[back::get cb2 x1] + 15.0}]
    back::via2 $xtop [expr {$ylp + 0.385}] 0.4 0.5
    back::via3 $xtop [expr {$ylp + 0.385}] 0.4 0.5
    back::vertical m4 $xtop [expr {$ylp + 0.1}] [expr {[back::get cb2 ty1] + 0.5}] 0.8

    # pins
    back::pin ibcs m3 [expr {$j12 - 0.2}] 0 [expr {$j12 + 0.2}] 0.6
    back::pin ibcas m3 [expr {$j910 - 0.2}] 0 [expr {$j910 + 0.2}] 0.6
    back::pin vbp m3 [expr {$xbn - 0.2}] 0 [expr {$xbn + 0.2}] 0.6
    back::pin vbn m3 [expr {$j8 - 0.2}] 0 [expr {$j8 + 0.2}] 0.6
    back::pin vcp m3 [expr {$xvn - 0.2}] 0 [expr {$xvn + 0.2}] 0.6
    back::pin lp m3 [expr {$jl - 0.2}] 0 [expr {$jl + 0.2}] 0.6
    back::pin lpb m3 [expr {$xlb - 0.2}] 0 [expr {$xlb + 0.2}] 0.6
    back::pin vdd m3 [expr {$xvdd - 0.5}] 0 [expr {$xvdd + 0.5}] 0.6
    back::pin vss m3 [expr {$xvss - 0.25}] 0 [expr {$xvss + 0.25}] 0.6
    save leerx_core_bias
}

# -----------------------------------------------------------------------------
# Back part of the core
# -----------------------------------------------------------------------------

proc back::size {name} {
    variable cell
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $cell
    return [list [magic::i2u $x2] [magic::i2u $y2]]
}

# x range of a pin of an instance placed at x, flipped left to right or not
proc back::pin_span {name pin x width flip} {
    variable pins
    lassign $pins($name,$pin) layer x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$x + $width - $x2}] [expr {$x + $width - $x1}]]
    }
    return [list [expr {$x + $x1}] [expr {$x + $x2}]]
}

proc back::pin_centre {name pin x width flip} {
    lassign [back::pin_span $name $pin $x $width $flip] a b
    return [expr {($a + $b) / 2.0}]
}

# The bias sits at the left, then the two CS TIAs mirrored about the CG TIA
# in the middle, so the CS feedback resistors face the CG TIA from both
# sides.  A routing channel runs under all of them, with the vss strap
# abutting the rails of the cells.
proc draw_back {} {
    global back_rfb_l
    if {![info exists back::pins(leerx_tia,vdd)]} {draw_tia}
    if {![info exists back::pins(leerx_core_bias,vdd)]} {draw_bias}
    back::new leerx_back

    lassign [back::size leerx_tia] tw th
    lassign [back::size leerx_core_bias] bw bh
    set channel 18.0
    set gap     1.5

    # instances
    set xbias 0
    set place(Xtiacs0) [list [expr {$bw + $gap}] 0]
    set place(Xtiacg)  [list [expr {$bw + 2 * $gap + $tw}] 0]
    set place(Xtiacs1) [list [expr {$bw + 3 * $gap + 2 * $tw}] 1]
    set width [expr {$bw + 3 * $gap + 3 * $tw + 1.0}]
    getcell leerx_core_bias child 0 0 parent [back::um $xbias] [back::um $channel]
    identify Xbias
    foreach name {Xtiacs0 Xtiacg Xtiacs1} {
        lassign $place($name) x flip
        getcell leerx_tia child 0 0 parent [back::um $x] [back::um $channel]
        identify $name
        if {$flip} {sideways}
        select clear
    }

    # supply straps and signal buses
    back::rect m2 0 [expr {$channel - 2.0}] $width $channel
    back::rect m2 0 [expr {$channel - 4.5}] $width [expr {$channel - 2.5}]
    set y [expr {$channel - 5.1}]
    foreach net {outp outn tincs tincg fbcs lp ibcg ibcas vbn vbp vcp lpb} {
        set bus($net) $y
        set y [expr {$y - 0.8}]
    }
    set yvdd [expr {$channel - 3.5}]
    set yvss [expr {$channel - 1.0}]

    # bias pins
    foreach {pin net bottom} {ibcs {} 1 ibcas ibcas 1 vbp vbp 0 vbn vbn 0 vcp vcp 0 \
                              lp lp 1 lpb lpb 0} {
        set x [back::pin_centre leerx_core_bias $pin $xbias $bw 0]
        set low [expr {$bottom ? 0 : $bus($net) - 0.19}]
        back::vertical m3 $x $low $channel 0.4
        if {$net ne {}} {
            back::via2 $x $bus($net)
            set reach($net) [list $x]
        }
    }
    set x [back::pin_centre leerx_core_bias vdd $xbias $bw 0]
    back::via2 $x $yvdd 0.9 1.4
    back::vertical m3 $x [expr {$yvdd - 1.0}] $channel 1.0

    # TIA pins
    foreach {name in out fb lp} {Xtiacs0 tincs outp fbcs lp Xtiacg tincg outn fbcgr vss \
                                 Xtiacs1 tincs outp fbcs lp} {
        lassign $place($name) x flip
        set xin [back::pin_centre leerx_tia in $x $tw $flip]
        back::via3 $xin $bus($in)
        back::via2 $xin $bus($in)
        back::vertical m4 $xin [expr {$bus($in) - 0.25}] $channel 0.8
        lappend reach($in) $xin
        set xout [back::pin_centre leerx_tia out $x $tw $flip]
        back::via2 $xout $bus($out)
        back::vertical m3 $xout [expr {$bus($out) - 0.19}] $channel 0.4
        lappend reach($out) $xout
        set xvdd [back::pin_centre leerx_tia vdd $x $tw $flip]
        back::via2 $xvdd $yvdd 0.9 1.4
        back::vertical m3 $xvdd [expr {$yvdd - 1.0}] $channel 1.0
        set xlp [back::pin_centre leerx_tia lp $x $tw $flip]
        set xg [back::pin_centre leerx_tia ibcg $x $tw $flip]
        set xfb [back::pin_centre leerx_tia fb $x $tw $flip]
        if {$lp eq "vss"} {
            back::via2 $xlp $yvss
            back::vertical m3 $xlp [expr {$yvss - 0.19}] $channel 0.4
        } else {
            back::via2 $xlp $bus(lp)
            back::vertical m3 $xlp [expr {$bus(lp) - 0.19}] $channel 0.4
            lappend reach(lp) $xlp
        }
        set low [expr {$name eq "Xtiacs0" ? 0 : $bus(ibcg) - 0.19}]
        back::via2 $xg $bus(ibcg)
        back::vertical m3 $xg $low $channel 0.4
        lappend reach(ibcg) $xg
        if {$fb eq "fbcs"} {
            set low [expr {$name eq "Xtiacs0" ? 0 : $bus(fbcs) - 0.19}]
            back::via2 $xfb $bus(fbcs)
            back::vertical m3 $xfb $low $channel 0.4
            lappend reach(fbcs) $xfb
        } else {
            set xcg $xfb
        }
    }

    # buses from their outermost taps, out to the edges
    foreach net {tincs tincg ibcg ibcas vbn vbp vcp lpb} {
        lappend reach($net) 0.0
    }
    foreach net {outp outn} {
        lappend reach($net) $width
    }
    foreach net [array names reach] {
        set xleft [tcl::mathfunc::min {*}$reach($net)]
        set xright [tcl::mathfunc::max {*}$reach($net)]
        set xleft [expr {$xleft > 0 ? $xleft - 0.19 : 0}]
        set xright [expr {$xright < $width ? $xright + 0.19 : $width}]
        back::horizontal m2 $bus($net) $xleft $xright 0.4
    }

    # CG trim resistor under the CG TIA, ring tied to the vss strap
    back::res rfb 2p85 $back_rfb_l [expr {$xcg - 2.255}] 0.6
    set ytop [back::get rfb htop]
    set ybot [back::get rfb hbot]
    back::via1 $xcg $ytop
    back::via2 $xcg $ytop
    back::vertical m3 $xcg $ytop $channel 0.4
    box [back::um [expr {$xcg - 0.2}]] [back::um [expr {$ytop + 1.0}]] \
        [back::um [expr {$xcg + 0.2}]] [back::um [expr {$ytop + 1.4}]]
    label fbcgr FreeSans 0.2um 0 0 0 c m3
    back::via1 $xcg $ybot
    back::via2 $xcg $ybot
    back::vertical m3 $xcg 0 $ybot 0.4
    set ring [back::get rfb ry1]
    set xtie [expr {$xcg + 3.0}]
    back::rect m1 $xcg [expr {$ring - 0.115}] [expr {$xtie + 0.16}] [expr {$ring + 0.115}]
    back::riser $xtie $ring $yvss

    # pins: left edge, right edge, bottom edge
    back::pin vdd m2 0 [expr {$channel - 4.5}] 2.0 [expr {$channel - 2.5}]
    back::pin vss m2 0 [expr {$channel - 2.0}] 2.0 $channel
    foreach net {tincs tincg vbn vbp vcp ibcas ibcg lpb} {
        back::pin $net m2 0 [expr {$bus($net) - 0.2}] 1.0 [expr {$bus($net) + 0.2}]
    }
    foreach net {outp outn} {
        back::pin $net m2 [expr {$width - 1.0}] [expr {$bus($net) - 0.2}] $width [expr {$bus($net) + 0.2}]
    }
    set south(fbcg) $xcg
    set south(fbcs) [back::pin_centre leerx_tia fb [lindex $place(Xtiacs0) 0] $tw 0]
    set south(ibcg) [back::pin_centre leerx_tia ibcg [lindex $place(Xtiacs0) 0] $tw 0]
    set south(lp) [back::pin_centre leerx_core_bias lp $xbias $bw 0]
    set south(ibcs) [back::pin_centre leerx_core_bias ibcs $xbias $bw 0]
    set south(ibcas) [back::pin_centre leerx_core_bias ibcas $xbias $bw 0]
    foreach net {fbcs fbcg lp ibcs ibcas ibcg} {
        set x $south($net)
        back::pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
    }
    save leerx_back
}

# =============================================================================
# Core
# =============================================================================

# The back block sits right of a routing channel, raised so that its left
# pins fall in the gap between the front's pins. Each net crosses the
# channel as metal2 from the front, one metal3 track, and metal2 to the back.
set core_channel_x  139.6
set core_back_x     164.0
set core_back_y     40.0

proc core_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc core_via2 {x y w h} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    core_rect m2 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
    core_rect m3 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
    # via2 cuts on a 0.48 um pitch inside the pad
    for {set cx [expr {$x-$a+0.1}]} {$cx+0.28 <= $x+$a-0.1+1e-6} {set cx [expr {$cx+0.48}]} {
        for {set cy [expr {$y-$b+0.1}]} {$cy+0.28 <= $y+$b-0.1+1e-6} {set cy [expr {$cy+0.48}]} {
            core_rect via2 $cx $cy [expr {$cx+0.28}] [expr {$cy+0.28}]
        }
    }
}

proc core_pin {name layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# net  track x  width  front y  front layer  back y
set core_tracks {
    vdd    141.5  2.0   33.30  m3  14.50
    lpb    144.0  0.6   31.30  m3   4.10
    vss    146.5  2.0    1.60  m2  17.00
    vbp    149.0  0.6    5.00  m2   5.70
    vcp    151.0  0.6    9.20  m2   4.90
    tincs  153.0  0.6   17.33  m2  11.30
    ibcas  155.0  0.6   21.10  m2   7.30
    vbn    157.0  0.6   25.80  m2   6.50
    tincg  159.0  0.6   68.76  m2  10.50
    ibcg   161.0  0.6   71.68  m2   8.10
}

# bottom pins of the back block, x in its own coordinates
set core_bottom_pins {
    lp     1.765
    ibcas  9.405
    ibcs   18.595
    ibcg   52.985
    fbcs   82.83
    fbcg   122.295
}

proc draw_core {} {
    global core_channel_x core_back_x core_back_y core_tracks core_bottom_pins
    load leerx_core
    snap internal
    box 0um 0um 0um 0um
    getcell leerx_front child 0 0 parent 0um 0um
    getcell leerx_back child 0 0 parent [format %.3fum $core_back_x] [format %.3fum $core_back_y]

    # channel
    foreach {net x width yfront layer yback} $core_tracks {
        set yb [expr {$core_back_y + $yback}]
        set half [expr {$width / 2.0}]
        set pad [expr {max($width, 0.6)}]
        set w2 [expr {$net in {vdd vss} ? 2.0 : 0.4}]
        if {$layer eq "m3"} {
            core_rect m3 [expr {$core_channel_x - 0.2}] [expr {$yfront - $w2/2}] [expr {$x + $half}] [expr {$yfront + $w2/2}]
        } else {
            core_rect m2 [expr {$core_channel_x - 0.2}] [expr {$yfront - $w2/2}] [expr {$x + $half}] [expr {$yfront + $w2/2}]
            core_via2 $x $yfront $pad [expr {max($w2, 0.6)}]
        }
        core_rect m3 [expr {$x - $half}] [expr {min($yfront, $yb) - $w2/2}] [expr {$x + $half}] [expr {max($yfront, $yb) + $w2/2}]
        core_via2 $x $yb $pad [expr {max($w2, 0.6)}]
        core_rect m2 [expr {$x - $half}] [expr {$yb - $w2/2}] [expr {$core_back_x + 0.2}] [expr {$yb + $w2/2}]
    }

    # loop break nets and supplies to the bottom edge
    foreach {net x width yfront layer yback} $core_tracks {
        if {$net in {tincs tincg}} {
            core_rect m3 [expr {$x - $width/2}] 0 [expr {$x + $width/2}] $yfront
            core_pin $net m3 [expr {$x - $width/2}] 0 [expr {$x + $width/2}] 1.0
        }
    }
    foreach {net x} $core_bottom_pins {
        set cx [expr {$core_back_x + $x}]
        core_rect m3 [expr {$cx - 0.2}] 0 [expr {$cx + 0.2}] [expr {$core_back_y + 0.6}]
        core_pin $net m3 [expr {$cx - 0.2}] 0 [expr {$cx + 0.2}] 1.0
    }

    # other pins
    core_pin rfin m4 0 68.4 1.0 72.0
    core_pin vdd m3 140.5 40.0 142.5 42.0
    core_pin vss m3 145.5 40.0 147.5 42.0
    set xr [expr {$core_back_x + 168.115}]
    core_pin outp m2 [expr {$xr - 0.5}] [expr {$core_back_y + 12.7}] [expr {$xr + 1.0}] [expr {$core_back_y + 13.1}]
    core_pin outn m2 [expr {$xr - 0.5}] [expr {$core_back_y + 11.9}] [expr {$xr + 1.0}] [expr {$core_back_y + 12.3}]
    save leerx_core
}

# =============================================================================
# Build
# =============================================================================

# Run in an empty folder: a leerx_core.mag left from an earlier run would
# be loaded with its old labels.
snap internal
draw_slice
draw_cg
draw_front
draw_back
draw_core
load leerx_core
gds write leerx_core.gds
quit -noprompt
