# =============================================================================
# leerx_core.tcl    Magic drawing of the leerx core
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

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
set back_rfb_l    0.55

# =============================================================================
# Slice row, common gate and input coupling
# =============================================================================

# -----------------------------------------------------------------------------
# Finger pattern
# -----------------------------------------------------------------------------

# Offsets are those of the kit generators for L 0.15 and 0.3 with a guard
# ring: contact pitch, gate contact row and ring centre line.
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {set l 0.185}
    return [expr {$l + 0.29}]
}

proc strip_x {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * [pitch $l $nf]}]
}

proc finger_x {x l nf j} {
    return [expr {$x + ($j - ($nf - 1) / 2.0) * [pitch $l $nf]}]
}

proc gate_row {type w} {
    if {$type eq "p"} {return [expr {$w / 2.0 + 0.32}]}
    return [expr {$w / 2.0 + 0.275}]
}

proc ring_dx {l nf} {
    return [expr {$nf / 2.0 * [pitch $l $nf] + 0.57}]
}

proc ring_dy {type w} {
    if {$type eq "p"} {return [expr {$w / 2.0 + 0.83}]}
    return [expr {$w / 2.0 + 0.785}]
}

proc fet {type} {
    return [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
}

# via1 with pads 0.26 across the metal1 strip and 0.32 along it, the metal2
# pad lying along h or v. The 0.38 square pads of draw::via crowd the next
# strip at finger pitch and stand out of 0.3 bars.
proc narrow_via {x y {m2 h}} {
    draw::crect m1 $x $y 0.26 0.32
    if {$m2 eq "h"} {
        draw::crect m2 $x $y 0.32 0.26
    } else {
        draw::crect m2 $x $y 0.26 0.32
    }
    draw::crect via1 $x $y 0.26 0.26
}

# Tap of a ring side up to metal2, with the contact and the via kept apart
# along the side
proc ring_tie {x y dx dy} {
    draw::rect m1 [expr {min($x, $x + $dx) - 0.16}] [expr {min($y, $y + $dy) - 0.16}] \
        [expr {max($x, $x + $dx) + 0.16}] [expr {max($y, $y + $dy) + 0.16}]
    draw::via [expr {$x + $dx}] [expr {$y + $dy}] li m1
    draw::via $x $y m1 m2
}

# Multi-finger device at L 0.15 centred at x y, both source/drain sets on
# metal2 bars and the alternating gate contacts joined by two metal1 bars
# and a connector over the right ring side. Returns the connector x.
proc fingers {type x y w nf evenbar oddbar evenspan oddspan} {
    set l 0.15
    draw::device [fet $type] [list w $w l $l nf $nf] $x $y

    # source and drain bars
    for {set i 0} {$i <= $nf} {incr i} {
        set bar [expr {$i % 2 == 0 ? $evenbar : $oddbar}]
        narrow_via [strip_x $x $l $nf $i] [expr {$y + $bar}]
    }
    draw::rect m2 [lindex $evenspan 0] [expr {$y + $evenbar - 0.15}] [lindex $evenspan 1] [expr {$y + $evenbar + 0.15}]
    draw::rect m2 [lindex $oddspan 0] [expr {$y + $oddbar - 0.15}] [lindex $oddspan 1] [expr {$y + $oddbar + 0.15}]

    # gate bars and connector
    set pad [gate_row $type $w]
    set connect [expr {$x + [ring_dx $l $nf]}]
    set left_bottom [expr {[finger_x $x $l $nf 0] - 0.145}]
    set left_top [expr {[finger_x $x $l $nf 1] - 0.145}]
    draw::rect m1 $left_bottom [expr {$y - $pad - 0.205}] [expr {$connect + 0.15}] [expr {$y - $pad + 0.115}]
    draw::rect m1 $left_top [expr {$y + $pad - 0.115}] [expr {$connect + 0.15}] [expr {$y + $pad + 0.115}]
    draw::rect m1 [expr {$connect - 0.15}] [expr {$y - $pad - 0.205}] [expr {$connect + 0.15}] [expr {$y + $pad + 0.115}]
    return $connect
}

# Single finger centred at x y. Both gate contacts are enlarged to clear the
# metal1 minimum area, since often only one of them is wired.
proc single {type x y w} {
    draw::device [fet $type] [list w $w l 0.15 nf 1] $x $y
    set pad [gate_row $type $w]
    draw::rect m1 [expr {$x - 0.145}] [expr {$y + $pad - 0.115}] [expr {$x + 0.145}] [expr {$y + $pad + 0.185}]
    draw::rect m1 [expr {$x - 0.145}] [expr {$y - $pad - 0.185}] [expr {$x + 0.145}] [expr {$y - $pad + 0.115}]
}

# -----------------------------------------------------------------------------
# Slice
# -----------------------------------------------------------------------------

# The slice is a column of fixed pitch. Every shared net is an m2 bus across
# the full width, so slices placed side by side join without wiring. The
# pitch keeps each C2 bottom plate (cp, a net of its own) 1.34 um from the
# cap layer of the next slice.
set slice_width      13.0
set slice_height     26.3

# Centre lines of the four big devices in a slice. The nfet wells abut, the
# pfet wells are joined by a fill, and the pfets sit 0.6 um above the nfets.
proc slice_rows {} {
    global slice_m1_w slice_m2_w slice_m3_w slice_m4_w
    set y1 3.26
    set y2 [expr {$y1 + [ring_dy n $slice_m1_w] + 0.265 + [ring_dy n $slice_m2_w] + 0.265}]
    set y3 [expr {$y2 + [ring_dy n $slice_m2_w] + 0.265 + 0.6 + [ring_dy p $slice_m3_w] + 0.265}]
    set y4 [expr {$y3 + [ring_dy p $slice_m3_w] + [ring_dy p $slice_m4_w] + 0.73}]
    return [list $y1 $y2 $y3 $y4]
}

# Heights of the m2 buses in a slice
proc slice_buses {} {
    global slice_m1_w slice_m4_w
    lassign [slice_rows] y1 y2 y3 y4
    return [dict create \
        vss  [expr {$y1 - 0.44}] \
        gn   [expr {$y1 - [gate_row n $slice_m1_w] - 0.045}] \
        vcp  5.6 \
        out  [expr {$y3 - 1.25}] \
        vcn  17.5 \
        gp   [expr {$y4 - [gate_row p $slice_m4_w] - 0.045}] \
        vdd  [expr {$y4 + [ring_dy p $slice_m4_w]}]]
}

# Cascode gate track: a metal1 riser at x joined on metal2 to the switch
# drains at xd (stub and high rows) and to the cascode gate connector.
proc gate_track {x xd stub high gate ygate} {
    draw::wire m1 $x [expr {$stub - 0.16}] $x [expr {$high + 0.16}] 0.3
    foreach y [list $stub $high] {
        narrow_via [expr {$xd + 0.22}] $y v
        draw::rect m2 [expr {$xd + 0.09}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        draw::via $x $y m1 m2
    }
    draw::via $gate $ygate m1 m2
    draw::wire m2 [expr {$gate - 0.19}] $ygate [expr {$x + 0.19}] $ygate 0.4
    draw::via $x $ygate m1 m2
}

proc draw_slice {} {
    global slice_width slice_height slice_l slice_c_w slice_c_l
    global slice_m1_w slice_m2_w slice_m3_w slice_m4_w slice_m5_w
    global slice_m6_w slice_m7_w slice_m8_w slice_m9_w slice_m10_w
    global slice_m1_nf slice_m2_nf slice_m3_nf slice_m4_nf
    draw::new leerx_slice
    set width $slice_width

    # big devices, one column
    set x 3.0
    lassign [slice_rows] y1 y2 y3 y4
    set buses [slice_buses]
    set rail [dict get $buses vdd]
    set riser 6.1

    set sd1 [strip_x $x $slice_l $slice_m1_nf 1]
    set sd0 [strip_x $x $slice_l $slice_m1_nf 0]
    set sdn [strip_x $x $slice_l $slice_m1_nf $slice_m1_nf]
    fingers n $x $y1 $slice_m1_w $slice_m1_nf -0.44 0.44 [list 0 $width] \
        [list [expr {$sd1 - 0.16}] [expr {$riser + 0.16}]]
    set sd0_2 [strip_x $x $slice_l $slice_m2_nf 0]
    set sd1_2 [strip_x $x $slice_l $slice_m2_nf 1]
    set gate2 [fingers n $x $y2 $slice_m2_w $slice_m2_nf -0.9 0.9 \
        [list [expr {$sd0_2 - 0.16}] [expr {$riser + 0.16}]] \
        [list [expr {$sd1_2 - 0.16}] [expr {$riser + 0.16}]]]
    set gate3 [fingers p $x $y3 $slice_m3_w $slice_m3_nf 1.25 -1.25 \
        [list [expr {$sd0 - 0.16}] [expr {$riser + 0.16}]] [list 0 $width]]
    fingers p $x $y4 $slice_m4_w $slice_m4_nf 1.25 -1.25 \
        [list 0.36 [expr {$sdn + 0.16}]] [list [expr {$sd1 - 0.16}] [expr {$riser + 0.16}]]

    # gate buses on the bottom gate bars
    set gn [dict get $buses gn]
    set gp [dict get $buses gp]
    draw::wire m2 0 $gn $width $gn 0.29
    draw::wire m2 0 $gp $width $gp 0.29
    for {set j 0} {$j < $slice_m1_nf} {incr j 2} {
        narrow_via [finger_x $x $slice_l $slice_m1_nf $j] $gn
        draw::via [finger_x $x $slice_l $slice_m4_nf $j] $gp m1 m2
    }
    set gate1 [expr {$x + [ring_dx $slice_l $slice_m1_nf]}]
    draw::via $gate1 $gn m1 m2
    draw::via $gate1 $gp m1 m2

    # source risers between the stacked devices
    foreach {bottom top} [list $y1 $y2 $y2 $y3 $y3 $y4] drop {0.44 0.9 1.25} rise {0.9 1.25 1.25} {
        draw::wire m1 $riser [expr {$bottom + $drop - 0.16}] $riser [expr {$top - $rise + 0.16}] 0.3
        draw::via $riser [expr {$bottom + $drop}] m1 m2
        draw::via $riser [expr {$top - $rise}] m1 m2
    }

    # supply spines over the left ring sides
    set spine [expr {$x - [ring_dx $slice_l $slice_m1_nf]}]
    set vss [dict get $buses vss]
    draw::wire m1 $spine [expr {$vss - 0.58}] $spine [expr {$y2 - 1.325}] 0.3
    ring_tie $spine $vss 0 -0.42
    set ring2 [expr {$x - [ring_dx $slice_l $slice_m2_nf]}]
    draw::rect m1 [expr {$spine - 0.15}] [expr {$y2 - 1.645}] [expr {$ring2 + 0.16}] [expr {$y2 - 1.325}]
    draw::via $ring2 [expr {$y2 - 1.485}] li m1
    draw::wire m1 $spine [expr {$y3 - 0.38}] $spine [expr {$rail + 0.16}] 0.3
    draw::via $spine [expr {$y3 + 0.52}] li m1
    draw::via $spine [expr {$y4 + 0.53}] li m1
    draw::via $spine [expr {$y4 + 1.25}] m1 m2
    draw::via $spine $rail m1 m2
    draw::wire m2 0 $rail $width $rail 0.3

    # full-width buses for the cascode gate bias
    set vcp [dict get $buses vcp]
    set vcn [dict get $buses vcn]
    draw::wire m2 0 $vcp $width $vcp 0.3
    draw::wire m2 0 $vcn $width $vcn 0.3

    # switches, two columns of single-finger devices sharing ring sides
    set xp 7.6
    set xq 10.3
    set low [expr {$vss + [ring_dy n $slice_m6_w]}]
    set high [expr {$rail - [ring_dy p $slice_m5_w]}]
    set m9y [expr {$low + [ring_dy n $slice_m7_w] + [ring_dy n $slice_m9_w]}]
    set m10y [expr {$high - [ring_dy p $slice_m8_w] - [ring_dy p $slice_m10_w]}]
    single n $xp $low $slice_m6_w
    single n $xq $low $slice_m7_w
    single n $xq $m9y $slice_m9_w
    single p $xp $high $slice_m5_w
    single p $xq $high $slice_m8_w
    single p $xq $m10y $slice_m10_w
    set ringp [expr {$xp - 0.79}]
    set ringq [expr {$xq - 0.79}]
    set ringr [expr {$xq + 0.79}]
    set cn [expr {$xp + 0.79}]
    set cp 11.75
    set stub [expr {$low - 0.205}]

    # switch supply ties
    ring_tie $ringp $vss 0 0.38
    ring_tie $ringq $vss 0 0.38
    ring_tie $ringp $rail 0 -0.4
    ring_tie $ringq $rail 0 -0.4
    draw::rect m1 [expr {$ringp - 0.15}] [expr {$low - 0.15}] [expr {$xp - 0.22}] [expr {$low + 0.15}]
    draw::via $ringp $low li m1
    draw::rect m1 [expr {$xq + 0.22}] [expr {$m9y - 0.15}] [expr {$ringr + 0.15}] [expr {$m9y + 0.15}]
    draw::via $ringr $m9y li m1
    draw::rect m1 [expr {$xq + 0.22}] [expr {$m10y - 0.15}] [expr {$ringr + 0.15}] [expr {$m10y + 0.15}]
    draw::via $ringr $m10y li m1
    draw::rect m1 [expr {$ringq - 0.15}] [expr {$high - 0.15}] [expr {$xq - 0.22}] [expr {$high + 0.15}]
    draw::via $ringq $high li m1
    draw::wire m1 $ringq [expr {$high - 0.15}] $ringq [expr {$rail + 0.16}] 0.3

    # cn and cp tracks
    set cngate 10.0
    set cpgate 15.0
    gate_track $cn $xp $stub $high $gate2 $cngate
    gate_track $cp $xq $stub $high $gate3 $cpgate

    # vcp and vcn taps
    set tap 9.0
    narrow_via [expr {$xq - 0.22}] $stub v
    draw::rect m2 [expr {$tap - 0.16}] [expr {$stub - 0.13}] [expr {$xq - 0.09}] [expr {$stub + 0.13}]
    draw::via $tap $stub m1 m2
    draw::wire m1 $tap [expr {$stub - 0.16}] $tap [expr {$vcp + 0.16}] 0.3
    draw::via $tap $vcp m1 m2
    narrow_via [expr {$xp - 0.22}] $high v
    draw::rect m2 [expr {$ringp - 0.16}] [expr {$high - 0.13}] [expr {$xp - 0.09}] [expr {$high + 0.13}]
    draw::via $ringp $high m1 m2
    draw::wire m1 $ringp [expr {$vcn - 0.16}] $ringp [expr {$high + 0.16}] 0.3
    draw::via $ringp $vcn m1 m2

    # enb, from the inverter drains to the gates of M5 and M6
    set padn [gate_row n $slice_m6_w]
    set padp [gate_row p $slice_m5_w]
    draw::wire m1 $xp [expr {$low + $padn - 0.115}] $xp [expr {$high - $padp + 0.115}] 0.3
    foreach y [list $m9y $m10y] {
        narrow_via [expr {$xq - 0.22}] $y v
        draw::rect m2 [expr {$xp - 0.16}] [expr {$y - 0.13}] [expr {$xq - 0.09}] [expr {$y + 0.13}]
        draw::via $xp $y m1 m2
    }

    # en, through the gates of column q to the top edge
    set stops [list \
        [expr {$low + $padn - 0.115}] [expr {$m9y - [gate_row n $slice_m9_w] + 0.115}] \
        [expr {$m9y + [gate_row n $slice_m9_w] - 0.115}] [expr {$m10y - [gate_row p $slice_m10_w] + 0.115}] \
        [expr {$m10y + [gate_row p $slice_m10_w] - 0.115}] [expr {$high - $padp + 0.115}] \
        [expr {$high + $padp - 0.115}] $slice_height]
    foreach {bottom top} $stops {
        draw::wire m1 $xq $bottom $xq $top 0.3
    }

    # decoupling capacitors, bottom plates reached from the right margin
    set cx [expr {$width / 2.0}]
    set c2top [expr {$rail - 0.25 - 1.4}]
    set island [expr {$c2top - $slice_c_l - 1.4 - 0.25}]
    set c1top [expr {$island - 0.25 - 1.4}]
    set corner [expr {$cx - ($slice_c_w + 1.86) / 2.0}]
    draw::cap $slice_c_w $slice_c_l $corner [expr {$c1top - $slice_c_l - 0.2}]
    draw::cap $slice_c_w $slice_c_l $corner [expr {$c2top - $slice_c_l - 0.2}]
    set margin [expr {$cx + $slice_c_w / 2.0 - 0.2}]
    draw::via $margin $vss m2 m3
    draw::via $margin $cpgate m2 m3

    # C1 top plate to cn, C2 top plate to vdd, each through an m3 island
    # kept 1.4 um from the cap layer
    draw::via $cn $island m1 m2
    draw::wire m2 [expr {$cn - 0.7}] $island [expr {$cn + 0.19}] $island 0.4
    draw::via [expr {$cn - 0.5}] $island m2 m3
    draw::rect m3 [expr {$cn - 1.24}] [expr {$island - 0.25}] [expr {$cn - 0.24}] [expr {$island + 0.25}]
    draw::via [expr {$cn - 1.0}] $island m3 m4
    draw::rect m4 [expr {$cn - 1.17}] [expr {$c1top - 0.195}] [expr {$cn - 0.83}] [expr {$island + 0.165}]
    draw::via [expr {$x - 0.3}] $rail m2 m3
    draw::rect m3 [expr {$x - 0.55}] [expr {$rail - 0.25}] [expr {$x + 0.55}] [expr {$rail + 0.25}]
    draw::via [expr {$x + 0.3}] $rail m3 m4
    draw::rect m4 [expr {$x + 0.13}] [expr {$c2top - 0.195}] [expr {$x + 0.47}] [expr {$rail + 0.165}]

    # one well over the pfets
    set top [expr {$rail + 0.265}]
    draw::rect nwell [expr {$x - 2.755}] [expr {$y3 + 3.5}] [expr {$x + 2.755}] [expr {$y4 - 3.5}]
    draw::rect nwell [expr {$x + 2.7}] [expr {$high - 1.595}] [expr {$xq + 1.055}] $top
    draw::rect nwell [expr {$xq - 1.055}] [expr {$m10y - 1.515}] [expr {$xq + 1.055}] $top

    # pins
    draw::pin vdd m2 0 [expr {$rail - 0.15}] 0.3 [expr {$rail + 0.15}]
    draw::pin vss m2 0 [expr {$vss - 0.15}] 0.3 [expr {$vss + 0.15}]
    draw::pin gn m2 0 [expr {$gn - 0.145}] 0.3 [expr {$gn + 0.145}]
    draw::pin gp m2 0 [expr {$gp - 0.145}] 0.3 [expr {$gp + 0.145}]
    draw::pin out m2 0 [expr {$y3 - 1.4}] 0.3 [expr {$y3 - 1.1}]
    draw::pin vcn m2 0 [expr {$vcn - 0.15}] 0.3 [expr {$vcn + 0.15}]
    draw::pin vcp m2 0 [expr {$vcp - 0.15}] 0.3 [expr {$vcp + 0.15}]
    draw::pin en m1 [expr {$xq - 0.15}] [expr {$slice_height - 0.3}] [expr {$xq + 0.15}] $slice_height
}

# -----------------------------------------------------------------------------
# Common gate
# -----------------------------------------------------------------------------

# Eight columns, each with 6 source strips, 6 pfet units and 5 nfet units,
# so every unit of M3, M4 and R1 shares the same gradients. The replica
# (R2, M2, M0, M1) takes the middle column. C1 sits over the strips and C3
# to the right; C2 sits above the devices.
set cg_width         86.0
set cg_height        87.0

proc draw_cg {} {
    global cg_n_w cg_n_l cg_n_units cg_p_w cg_p_l cg_p_units cg_r_l cg_r_units
    global cg_c1_w cg_c1_l cg_c2_w cg_c2_l cg_c3_w cg_c3_l cg_width
    draw::new leerx_cg
    set columns 8
    set pnf [expr {$cg_p_units / $columns}]
    set nnf [expr {$cg_n_units / $columns}]
    set strips [expr {$cg_r_units + 1}]
    set middle [expr {$cg_r_units / 2}]

    # source strips, one array with R2 in the middle
    set x 22.6
    set yr 17.2
    draw::device sky130_fd_pr__res_high_po_0p35 [list l $cg_r_l nx $strips] $x $yr
    set low [expr {$yr - $cg_r_l / 2.0 - 1.0}]
    set high [expr {$yr + $cg_r_l / 2.0 + 1.0}]
    for {set k 0} {$k < $strips} {incr k} {
        set sx [expr {$x + ($k - $middle) * 0.83}]
        draw::via $sx [expr {$low - 0.5}] m1 m2
        draw::via $sx [expr {$low + 0.5}] m1 m2
        if {$k != $middle} {
            draw::via $sx [expr {$high - 0.55}] m1 m2
        }
        draw::via $sx [expr {$high + 0.5}] m1 m2
    }
    set first [expr {$x - $middle * 0.83}]
    set last [expr {$x + $middle * 0.83}]
    set vdd $low
    set island 59.7
    draw::wire m2 0 $vdd [expr {$island + 0.2}] $vdd 1.5
    set psrc [expr {$high - 0.025}]
    draw::wire m2 [expr {$first - 0.3}] $psrc [expr {$x - 0.55}] $psrc 1.45
    draw::wire m2 [expr {$x + 0.55}] $psrc [expr {$last + 0.3}] $psrc 1.45

    # strip ring to the vss spine
    set ringx [expr {$middle * 0.83 + 0.74}]
    set spine 1.0
    foreach y {10 25} {
        draw::wire m1 [expr {$spine - 0.15}] $y [expr {$x - $ringx + 0.15}] $y 0.3
        draw::via [expr {$x - $ringx}] $y li m1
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
    set ppad [gate_row p $cg_p_w]
    foreach cx $pcols {
        fingers p $cx $yp $cg_p_w $pnf -0.5 0.5 \
            [list [expr {$cx - 1.6}] [expr {$cx + 1.6}]] [list [expr {$cx - 1.12}] [expr {$cx + 1.12}]]
        for {set i 0} {$i <= $pnf} {incr i 2} {
            set sx [strip_x $cx $cg_p_l $pnf $i]
            draw::wire m2 $sx [expr {$psrc - 0.7}] $sx [expr {$yp - 0.35}] 0.3
        }
        draw::via $cx [expr {$yp + [ring_dy p $cg_p_w]}] li m1
    }
    set pleft [expr {[lindex $pcols 0] - [ring_dx $cg_p_l $pnf]}]
    set pright [expr {[lindex $pcols end] + [ring_dx $cg_p_l $pnf]}]
    draw::rect nwell [expr {$pleft - 0.265}] [expr {$yp - 2.095}] [expr {$pright + 0.265}] [expr {$yp + 2.095}]
    set pbias [expr {$yp + $ppad + 0.045}]
    draw::wire m1 [expr {$pleft + 0.4}] $pbias [expr {$pright + 0.15}] $pbias 0.32
    set outbar [expr {$yp + 0.5}]
    draw::wire m2 2.5 $outbar 43.2 $outbar 0.3

    # replica pfet M2, diode through a bridge to its gate contact
    single p $x $yp $cg_p_w
    draw::via $x [expr {$yp + [ring_dy p $cg_p_w]}] li m1
    draw::rect m1 [expr {$x + 0.105}] [expr {$yp + $cg_p_w / 2.0 - 0.06}] [expr {$x + 0.335}] [expr {$yp + $ppad + 0.115}]
    narrow_via [expr {$x - 0.22}] [expr {$yp - 0.5}] v
    draw::rect m2 [expr {$x - 0.35}] [expr {$high + 0.37}] [expr {$x - 0.09}] [expr {$yp - 0.34}]
    draw::rect m2 [expr {$x - 0.35}] [expr {$high + 0.37}] [expr {$x + 0.16}] [expr {$high + 0.63}]

    # vdd rail over the pfet ring tops, spine down to the strip heads
    set rail [expr {$yp + [ring_dy p $cg_p_w]}]
    set vspine 44.5
    draw::wire m1 [expr {$pleft - 0.15}] $rail [expr {$vspine + 0.15}] $rail 0.29
    draw::rect m1 [expr {$vspine - 0.15}] [expr {$vdd - 0.16}] [expr {$vspine + 0.15}] [expr {$rail + 0.145}]
    draw::via $vspine $vdd m1 m2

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
    set nleft [expr {[lindex $ncols 0] - [ring_dx $cg_n_l $nnf]}]
    set nright [expr {[lindex $ncols end] + [ring_dx $cg_n_l $nnf]}]
    foreach cx $ncols {
        draw::device [fet n] [list w $cg_n_w l $cg_n_l nf $nnf topc 0] $cx $yn
        for {set i 0} {$i <= $nnf} {incr i} {
            set sx [strip_x $cx $cg_n_l $nnf $i]
            if {$i % 2 == 0} {
                draw::rect m1 [expr {$sx - 0.115}] $diff [expr {$sx + 0.115}] [expr {$rfin + 0.16}]
            } else {
                draw::via $sx $diff m1 m2
            }
        }

        # one drain riser a column to the out bar, the drain bars join the rest
        set sx [strip_x $cx $cg_n_l $nnf [expr {($nnf / 2) | 1}]]
        draw::rect m2 [expr {$sx - 0.13}] [expr {$outbar - 0.13}] [expr {$sx + 0.13}] [expr {$diff + 0.13}]
        draw::via $cx [expr {$yn - $ring_n}] li m1
        draw::via [expr {$cx - 0.6}] $rfin m1 m2
        draw::via $cx $rfin m2 m3
        draw::via [expr {$cx + 0.6}] [expr {$rfin + 0.85}] m3 m4
    }
    foreach {a b} {0 3 4 7} {
        set ca [lindex $ncols $a]
        set cb [lindex $ncols $b]
        set left [expr {[strip_x $ca $cg_n_l $nnf 0] - 0.115}]
        set right [expr {[strip_x $cb $cg_n_l $nnf [expr {$nnf - 1}]] + 0.115}]
        draw::wire m1 $left $rfin $right $rfin 0.32
        draw::wire m2 $left $rfin $right $rfin 0.32
        set dl [expr {[strip_x $ca $cg_n_l $nnf 1] - 0.16}]
        set dr [expr {[strip_x $cb $cg_n_l $nnf $nnf] + 0.16}]
        draw::wire m2 $dl $diff $dr $diff 0.26
    }
    set ibcg [expr {$npad - 0.045}]
    draw::rect m1 1.4 [expr {$ibcg - 0.16}] [expr {$nright + 0.8}] [expr {$npad + 0.115}]
    set vss [expr {$yn - $ring_n}]
    draw::wire m1 [expr {$spine - 0.15}] $vss 43.71 $vss 0.29
    draw::rect m1 [expr {$spine - 0.15}] 0 [expr {$spine + 0.15}] [expr {$vss + 0.145}]

    # rfin on m3 and m4 over the nfet row, down the left edge as the pin
    set rtop [expr {$rfin + 2.0}]
    draw::rect m3 2.45 [expr {$rfin - 0.16}] 42.5 $rtop
    draw::rect m4 0 [expr {$rfin - 0.16}] 42.5 $rtop
    draw::rect m4 0 33.0 2.0 $rtop

    # replica nfets M0 and M1, one two-finger device: ibcg, vss, pbias
    draw::device [fet n] [list w $cg_n_w l $cg_n_l nf 2 topc 0] $x $yn
    draw::rect m1 [expr {$x - 0.705}] [expr {$ibcg - 0.16}] [expr {$x - 0.475}] $diff
    draw::rect m1 [expr {$x - 0.115}] $diff [expr {$x + 0.115}] [expr {$yn + $ring_n}]
    draw::via $x [expr {$yn + $ring_n}] li m1
    draw::via $x [expr {$yn - $ring_n}] li m1
    draw::via [expr {$x + 0.59}] $diff m1 m2
    draw::rect m2 [expr {$x + 0.46}] [expr {$pbias - 0.16}] [expr {$x + 0.72}] [expr {$diff + 0.16}]
    narrow_via [expr {$x + 0.59}] $pbias
    set pmid [expr {$yp + 2.4}]
    draw::via [expr {$x + 0.59}] $pmid m2 m3

    # C1 over the strips: rfin on top, psrc below through a plate extension
    set c1y [expr {$psrc - 0.725 - 0.1 - $cg_c1_l / 2.0}]
    draw::cap $cg_c1_w $cg_c1_l [expr {$x - ($cg_c1_w + 1.86) / 2.0}] [expr {$c1y - $cg_c1_l / 2.0 - 0.2}]
    draw::rect m3 9.0 [expr {$c1y + $cg_c1_l / 2.0}] 36.0 [expr {$psrc + 0.7}]
    foreach sx {10 12 14 16 18 20 25.2 27.2 29.2 31.2 33.2 35.2} {
        draw::via $sx $psrc m2 m3
    }
    draw::rect m4 10.0 [expr {$c1y + $cg_c1_l / 2.0 - 0.4}] 14.0 $rfin

    # C3 right of the devices: pbias below on m3, vdd on top through an island
    set c3x [expr {44.07 + $cg_c3_w / 2.0 + 0.73}]
    set c3y [expr {4.0 + $cg_c3_l / 2.0}]
    draw::cap $cg_c3_w $cg_c3_l [expr {$c3x - ($cg_c3_w + 1.86) / 2.0}] [expr {$c3y - $cg_c3_l / 2.0 - 0.2}]
    draw::wire m3 [expr {$x + 0.4}] $pmid [expr {$c3x - $cg_c3_w / 2.0 - 0.8}] $pmid 0.3
    draw::via $island $vdd m2 m3
    draw::rect m3 [expr {$island - 0.25}] [expr {$vdd - 0.25}] [expr {$island + 0.85}] [expr {$vdd + 0.25}]
    draw::via [expr {$island + 0.6}] $vdd m3 m4
    draw::rect m4 [expr {$island + 0.43}] [expr {$vdd - 0.165}] [expr {$island + 0.77}] 4.3

    # C2 above the devices: ibcg on top through an island, vss below
    set c2x [expr {0.47 + $cg_c2_w / 2.0 + 0.73}]
    set c2bottom [expr {$rtop + 0.64 + 0.5 + 1.4}]
    set c2y [expr {$c2bottom + $cg_c2_l / 2.0}]
    draw::cap $cg_c2_w $cg_c2_l [expr {$c2x - ($cg_c2_w + 1.86) / 2.0}] [expr {$c2bottom - 0.2}]
    set top_island [expr {$c2bottom - 1.4 - 0.25}]
    narrow_via 1.55 $ibcg
    draw::rect m2 1.42 $ibcg 1.68 $top_island
    draw::via 1.55 $top_island m2 m3
    draw::rect m3 0.8 [expr {$top_island - 0.25}] 2.0 [expr {$top_island + 0.25}]
    draw::via 1.05 $top_island m3 m4
    draw::rect m4 0.885 [expr {$top_island - 0.165}] 1.215 [expr {$c2bottom + 0.3}]
    set c2margin [expr {$c2x + $cg_c2_w / 2.0 - 0.73 + 0.88}]
    set c2tap [expr {$c2bottom + 1.0}]
    draw::via $c2margin $c2tap m2 m3
    draw::wire m2 [expr {$c2margin - 0.16}] $c2tap 43.68 $c2tap 0.26
    draw::rect m2 43.42 [expr {$vss - 0.16}] 43.68 [expr {$c2tap + 0.13}]
    narrow_via 43.55 $vss

    # ibcg leaves on the right edge under C3
    draw::via 44.3 $ibcg m1 m2
    draw::wire m1 $nright $ibcg 44.43 $ibcg 0.32
    draw::wire m2 44.14 $ibcg $cg_width $ibcg 0.26

    # out rises beside C3 and crosses above it on thin metal4, since a bar
    # under the bottom plate loads the CG TIA input. The via stack keeps its
    # metal3 pad 1.34 from the cap.
    set exit [expr {$rtop + 2.9}]
    draw::via 42.4 $outbar m2 m4
    draw::wire m4 42.4 $outbar 43.15 $outbar 0.49
    draw::wire m4 43.0 $outbar 43.0 [expr {$exit + 0.15}] 0.3
    draw::wire m4 43.0 $exit 85.0 $exit 0.3
    draw::via 85.0 $exit m3 m4
    draw::wire m3 85.0 $exit $cg_width $exit 0.3

    # guard ring round the devices, under the vss spine
    draw::ring p [expr {$spine + 0.17}] 0.32 45.03 42.83

    # pins
    draw::pin vdd m2 0 [expr {$vdd - 0.75}] 0.3 [expr {$vdd + 0.75}]
    draw::pin vss m1 [expr {$spine - 0.15}] 0 [expr {$spine + 0.15}] 0.3
    draw::pin rfin m4 0 33.0 2.0 34.0
    draw::pin out m3 [expr {$cg_width - 0.3}] [expr {$exit - 0.15}] $cg_width [expr {$exit + 0.15}]
    draw::pin ibcg m2 [expr {$cg_width - 0.3}] [expr {$ibcg - 0.13}] $cg_width [expr {$ibcg + 0.13}]
}

# -----------------------------------------------------------------------------
# Front: slice row, common gate and input coupling
# -----------------------------------------------------------------------------

# Dummy with every finger, gate and source/drain on one m1 mesh, tied to its
# own ring at the connector. Returns the connector x.
proc dummy {type x y w nf} {
    set l 0.15
    draw::device [fet $type] [list w $w l $l nf $nf] $x $y
    set pad [gate_row $type $w]
    set connect [expr {$x + [ring_dx $l $nf]}]
    set left [expr {[strip_x $x $l $nf 0] - 0.115}]
    draw::rect m1 $left [expr {$y - $pad - 0.205}] [expr {$connect + 0.15}] [expr {$y - $pad + 0.115}]
    draw::rect m1 $left [expr {$y + $pad - 0.115}] [expr {$connect + 0.15}] [expr {$y + $pad + 0.115}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [strip_x $x $l $nf $i]
        draw::wire m1 $sx [expr {$y - $pad}] $sx [expr {$y + $pad}] 0.23
    }
    draw::rect m1 [expr {$connect - 0.15}] [expr {$y - $pad - 0.205}] [expr {$connect + 0.15}] [expr {$y + $pad + 0.115}]
    draw::via $connect $y li m1
    return $connect
}

# Dummy column matching the four big slice devices at their finger width,
# nfets on vss and pfets on vdd. Two fingers hold the row edge; more would
# only add devices to the extracted netlist.
proc dummy_column {x ys} {
    global slice_m1_w slice_m2_w slice_m3_w slice_m4_w
    lassign [slice_rows] y1 y2 y3 y4
    set nf 2
    set spine [dummy n $x [expr {$ys + $y1}] $slice_m1_w $nf]
    dummy n $x [expr {$ys + $y2}] $slice_m2_w $nf
    dummy p $x [expr {$ys + $y3}] $slice_m3_w $nf
    dummy p $x [expr {$ys + $y4}] $slice_m4_w $nf
    set rail [expr {$ys + $y4 + [ring_dy p $slice_m4_w]}]
    draw::wire m1 $spine [expr {$ys + $y1 - [gate_row n $slice_m1_w] - 0.205}] \
        $spine [expr {$ys + $y2 + [gate_row n $slice_m2_w] + 0.115}] 0.3
    draw::wire m1 $spine [expr {$ys + $y3 - [gate_row p $slice_m3_w] - 0.205}] \
        $spine [expr {$rail + 0.16}] 0.3
    set well [expr {[ring_dx 0.15 $nf] + 0.315}]
    draw::rect nwell [expr {$x - $well}] [expr {$ys + $y3 - [ring_dy p $slice_m3_w] - 0.265}] \
        [expr {$x + $well}] [expr {$rail + 0.265}]
    draw::via $spine [expr {$ys + [dict get [slice_buses] vss]}] m1 m2
    draw::via $spine $rail m1 m2
    return $spine
}

proc draw_front {} {
    global slice_width slice_height slice_m1_w slice_m4_w cg_width cg_height
    global front_cin_w front_cin_l front_cip_w front_cip_l front_rg_l
    draw::new leerx_front
    set pitch $slice_width

    # slice rows and buses, in slice coordinates
    lassign [slice_rows] y1 y2 y3 y4
    set buses [slice_buses]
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

    # slice row and dummy columns
    for {set k 0} {$k < 8} {incr k} {
        draw::place leerx_slice [expr {$xs + $k * $pitch}] $ys
    }
    set spine_left [dummy_column $left_dummy $ys]
    set spine_right [dummy_column $right_dummy $ys]

    # buses past the row ends
    draw::wire m2 [expr {$spine_left - 0.16}] [expr {$ys + $vss}] $xs [expr {$ys + $vss}] 0.3
    draw::wire m2 [expr {$spine_left - 0.16}] [expr {$ys + $rail}] $xs [expr {$ys + $rail}] 0.3
    draw::wire m2 [expr {$gn_drop - 0.14}] [expr {$ys + $gn}] $xs [expr {$ys + $gn}] 0.29
    draw::wire m2 [expr {$gp_drop - 0.14}] [expr {$ys + $gp}] $xs [expr {$ys + $gp}] 0.29
    draw::wire m2 $xend [expr {$ys + $vss}] [expr {$ring_right + 0.16}] [expr {$ys + $vss}] 0.3
    draw::wire m2 $xend [expr {$ys + $rail}] [expr {$spine_right + 0.16}] [expr {$ys + $rail}] 0.3
    draw::wire m2 $xend [expr {$ys + $gn}] [expr {$xrgn + 0.16}] [expr {$ys + $gn}] 0.29
    draw::wire m2 $xend [expr {$ys + $gp}] [expr {$xrgp + 0.16}] [expr {$ys + $gp}] 0.29
    foreach y [list $out $vcp $vcn] {
        draw::wire m2 $xend [expr {$ys + $y}] $width [expr {$ys + $y}] 0.3
    }

    # guard ring round the row, its top side without metal1 since the enable
    # risers cross it; vss strap below
    set inner_left [expr {$ring_left + 0.17}]
    set inner_right [expr {$ring_right - 0.17}]
    set inner_bottom [expr {$ring_bottom + 0.17}]
    set inner_top [expr {$ring_top - 0.17}]
    draw::taps p [expr {$ring_left - 0.17}] [expr {$ring_bottom - 0.17}] [expr {$ring_right + 0.17}] $inner_bottom
    draw::taps p [expr {$ring_left - 0.17}] $inner_bottom $inner_left $inner_top
    draw::taps p $inner_right $inner_bottom [expr {$ring_right + 0.17}] $inner_top
    draw::rect psd [expr {$ring_left - 0.17}] $inner_top [expr {$ring_right + 0.17}] [expr {$ring_top + 0.17}]
    draw::rect li [expr {$ring_left - 0.17}] $inner_top [expr {$ring_right + 0.17}] [expr {$ring_top + 0.17}]
    draw::rect psc [expr {$ring_left + 0.08}] [expr {$inner_top + 0.04}] [expr {$ring_right - 0.08}] [expr {$ring_top + 0.13}]
    draw::rect m2 0 0 $width 3.2
    for {set x 5.0} {$x < $ring_right - 1.0} {set x [expr {$x + 5.0}]} {
        draw::via $x $ring_bottom m1 m2
    }
    draw::via $ring_right [expr {$ys + $vss}] m1 m2

    # gate bias strips
    set cy [expr {$ys + 12.2}]
    draw::device sky130_fd_pr__res_high_po_0p35 [list l $front_rg_l] $xrgn $cy
    draw::device sky130_fd_pr__res_high_po_0p35 [list l $front_rg_l] $xrgp $cy
    set head [expr {$front_rg_l / 2.0 + 1.0}]
    set ring [expr {$front_rg_l / 2.0 + 2.645}]
    draw::via $xrgn [expr {$ys + $gn}] m1 m2
    draw::via $xrgn [expr {$cy + $head - 0.15}] m1 m2
    draw::rect m2 [expr {$xrgn - 0.16}] [expr {$cy + $head - 0.28}] $width [expr {$cy + $head - 0.02}]
    draw::wire m1 $xrgp [expr {$ys + $gp - 0.16}] $xrgp [expr {$cy + $head - 0.9}] 0.25
    draw::via $xrgp [expr {$ys + $gp}] m1 m2
    draw::via $xrgp [expr {$cy - $head - 0.65}] m1 m2
    draw::rect m2 [expr {$xrgp - 0.16}] [expr {$cy - $head - 0.78}] $width [expr {$cy - $head - 0.52}]
    foreach x [list $xrgn $xrgp] {
        ring_tie $x $ring_bottom 0 [expr {$cy - $ring - $ring_bottom}]
    }

    # enable: slices 0 to 3 on vdd, 4 to 7 on lpb
    draw::wire m3 [expr {$xs + 4 * $pitch + 10.1}] $lpb $width $lpb 0.7
    draw::rect m3 0.5 $strap_low $width $strap_high
    for {set k 0} {$k < 8} {incr k} {
        set ex [expr {$xs + $k * $pitch + 10.3}]
        draw::wire m1 $ex [expr {$ys + $slice_height}] $ex [expr {$lpb + 0.16}] 0.3
        draw::via $ex $lpb m1 m2
        if {$k < 4} {
            draw::wire m2 $ex [expr {$lpb - 0.13}] $ex [expr {$strap_low + 0.55}] 0.28
            draw::via $ex [expr {$strap_low + 0.4}] m2 m3
        } else {
            draw::rect m2 [expr {$ex - 0.16}] [expr {$lpb - 0.13}] [expr {$ex + 0.735}] [expr {$lpb + 0.13}]
            draw::via [expr {$ex + 0.55}] $lpb m2 m3
        }
    }

    # row vdd up to the strap at both dummy columns
    foreach x [list $spine_left $spine_right] {
        draw::wire m2 $x [expr {$ys + $rail}] $x [expr {$strap_low + 0.55}] 0.28
        draw::via $x [expr {$strap_low + 0.4}] m2 m3
    }

    # common gate, vdd bus on the strap and vss spine down to the row ring
    draw::place leerx_cg $cgx $cgy
    draw::wire m1 [expr {$cgx + 1.0}] [expr {$ring_top - 0.15}] [expr {$cgx + 1.0}] [expr {$cgy + 0.3}] 0.3
    draw::via [expr {$cgx + 1.0}] $ring_top li m1
    foreach x {1.7 46.4 48.4 50.4 52.4 54.4 56.4 58.4} {
        draw::via [expr {$cgx + $x}] [expr {$strap_high - 0.5}] m2 m3
    }

    # coupling capacitors, left column; bottom plates dropped at the left edge
    set cinx [expr {0.5 + $front_cin_w / 2.0 + 0.93}]
    set ciny [expr {$strap_high + 1.5 + $front_cin_l / 2.0}]
    set cipx [expr {0.5 + $front_cip_w / 2.0 + 0.93}]
    set cipbottom [expr {$ciny + $front_cin_l / 2.0 + 4.8}]
    set cipy [expr {$cipbottom + $front_cip_l / 2.0}]
    draw::cap $front_cin_w $front_cin_l [expr {$cinx - ($front_cin_w + 1.86) / 2.0}] \
        [expr {$ciny - $front_cin_l / 2.0 - 0.2}]
    draw::cap $front_cip_w $front_cip_l [expr {$cipx - ($front_cip_w + 1.86) / 2.0}] \
        [expr {$cipy - $front_cip_l / 2.0 - 0.2}]
    set cinbottom [expr {$ciny - $front_cin_l / 2.0}]
    draw::rect m3 [expr {$gn_drop - 0.4}] [expr {$cinbottom - 0.9}] [expr {$gn_drop + 0.6}] [expr {$cinbottom - 0.1}]
    draw::via $gn_drop [expr {$cinbottom - 0.6}] m2 m3
    draw::wire m2 $gn_drop [expr {$ys + $gn}] $gn_drop [expr {$cinbottom - 0.6}] 0.28
    set cintop [expr {$ciny + $front_cin_l / 2.0}]
    draw::rect m3 [expr {$gp_drop - 0.5}] [expr {$cintop + 1.6}] [expr {$gp_drop + 0.5}] [expr {$cipbottom - 0.1}]
    draw::via $gp_drop [expr {$cintop + 2.0}] m2 m3
    draw::wire m2 $gp_drop [expr {$ys + $gp}] $gp_drop [expr {$cintop + 2.0}] 0.28

    # rfin: left edge to both top plates and the common gate, m4 under m5
    set band_low [expr {$cintop + 0.6}]
    set band_high [expr {$cipbottom - 0.6}]
    draw::rect m4 0 $band_low [expr {$cgx + 2.0}] $band_high
    draw::rect m4 1.0 [expr {$cintop - 0.4}] 30.0 $band_low
    draw::rect m4 1.0 $band_high 45.0 [expr {$cipbottom + 0.4}]
    draw::rect m5 0 [expr {$band_low + 0.1}] [expr {$cgx + 1.4}] [expr {$band_high - 0.1}]
    for {set x 1.5} {$x < $cgx} {set x [expr {$x + 3.0}]} {
        draw::crect via4 $x [expr {($band_low + $band_high) / 2.0}] 1.18 1.18
    }

    # pins
    set edge [expr {$width - 0.3}]
    set cgout [expr {$cgy + 47.015}]
    set cgibcg [expr {$cgy + 39.98}]
    draw::pin rfin m4 0 $band_low 0.3 $band_high
    draw::pin vss m2 $edge 0 $width 3.2
    draw::pin vdd m3 $edge $strap_low $width $strap_high
    draw::pin tincs m2 $edge [expr {$ys + $out - 0.15}] $width [expr {$ys + $out + 0.15}]
    draw::pin vcp m2 $edge [expr {$ys + $vcp - 0.15}] $width [expr {$ys + $vcp + 0.15}]
    draw::pin ibcas m2 $edge [expr {$ys + $vcn - 0.15}] $width [expr {$ys + $vcn + 0.15}]
    draw::pin vbn m2 $edge [expr {$cy + $head - 0.28}] $width [expr {$cy + $head - 0.02}]
    draw::pin vbp m2 $edge [expr {$cy - $head - 0.78}] $width [expr {$cy - $head - 0.52}]
    draw::pin lpb m3 $edge [expr {$lpb - 0.35}] $width [expr {$lpb + 0.35}]
    draw::pin tincg m3 $edge [expr {$cgout - 0.15}] $width [expr {$cgout + 0.15}]
    draw::pin ibcg m2 $edge [expr {$cgibcg - 0.13}] $width [expr {$cgibcg + 0.13}]
}

# =============================================================================
# RF TIAs, CG trim resistor and core bias
# =============================================================================

# -----------------------------------------------------------------------------
# Devices by name
# -----------------------------------------------------------------------------

# Each kit device is kept under its schematic name. A MOS ring carries metal1
# on its bottom side (nfet) or top side (pfet), which the supply rail of the
# row overlaps. rx1, rx2 and a resistor's ry1 are centre lines of ring sides.
proc mos {name kind w l nf x y} {
    global device
    set tie [expr {[string match p* $kind] ? {viagt 100} : {viagb 100}}]
    set d [draw::mos $kind $w $l $nf $x $y $tie]
    set contact [expr {max($l - 0.16, 0.17)}]
    dict set d pad [expr {$contact / 2.0 + 0.06}]
    dict set d rx1 [expr {[dict get $d x1] + 0.265}]
    dict set d rx2 [expr {[dict get $d x2] - 0.265}]
    set device($name) $d
}

proc res {name kind l x y} {
    global device
    set d [draw::res $kind $l $x $y {viagb 100}]
    dict set d ry1 [expr {$y + 0.265}]
    set device($name) $d
}

proc cap {name w l x y} {
    global device
    set device($name) [draw::cap $w $l $x $y]
}

proc field {name key} {
    global device
    return [dict get $device($name) $key]
}

# -----------------------------------------------------------------------------
# Rails, gates and straps
# -----------------------------------------------------------------------------

# vss rail at the bottom and vdd rail above the pfet row, metal1 and metal2
# strapped by one long via1
proc rails {width ylp} {
    foreach {y1 y2 via} [list 0 1.0 0.2 [expr {$ylp - 0.115}] [expr {$ylp + 0.885}] [expr {$ylp + 0.1}]] {
        draw::rect m1 0 $y1 $width $y2
        draw::rect m2 0 $y1 $width $y2
        draw::rect via1 0.1 $via [expr {$width - 0.1}] [expr {$via + 0.6}]
    }
}

# Metal3 riser at x from a contact at y to a routing track, with via2 at both
# ends, reaching down to from where that is given. riser also drops a via1
# at y onto the metal1 below.
proc riser2 {x y track {from {}}} {
    draw::via $x $y m2 m3
    draw::via $x $track m2 m3
    draw::wire m3 $x [expr {$from eq "" ? $y : $from}] $x $track 0.4
}

proc riser {x y track {from {}}} {
    draw::via $x $y m1 m2
    riser2 $x $y $track $from
}

# Gate bars over the contact rows and a metal1 join outside the ring.
# The bars cross the ring side that carries only local interconnect.
proc gate {name {side left} {joinx {}}} {
    global device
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
        draw::wire m1 $xa $y $xb $y 0.23
    }
    draw::wire m1 $joinx [expr {[dict get $d pbot] - 0.115}] $joinx [expr {[dict get $d ptop] + 0.115}] 0.23
    return $joinx
}

# Metal2 strap from xa to xb over the band ya to yb, with a via1 on every
# strip of the given parity (0 for the strips at both ends). The via sits
# 0.03 inside the band, and the strip is widened to the via over the band.
proc strap {name parity ya yb xa xb} {
    draw::rect m2 $xa $ya $xb $yb
    set i 0
    foreach s [field $name strips] {
        if {$i % 2 == $parity} {
            draw::rect m1 [expr {$s - 0.13}] $ya [expr {$s + 0.13}] $yb
            draw::rect via1 [expr {$s - 0.13}] [expr {$ya + 0.03}] [expr {$s + 0.13}] [expr {$yb - 0.03}]
        }
        incr i
    }
}

# via1 onto a resistor head under a strap band
proc head {name ya yb} {
    set x [field $name xc]
    draw::rect via1 [expr {$x - 0.13}] [expr {$ya + 0.03}] [expr {$x + 0.13}] [expr {$yb - 0.03}]
}

# x of the outer edge of the first or last strip of a parity
proc edge {name parity end} {
    set picked {}
    set i 0
    foreach s [field $name strips] {
        if {$i % 2 == $parity} {lappend picked $s}
        incr i
    }
    if {$end eq "left"} {
        return [expr {[lindex $picked 0] - 0.13}]
    }
    return [expr {[lindex $picked end] + 0.13}]
}

# -----------------------------------------------------------------------------
# Ports and labels
# -----------------------------------------------------------------------------

# Port of the cell being drawn, its centre kept for the level above
proc port_pin {name layer x1 y1 x2 y2} {
    global ports
    set ports($draw::cell,$name) [expr {($x1 + $x2) / 2.0}]
    draw::pin $name $layer $x1 $y1 $x2 $y2
}

# x of a port's centre on an instance of a cell width wide placed at x,
# mirrored left to right or not
proc port_x {cell name x width mirror} {
    global ports
    if {$mirror} {
        return [expr {$x + $width - $ports($cell,$name)}]
    }
    return [expr {$x + $ports($cell,$name)}]
}

proc cell_box {name} {
    load $name
    select top cell
    set values [lmap value [box values] {magic::i2u $value}]
    load $draw::cell
    return $values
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
    draw::new leerx_tia

    set gap   1.5
    set left  3.0
    set xvss  0.45
    set xpb   1.6

    # nfet row
    set y 0.62
    mos m7 nfet_01v8 [expr {double($tia_m7_w) / $tia_m7_nf}] $tia_m7_l $tia_m7_nf $left $y
    mos m1 nfet_01v8_lvt [expr {double($tia_m1_w) / $tia_m1_nf}] $tia_m1_l $tia_m1_nf \
        [expr {[field m7 x2] + $gap}] $y
    mos m3 nfet_01v8_lvt [expr {double($tia_m3_w) / $tia_m3_nf}] $tia_m3_l $tia_m3_nf \
        [expr {[field m1 x2] + $gap}] $y
    mos m5 nfet_01v8 $tia_m5_w $tia_m5_l 1 [expr {[field m3 x2] + $gap}] $y
    res r1 1p41 $tia_r1_l [expr {[field m5 x2] + $gap}] $y
    res r2 1p41 $tia_r2_l [expr {[field r1 x2] + 1.0}] $y
    set ntop 0
    foreach name {m7 m1 m3 m5 r1 r2} {
        set ntop [expr {max($ntop, [field $name y2])}]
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
        mos $name pfet_01v8 $w $l $nf $x [expr {$ytop - $w - 2.19}]
        set x [expr {[field $name x2] + $gap}]
        set bottom [expr {min($bottom, [field $name y1])}]
    }
    set ylp [expr {$ytop - 0.265}]
    set top [field m2 s1]
    draw::rect nwell [field m8 x1] $bottom [field m6 x2] $ytop

    # resistor R3 and coupling capacitor C1
    set yt [expr {$ylp + 0.885 + 1.6}]
    res r3 0p35 $tia_r3_l [expr {$xpb - 1.005}] $yt
    cap c1 $tia_c1_w $tia_c1_l [expr {[field r3 x2] + 1.0}] $yt
    set width [expr {max([field c1 x2], [field r2 x2]) + 0.5}]

    # supply rails
    rails $width $ylp

    # gates
    set j7 [gate m7 left]
    set j1 [gate m1 left]
    set j3 [gate m3 right]
    set j5 [gate m5 left]
    set j8 [gate m8 left]
    set j2 [gate m2 left]
    set j4 [gate m4 right]
    gate m6 left $j4

    # nfet sources to vss
    set s0 [field m7 s0]
    strap m7 1 $s0 [expr {$s0 + 0.32}] [edge m7 1 left] [edge m7 1 right]
    draw::rect m2 [edge m7 1 left] 0.5 [edge m7 1 right] [expr {$s0 + 0.32}]
    strap m1 0 $s0 [expr {$s0 + 0.56}] [edge m1 0 left] [edge m1 0 right]
    draw::rect m2 [edge m1 0 left] 0.5 [edge m1 0 right] [expr {$s0 + 0.56}]
    strap m5 1 [expr {$s0 + 0.05}] [expr {$s0 + 0.37}] [edge m5 1 left] [edge m5 1 right]
    draw::rect m2 [edge m5 1 left] 0.5 [edge m5 1 right] [expr {$s0 + 0.37}]

    # pb: M7 drain, M8 drain and gate, R3
    set yb [expr {[field m7 s1] - 0.16}]
    strap m7 0 [expr {$yb - 0.16}] [expr {$yb + 0.16}] [expr {$xpb - 0.2}] [edge m7 0 right]
    draw::via $xpb $yb m2 m3
    set y8 [expr {[field m8 s0] + 0.23}]
    strap m8 0 [expr {$y8 - 0.16}] [expr {$y8 + 0.16}] [expr {$xpb - 0.2}] [edge m8 0 right]
    draw::via $j8 $y8 m1 m2
    draw::via $xpb $y8 m2 m3
    set yr3 [field r3 hbot]
    draw::via $xpb $yr3 m1 m3
    draw::wire m3 $xpb $yb $xpb $yr3 0.4

    # out: M1 and M2 drains, M3 and M4 sources, R1
    set yo [expr {[field m1 s1] - 0.31}]
    strap m1 1 [expr {$yo - 0.25}] [expr {$yo + 0.25}] [edge m1 1 left] [expr {[field r1 xc] + 0.3}]
    strap m3 1 [expr {$yo - 0.25}] [expr {$yo + 0.25}] [edge m3 1 left] [edge m3 1 right]
    head r1 [expr {$yo - 0.25}] [expr {$yo + 0.25}]
    set floor [expr {max([field m2 s0], [field m4 s0])}]
    set ypo [expr {$floor + 0.35}]
    strap m2 1 [expr {$ypo - 0.25}] [expr {$ypo + 0.25}] [edge m2 1 left] [edge m4 1 right]
    strap m4 1 [expr {$ypo - 0.25}] [expr {$ypo + 0.25}] [edge m4 1 left] [edge m4 1 right]

    # mid: M3 and M4 drains, R2
    set ym [expr {[field m3 s1] - 0.34}]
    strap m3 0 [expr {$ym - 0.28}] [expr {$ym + 0.28}] [edge m3 0 left] [expr {[field r2 xc] + 0.3}]
    head r2 [expr {$ym - 0.28}] [expr {$ym + 0.28}]
    set ypm [expr {$floor + 1.2}]
    strap m4 0 [expr {$ypm - 0.3}] [expr {$ypm + 0.3}] [edge m4 0 left] [edge m4 0 right]

    # pfet sources to vdd
    strap m2 0 [expr {$top - 0.56}] $top [edge m2 0 left] [edge m2 0 right]
    draw::rect m2 [edge m2 0 left] [expr {$top - 0.56}] [edge m2 0 right] [expr {$ylp + 0.5}]
    foreach name {m8 m6} {
        strap $name 1 [expr {$top - 0.32}] $top [edge $name 1 left] [edge $name 1 right]
        draw::rect m2 [edge $name 1 left] [expr {$top - 0.32}] [edge $name 1 right] [expr {$ylp + 0.5}]
    }

    # lpb: M3 gate, M5 and M6 drains
    set yl [expr {$s0 + 0.21}]
    strap m5 0 [expr {$yl - 0.16}] [expr {$yl + 0.16}] [expr {$j3 - 0.19}] [edge m5 0 right]
    draw::via $j3 $yl m1 m3
    set y6 [expr {$top - 0.68}]
    strap m6 0 [expr {$y6 - 0.16}] [expr {$y6 + 0.16}] [expr {$j3 - 0.19}] [edge m6 0 right]
    draw::via $j3 $y6 m2 m3
    draw::wire m3 $j3 $yl $j3 $y6 0.4

    # lp: M4, M5 and M6 gates, with the M5 join raised clear of the lpb strap
    set ylp5 [expr {[field m5 ptop] + 0.9}]
    draw::rect m1 [expr {$j5 - 0.115}] [field m5 ptop] [expr {$j5 + 0.115}] [expr {$ylp5 + 0.3}]
    draw::via $j5 $ylp5 m1 m3
    set yg [expr {$ntop + 0.7}]
    draw::via $j5 $yg m2 m3
    draw::wire m2 $j5 $yg $j4 $yg 0.38
    draw::via $j4 $yg m2 m3
    set y4 [expr {$top - 2.5}]
    draw::via $j4 $y4 m1 m3
    draw::wire m3 $j5 0 $j5 $yg 0.4
    draw::wire m3 $j4 $yg $j4 $y4 0.4

    # pg: M2 gate, R3, C1 bottom plate
    set yp [expr {$top - 2.5}]
    draw::via $j2 $yp m1 m3
    draw::wire m3 $j2 $yp $j2 [expr {[field c1 y1] + 0.5}] 0.4
    set yr [field r3 htop]
    draw::via $xpb $yr m1 m3
    draw::wire m3 [expr {$xpb - 0.2}] $yr [expr {[field c1 x1] + 0.5}] $yr 0.4

    # in: M1 gate, C1 top plate
    set yin [expr {$s0 + 1.83}]
    draw::via $j1 $yin m1 m4
    draw::wire m4 $j1 0 $j1 [expr {[field c1 ty1] + 0.5}] 0.8

    # ibcg
    set yg7 [expr {$s0 - 0.24}]
    draw::via $j7 $yg7 m1 m3
    draw::wire m3 $j7 0 $j7 $yg7 0.4

    # fb: R1 and R2 bottom heads
    set yf [field r1 hbot]
    draw::wire m1 [field r1 xc] $yf [field r2 xc] $yf 0.5
    set xf [expr {([field r1 x2] + [field r2 x1]) / 2.0}]
    draw::via $xf $yf m1 m3
    draw::wire m3 $xf 0 $xf $yf 0.4

    # vss: rail, R3 ring
    draw::via $xvss 0.5 m2 m3
    set yr3ring [expr {[field r3 ry1]}]
    draw::rect m1 0.2 [expr {$yr3ring - 0.115}] [expr {[field r3 xc]}] [expr {$yr3ring + 0.115}]
    draw::via $xvss $yr3ring m1 m3
    draw::wire m3 $xvss 0 $xvss $yr3ring 0.5

    # vdd to the bottom edge
    set xvdd [expr {([field m1 x2] + [field m3 x1]) / 2.0 - 1.0}]
    draw::via $xvdd [expr {$ylp + 0.385}] m2 m3 0.9 0.7
    draw::wire m3 $xvdd 0 $xvdd [expr {$ylp + 0.885}] 1.0

    # out and mid between the rows
    set xout [expr {[field m3 x1] + 1.02}]
    foreach x [list $xout [expr {[field m4 x1] - 0.38}]] {
        draw::via $x $yo m2 m3 0.28 0.4
        draw::via $x $ypo m2 m3 0.28 0.4
        draw::wire m3 $x $yo $x $ypo 0.4
    }
    draw::wire m3 $xout 0 $xout $yo 0.4
    foreach x [list [expr {[field m4 x1] + 1.22}] [expr {[field m4 x1] + 3.22}]] {
        draw::via $x $ym m2 m3 0.28 0.46
        draw::via $x $ypm m2 m3 0.28 0.5
        draw::wire m3 $x $ym $x $ypm 0.4
    }

    # substrate guard ring around the cell, contacted under the vss rail
    box [draw::um 0.1] [draw::um 0.2] [draw::um [expr {$width - 0.1}]] \
        [draw::um [expr {[field c1 y2] + 0.5}]]
    sky130::subconn_guard_draw
    draw::rect mcon 0.5 0.115 [expr {$width - 0.5}] 0.285

    # pins
    port_pin vdd m3 [expr {$xvdd - 0.5}] 0 [expr {$xvdd + 0.5}] 0.6
    port_pin vss m3 [expr {$xvss - 0.25}] 0 [expr {$xvss + 0.25}] 0.6
    port_pin in m4 [expr {$j1 - 0.4}] 0 [expr {$j1 + 0.4}] 0.6
    port_pin out m3 [expr {$xout - 0.2}] 0 [expr {$xout + 0.2}] 0.6
    port_pin fb m3 [expr {$xf - 0.2}] 0 [expr {$xf + 0.2}] 0.6
    port_pin lp m3 [expr {$j5 - 0.2}] 0 [expr {$j5 + 0.2}] 0.6
    port_pin ibcg m3 [expr {$j7 - 0.2}] 0 [expr {$j7 + 0.2}] 0.6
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
    draw::new leerx_core_bias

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
        mos $name $kind $w $l $nf $x $y
        set x [expr {[field $name x2] + $gap}]
    }
    set ntop 0
    foreach name {ml1 mb9 mb10 mb1 mb2 mb7 mb8} {
        set ntop [expr {max($ntop, [field $name y2])}]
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
        mos $name pfet_01v8 $w $l 1 $x [expr {$ytop - $w - 2.19}]
        set x [expr {[field $name x2] + $gap}]
    }
    set ylp [expr {$ytop - 0.265}]
    set top [field mb3 s1]
    set bottom 1e9
    foreach name {ml2 mb11 mb4 mb3 mb5 mb6} {
        set bottom [expr {min($bottom, [field $name y1])}]
    }
    draw::rect nwell [field ml2 x1] $bottom [field mb6 x2] $ytop

    # decoupling capacitors: vbn and vbp below, ibcas and vcp above
    set yc [expr {$ylp + 0.885 + 2.0}]
    set pitch [expr {$bias_cap_l + 0.4 + 1.6}]
    set column [expr {$bias_cap_w + 1.86 + 2.0}]
    cap cb1 $bias_cap_w $bias_cap_l 1.5 $yc
    cap cb2 $bias_cap_w $bias_cap_l [expr {1.5 + $column}] $yc
    cap cb3 $bias_cap_w $bias_cap_l 1.5 [expr {$yc + $pitch}]
    cap cb4 $bias_cap_w $bias_cap_l [expr {1.5 + $column}] [expr {$yc + $pitch}]
    set xvcp [expr {[field cb4 x2] + 0.8}]
    set width [expr {$xvcp + 0.7}]

    # supply rails
    rails $width $ylp

    # gates, with shared joins between mirror pairs
    set jl   [gate ml1 left]
    gate ml2 left
    set j910 [gate mb9 right]
    gate mb10 left $j910
    set j12  [gate mb1 right]
    gate mb2 left $j12
    set j7   [gate mb7 left]
    set j8   [gate mb8 left]
    set j114 [gate mb11 right]
    gate mb4 left $j114
    set j35  [gate mb3 right]
    gate mb5 left $j35
    set j6   [gate mb6 right]

    # nfet sources to vss
    set s0 [field mb1 s0]
    foreach {name parity} {ml1 0 mb9 0 mb10 0 mb1 0 mb2 0 mb8 1} {
        set xa [edge $name $parity left]
        set xb [edge $name $parity right]
        strap $name $parity $s0 [expr {$s0 + 0.32}] $xa $xb
        draw::rect m2 $xa 0.5 $xb [expr {$s0 + 0.32}]
    }

    # pfet sources to vdd
    foreach {name parity} {ml2 0 mb11 0 mb3 1 mb5 0} {
        set xa [edge $name $parity left]
        set xb [edge $name $parity right]
        strap $name $parity [expr {$top - 0.32}] $top $xa $xb
        draw::rect m2 $xa [expr {$top - 0.32}] $xb [expr {$ylp + 0.5}]
    }

    # ibcs: MB1 drain and both gates
    set y1 [expr {[field mb1 s1] - 0.16}]
    strap mb1 1 [expr {$y1 - 0.16}] [expr {$y1 + 0.16}] [edge mb1 1 left] [expr {$j12 + 0.16}]
    narrow_via $j12 $y1
    draw::via $j12 $y1 m2 m3
    draw::wire m3 $j12 0 $j12 $y1 0.4

    # ibcas: MB9 drain and gates of MB9, MB10, MB7, CB3 top plate
    set yd [expr {$s0 + 0.21}]
    strap mb9 1 [expr {$yd - 0.16}] [expr {$yd + 0.16}] [edge mb9 1 left] [expr {$j910 + 0.16}]
    riser $j910 $yd $track1 0
    riser $j7 2.5 $track1
    draw::wire m2 0.3 $track1 [expr {$j7 + 0.19}] $track1 0.38
    draw::via 0.5 $track1 m2 m4
    set y3 [expr {([field cb3 ty1] + [field cb3 ty2]) / 2.0}]
    draw::wire m4 0.5 [expr {$track1 - 0.21}] 0.5 [expr {$y3 + 0.4}] 0.8
    draw::wire m4 0.1 $y3 [expr {[field cb3 tx1] + 0.5}] $y3 0.8

    # vcp: MB10 drain, MB11 drain and gates of MB11, MB4, MB6, CB4 bottom plate
    set xvn [expr {[field mb10 x2] + 0.75}]
    strap mb10 1 [expr {$yd - 0.16}] [expr {$yd + 0.16}] [edge mb10 1 left] [expr {$xvn + 0.19}]
    riser2 $xvn $yd $track2 0
    set y11 [expr {$top - 0.68}]
    strap mb11 1 [expr {$y11 - 0.16}] [expr {$y11 + 0.16}] [edge mb11 1 left] [expr {$j114 + 0.16}]
    riser $j114 $y11 $track2
    set y6 [expr {$top - 4.0}]
    riser $j6 $y6 $track2
    draw::wire m2 $j114 $track2 [expr {$xvcp + 0.21}] $track2 0.38
    draw::via $xvcp $track2 m2 m4
    set y4 [expr {([field cb4 y1] + [field cb4 y2]) / 2.0}]
    draw::wire m4 $xvcp [expr {$track2 - 0.21}] $xvcp [expr {$y4 + 0.4}] 0.8
    draw::wire m4 [expr {[field cb4 x2] - 0.4}] $y4 [expr {$xvcp + 0.4}] $y4 0.8

    # vbn: MB7 and MB6 drains, MB8 gate, CB1 top plate
    set yv [expr {[field mb7 s1] - 0.26}]
    strap mb7 0 [expr {$yv - 0.16}] [expr {$yv + 0.16}] [edge mb7 0 left] [expr {$j8 + 0.16}]
    riser $j8 $yv $track3 0
    set xvp [expr {$j6 + 1.0}]
    set yn [expr {$top - 2.64}]
    strap mb6 1 [expr {$yn - 0.16}] [expr {$yn + 0.16}] [edge mb6 1 left] [expr {$xvp + 0.19}]
    riser2 $xvp $yn $track3
    set xcb1 [expr {[field mb10 x1] + 0.33}]
    draw::wire m2 [expr {$xcb1 - 0.21}] $track3 [expr {$j8 + 0.19}] $track3 0.38
    draw::via $xcb1 $track3 m2 m4
    draw::wire m4 $xcb1 [expr {$track3 - 0.21}] $xcb1 [expr {[field cb1 ty1] + 0.5}] 0.8

    # rn: MB7 source to MB8 drain
    set yr [expr {$s0 + 0.24}]
    strap mb7 1 [expr {$yr - 0.16}] [expr {$yr + 0.16}] [edge mb7 1 left] [edge mb8 0 right]
    strap mb8 0 [expr {$yr - 0.16}] [expr {$yr + 0.16}] [edge mb8 0 left] [edge mb8 0 right]

    # vbp: MB2 and MB4 drains, MB3 and MB5 gates, CB2 bottom plate
    set yp [expr {[field mb2 s1] - 0.16}]
    strap mb2 1 [expr {$yp - 0.16}] [expr {$yp + 0.16}] [edge mb2 1 left] [edge mb2 1 right]
    set xbn [expr {[field mb2 xc] - 1.35}]
    riser2 $xbn $yp $track4 0
    set yq [expr {$top - 1.84}]
    strap mb4 0 [expr {$yq - 0.16}] [expr {$yq + 0.16}] [edge mb4 0 left] [expr {$j35 + 0.16}]
    riser $j35 $yq $track4
    set xcb2 [expr {[field cb2 x1] + 10.0}]
    draw::wire m2 [expr {$j35 - 0.19}] $track4 [expr {$xcb2 + 0.19}] $track4 0.38
    draw::via $xcb2 $track4 m2 m3
    draw::wire m3 $xcb2 $track4 $xcb2 [expr {[field cb2 y1] + 0.5}] 0.4

    # rp and rq: cascode source nodes
    set yc2 [expr {$top - 1.04}]
    strap mb4 1 [expr {$yc2 - 0.16}] [expr {$yc2 + 0.16}] [edge mb4 1 left] [edge mb3 0 right]
    strap mb3 0 [expr {$yc2 - 0.16}] [expr {$yc2 + 0.16}] [edge mb3 0 left] [edge mb3 0 right]
    strap mb5 1 [expr {$yc2 - 0.16}] [expr {$yc2 + 0.16}] [edge mb5 1 left] [edge mb6 0 right]
    strap mb6 0 [expr {$yc2 - 0.16}] [expr {$yc2 + 0.16}] [edge mb6 0 left] [edge mb6 0 right]

    # lp and lpb: decode inverter
    set yl2 [expr {$top - 0.42}]
    draw::via $jl 1.9 m1 m3
    draw::via $jl $yl2 m1 m3
    draw::wire m3 $jl 0 $jl $yl2 0.4
    set xlb [expr {[field ml1 x2] + 0.75}]
    strap ml1 1 [expr {$yd - 0.16}] [expr {$yd + 0.16}] [edge ml1 1 left] [expr {$xlb + 0.19}]
    draw::via $xlb $yd m2 m3
    set yl3 [expr {$top - 0.68}]
    strap ml2 1 [expr {$yl3 - 0.16}] [expr {$yl3 + 0.16}] [edge ml2 1 left] [expr {$xlb + 0.19}]
    draw::via $xlb $yl3 m2 m3
    draw::wire m3 $xlb 0 $xlb $yl3 0.4

    # capacitor bridges: vss bottom plates, vdd top plates
    set xvss [expr {[field mb9 x1] + 1.39}]
    draw::rect m3 [expr {[field cb1 x1] + 2.0}] [field cb1 y2] [expr {[field cb1 x2] - 4.0}] [field cb3 y1]
    draw::rect m4 [expr {[field cb2 tx1] + 2.0}] [expr {[field cb2 ty2] - 0.5}] \
        [expr {[field cb2 tx2] - 2.0}] [expr {[field cb4 ty1] + 0.5}]
    draw::via $xvss 0.5 m2 m3
    draw::wire m3 $xvss 0 $xvss [expr {[field cb1 y1] + 0.5}] 0.5
    set xvdd [expr {[field mb10 x1] + 2.33}]
    draw::via $xvdd [expr {$ylp + 0.385}] m2 m3 0.9 0.7
    draw::wire m3 $xvdd 0 $xvdd [expr {$ylp + 0.885}] 1.0
    set xtop [expr {[field cb2 x1] + 15.0}]
    draw::via $xtop [expr {$ylp + 0.385}] m2 m3 0.4 0.5
    draw::via $xtop [expr {$ylp + 0.385}] m3 m4 0.4 0.5
    draw::wire m4 $xtop [expr {$ylp + 0.1}] $xtop [expr {[field cb2 ty1] + 0.5}] 0.8

    # pins
    port_pin ibcs m3 [expr {$j12 - 0.2}] 0 [expr {$j12 + 0.2}] 0.6
    port_pin ibcas m3 [expr {$j910 - 0.2}] 0 [expr {$j910 + 0.2}] 0.6
    port_pin vbp m3 [expr {$xbn - 0.2}] 0 [expr {$xbn + 0.2}] 0.6
    port_pin vbn m3 [expr {$j8 - 0.2}] 0 [expr {$j8 + 0.2}] 0.6
    port_pin vcp m3 [expr {$xvn - 0.2}] 0 [expr {$xvn + 0.2}] 0.6
    port_pin lp m3 [expr {$jl - 0.2}] 0 [expr {$jl + 0.2}] 0.6
    port_pin lpb m3 [expr {$xlb - 0.2}] 0 [expr {$xlb + 0.2}] 0.6
    port_pin vdd m3 [expr {$xvdd - 0.5}] 0 [expr {$xvdd + 0.5}] 0.6
    port_pin vss m3 [expr {$xvss - 0.25}] 0 [expr {$xvss + 0.25}] 0.6
}

# -----------------------------------------------------------------------------
# Back part of the core
# -----------------------------------------------------------------------------

# The bias sits at the left, then the two CS TIAs mirrored about the CG TIA
# in the middle, so the CS feedback resistors face the CG TIA from both
# sides.  A routing channel runs under all of them, with the vss strap
# abutting the rails of the cells.
proc draw_back {} {
    global back_rfb_l
    draw::new leerx_back

    set tw [lindex [cell_box leerx_tia] 2]
    set bw [lindex [cell_box leerx_core_bias] 2]
    set channel 18.0
    set gap     1.5

    # instances
    set xbias 0
    set place(Xtiacs0) [list [expr {$bw + $gap}] 0]
    set place(Xtiacg)  [list [expr {$bw + 2 * $gap + $tw}] 0]
    set place(Xtiacs1) [list [expr {$bw + 3 * $gap + 2 * $tw}] 1]
    set width [expr {$bw + 3 * $gap + 3 * $tw + 1.0}]
    draw::place leerx_core_bias $xbias $channel
    foreach name {Xtiacs0 Xtiacg Xtiacs1} {
        lassign $place($name) x flip
        if {$flip} {
            lassign [cell_box leerx_tia] x1 y1 x2 y2
            draw::place leerx_tia [expr {$x + $x1 + $x2}] $channel h
        } else {
            draw::place leerx_tia $x $channel
        }
    }

    # supply straps and signal buses
    draw::rect m2 0 [expr {$channel - 2.0}] $width $channel
    draw::rect m2 0 [expr {$channel - 4.5}] $width [expr {$channel - 2.5}]

    # tincg runs below the stack, two tracks clear of its nearest bus
    set y [expr {$channel - 5.1}]
    foreach net {outp outn tincs {} fbcs lp ibcg ibcas vbn vbp vcp lpb {} {} tincg} {
        if {$net ne {}} {
            set bus($net) $y
        }
        set y [expr {$y - 0.8}]
    }
    set yvdd [expr {$channel - 3.5}]
    set yvss [expr {$channel - 1.0}]

    # bias pins
    foreach {pin net bottom} {ibcs {} 1 ibcas ibcas 1 vbp vbp 0 vbn vbn 0 vcp vcp 0 \
                              lp lp 1 lpb lpb 0} {
        set x [port_x leerx_core_bias $pin $xbias $bw 0]
        set low [expr {$bottom ? 0 : $bus($net) - 0.19}]
        draw::wire m3 $x $low $x $channel 0.4
        if {$net ne {}} {
            draw::via $x $bus($net) m2 m3
            set reach($net) [list $x]
        }
    }
    set x [port_x leerx_core_bias vdd $xbias $bw 0]
    draw::via $x $yvdd m2 m3 0.9 1.4
    draw::wire m3 $x [expr {$yvdd - 1.0}] $x $channel 1.0

    # TIA pins
    foreach {name in out fb lp} {Xtiacs0 tincs outp fbcs lp Xtiacg tincg outn fbcgr vss \
                                 Xtiacs1 tincs outp fbcs lp} {
        lassign $place($name) x flip
        set xin [port_x leerx_tia in $x $tw $flip]
        draw::via $xin $bus($in) m2 m4
        draw::wire m4 $xin [expr {$bus($in) - 0.25}] $xin $channel 0.8
        lappend reach($in) $xin
        set xout [port_x leerx_tia out $x $tw $flip]
        draw::via $xout $bus($out) m2 m3
        draw::wire m3 $xout [expr {$bus($out) - 0.19}] $xout $channel 0.4
        lappend reach($out) $xout
        set xvdd [port_x leerx_tia vdd $x $tw $flip]
        draw::via $xvdd $yvdd m2 m3 0.9 1.4
        draw::wire m3 $xvdd [expr {$yvdd - 1.0}] $xvdd $channel 1.0
        set xlp [port_x leerx_tia lp $x $tw $flip]
        set xg [port_x leerx_tia ibcg $x $tw $flip]
        set xfb [port_x leerx_tia fb $x $tw $flip]
        if {$lp eq "vss"} {
            draw::via $xlp $yvss m2 m3
            draw::wire m3 $xlp [expr {$yvss - 0.19}] $xlp $channel 0.4
        } else {
            draw::via $xlp $bus(lp) m2 m3
            draw::wire m3 $xlp [expr {$bus(lp) - 0.19}] $xlp $channel 0.4
            lappend reach(lp) $xlp
        }
        set low [expr {$name eq "Xtiacs0" ? 0 : $bus(ibcg) - 0.19}]
        draw::via $xg $bus(ibcg) m2 m3
        draw::wire m3 $xg $low $xg $channel 0.4
        lappend reach(ibcg) $xg
        if {$fb eq "fbcs"} {
            set low [expr {$name eq "Xtiacs0" ? 0 : $bus(fbcs) - 0.19}]
            draw::via $xfb $bus(fbcs) m2 m3
            draw::wire m3 $xfb $low $xfb $channel 0.4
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
        draw::wire m2 $xleft $bus($net) $xright $bus($net) 0.4
    }

    # CG trim resistor under the CG TIA, ring tied to the vss strap
    res rfb 2p85 $back_rfb_l [expr {$xcg - 2.255}] 0.6
    set ytop [field rfb htop]
    set ybot [field rfb hbot]
    draw::via $xcg $ytop m1 m3
    draw::wire m3 $xcg $ytop $xcg $channel 0.4
    draw::netlabel fbcgr m3 [expr {$xcg - 0.2}] [expr {$ytop + 1.0}] [expr {$xcg + 0.2}] [expr {$ytop + 1.4}]
    draw::via $xcg $ybot m1 m3
    draw::wire m3 $xcg 0 $xcg $ybot 0.4
    set ring [field rfb ry1]
    set xtie [expr {$xcg + 3.0}]
    draw::rect m1 $xcg [expr {$ring - 0.115}] [expr {$xtie + 0.16}] [expr {$ring + 0.115}]
    riser $xtie $ring $yvss

    # pins: left edge, right edge, bottom edge
    port_pin vdd m2 0 [expr {$channel - 4.5}] 2.0 [expr {$channel - 2.5}]
    port_pin vss m2 0 [expr {$channel - 2.0}] 2.0 $channel
    foreach net {tincs tincg vbn vbp vcp ibcas ibcg lpb} {
        port_pin $net m2 0 [expr {$bus($net) - 0.2}] 1.0 [expr {$bus($net) + 0.2}]
    }
    foreach net {outp outn} {
        port_pin $net m2 [expr {$width - 1.0}] [expr {$bus($net) - 0.2}] $width [expr {$bus($net) + 0.2}]
    }
    set south(fbcg) $xcg
    set south(fbcs) [port_x leerx_tia fb [lindex $place(Xtiacs0) 0] $tw 0]
    set south(ibcg) [port_x leerx_tia ibcg [lindex $place(Xtiacs0) 0] $tw 0]
    set south(lp) [port_x leerx_core_bias lp $xbias $bw 0]
    set south(ibcs) [port_x leerx_core_bias ibcs $xbias $bw 0]
    set south(ibcas) [port_x leerx_core_bias ibcas $xbias $bw 0]
    foreach net {fbcs fbcg lp ibcs ibcas ibcg} {
        set x $south($net)
        port_pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
    }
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
    tincg  159.0  0.3   78.72  m3   1.70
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
    draw::new leerx_core
    draw::place leerx_front 0 0
    draw::place leerx_back $core_back_x $core_back_y

    # channel, with via2 cut areas 0.2 inside the pads
    foreach {net x width yfront layer yback} $core_tracks {
        set yb [expr {$core_back_y + $yback}]
        set pad [expr {max($width, 0.6)}]
        set w2 [expr {$net in {vdd vss} ? 2.0 : 0.4}]
        set cut [expr {max($w2, 0.6) - 0.2}]
        draw::wire $layer [expr {$core_channel_x - 0.2}] $yfront [expr {$x + $width / 2.0}] $yfront $w2
        if {$layer eq "m2"} {
            draw::via $x $yfront m2 m3 [expr {$pad - 0.2}] $cut
        }
        draw::rect m3 [expr {$x - $width / 2.0}] [expr {min($yfront, $yb) - $w2 / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {max($yfront, $yb) + $w2 / 2.0}]
        draw::via $x $yb m2 m3 [expr {$pad - 0.2}] $cut
        draw::wire m2 [expr {$x - $width / 2.0}] $yb [expr {$core_back_x + 0.2}] $yb $w2
    }

    # loop break nets and supplies to the bottom edge
    foreach {net x width yfront layer yback} $core_tracks {
        if {$net in {tincs tincg}} {
            draw::wire m3 $x 0 $x $yfront $width
            draw::pin $net m3 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] 1.0
        }
    }
    foreach {net x} $core_bottom_pins {
        set cx [expr {$core_back_x + $x}]
        draw::wire m3 $cx 0 $cx [expr {$core_back_y + 0.6}] 0.4
        draw::pin $net m3 [expr {$cx - 0.2}] 0 [expr {$cx + 0.2}] 1.0
    }

    # other pins
    set xr [expr {$core_back_x + 168.115}]
    draw::pin rfin m4 0 68.4 1.0 72.0
    draw::pin vdd m3 140.5 40.0 142.5 42.0
    draw::pin vss m3 145.5 40.0 147.5 42.0
    draw::pin outp m2 [expr {$xr - 0.5}] [expr {$core_back_y + 12.7}] [expr {$xr + 1.0}] [expr {$core_back_y + 13.1}]
    draw::pin outn m2 [expr {$xr - 0.5}] [expr {$core_back_y + 11.9}] [expr {$xr + 1.0}] [expr {$core_back_y + 12.3}]
}

# =============================================================================
# Build
# =============================================================================

draw_slice
draw_cg
draw_front
draw_tia
draw_bias
draw_back
draw_core
load leerx_core
gds write leerx_core.gds
quit -noprompt
