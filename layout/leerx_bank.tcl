# =============================================================================
# leerx_bank.tcl    Magic drawing of the leerx notch bank
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

# =============================================================================
# Device sizes, from the schematic
# =============================================================================

set unit_w        12.7    ;# MIM unit, one code step
set fixed_units   13      ;# CF, code 0 centre with the switch coupling
set fixed_rows    7       ;# CF in two columns beside the bits
set bit_rows      4
set switch_w      37.5    ;# switch finger, 150 um per unit in four
set switch_l      0.15
set switch_nf     4       ;# fingers per unit
set hold_l        110     ;# R0 to R3, 100 kohm
set inv_p_w       1       ;# MP0 to MP3, and the drivers MPA and MPB
set inv_n_w       0.5     ;# MN0 to MN3, and the drivers MNA and MNB
set inv_l         0.15
set decap_w       14      ;# CD0 to CD3 unit
set decap_l       30
set decap_rows    4
set decap_units   {3 16 2 8 1 4 0 2}   ;# bit and units, two per switch unit

# =============================================================================
# Local primitives
# =============================================================================

namespace eval bank {}

# Metal2 from ya to yb on the strips of one parity, with via1 over the
# last micron of diffusion at the end that the metal2 leaves from. The
# strips keep the generator's metal1 elsewhere: metal2 along their length
# doubles the coupling between source and drain, which the off switches
# put in series with the units.
proc bank::strips {d parity ya yb} {
    set s0 [dict get $d s0]
    set s1 [dict get $d s1]
    if {$ya < $s0} {
        set va $s0
        set vb [expr {$s0 + 1.0}]
    } else {
        set va [expr {$s1 - 1.0}]
        set vb $s1
    }
    set i 0
    foreach s [dict get $d strips] {
        if {$i % 2 == $parity} {
            draw::rect m1 [expr {$s - 0.13}] $va [expr {$s + 0.13}] $vb
            draw::rect via1 [expr {$s - 0.13}] [expr {$va + 0.03}] [expr {$s + 0.13}] [expr {$vb - 0.03}]
            draw::rect m2 [expr {$s - 0.13}] [expr {min($ya, $va)}] [expr {$s + 0.13}] [expr {max($yb, $vb)}]
        }
        incr i
    }
}

# via1 of the strip width centred at x y, for strips too close for padded
# vias. Both metals run 0.03 past the cut area along the strip.
proc bank::cut {x y} {
    draw::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Gate bars over both contact rows, joined by a metal1 riser at x outside
# the ring
proc bank::gates {d x} {
    foreach row {pbot ptop} first {0 1} {
        set y [dict get $d $row]
        set xs {}
        set i 0
        foreach g [dict get $d gates] {
            if {![dict get $d alternate] || $i % 2 == $first} {lappend xs $g}
            incr i
        }
        set xa [expr {min([tcl::mathfunc::min {*}$xs] - 0.145, $x - 0.115)}]
        set xb [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x + 0.115)}]
        draw::rect m1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    }
    draw::rect m1 [expr {$x - 0.115}] [expr {[dict get $d pbot] - 0.115}] \
        [expr {$x + 0.115}] [expr {[dict get $d ptop] + 0.115}]
}

# Inverter of the minimum devices, nfet at x yn and pfet at x yp. The input
# comes in on metal1 from xg, left of the nfet, where a via1 waits for a
# metal2 feed. The sources go to the rings and both drains get a via1 at
# mid height on nd, for the caller's metal2. Unused gate pads are widened
# to the least area.
proc bank::inverter {x yn yp} {
    global inv_p_w inv_n_w inv_l
    set n [draw::mos nfet_01v8 $inv_n_w $inv_l 1 $x $yn {viagb 100}]
    set p [draw::mos pfet_01v8 $inv_p_w $inv_l 1 $x $yp {viagt 100}]
    lassign [dict get $n strips] ns nd
    lassign [dict get $p strips] ps pd
    set xc [dict get $n xc]

    draw::wire m1 $xc [dict get $n ptop] $xc [dict get $p pbot] 0.23
    set yg [expr {([dict get $n y2] + [dict get $p y1]) / 2.0}]
    set xg [expr {[dict get $n x1] - 0.45}]
    draw::wire m1 $xg $yg $xc $yg 0.23
    draw::via $xg $yg m1 m2

    set ymid(n) [expr {([dict get $n s0] + [dict get $n s1]) / 2.0}]
    set ymid(p) [expr {([dict get $p s0] + [dict get $p s1]) / 2.0}]
    set yr(n) [expr {[dict get $n y1] + 0.265}]
    set yr(p) [expr {[dict get $p y2] - 0.265}]
    foreach kind {n p} d [list $n $p] s [list $ns $ps] pad {pbot ptop} {
        bank::cut $s $ymid($kind)
        bank::cut $s $yr($kind)
        draw::wire m2 $s $ymid($kind) $s $yr($kind) 0.26
        draw::crect m1 $xc [dict get $d $pad] 0.5 0.23
    }
    bank::cut $nd $ymid(n)
    bank::cut $pd $ymid(p)
    return [dict create n $n p $p xg $xg yg $yg nd $nd yd $ymid(n) xv [expr {[dict get $n x2] + 0.55}]]
}

# =============================================================================
# Bank
# =============================================================================

# CF fills two full-height columns on the left. The bits sit right of it,
# each over its own switch, with the MSB next to CF. The hold resistors
# stand at the right with their inverters under them. Every MIM bottom
# plate of the bank is one metal3 sheet on tka. Below the switches, the gate
# drivers sit under the hold inverters, and the gate line decoupling fills
# the rows beneath, its bottom plates on vss.
proc draw_bank {} {
    global unit_w fixed_units fixed_rows bit_rows switch_w switch_l switch_nf
    global hold_l decap_w decap_l decap_rows decap_units
    draw::new leerx_bank

    set cw [expr {$unit_w + 1.86}]     ;# bottom plates abut across
    set ch [expr {$unit_w + 0.4}]
    set py [expr {$ch + 0.6}]          ;# capm spacing 1.0 down a column
    set m4gap 0.5                      ;# wide metal4 spacing

    # rows from the bottom
    set yb(0) 0.6
    set yb(1) 1.4
    set yb(2) 2.2
    set yb(3) 3.0
    set ybus1 4.0
    set ybus2 7.0
    set ysw 7.6
    set yfix [expr {$ybus2 + 1.2}]

    # rows below the bank: the gate lines' track levels, the drivers and
    # the decoupling array
    array set ytrack {3 -1.5 2 -4.5 1 -3.0 0 -1.5}
    set ygate  -0.5
    set ydrive -9.3
    set ybp    -4.19        ;# second inverter, its pfet's top at -1.0
    set ybn    -8.59
    set yap    -12.98       ;# first inverter, from the pin
    set yan    -17.38
    set ydecap -19.5
    # 2 um under the array, so that a via stack at a pin clears the bottom plates
    set ybottom [expr {$ydecap - $decap_rows * ($decap_l + 1.0) - 2.6}]

    # -------------------------------------------------------------------------
    # Capacitor columns
    # -------------------------------------------------------------------------

    # columns: net, units, lowest row's y
    set columns {}
    set left $fixed_units
    for {set c 0} {$c < 2} {incr c} {
        set n [expr {min($left, $fixed_rows)}]
        lappend columns rfin $n $yfix
        set left [expr {$left - $n}]
    }

    # switches first, since the bit rows sit on top of them
    set xbits [expr {2 * $cw}]
    set bits {3 2 1 0}
    set spans {2 1 1 1}
    set x $xbits
    foreach bit $bits span $spans {
        set units [expr {1 << $bit}]
        set nf [expr {$switch_nf * $units}]
        set width [expr {1.67 + $nf * 0.48}]   ;# ring included
        set xs [expr {$x + ($span * $cw - $width) / 2.0}]
        set sw($bit) [draw::mos nfet_01v8 $switch_w $switch_l $nf $xs $ysw {viagb 100}]
        set xcol($bit) $x
        set ncol($bit) $span
        set x [expr {$x + $span * $cw}]
    }
    set xright $x
    set ytop [dict get $sw(3) y2]
    set ycoll [expr {$ytop + 0.55}]
    set ybit [expr {$ycoll + 2.4}]

    foreach bit $bits {
        set units [expr {1 << $bit}]
        for {set c 0} {$c < $ncol($bit)} {incr c} {
            set n [expr {min($units, $bit_rows)}]
            lappend columns sw$bit $n $ybit
            set units [expr {$units - $n}]
        }
    }

    # units, top plates joined down each column, sheet on tka
    set x 0
    set colno 0
    foreach {net n y0} $columns {
        for {set r 0} {$r < $n} {incr r} {
            set u [draw::cap $unit_w $unit_w $x [expr {$y0 + $r * $py}]]
            if {$r == 0} {set first $u}
            set last $u
        }
        set xm [expr {([dict get $first tx1] + [dict get $first tx2]) / 2.0}]
        if {$n > 1} {
            draw::rect m4 [expr {$xm - 1.5}] [dict get $first ty1] [expr {$xm + 1.5}] [dict get $last ty2]
        }
        draw::rect m3 $x $y0 [expr {$x + $cw}] [dict get $last y2]
        set col($colno) [list $net $x $xm [dict get $first tx1] [dict get $first tx2] $y0 \
            [dict get $last ty2] [dict get $last y2]]
        set x [expr {$x + $cw}]
        incr colno
    }
    set ncolumns $colno

    # -------------------------------------------------------------------------
    # rfin: CF top plates and switch sources
    # -------------------------------------------------------------------------

    draw::rect m3 0 $ybus1 [expr {[dict get $sw(0) x2] + 0.5}] $ybus2
    lassign $col(0) net xa xm tx1a
    lassign $col(1) net xb xm tx1b tx2b
    draw::rect m4 $tx1a [expr {$ybus1 + 0.4}] $tx2b [expr {$yfix - $m4gap}]
    foreach c {0 1} {
        lassign $col($c) net x0 xm tx1 tx2 y0
        draw::rect m4 $tx1 [expr {$yfix - 1.0}] $tx2 [expr {$yfix + 0.6}]
        for {set vx [expr {$tx1 + 1.0}]} {$vx < $tx2 - 0.5} {set vx [expr {$vx + 2.0}]} {
            draw::via $vx [expr {($ybus1 + $ybus2) / 2.0}] m3 m4 0.8 1.6
        }
    }
    foreach bit $bits {
        set d $sw($bit)
        bank::strips $d 0 [expr {$ybus1 + 0.3}] [expr {[dict get $d s0] + 1.0}]
        set i 0
        foreach s [dict get $d strips] {
            if {$i % 2 == 0} {draw::via $s [expr {($ybus1 + $ybus2) / 2.0}] m2 m3 0 1.6}
            incr i
        }
    }

    # -------------------------------------------------------------------------
    # Switch drains up to their bits
    # -------------------------------------------------------------------------

    foreach bit $bits {
        set d $sw($bit)
        bank::strips $d 1 [expr {[dict get $d s1] - 1.0}] [expr {$ycoll + 0.3}]
        set strips [dict get $d strips]
        set xa [expr {[lindex $strips 1] - 0.13}]
        set xb [expr {[lindex $strips end-1] + 0.13}]
        draw::rect m2 $xa [expr {$ycoll - 0.3}] $xb [expr {$ycoll + 0.3}]

        # metal4 apron under the bit's columns
        set c0 [expr {[lsearch -exact $columns sw$bit] / 3}]
        set c1 [expr {$c0 + $ncol($bit) - 1}]
        set ax1 [lindex $col($c0) 3]
        set ax2 [lindex $col($c1) 4]
        draw::rect m4 $ax1 [expr {$ycoll - 0.4}] $ax2 [expr {$ybit - $m4gap}]
        for {set c $c0} {$c <= $c1} {incr c} {
            lassign $col($c) net x0 xm tx1 tx2
            draw::rect m4 $tx1 [expr {$ybit - 1.0}] $tx2 [expr {$ybit + 0.6}]
        }
        set n [expr {int(($xb - $xa - 0.6) / 1.2)}]
        for {set k 0} {$k <= $n} {incr k} {
            if {$n == 0} {
                set vx [expr {($xa + $xb) / 2.0}]
            } else {
                set vx [expr {$xa + 0.3 + $k * ($xb - $xa - 0.6) / $n}]
            }
            draw::via [draw::grid $vx] $ycoll m2 m4 0.4 0.4
        }
        draw::netlabel sw$bit m4 $ax1 [expr {$ycoll - 0.4}] $ax2 [expr {$ybit - $m4gap}]
    }

    # -------------------------------------------------------------------------
    # Hold resistors and their inverters
    # -------------------------------------------------------------------------

    set pitch 4.5
    set xr [expr {$xright + 2.0}]
    set ynf 4.2
    set ypf 8.6
    set yres 13.4
    foreach bit {0 1 2 3} {
        set x [expr {$xr + $bit * $pitch}]
        set inv($bit) [bank::inverter $x $ynf $ypf]
        set mn($bit) [dict get $inv($bit) n]
        set mp($bit) [dict get $inv($bit) p]
        set rh($bit) [draw::res 0p35 $hold_l [expr {$x + 0.05}] $yres {viagb 100}]
    }
    draw::rect nwell [dict get $mp(0) x1] [dict get $mp(0) y1] [dict get $mp(3) x2] [dict get $mp(3) y2]
    set xend [expr {[dict get $mp(3) x2] + 1.5}]

    foreach bit {0 1 2 3} {
        set n $mn($bit)
        set r $rh($bit)
        set nd [dict get $inv($bit) nd]
        set xg [dict get $inv($bit) xg]

        # gate line from below, on to the switch gates along its row
        draw::wire m2 $xg [dict get $inv($bit) yg] $xg $ygate 0.26
        draw::via $xg $yb($bit) m1 m2

        # nb: both drains to the bottom head of the resistor
        set yh [dict get $r hbot]
        draw::wire m2 $nd [dict get $inv($bit) yd] $nd $yh 0.26
        draw::wire m2 [dict get $r xc] $yh [expr {$nd + 0.13}] $yh 0.26
        draw::via [dict get $r xc] $yh m1 m2

        # vss: nfet ring and resistor ring down a metal3 riser, which goes on
        # to the decoupling array's bottom plates
        set xv [dict get $inv($bit) xv]
        foreach y [list [expr {[dict get $n y1] + 0.265}] [expr {[dict get $r y1] + 0.265}]] {
            draw::wire m1 [expr {[dict get $n x2] - 0.4}] $y $xv $y 0.23
            draw::via $xv $y m1 m3
        }
        draw::wire m3 $xv [expr {$ydecap - 0.1}] $xv [expr {[dict get $r y1] + 0.5}] 0.4
    }

    # vdd along the pfet rings
    set yvdd [expr {[dict get $mp(0) y2] - 0.265}]
    draw::wire m1 [dict get $mp(0) x1] $yvdd $xend $yvdd 0.23
    draw::pin vdd m1 [expr {$xend - 0.6}] [expr {$yvdd - 0.3}] $xend [expr {$yvdd + 0.3}]

    # -------------------------------------------------------------------------
    # Gate line drivers, under the hold inverters
    # -------------------------------------------------------------------------

    # Each bit's pin drives the first inverter, whose output drive feeds the
    # second, whose output is the gate line. Both sit in the hold inverter's
    # column, so the gate line meets that inverter's input riser.
    set xvdd [expr {$xend - 0.35}]
    foreach bit {0 1 2 3} {
        set x [expr {$xr + $bit * $pitch}]
        set second [bank::inverter $x $ybn $ybp]
        set first  [bank::inverter $x $yan $yap]
        set xg [dict get $first xg]

        # gate line: second drains up to the hold inverter's riser
        set nd [dict get $second nd]
        draw::wire m2 $nd [dict get $second yd] $nd $ygate 0.26
        draw::via $nd $ygate m1 m2
        draw::wire m1 $xg $ygate $nd $ygate 0.23
        draw::via $xg $ygate m1 m2

        # drive: first drains up to the second's input
        set nd [dict get $first nd]
        draw::wire m2 $nd [dict get $first yd] $nd $ydrive 0.26
        draw::via $nd $ydrive m1 m2
        draw::wire m1 $xg $ydrive $nd $ydrive 0.23
        draw::via $xg $ydrive m1 m2
        draw::wire m2 $xg $ydrive $xg [dict get $second yg] 0.26

        # pin from the bottom edge
        draw::wire m2 $xg [dict get $first yg] $xg $ybottom 0.26
        draw::pin b$bit m2 [expr {$xg - 0.15}] $ybottom [expr {$xg + 0.15}] [expr {$ybottom + 0.6}]

        # nfet rings to the vss riser
        foreach inverter [list $second $first] {
            set n [dict get $inverter n]
            set y [expr {[dict get $n y1] + 0.265}]
            draw::wire m1 [expr {[dict get $n x2] - 0.4}] $y [dict get $inverter xv] $y 0.23
            draw::via [dict get $inverter xv] $y m1 m3
        }
        set pfet(second,$bit) [dict get $second p]
        set pfet(first,$bit) [dict get $first p]
    }

    # pfet rings to vdd, down a metal2 riser at the right edge
    draw::wire m2 $xvdd $yvdd $xvdd [expr {[dict get $pfet(first,0) y2] - 0.265}] 0.26
    draw::via $xvdd $yvdd m1 m2
    foreach row {second first} {
        draw::rect nwell [dict get $pfet($row,0) x1] [dict get $pfet($row,0) y1] \
            [dict get $pfet($row,3) x2] [dict get $pfet($row,3) y2]
        set y [expr {[dict get $pfet($row,0) y2] - 0.265}]
        draw::wire m1 [dict get $pfet($row,0) x1] $y [expr {$xvdd + 0.15}] $y 0.23
        draw::via $xvdd $y m1 m2
    }

    # -------------------------------------------------------------------------
    # Switch gates to their gate lines, rings to vss
    # -------------------------------------------------------------------------

    set xinv(0) [expr {[dict get $mn(0) x1] - 0.45}]
    foreach bit {1 2 3} {set xinv($bit) [expr {[dict get $mn($bit) x1] - 0.45}]}
    foreach bit $bits {
        set d $sw($bit)
        set xj [expr {[dict get $d x1] - 0.3}]
        bank::gates $d $xj
        draw::via $xj [dict get $d pbot] m1 m2
        draw::wire m2 $xj [dict get $d pbot] $xj $ytrack($bit) 0.3
        draw::via $xj $yb($bit) m1 m2
        draw::wire m1 $xj $yb($bit) $xinv($bit) $yb($bit) 0.4
        draw::via $xj $ytrack($bit) m2 m4
        set xgate($bit) $xj
    }
    set yv [expr {$ysw + 0.265}]
    draw::wire m1 [dict get $sw(3) x1] $yv [expr {[dict get $sw(0) x2] + 1.2}] $yv 0.23
    set xv [expr {[dict get $sw(0) x2] + 1.0}]
    draw::via $xv $yv m1 m2
    draw::wire m2 $xv $yv $xv 0.5 0.3
    draw::via $xv 0.5 m2 m3

    # vss rail under everything
    draw::rect m3 [expr {$xv - 0.5}] 0 $xend 1.0
    draw::pin vss m3 [expr {$xend - 0.6}] 0 $xend 1.0

    # -------------------------------------------------------------------------
    # sw tracks over the top to the resistor heads
    # -------------------------------------------------------------------------

    foreach bit {0 1 2 3} {
        set r $rh($bit)
        set yt [expr {[dict get $r htop] + 2.0 + $bit * 1.2}]
        set c [expr {[lsearch -exact $columns sw$bit] / 3 + $ncol($bit) - 1}]
        lassign $col($c) net x0 xm tx1 tx2 y0 ty2
        draw::wire m4 $xm [expr {$ty2 - 1.0}] $xm [expr {$yt + 0.3}] 1.0
        draw::wire m4 [expr {$xm - 0.5}] $yt [expr {[dict get $r xc] + 0.3}] $yt 0.6
        draw::wire m4 [dict get $r xc] [expr {$yt + 0.3}] [dict get $r xc] [dict get $r htop] 0.6
        draw::via [dict get $r xc] [dict get $r htop] m1 m4
    }

    # -------------------------------------------------------------------------
    # Gate line decoupling
    # -------------------------------------------------------------------------

    # Each bit's units fill whole columns from the top, their bottom plates
    # one metal3 sheet on vss, which the hold inverters' risers reach. Each
    # bit's top plates are joined down their columns and, at the bit's track
    # level, to the riser beside its switch, so the RF current of the gates
    # takes short, wide metal and never the long gate line to the driver.
    set cwd [expr {$decap_w + 1.86}]
    set pyd [expr {$decap_l + 1.0}]
    set x 0
    foreach {bit units} $decap_units {
        set xa $xgate($bit)
        set xb $xgate($bit)
        while {$units > 0} {
            set n [expr {min($units, $decap_rows)}]
            for {set r 0} {$r < $n} {incr r} {
                set u [draw::cap $decap_w $decap_l $x [expr {$ydecap - $decap_l - 0.4 - $r * $pyd}]]
            }
            set xm [expr {([dict get $u tx1] + [dict get $u tx2]) / 2.0}]
            draw::rect m4 [expr {$xm - 1.5}] [dict get $u ty1] [expr {$xm + 1.5}] [expr {$ytrack($bit) + 0.5}]
            draw::rect m3 $x [dict get $u y1] [expr {$x + $cwd}] $ydecap
            set xa [expr {min($xa, $xm - 1.5)}]
            set xb [expr {max($xb, $xm + 1.5)}]
            set units [expr {$units - $n}]
            set x [expr {$x + $cwd}]
        }
        draw::wire m4 [expr {$xa - 0.5}] $ytrack($bit) [expr {$xb + 0.5}] $ytrack($bit) 1.0
        draw::netlabel gate$bit m4 [expr {$xa - 0.5}] [expr {$ytrack($bit) - 0.5}] \
            [expr {$xb + 0.5}] [expr {$ytrack($bit) + 0.5}]
    }

    # -------------------------------------------------------------------------
    # Pins
    # -------------------------------------------------------------------------

    draw::pin rfin m3 0 $ybus1 1.0 $ybus2
    lassign $col(0) net x0 xm tx1 tx2 y0 ty2 y2
    draw::pin tka m3 0 [expr {$y2 - 2.0}] 1.0 [expr {$y2 - 0.5}]
    save leerx_bank
}

# =============================================================================
# Build
# =============================================================================

snap internal
draw_bank
load leerx_bank
gds write leerx_bank.gds
quit -noprompt
