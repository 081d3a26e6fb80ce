# =============================================================================
# leerx_replica.tcl    Magic drawing of the replica bias of the buffer
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

# =============================================================================
# Device sizes, from the schematic
# =============================================================================

set mrn_w       10      ;# follower diode, two buffer MN fingers
set mrn_nf      2
set mrn_l       0.15
set mrp_w       12.5    ;# pfet diode, one buffer MP finger
set mrp_l       0.35
set mbd_w       7.4     ;# ibrep diode
set mbs_w       15      ;# 49 uA sink
set mbs_nf      2
set mod_w       8       ;# ibota diode
set mot_w       16      ;# 40 uA tail
set mot_nf      2
set sink_l      1
set mo_w        16      ;# OTA pair, each of two fingers, interleaved
set mo_l        0.5
set ml_w        32      ;# OTA load, each
set ml_nf       4
set ml_l        1
set cc_w        30      ;# 1.8 pF dominant pole
set rsense_l    0.52    ;# 0.5 leaves a sliver under the poly width rule
set rd_l        45      ;# vdd/2 divider

# =============================================================================
# Local primitives
# =============================================================================

# Gate bars over the contact rows of a MOS, joined by vertical metal1 at
# each x of joins. Short gates have their contacts alternating top and
# bottom, so both rows are barred.
proc gate_bars {d joins} {
    set all [concat [dict get $d gates] $joins]
    set xa [expr {[tcl::mathfunc::min {*}$all] - 0.2}]
    set xb [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
    foreach y [list [dict get $d pbot] [dict get $d ptop]] {
        draw::rect m1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    }
    foreach x $joins {
        draw::rect m1 [expr {$x - 0.2}] [expr {[dict get $d pbot] - 0.115}] \
            [expr {$x + 0.2}] [expr {[dict get $d ptop] + 0.115}]
    }
}

# Metal2 band over ya to yb, from xa to xb, with via1 on the strips listed
proc band {d strips ya yb xa xb} {
    draw::rect m2 $xa $ya $xb $yb
    foreach i $strips {
        set s [lindex [dict get $d strips] $i]
        draw::rect m1 [expr {$s - 0.13}] [expr {$ya - 0.04}] [expr {$s + 0.13}] [expr {$yb + 0.04}]
        draw::rect via1 [expr {$s - 0.13}] [expr {$ya + 0.03}] [expr {$s + 0.13}] [expr {$yb - 0.03}]
    }
}

proc strip {d i} {return [lindex [dict get $d strips] $i]}
proc left {d} {return [expr {[strip $d 0] - 0.13}]}
proc right {d} {return [expr {[lindex [dict get $d strips] end] + 0.13}]}

# Metal3 riser at x from y1 to y2, with a via2 at each y of stops
proc riser {x y1 y2 stops} {
    draw::wire m3 $x $y1 $x $y2 0.4
    foreach y $stops {
        draw::via $x $y m2 m3 0.28 0.28
    }
}

# Via1 and metal1 over the metal1 side of a guard ring, with metal2 over it
proc ring_via {xa xb y} {
    draw::rect m1 $xa [expr {$y - 0.16}] $xb [expr {$y + 0.16}]
    draw::rect via1 [expr {$xa + 0.05}] [expr {$y - 0.13}] [expr {$xb - 0.05}] [expr {$y + 0.13}]
    draw::rect m2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
}

# Drain strip 1 of a bottom-row nfet banded near its top and risen to a
# track
proc drain_up {d track} {
    set s1 [dict get $d s1]
    band $d {1} [expr {$s1 - 1.2}] [expr {$s1 - 0.2}] [left $d] [right $d]
    riser [strip $d 1] [expr {$s1 - 0.7}] $track [list [expr {$s1 - 0.7}] $track]
}

# Gates of a mirror's diode and its copy, each barred from the left and
# risen to the diode's track
proc mirror_gates {diode copy track} {
    foreach d [list $diode $copy] {
        set j [expr {[dict get $d x1] - 0.6}]
        gate_bars $d [list $j]
        draw::via $j [dict get $d ptop] m1 m3 0.26 0.26
        riser $j [dict get $d ptop] $track [list $track]
    }
}

# =============================================================================
# Replica
# =============================================================================

# CC and the resistors on the left. On the right the nfets in a row over
# vss, the pfets in a row under vdd, and a channel of metal2 tracks between
# them, reached by metal3 risers. MRN and MRP keep the buffer's finger
# width, length and direction.
proc draw_replica {} {
    global mrn_w mrn_nf mrn_l mrp_w mrp_l mbd_w mbs_w mbs_nf mod_w mot_w mot_nf sink_l
    global mo_w mo_l ml_w ml_nf ml_l cc_w rsense_l rd_l
    draw::new leerx_replica

    set rail 1.6
    set gap  1.6

    # left column
    set cc  [draw::cap $cc_w $cc_w 1.5 3.0]
    set rd1 [draw::res 0p35 $rd_l [expr {[dict get $cc x2] + 1.5}] 1.0 {viagb 100}]
    set rd2 [draw::res 0p35 $rd_l [expr {[dict get $rd1 x2] + 0.8}] 1.0 {viagb 100}]
    set rs  [draw::res 0p35 $rsense_l [expr {[dict get $rd2 x2] + 0.8}] 1.0 {viagb 100}]

    # nfet row
    set x [expr {[dict get $rs x2] + 4.0}]
    set y 3.0
    set mbd [draw::mos nfet_01v8 $mbd_w $sink_l 1 $x $y {viagb 100}]
    set mbs [draw::mos nfet_01v8 [expr {double($mbs_w) / $mbs_nf}] $sink_l $mbs_nf \
        [expr {[dict get $mbd x2] + $gap}] $y {viagb 100}]
    set mod [draw::mos nfet_01v8 $mod_w $sink_l 1 [expr {[dict get $mbs x2] + $gap}] $y {viagb 100}]
    set mot [draw::mos nfet_01v8 [expr {double($mot_w) / $mot_nf}] $sink_l $mot_nf \
        [expr {[dict get $mod x2] + $gap}] $y {viagb 100}]
    set mo [draw::mos nfet_01v8_lvt [expr {double($mo_w) / 2}] $mo_l 4 \
        [expr {[dict get $mot x2] + $gap}] $y {viagb 100 viagate 0}]
    set mrn [draw::mos nfet_01v8_lvt [expr {double($mrn_w) / $mrn_nf}] $mrn_l $mrn_nf \
        [expr {[dict get $mo x2] + 5.0}] [expr {$y + 1.7}] {viagb 100}]
    set well [draw::deepwell [expr {[dict get $mrn x1] - 1.7}] [expr {[dict get $mrn y1] - 1.7}] \
        [expr {[dict get $mrn x2] + 1.7}] [expr {[dict get $mrn y2] + 1.7}]]
    lassign $well wx1 wy1 wx2 wy2

    # channel of metal2 tracks above the nfet row
    set nets {ibrep ibota tail da vgn vgp mid sense ref}
    set t0 [expr {$wy2 + 1.0}]
    set i 0
    foreach net $nets {
        set track($net) [expr {$t0 + 0.9 * $i}]
        incr i
    }
    set tend [expr {$t0 + 0.9 * [llength $nets]}]

    # pfet row, its n-wells clear of the deep n-well
    set yp [expr {max($tend + 1.0, $wy2 + 4.6)}]
    set mla [draw::mos pfet_01v8 [expr {double($ml_w) / $ml_nf}] $ml_l $ml_nf [dict get $mbs x1] $yp {viagt 100}]
    set mlb [draw::mos pfet_01v8 [expr {double($ml_w) / $ml_nf}] $ml_l $ml_nf \
        [expr {[dict get $mla x2] + $gap}] $yp {viagt 100}]
    set mrp [draw::mos pfet_01v8_lvt $mrp_w $mrp_l 1 \
        [expr {max([dict get $mlb x2] + 4.0, [dict get $mrn x2] + 2.0)}] $yp {viagt 100}]

    set width [expr {max($wx2, [dict get $mrp x2]) + 3.0}]
    set top [expr {max([dict get $rd1 y2], [dict get $mrp y2]) + 1.0 + $rail}]
    set xt0 [expr {[dict get $rs x2] + 0.5}]
    foreach net $nets {
        draw::wire m2 $xt0 $track($net) $width $track($net) 0.4
    }

    # supply rails
    foreach layer {m1 m2 m3} {
        draw::rect $layer 0 0 $width $rail
        draw::rect $layer 0 [expr {$top - $rail}] $width $top
    }
    foreach yr [list 0 [expr {$top - $rail}]] {
        draw::rect via1 0.3 [expr {$yr + 0.3}] [expr {$width - 0.3}] [expr {$yr + $rail - 0.3}]
        draw::rect via2 0.3 [expr {$yr + 0.3}] [expr {$width - 0.3}] [expr {$yr + $rail - 0.3}]
    }

    # nfet sources and rings to vss
    foreach d [list $mbd $mbs $mod $mot] {
        set s0 [dict get $d s0]
        set idx {}
        for {set k 0} {$k < [llength [dict get $d strips]]} {incr k 2} {lappend idx $k}
        band $d $idx [expr {$s0 + 0.2}] [expr {$s0 + 1.2}] [left $d] [right $d]
        draw::rect m2 [left $d] 0 [right $d] [expr {$s0 + 1.2}]
        ring_via [left $d] [right $d] [expr {[dict get $d y1] + 0.265}]
    }
    ring_via [left $mo] [right $mo] [expr {[dict get $mo y1] + 0.265}]
    draw::rect m2 [left $mo] 0 [right $mo] [expr {[dict get $mo y1] + 0.465}]

    # pfet sources and rings to vdd
    foreach d [list $mla $mlb] {
        set s1 [dict get $d s1]
        band $d {0 2 4} [expr {$s1 - 1.2}] [expr {$s1 - 0.2}] [left $d] [right $d]
        draw::rect m2 [left $d] [expr {$s1 - 1.2}] [right $d] $top
        ring_via [left $d] [right $d] [expr {[dict get $d y2] - 0.265}]
    }

    # ibrep: MBD drain and gate, MBS gate
    drain_up $mbd $track(ibrep)
    mirror_gates $mbd $mbs $track(ibrep)

    # vgp: MBS drain
    drain_up $mbs $track(vgp)

    # ibota: MOD drain and gate, MOT gate
    drain_up $mod $track(ibota)
    mirror_gates $mod $mot $track(ibota)

    # tail: MOT drain, pair sources on strips 1 and 3
    drain_up $mot $track(tail)
    set m0 [dict get $mo s0]
    set m1 [dict get $mo s1]
    band $mo {1 3} [expr {$m0 + 0.6}] [expr {$m0 + 1.6}] [left $mo] [right $mo]
    riser [strip $mo 3] [expr {$m0 + 1.1}] $track(tail) [list [expr {$m0 + 1.1}] $track(tail)]

    # da: pair strips 0 and 4 (MOA drain)
    band $mo {0 4} [expr {$m1 - 1.2}] [expr {$m1 - 0.2}] [left $mo] [right $mo]
    riser [strip $mo 0] [expr {$m1 - 0.7}] $track(da) [list [expr {$m1 - 0.7}] $track(da)]

    # vgn: pair strip 2 (MOB drain)
    set ym [expr {($m0 + $m1) / 2.0}]
    draw::via [strip $mo 2] $ym m1 m3 0.26 0.3
    riser [strip $mo 2] $ym $track(vgn) [list $track(vgn)]

    # pair gates, ABBA: ref on the top row of fingers 0 and 3, sense on the
    # bottom row of fingers 1 and 2, each contact row reached through mcon
    # only where its own gates are
    lassign [dict get $mo gates] g0 g1 g2 g3
    set ptop [dict get $mo ptop]
    set pbot [dict get $mo pbot]
    foreach g [list $g0 $g3] {draw::via $g $ptop li m1 0.17 0.17}
    foreach g [list $g1 $g2] {draw::via $g $pbot li m1 0.17 0.17}
    set jr [expr {[dict get $mo x2] + 0.6}]
    set jl [expr {[dict get $mo x1] - 0.6}]
    draw::wire m1 [expr {$g0 - 0.2}] $ptop [expr {$jr + 0.2}] $ptop 0.23
    draw::wire m1 $jl $pbot [expr {$g2 + 0.2}] $pbot 0.23
    draw::via $jr $ptop m1 m3 0.26 0.26
    riser $jr $ptop $track(ref) [list $track(ref)]
    draw::via $jl $pbot m1 m3 0.26 0.26
    riser $jl $pbot $track(sense) [list $track(sense)]

    # MRN: sources and ring on mid, drain on vdd, gates on vgn
    set n0 [dict get $mrn s0]
    set n1 [dict get $mrn s1]
    set xmid [expr {[dict get $mrn x1] - 0.5}]
    set xvg  [expr {[dict get $mrn x1] - 1.3}]
    set xvd  [expr {[dict get $mrn x2] + 0.5}]
    band $mrn {0 2} [expr {$n0 + 0.2}] [expr {$n0 + 1.2}] [expr {$xmid - 0.3}] [right $mrn]
    ring_via [left $mrn] [right $mrn] [expr {[dict get $mrn y1] + 0.265}]
    draw::rect m2 [left $mrn] [expr {[dict get $mrn y1] + 0.065}] [expr {[left $mrn] + 0.4}] [expr {$n0 + 1.2}]
    riser $xmid [expr {$n0 + 0.7}] $track(mid) [list [expr {$n0 + 0.7}] $track(mid)]
    band $mrn {1} [expr {$n1 - 1.2}] [expr {$n1 - 0.2}] [left $mrn] [expr {$xvd + 0.3}]
    riser $xvd [expr {$n1 - 0.7}] $top [list [expr {$n1 - 0.7}]]
    gate_bars $mrn [list $xvg]
    draw::via $xvg [dict get $mrn ptop] m1 m3 0.26 0.26
    riser $xvg [dict get $mrn ptop] $track(vgn) [list $track(vgn)]
    set yw [expr {$wy2 - 0.8}]
    draw::via $xvd $yw m1 m3 0.26 0.26

    # MRP: source and ring on mid, drain and gate on vgp
    set p0 [dict get $mrp s0]
    set p1 [dict get $mrp s1]
    set xpm [expr {[dict get $mrp x1] - 0.5}]
    set xpg [expr {[dict get $mrp x2] + 0.6}]
    band $mrp {0} [expr {$p1 - 1.2}] [expr {$p1 - 0.2}] [expr {$xpm - 0.3}] [right $mrp]
    ring_via [left $mrp] [right $mrp] [expr {[dict get $mrp y2] - 0.265}]
    draw::rect m2 [left $mrp] [expr {$p1 - 1.2}] [expr {[left $mrp] + 0.4}] [expr {[dict get $mrp y2] - 0.065}]
    riser $xpm $track(mid) [expr {$p1 - 0.7}] [list $track(mid) [expr {$p1 - 0.7}]]
    band $mrp {1} [expr {$p0 + 0.2}] [expr {$p0 + 1.2}] [left $mrp] [expr {$xpg + 0.3}]
    gate_bars $mrp [list $xpg]
    draw::via $xpg [expr {$p0 + 0.7}] m1 m3 0.26 0.26
    riser $xpg $track(vgp) [expr {$p0 + 0.7}] [list $track(vgp)]

    # MLA: drain and gates on da; MLB: drain on vgn, gates on da
    set ja [expr {[dict get $mla x1] - 0.6}]
    set jb [expr {[dict get $mlb x1] - 0.6}]
    gate_bars $mla [list $ja]
    gate_bars $mlb [list $jb]
    foreach d [list $mla $mlb] j [list $ja $jb] net {da vgn} {
        set q0 [dict get $d s0]
        band $d {1 3} [expr {$q0 + 0.2}] [expr {$q0 + 1.2}] [left $d] [right $d]
        riser [strip $d 3] $track($net) [expr {$q0 + 0.7}] [list $track($net) [expr {$q0 + 0.7}]]
        draw::via $j [dict get $d pbot] m1 m3 0.26 0.26
        riser $j $track(da) [dict get $d pbot] [list $track(da)]
    }

    # CC: top plate on vgn, bottom plate on vss
    # (the kit's bottom-plate strip runs up the right side, so the top plate
    # leaves over the top edge)
    set ycv [expr {[dict get $cc y2] + 1.0}]
    set xcv [expr {$xt0 + 1.5}]
    draw::rect m4 [expr {[dict get $cc tx1] + 2.0}] [expr {[dict get $cc ty2] - 2.0}] \
        [expr {[dict get $cc tx1] + 4.0}] [expr {$ycv + 0.5}]
    draw::wire m4 [expr {[dict get $cc tx1] + 2.0}] $ycv [expr {$xcv + 0.5}] $ycv 1.0
    draw::via $xcv $ycv m3 m4 0.4 0.4
    riser $xcv $track(vgn) $ycv [list $track(vgn)]
    draw::rect m3 [expr {[dict get $cc x1] + 2.0}] 0 [expr {[dict get $cc x1] + 6.0}] [expr {[dict get $cc y1] + 1.0}]

    # RD1 from vdd (top head) to ref (bottom head), RD2 from ref (top head)
    # to vss (bottom head)
    draw::wire m1 [dict get $rd1 xc] [dict get $rd1 htop] [dict get $rd1 xc] $top 0.3
    draw::wire m1 [dict get $rd2 xc] 0 [dict get $rd2 xc] [dict get $rd2 hbot] 0.3
    set xref [expr {[dict get $rd1 x2] + 0.4}]
    draw::via [dict get $rd1 xc] [dict get $rd1 hbot] m1 m2 0.26 0.6
    draw::wire m2 [dict get $rd1 xc] [dict get $rd1 hbot] $xref [dict get $rd1 hbot] 0.5
    draw::via [dict get $rd2 xc] [dict get $rd2 htop] m1 m2 0.26 0.6
    draw::wire m2 $xref [dict get $rd2 htop] [dict get $rd2 xc] [dict get $rd2 htop] 0.5
    riser $xref [dict get $rd1 hbot] [dict get $rd2 htop] [list [dict get $rd1 hbot] [dict get $rd2 htop] $track(ref)]
    draw::wire m2 $xref $track(ref) $xt0 $track(ref) 0.4

    # RSENSE: mid on the top head, sense on the bottom head
    set xr [dict get $rs xc]
    draw::via $xr [dict get $rs htop] m1 m3 0.26 0.26
    riser $xr [dict get $rs htop] $track(mid) [list $track(mid)]
    draw::wire m2 [expr {$xr - 0.2}] $track(mid) $xt0 $track(mid) 0.4
    set xs [expr {[dict get $rs x2] + 0.8}]
    draw::via $xr [dict get $rs hbot] m1 m2 0.26 0.26
    draw::wire m2 $xr [dict get $rs hbot] $xs [dict get $rs hbot] 0.4
    riser $xs [dict get $rs hbot] $track(sense) [list [dict get $rs hbot] $track(sense)]

    # labels of the probed inner nets
    foreach net {mid sense ref tail da} {
        draw::netlabel $net m2 [expr {$width - 2.0}] [expr {$track($net) - 0.2}] [expr {$width - 1.0}] [expr {$track($net) + 0.2}]
    }

    # pins
    draw::pin vss m3 0 0 $width $rail
    draw::pin vdd m3 0 [expr {$top - $rail}] $width $top
    foreach net {ibrep ibota vgn vgp} {
        draw::pin $net m2 [expr {$width - 0.6}] [expr {$track($net) - 0.2}] $width [expr {$track($net) + 0.2}]
    }
    save leerx_replica
}

# =============================================================================
# Build
# =============================================================================

draw_replica
load leerx_replica
gds write leerx_replica.gds
quit -noprompt
