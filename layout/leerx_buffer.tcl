# =============================================================================
# leerx_buffer.tcl    Magic drawing of the class-AB loop buffer
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

# =============================================================================
# Device sizes, from the schematic
# =============================================================================

set mn_w        320     ;# nfet follower, lvt, deep n-well
set mn_l        0.15
set mn_nf       64      ;# 5 um fingers, about 8 ohm of gate with one-end contacts
set mp_w        400     ;# pfet follower, lvt, own n-well
set mp_l        0.35
set mp_nf       32      ;# 12.5 um fingers, replica diode is one of them
set msn_w       100     ;# loop-off switch on gn
set msn_nf      10
set msp_w       200     ;# loop-off switch on gp
set msp_nf      20
set sw_l        0.15
set menp_w      2       ;# enable inverter
set menn_w      1
set cn_w        55      ;# in to gn, 6 pF
set cp_w        50      ;# in to gp, 5 pF
set rg_l        40      ;# RN, RP gate bias strips

# =============================================================================
# Local primitives
# =============================================================================

# Gate bars over the contact rows of a MOS, joined by vertical metal1 at
# each x of joins. The kit alternates the contacts top and bottom at short
# lengths, so both rows are barred.
proc gate_bars {d joins} {
    set xs_top {}
    set xs_bot {}
    set i 0
    foreach g [dict get $d gates] {
        if {![dict get $d alternate] || $i % 2 == 0} {lappend xs_bot $g}
        if {![dict get $d alternate] || $i % 2 == 1} {lappend xs_top $g}
        incr i
    }
    set all [concat [dict get $d gates] $joins]
    set xa [expr {[tcl::mathfunc::min {*}$all] - 0.2}]
    set xb [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
    foreach y [list [dict get $d pbot] [dict get $d ptop]] xs [list $xs_bot $xs_top] {
        if {[llength $xs] == 0} {continue}
        draw::rect m1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    }
    foreach x $joins {
        draw::rect m1 [expr {$x - 0.2}] [expr {[dict get $d pbot] - 0.115}] \
            [expr {$x + 0.2}] [expr {[dict get $d ptop] + 0.115}]
    }
}

# Metal2 band over ya to yb across a MOS, with via1 on every source/drain
# strip of one parity (0 takes both outer strips).
proc band {d parity ya yb {xa {}} {xb {}}} {
    set strips [dict get $d strips]
    if {$xa eq {}} {set xa [expr {[lindex $strips 0] - 0.13}]}
    if {$xb eq {}} {set xb [expr {[lindex $strips end] + 0.13}]}
    draw::rect m2 $xa $ya $xb $yb
    set i 0
    foreach s $strips {
        if {$i % 2 == $parity} {
            draw::rect m1 [expr {$s - 0.13}] [expr {$ya - 0.04}] [expr {$s + 0.13}] [expr {$yb + 0.04}]
            draw::rect via1 [expr {$s - 0.13}] [expr {$ya + 0.03}] [expr {$s + 0.13}] [expr {$yb - 0.03}]
        }
        incr i
    }
}

# Outer edges of the strip row
proc strip_left {d} {return [expr {[lindex [dict get $d strips] 0] - 0.13}]}
proc strip_right {d} {return [expr {[lindex [dict get $d strips] end] + 0.13}]}

# Metal2 to metal3 over a band, as one cut area
proc band_up {xa ya xb yb} {
    draw::rect m2 $xa $ya $xb $yb
    draw::rect m3 $xa $ya $xb $yb
    draw::rect via2 [expr {$xa + 0.1}] [expr {$ya + 0.1}] [expr {$xb - 0.1}] [expr {$yb - 0.1}]
}

# =============================================================================
# Buffer
# =============================================================================

# Coupling MIMs in a column on the left with in on metal4 at the left edge.
# The followers sit beside them with the out strap between their rows, the
# nfet in deep n-well above it and the pfet below. The gates are fed from
# the capacitor plates on the left and held by the switches on the right.
proc draw_buffer {} {
    global mn_w mn_l mn_nf mp_w mp_l mp_nf msn_w msn_nf msp_w msp_nf sw_l
    global menp_w menn_w cn_w cp_w rg_l
    draw::new leerx_buffer

    # rails
    set rail 1.6
    set xl   3.0

    # capacitors
    set cp [draw::cap $cp_w $cp_w $xl 3.0]
    set cn [draw::cap $cn_w $cn_w $xl [expr {[dict get $cp y2] + 2.0}]]
    set xcap [expr {max([dict get $cn x2], [dict get $cp x2])}]

    # followers: pfet below the out strap, nfet in deep n-well above it
    set x0 [expr {$xcap + 3.5}]
    set ymid [expr {[dict get $cp y2] + 0.5}]
    set mpf [expr {double($mp_w) / $mp_nf}]
    set mnf [expr {double($mn_w) / $mn_nf}]
    # the kit's pfet with its ring stands 2.19 taller than its fingers
    set mp_h [expr {$mpf + 2.19}]
    set mp [draw::mos pfet_01v8_lvt $mpf $mp_l $mp_nf [expr {$x0 + 1.7}] [expr {$ymid - 1.0 - $mp_h}] {viagt 100}]
    set dn_y1 [expr {[dict get $mp y2] + 4.6}]
    set mn [draw::mos nfet_01v8_lvt $mnf $mn_l $mn_nf [expr {$x0 + 2.2}] [expr {$dn_y1 + 1.7}] {viagb 100}]
    set well [draw::deepwell [expr {[dict get $mn x1] - 1.7}] $dn_y1 \
        [expr {[dict get $mn x2] + 1.7}] [expr {[dict get $mn y2] + 1.7}]]
    lassign $well wx1 wy1 wx2 wy2

    # gate joins: plates on the left, switches on the right
    set xjl [expr {$x0 - 1.2}]
    set xa [expr {max($wx2, [dict get $mp x2]) + 1.0}]
    set xb [expr {$xa + 1.4}]
    gate_bars $mn [list $xjl $xa]
    gate_bars $mp [list $xjl $xb]
    foreach d [list $mn $mp] plate [list $cn $cp] net {gn gp} {
        set ya [expr {[dict get $d pbot] - 0.15}]
        set yb [expr {[dict get $d ptop] + 0.15}]
        draw::rect m2 [expr {$xjl - 0.3}] $ya [expr {$xjl + 0.3}] $yb
        draw::rect m3 [expr {[dict get $plate x2] - 0.5}] $ya [expr {$xjl + 0.3}] $yb
        draw::rect via1 [expr {$xjl - 0.13}] [expr {$ya + 0.1}] [expr {$xjl + 0.13}] [expr {$yb - 0.1}]
        draw::rect via2 [expr {$xjl - 0.14}] [expr {$ya + 0.1}] [expr {$xjl + 0.14}] [expr {$yb - 0.1}]
        draw::netlabel $net m3 [expr {$xjl - 1.0}] [expr {$ya + 0.5}] [expr {$xjl - 0.6}] [expr {$ya + 0.9}]
    }

    # nfet: drains to vdd on the upper half, sources to out on the lower half
    set s0 [dict get $mn s0]
    set s1 [dict get $mn s1]
    set half [expr {($s0 + $s1) / 2.0}]
    band $mn 1 [expr {$half + 0.4}] [expr {$s1 - 0.2}]
    band $mn 0 [expr {$s0 + 0.2}] [expr {$half - 0.4}]
    set nl [strip_left $mn]
    set nr [strip_right $mn]

    # pfet: sources to out on the upper half, drains to vss on the lower half
    set t0 [dict get $mp s0]
    set t1 [dict get $mp s1]
    set phalf [expr {($t0 + $t1) / 2.0}]
    band $mp 0 [expr {$phalf + 0.4}] [expr {$t1 - 0.2}]
    band $mp 1 [expr {$t0 + 0.2}] [expr {$phalf - 0.4}]
    set pl [strip_left $mp]
    set pr [strip_right $mp]

    # out strap between the rows, on metal3 and metal4 to the right edge
    set oy1 [expr {[dict get $mp y2] + 0.3}]
    set oy2 [expr {$wy1 - 0.3}]
    band_up $nl [expr {$s0 + 0.2}] $nr [expr {$half - 0.4}]
    draw::rect m3 $nl $oy1 $nr [expr {$half - 0.4}]
    band_up $pl [expr {$phalf + 0.4}] $pr [expr {$t1 - 0.2}]
    draw::rect m3 $pl [expr {$phalf + 0.4}] $pr $oy2

    # bodies on out: nfet ring bottom, pfet ring top
    set yrb [expr {[dict get $mn y1] + 0.265}]
    draw::rect m1 $nl [expr {$yrb - 0.15}] $nr [expr {$yrb + 0.15}]
    draw::rect via1 [expr {$nl + 0.2}] [expr {$yrb - 0.13}] [expr {$nr - 0.2}] [expr {$yrb + 0.13}]
    draw::rect m2 $nl [expr {$yrb - 0.2}] $nr [expr {$yrb + 0.2}]
    draw::rect via2 [expr {$nl + 0.2}] [expr {$yrb - 0.14}] [expr {$nr - 0.2}] [expr {$yrb + 0.14}]
    set yrt [expr {[dict get $mp y2] - 0.265}]
    draw::rect m1 $pl [expr {$yrt - 0.15}] $pr [expr {$yrt + 0.15}]
    draw::rect via1 [expr {$pl + 0.2}] [expr {$yrt - 0.13}] [expr {$pr - 0.2}] [expr {$yrt + 0.13}]
    draw::rect m2 $pl [expr {$yrt - 0.2}] $pr [expr {$yrt + 0.2}]
    draw::rect via2 [expr {$pl + 0.2}] [expr {$yrt - 0.14}] [expr {$pr - 0.2}] [expr {$yrt + 0.14}]

    set ygn_top [expr {[dict get $mn ptop] + 0.15}]

    # lower half: RP, RN, MSN; upper half: MSP; the enable inverter right of both
    set rp [draw::res 0p35 $rg_l [expr {$xb + 1.0}] 1.0 {viagb 100}]
    set rn [draw::res 0p35 $rg_l [expr {[dict get $rp x2] + 0.8}] 2.2 {viagb 100}]
    set swf [expr {double($msn_w) / $msn_nf}]
    set msn [draw::mos nfet_01v8 $swf $sw_l $msn_nf [expr {[dict get $rn x2] + 1.5}] \
        [expr {[dict get $rn htop] - $swf - 0.45}] {viagb 100}]
    set spf [expr {double($msp_w) / $msp_nf}]
    set msp [draw::mos pfet_01v8 $spf $sw_l $msp_nf [expr {max($xb + 1.5, $wx2 + 4.6)}] \
        [dict get $mn y1] {viagt 100}]
    set xenb [expr {max([dict get $msn x2], [dict get $msp x2]) + 0.8}]
    set menn [draw::mos nfet_01v8 $menn_w $sw_l 1 [expr {$xenb + 0.8}] [dict get $msn y1] {viagb 100}]
    set menp [draw::mos pfet_01v8 $menp_w $sw_l 1 [expr {$xenb + 0.8}] [dict get $msp y1] {viagt 100}]
    set xen [expr {max([dict get $menn x2], [dict get $menp x2]) + 0.5}]

    set width [expr {$xen + 2.5}]
    set top [expr {max([dict get $cn y2], $wy2 + 1.0) + 2.0 + $rail}]

    # supply rails
    foreach layer {m1 m2 m3} {
        draw::rect $layer 0 0 $width $rail
        draw::rect $layer 0 [expr {$top - $rail}] $width $top
    }
    draw::rect via1 0.3 0.3 [expr {$width - 0.3}] [expr {$rail - 0.3}]
    draw::rect via2 0.3 0.3 [expr {$width - 0.3}] [expr {$rail - 0.3}]
    draw::rect via1 0.3 [expr {$top - $rail + 0.3}] [expr {$width - 0.3}] [expr {$top - 0.3}]
    draw::rect via2 0.3 [expr {$top - $rail + 0.3}] [expr {$width - 0.3}] [expr {$top - 0.3}]

    # vdd: nfet drains and the deep n-well ring, up on metal3
    band_up $nl [expr {$half + 0.4}] $nr [expr {$s1 - 0.2}]
    draw::rect m3 $nl [expr {$half + 0.4}] $nr $top
    set yt [expr {$wy2 - 0.5 - 0.3}]
    draw::rect via1 [expr {$nl + 0.2}] [expr {$yt - 0.15}] [expr {$nr - 0.2}] [expr {$yt + 0.15}]
    draw::rect m2 $nl [expr {$yt - 0.2}] $nr [expr {$yt + 0.2}]
    draw::rect via2 [expr {$nl + 0.2}] [expr {$yt - 0.14}] [expr {$nr - 0.2}] [expr {$yt + 0.14}]

    # vss: pfet drains, down on metal3
    band_up $pl [expr {$t0 + 0.2}] $pr [expr {$phalf - 0.4}]
    draw::rect m3 $pl 0 $pr [expr {$phalf - 0.4}]

    # out strap to the right edge
    draw::rect m3 $nl $oy1 $width $oy2
    draw::rect m4 $nl $oy1 $width $oy2
    draw::rect via3 [expr {$nl + 0.2}] [expr {$oy1 + 0.2}] [expr {$nr - 0.2}] [expr {$oy2 - 0.2}]

    # gn: metal2 at xa from the nfet gates down to RN and MSN
    set ygn [dict get $rn htop]
    draw::rect via1 [expr {$xa - 0.13}] [expr {[dict get $mn pbot] - 0.1}] [expr {$xa + 0.13}] [expr {[dict get $mn ptop] + 0.1}]
    draw::wire m2 $xa $ygn_top $xa [expr {$ygn - 0.3}] 0.6
    draw::via $xa $ygn m2 m3 0.3 0.3
    draw::wire m3 $xa $ygn [dict get $msn xc] $ygn 0.6
    draw::via [dict get $rn xc] $ygn m1 m3 0.26 0.6

    # gp: metal2 at xb from the pfet gates up to MSP, metal1 to RP
    set ygp [dict get $rp htop]
    draw::rect via1 [expr {$xb - 0.13}] [expr {[dict get $mp pbot] - 0.1}] [expr {$xb + 0.13}] [expr {[dict get $mp ptop] + 0.1}]
    set ymsp [expr {[dict get $msp s0] + 1.5}]
    draw::wire m2 $xb [expr {min($ygp, [dict get $mp pbot]) - 0.3}] $xb [expr {$ymsp + 0.8}] 0.6
    draw::via $xb $ygp m1 m2 0.3 0.3
    draw::wire m1 $xb $ygp [dict get $rp xc] $ygp 0.4

    # MSP: drain gp on the lower band, source vdd on the upper band
    set u0 [dict get $msp s0]
    set u1 [dict get $msp s1]
    band $msp 1 [expr {$u0 + 0.2}] [expr {$u0 + 2.8}] [expr {$xb - 0.3}]
    band $msp 0 [expr {$u1 - 2.8}] [expr {$u1 - 0.2}]
    band_up [strip_left $msp] [expr {$u1 - 2.8}] [strip_right $msp] [expr {$u1 - 0.2}]
    draw::rect m3 [strip_left $msp] [expr {$u1 - 2.8}] [strip_right $msp] $top
    set yst [expr {[dict get $msp y2] - 0.265}]
    draw::rect via1 [expr {[strip_left $msp] + 0.2}] [expr {$yst - 0.13}] [expr {[strip_right $msp] - 0.2}] [expr {$yst + 0.13}]
    draw::rect m1 [strip_left $msp] [expr {$yst - 0.16}] [strip_right $msp] [expr {$yst + 0.16}]
    draw::rect m2 [strip_left $msp] [expr {$yst - 0.2}] [strip_right $msp] [expr {$yst + 0.2}]
    draw::rect via2 [expr {[strip_left $msp] + 0.2}] [expr {$yst - 0.14}] [expr {[strip_right $msp] - 0.2}] [expr {$yst + 0.14}]

    # MENP: source and ring to vdd
    set e0 [dict get $menp s0]
    set e1 [dict get $menp s1]
    band $menp 0 [expr {$e1 - 0.4}] [expr {$e1 - 0.05}]
    draw::rect m2 [strip_left $menp] [expr {$e1 - 0.4}] [strip_right $menp] $top
    set yet [expr {[dict get $menp y2] - 0.265}]
    draw::rect via1 [expr {[strip_left $menp] - 0.1}] [expr {$yet - 0.13}] [expr {[strip_right $menp] + 0.1}] [expr {$yet + 0.13}]
    draw::rect m2 [expr {[strip_left $menp] - 0.16}] [expr {$yet - 0.2}] [expr {[strip_right $menp] + 0.16}] [expr {$yet + 0.2}]
    draw::rect m1 [expr {[strip_left $menp] - 0.16}] [expr {$yet - 0.16}] [expr {[strip_right $menp] + 0.16}] [expr {$yet + 0.16}]

    # MSN: drain gn on the upper band, source vss on the lower band
    set v0 [dict get $msn s0]
    set v1 [dict get $msn s1]
    band $msn 1 [expr {$v1 - 2.8}] [expr {$v1 - 0.2}]
    band $msn 0 [expr {$v0 + 0.2}] [expr {$v0 + 2.8}]
    draw::via [dict get $msn xc] $ygn m2 m3 0.3 0.3
    draw::rect m2 [strip_left $msn] 0 [strip_right $msn] [expr {$v0 + 2.8}]
    set ysb [expr {[dict get $msn y1] + 0.265}]
    draw::rect via1 [expr {[strip_left $msn] + 0.2}] [expr {$ysb - 0.13}] [expr {[strip_right $msn] - 0.2}] [expr {$ysb + 0.13}]
    draw::rect m1 [strip_left $msn] [expr {$ysb - 0.16}] [strip_right $msn] [expr {$ysb + 0.16}]

    # MENN: source and ring to vss
    set f0 [dict get $menn s0]
    set f1 [dict get $menn s1]
    band $menn 0 [expr {$f0 + 0.05}] [expr {$f0 + 0.4}]
    draw::rect m2 [strip_left $menn] 0 [strip_right $menn] [expr {$f0 + 0.4}]
    set yfb [expr {[dict get $menn y1] + 0.265}]
    draw::rect via1 [expr {[strip_left $menn] - 0.1}] [expr {$yfb - 0.13}] [expr {[strip_right $menn] + 0.1}] [expr {$yfb + 0.13}]
    draw::rect m2 [expr {[strip_left $menn] - 0.16}] [expr {$yfb - 0.2}] [expr {[strip_right $menn] + 0.16}] [expr {$yfb + 0.2}]
    draw::rect m1 [expr {[strip_left $menn] - 0.16}] [expr {$yfb - 0.16}] [expr {[strip_right $menn] + 0.16}] [expr {$yfb + 0.16}]

    # resistor rings to vss
    foreach r [list $rp $rn] {
        set yr [expr {[dict get $r y1] + 0.265}]
        draw::wire m1 [dict get $r xc] 0 [dict get $r xc] $yr 0.4
    }

    # enb: MSN gates, MENN and MENP drains, on metal2 at xenb
    gate_bars $msn [list $xenb]
    set ynd [expr {$f1 - 0.225}]
    band $menn 1 [expr {$ynd - 0.175}] [expr {$ynd + 0.175}] [expr {$xenb - 0.3}]
    draw::via $xenb $ynd m1 m2 0.26 0.26
    set ypd [expr {$e0 + 0.225}]
    band $menp 1 [expr {$ypd - 0.175}] [expr {$ypd + 0.175}] [expr {$xenb - 0.3}]
    draw::wire m2 $xenb $ynd $xenb $ypd 0.4

    # en: MSP, MENP and MENN gates on metal2 at xen, pin on the right edge
    gate_bars $msp [list $xen]
    gate_bars $menp [list $xen]
    gate_bars $menn [list $xen]
    set yen_p [expr {([dict get $menp pbot] + [dict get $menp ptop]) / 2.0}]
    set yen_n [expr {([dict get $menn pbot] + [dict get $menn ptop]) / 2.0}]
    draw::via $xen $yen_p m1 m2 0.26 0.26
    draw::via $xen $yen_n m1 m3 0.26 0.26
    draw::wire m2 $xen $yen_n $xen $yen_p 0.4
    draw::wire m3 $xen $yen_n $width $yen_n 0.5

    # vgn and vgp to the right edge on metal3
    draw::via [dict get $rn xc] [dict get $rn hbot] m1 m3 0.26 0.6
    draw::wire m3 [dict get $rn xc] [dict get $rn hbot] $width [dict get $rn hbot] 0.5
    draw::via [dict get $rp xc] [dict get $rp hbot] m1 m3 0.26 0.6
    draw::wire m3 [dict get $rp xc] [dict get $rp hbot] $width [dict get $rp hbot] 0.5

    # in: both top plates to the left edge on metal4
    foreach c [list $cn $cp] {
        draw::rect m4 0.4 [dict get $c ty1] [expr {[dict get $c tx1] + 1.0}] [dict get $c ty2]
    }
    draw::rect m4 0.4 [dict get $cp ty1] 2.4 [dict get $cn ty2]

    # pins
    set yin [expr {([dict get $cp ty1] + [dict get $cn ty2]) / 2.0}]
    draw::pin in m4 0.4 [expr {$yin - 1.0}] 2.4 [expr {$yin + 1.0}]
    draw::pin out m4 [expr {$width - 1.0}] $oy1 $width $oy2
    draw::pin vss m3 0 0 $width $rail
    draw::pin vdd m3 0 [expr {$top - $rail}] $width $top
    draw::pin vgn m3 [expr {$width - 1.0}] [expr {[dict get $rn hbot] - 0.25}] $width [expr {[dict get $rn hbot] + 0.25}]
    draw::pin vgp m3 [expr {$width - 1.0}] [expr {[dict get $rp hbot] - 0.25}] $width [expr {[dict get $rp hbot] + 0.25}]
    draw::pin en m3 [expr {$width - 1.0}] [expr {$yen_n - 0.25}] $width [expr {$yen_n + 0.25}]
    save leerx_buffer
}

# =============================================================================
# Build
# =============================================================================

draw_buffer
load leerx_buffer
gds write leerx_buffer.gds
quit -noprompt
