# =============================================================================
# leerx_bias.tcl    Magic drawing of the leerx bias reference
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

# =============================================================================
# Device sizes, from the schematic
# =============================================================================

set gm_w          2       ;# MN1, and each of the four units of MN2 (K = 4)
set gm_l          2
set mirror_w      40      ;# MP1 to MP4, MQ0
set mirror_l      2
set out_w         43      ;# MQ1 to MQ3, the 1 Mohm shunt made up
set iref_w        4       ;# MI0, MI1
set iref_l        2
set kick_w        1       ;# MS1
set kick_l        1
set pull_w        0.42    ;# MS2, weak pull-up
set pull_l        8
set stop_w        4       ;# MS3
set stop_l        0.5
set rs_l          7.8     ;# RS, about 8.7 kohm

# =============================================================================
# Local primitives
# =============================================================================

namespace eval bias {
    variable track
    variable reach
    variable drops {}
    array set track {}
    array set reach {}
}

# Whether a metal2 drop of a net at x from y1 to y2 keeps clear of the others
proc bias::clear {net x y1 y2} {
    variable drops
    set ya [expr {min($y1, $y2) - 0.2}]
    set yb [expr {max($y1, $y2) + 0.2}]
    foreach {other xo yoa yob} $drops {
        if {$other ne $net && abs($xo - $x) < 0.5 && $ya < $yob && $yoa < $yb} {
            return 0
        }
    }
    return 1
}

# Every metal2 drop is kept, so that two drops of different nets that
# would touch stop the script instead of shorting.
proc bias::drop {net x y1 y2} {
    variable drops
    if {![bias::clear $net $x $y1 $y2]} {
        error "bias::drop: $net at $x meets another net's drop"
    }
    lappend drops $net $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}]
    draw::via $x $y1 m1 m2
    draw::wire m2 $x $y1 $x $y2 0.3
}

# A gate taken to its track from the contact at the centre of its row, or
# else from the first clear point out from the centre. A gate moved off
# the centre steps 0.45 away from the device first, clear of the strips.
proc bias::gate {net d row} {
    variable track
    set xc [dict get $d xc]
    set y [dict get $d $row]
    if {[bias::clear $net $xc $y $track($net)]} {
        bias::to $net $xc $y
        return
    }
    set yo [expr {$row eq "ptop" ? $y + 0.45 : $y - 0.45}]
    set reach [expr {([dict get $d x2] - [dict get $d x1]) / 2.0 - 0.6}]
    for {set k 1} {$k * 0.25 <= $reach} {incr k} {
        foreach x [list [expr {$xc + $k * 0.25}] [expr {$xc - $k * 0.25}]] {
            set x [draw::grid $x]
            if {[bias::clear $net $x $yo $track($net)]} {
                draw::wire m1 $xc $y $xc $yo 0.23
                draw::wire m1 $xc $yo $x $yo 0.23
                bias::to $net $x $yo
                return
            }
        }
    }
    error "bias::gate: no clear drop for $net"
}

# Metal2 from a metal1 contact at x y to the metal3 track of a net
proc bias::to {net x y} {
    variable track
    variable reach
    set yt $track($net)
    bias::drop $net $x $y $yt
    draw::via $x $yt m2 m3
    lappend reach($net) $x
}

# Metal2 jumper from a strip at y to the ring's metal1 at yr
proc bias::ring {net x y yr} {
    bias::drop $net $x $y $yr
    draw::via $x $yr m1 m2
}

# =============================================================================
# Bias
# =============================================================================

# nfets in one row over the vss rail: the gm pair common-centroid between
# dummies, the iref mirror, the start-up devices and RS. The pfet mirrors
# hang in one row from the vdd rail, MS2 at its end. Every net crosses
# between the rows on a metal3 track.
proc draw_bias {} {
    global gm_w gm_l mirror_w mirror_l out_w iref_w iref_l kick_w kick_l
    global pull_w pull_l stop_w stop_l rs_l
    upvar #0 bias::track track bias::reach reach
    draw::new leerx_bias

    set gap 0.4
    set yn 1.0

    # -------------------------------------------------------------------------
    # nfet row
    # -------------------------------------------------------------------------

    # MN2 is four units around MN1, so both centroids fall on MN1
    set x 1.0
    set ntop 0
    foreach {name w l} [list \
        dl  $gm_w $gm_l  a1 $gm_w $gm_l  a2 $gm_w $gm_l  mn1 $gm_w $gm_l \
        a3  $gm_w $gm_l  a4 $gm_w $gm_l  dr $gm_w $gm_l \
        mi0 $iref_w $iref_l  mi1 $iref_w $iref_l \
        ms1 $kick_w $kick_l  ms3 $stop_w $stop_l] {
        set dev($name) [draw::mos nfet_01v8 $w $l 1 $x $yn {viagb 100}]
        set x [expr {[dict get $dev($name) x2] + $gap}]
        set ntop [expr {max($ntop, [dict get $dev($name) y2])}]
    }
    set rs [draw::res 0p35 $rs_l [expr {$x + 0.2}] $yn {viagb 100}]
    set xend [expr {[dict get $rs x2] + 1.0}]

    # -------------------------------------------------------------------------
    # Tracks
    # -------------------------------------------------------------------------

    set y [expr {$ntop + 1.0}]
    foreach net {vss rs ng pg su iref pm ibcs ibcas ibcg ibrep ibota} {
        set track($net) $y
        set reach($net) {}
        set y [expr {$y + 0.9}]
    }
    set ytracks $y

    # -------------------------------------------------------------------------
    # pfet row, tops on one line
    # -------------------------------------------------------------------------

    set ptop [expr {$ytracks + 1.0 + $out_w + 2.19}]
    set x 1.0
    foreach {name w l} [list \
        mp1 $mirror_w $mirror_l  mp2 $mirror_w $mirror_l \
        mp3 $mirror_w $mirror_l  mp4 $mirror_w $mirror_l \
        mq0 $mirror_w $mirror_l  mq1 $out_w $mirror_l \
        mq2 $out_w $mirror_l     mq3 $out_w $mirror_l \
        ms2 $pull_w $pull_l] {
        # MS2 apart, so its drain drop clears the iref mirror's
        if {$name eq "ms2"} {set x [expr {$x + 0.6}]}
        set dev($name) [draw::mos pfet_01v8 $w $l 1 $x [expr {$ptop - $w - 2.19}] {viagt 100}]
        set x [expr {[dict get $dev($name) x2] + $gap}]
    }
    set xend [expr {max($xend, $x + 0.6)}]
    set pbottom 1e9
    foreach name {mp1 mp2 mp3 mp4 mq0 mq1 mq2 mq3 ms2} {
        set pbottom [expr {min($pbottom, [dict get $dev($name) y1])}]
    }
    draw::rect nwell [dict get $dev(mp1) x1] $pbottom [dict get $dev(ms2) x2] $ptop

    # -------------------------------------------------------------------------
    # Rails
    # -------------------------------------------------------------------------

    set yvss [expr {$yn + 0.265}]
    draw::rect m1 0 [expr {$yvss - 0.9}] $xend [expr {$yvss + 0.115}]
    set yvdd [expr {$ptop - 0.265}]
    draw::rect m1 0 [expr {$yvdd - 0.115}] $xend [expr {$yvdd + 0.9}]

    # -------------------------------------------------------------------------
    # nfet terminals: drain left, source right
    # -------------------------------------------------------------------------

    set gates {}
    foreach {name drain gate source} {
        a1 pg ng rs  a2 pg ng rs  mn1 ng ng vss  a3 pg ng rs  a4 pg ng rs
        mi0 iref iref vss  mi1 pm iref vss  ms1 pg su vss  ms3 su ng vss} {
        set d $dev($name)
        lassign [dict get $d strips] left right
        set yv [expr {max([dict get $d s1] - 0.3, ([dict get $d s0] + [dict get $d s1]) / 2.0)}]
        foreach net [list $drain $source] x [list $left $right] {
            if {$net eq "vss"} {
                bias::ring vss $x [expr {[dict get $d s0] + 0.3}] $yvss
            } else {
                bias::to $net $x $yv
            }
        }
        lappend gates $gate $d ptop
    }

    # dummies: every terminal on vss
    foreach name {dl dr} {
        set d $dev($name)
        foreach x [dict get $d strips] {
            bias::ring vss $x [expr {[dict get $d s0] + 0.3}] $yvss
        }
        draw::rect m1 [expr {[dict get $d xc] - 0.5}] $yvss [expr {[dict get $d xc] + 0.5}] [dict get $d pbot]
    }

    # RS: bottom head on vss, top head on rs
    set xr [dict get $rs xc]
    draw::rect m1 [expr {$xr - 0.125}] $yvss [expr {$xr + 0.125}] [dict get $rs hbot]
    bias::to rs $xr [dict get $rs htop]

    # -------------------------------------------------------------------------
    # pfet terminals: drain left, source right on vdd
    # -------------------------------------------------------------------------

    foreach {name drain gate} {
        mp1 ng pg  mp2 pg pg  mp3 ibcg pg  mp4 ibrep pg
        mq0 pm pm  mq1 ibcs pm  mq2 ibcas pm  mq3 ibota pm  ms2 su vss} {
        set d $dev($name)
        lassign [dict get $d strips] left right
        set ymid [expr {([dict get $d s0] + [dict get $d s1]) / 2.0}]
        bias::to $drain $left [expr {min([dict get $d s0] + 0.3, $ymid)}]
        bias::ring vdd $right [expr {max([dict get $d s1] - 0.3, $ymid)}] $yvdd
        lappend gates $gate $d pbot
    }

    # gates last, each moved along its contact row clear of the drops
    foreach {net d row} $gates {
        bias::gate $net $d $row
    }

    # vss track down to the rail beside the left dummy
    set xv [expr {[dict get $dev(dl) x1] - 0.2}]
    draw::via $xv $yvss m1 m3
    draw::wire m3 $xv $yvss $xv $track(vss) 0.4
    lappend reach(vss) $xv

    # -------------------------------------------------------------------------
    # Tracks and pins
    # -------------------------------------------------------------------------

    set ports {iref ibcs ibcas ibcg ibrep ibota}
    foreach net [array names track] {
        set xs $reach($net)
        if {$net in $ports} {lappend xs $xend}
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        draw::wire m3 [expr {$xa - 0.2}] $track($net) [expr {$xb + 0.2}] $track($net) 0.4
    }
    foreach net $ports {
        draw::pin $net m3 [expr {$xend - 0.6}] [expr {$track($net) - 0.2}] [expr {$xend + 0.2}] [expr {$track($net) + 0.2}]
    }
    draw::pin vss m1 0 [expr {$yvss - 0.9}] 1.0 [expr {$yvss + 0.115}]
    draw::pin vdd m1 0 [expr {$yvdd - 0.115}] 1.0 [expr {$yvdd + 0.9}]
    foreach net {pg ng su rs} {
        set x [lindex $reach($net) 0]
        draw::netlabel $net m3 [expr {$x - 0.2}] [expr {$track($net) - 0.2}] [expr {$x + 0.2}] [expr {$track($net) + 0.2}]
    }
    save leerx_bias
}

# =============================================================================
# Build
# =============================================================================

snap internal
draw_bias
load leerx_bias
gds write leerx_bias.gds
quit -noprompt
