# =============================================================================
# draw.tcl    drawing primitives of the leerx layout scripts
# =============================================================================

namespace eval draw {
    variable cell {}
    variable count 0
    variable device
    array set device {}
}

# -----------------------------------------------------------------------------
# Grid, boxes and wires
# -----------------------------------------------------------------------------

proc draw::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw::um {value} {
    return [format %.3fum [draw::grid $value]]
}

proc draw::area {x1 y1 x2 y2} {
    box [draw::um [expr {min($x1, $x2)}]] [draw::um [expr {min($y1, $y2)}]] \
        [draw::um [expr {max($x1, $x2)}]] [draw::um [expr {max($y1, $y2)}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    draw::area $x1 $y1 $x2 $y2
    paint $layer
}

proc draw::crect {layer x y width height} {
    set a [expr {$width / 2.0}]
    set b [expr {$height / 2.0}]
    draw::rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# Straight wire on its centre line, from end to end. A wire that is neither
# horizontal nor vertical is an error, since there is no router.
proc draw::wire {layer x1 y1 x2 y2 width} {
    set a [expr {$width / 2.0}]
    if {$y1 == $y2} {
        draw::rect $layer $x1 [expr {$y1 - $a}] $x2 [expr {$y1 + $a}]
    } elseif {$x1 == $x2} {
        draw::rect $layer [expr {$x1 - $a}] $y1 [expr {$x1 + $a}] $y2
    } else {
        error "draw::wire: $x1 $y1 to $x2 $y2 is not straight"
    }
}

# -----------------------------------------------------------------------------
# Via stack
# -----------------------------------------------------------------------------

# Cut layer between each conductor and the next, with the pad grown around
# the cut area on the conductor below and above it. Magic fills a large cut
# area with an array of cuts when it writes GDS.
set draw::stack {
    li   mcon  m1   0.0   0.06
    m1   via1  m2   0.06  0.06
    m2   via2  m3   0.06  0.065
    m3   via3  m4   0.06  0.065
    m4   via4  m5   0.19  0.31
}

# Via stack at x y from one conductor to another, with a cut area w by h on
# every level. The smallest cut of each level is used where w or h is less.
proc draw::via {x y from to {w 0} {h 0}} {
    set least {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    set area  {li 0.24 m1 0.29 m2 0.37 m3 0.49 m4 0.49 m5 2.0}
    set on 0
    foreach {lower cut upper below above} $draw::stack {
        if {$lower eq $from} {set on 1}
        if {!$on} {continue}
        set cw [expr {max($w, [dict get $least $cut])}]
        set ch [expr {max($h, [dict get $least $cut])}]
        set pw [expr {$cw + 2 * $below}]
        set ph [expr {$ch + 2 * $below}]
        set side [dict get $area $lower]
        draw::crect $lower $x $y [expr {max($pw, $side)}] [expr {max($ph, $side)}]
        set side [dict get $area $upper]
        draw::crect $upper $x $y [expr {max($cw + 2 * $above, $side)}] [expr {max($ch + 2 * $above, $side)}]
        draw::crect $cut $x $y $cw $ch
        if {$upper eq $to} {return}
    }
    error "draw::via: no stack from $from to $to"
}

# -----------------------------------------------------------------------------
# Labels and pins
# -----------------------------------------------------------------------------

# A pin is a port of the cell. A label names an inner net that a bench
# probes, so the extracted netlist keeps the schematic's name for it.
proc draw::pin {name layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc draw::netlabel {name layer x1 y1 x2 y2} {
    draw::area $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# -----------------------------------------------------------------------------
# Taps and guard rings
# -----------------------------------------------------------------------------

# Tap strip from x1 y1 to x2 y2, 0.34 wide or more, with local interconnect
# and, unless metal1 is 0, metal1 over it. A p tap ties the substrate or a
# p-well, an n tap an n-well, which it brings with it where well is 1. The
# contacts stop 0.25 short of the ends, so strips can meet at a corner.
proc draw::taps {type x1 y1 x2 y2 {metal1 1} {well 1}} {
    set diff [expr {$type eq "n" ? "nsd" : "psd"}]
    set cont [expr {$type eq "n" ? "nsc" : "psc"}]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    if {$xb - $xa >= $yb - $ya} {
        set ix 0.25
        set iy 0.04
    } else {
        set ix 0.04
        set iy 0.25
    }
    if {$type eq "n" && $well} {
        set gx [expr {max(0.18, (0.84 - ($xb - $xa)) / 2.0)}]
        set gy [expr {max(0.18, (0.84 - ($yb - $ya)) / 2.0)}]
        draw::rect nwell [expr {$xa - $gx}] [expr {$ya - $gy}] [expr {$xb + $gx}] [expr {$yb + $gy}]
    }
    draw::rect $diff $xa $ya $xb $yb
    draw::rect li $xa $ya $xb $yb
    draw::rect $cont [expr {$xa + $ix}] [expr {$ya + $iy}] [expr {$xb - $ix}] [expr {$yb - $iy}]
    if {$metal1} {
        draw::rect m1 $xa $ya $xb $yb
        draw::rect mcon [expr {$xa + $ix}] [expr {$ya + $iy + 0.02}] [expr {$xb - $ix}] [expr {$yb - $iy - 0.02}]
    }
}

# Guard ring of tap strips around the box x1 y1 x2 y2 (its inner edge),
# with metal1 all round. An n ring fills its box with n-well.
proc draw::ring {type x1 y1 x2 y2 {width 0.34}} {
    set xo1 [expr {$x1 - $width}]
    set yo1 [expr {$y1 - $width}]
    set xo2 [expr {$x2 + $width}]
    set yo2 [expr {$y2 + $width}]
    if {$type eq "n"} {
        draw::rect nwell [expr {$xo1 - 0.18}] [expr {$yo1 - 0.18}] [expr {$xo2 + 0.18}] [expr {$yo2 + 0.18}]
    }
    draw::taps $type $xo1 $yo1 $xo2 $y1
    draw::taps $type $xo1 $y2 $xo2 $yo2
    draw::taps $type $xo1 $y1 $x1 $y2
    draw::taps $type $x2 $y1 $xo2 $y2
}

# Deep n-well under the box x1 y1 x2 y2, which isolates a p-well, with its
# n-well ring tapped all round. Only the top and bottom strips carry metal1,
# so gate bars can leave across the sides. Returns the ring's outer box.
proc draw::deepwell {x1 y1 x2 y2} {
    draw::rect dnwell $x1 $y1 $x2 $y2
    set out 0.5
    set in  1.2
    draw::rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 + $in}]
    draw::rect nwell [expr {$x1 - $out}] [expr {$y2 - $in}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    draw::rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 + $in}] [expr {$y2 + $out}]
    draw::rect nwell [expr {$x2 - $in}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    set a 0.1
    set b 0.6
    draw::taps n [expr {$x1 - $a}] [expr {$y1 + $a}] [expr {$x2 + $a}] [expr {$y1 - $a + $b}]
    draw::taps n [expr {$x1 - $a}] [expr {$y2 - $b + $a}] [expr {$x2 + $a}] [expr {$y2 - $a}]
    draw::taps n [expr {$x1 - $a}] [expr {$y1 + $a}] [expr {$x1 - $a + $b - 0.1}] [expr {$y2 - $a}] 0 0
    draw::taps n [expr {$x2 + $a - $b + 0.1}] [expr {$y1 + $a}] [expr {$x2 + $a}] [expr {$y2 - $a}] 0 0
    return [list [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]]
}

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------

# The generators draw at the origin of the edit cell, so each device is drawn
# in a scratch cell, measured, then placed and flattened into the cell being
# built. Scratch cells are kept until Magic exits, because deleting one after
# flattening makes a later DRC check crash. Returns the device's box.
proc draw::device {generator parameters x y {anchor centre}} {
    variable cell
    variable count
    incr count
    set scratch draw_scratch_$count
    load $scratch
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    select top cell
    lassign [lmap value [box values] {magic::i2u $value}] bx1 by1 bx2 by2
    if {$anchor eq "corner"} {
        set x [expr {$x - $bx1}]
        set y [expr {$y - $by1}]
    }
    set x [draw::grid $x]
    set y [draw::grid $y]
    load $cell
    getcell $scratch child 0 0 parent [draw::um $x] [draw::um $y]
    identify draw_device_$count
    flatten -doinplace draw_device_$count
    select clear
    return [list [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx2}] [expr {$y + $by2}] $x $y]
}

# MOS with its guard ring, lower-left corner of its box at x y. The result
# holds the box (x1 y1 x2 y2), the centre (xc yc), the source/drain strip
# and gate centres, and the gate contact rows (ptop pbot). The kit widens
# short multi-finger gates to 0.185 and rounds the half pitch up to the
# grid, so the fingers sit 0.48 apart at l = 0.15.
proc draw::mos {kind w l nf x y {extra {}}} {
    set pmos [string match p* $kind]
    set parameters [dict merge [list w $w l $l nf $nf] $extra]
    lassign [draw::device sky130_fd_pr__$kind $parameters $x $y corner] x1 y1 x2 y2 xc yc
    set half [expr {($nf > 1 && $l < 0.185) ? 0.095 : $l / 2.0}]
    set pitch [expr {2.0 * ($half + 0.145)}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [draw::grid [expr {$xc + ($i - $nf / 2.0) * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [draw::grid [expr {$xc + ($i - ($nf - 1) / 2.0) * $pitch}]]
    }
    set poly [expr {$pmos ? 0.32 : 0.275}]
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 xc $xc yc $yc \
        strips $strips gates $gates alternate [expr {$nf > 1 && $l < 0.26}] \
        ptop [draw::grid [expr {$yc + $w / 2.0 + $poly}]] \
        pbot [draw::grid [expr {$yc - $w / 2.0 - $poly}]] \
        s0 [draw::grid [expr {$yc - $w / 2.0}]] s1 [draw::grid [expr {$yc + $w / 2.0}]]]
}

# Poly resistor of the fixed-width kind (0p35, 1p41, 2p85 ...), lower-left
# corner of its ring at x y. htop and hbot are the head centres on xc.
proc draw::res {kind l x y {extra {}}} {
    set parameters [dict merge [list l $l] $extra]
    lassign [draw::device sky130_fd_pr__res_high_po_$kind $parameters $x $y corner] x1 y1 x2 y2 xc yc
    set head [expr {$y2 - $yc - 1.9}]
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 xc $xc yc $yc \
        htop [draw::grid [expr {$yc + $head}]] hbot [draw::grid [expr {$yc - $head}]]]
}

# MIM capacitor, lower-left corner of its metal3 bottom plate at x y. The kit
# brings the bottom plate up to a metal4 strip on the right side. The top
# plate (metal4) spans tx1 ty1 tx2 ty2.
proc draw::cap {w l x y {extra {}}} {
    set parameters [dict merge [list w $w l $l] $extra]
    set xc [draw::grid [expr {$x + ($w + 1.86) / 2.0}]]
    set yc [draw::grid [expr {$y + $l / 2.0 + 0.2}]]
    draw::device sky130_fd_pr__cap_mim_m3_1 $parameters $xc $yc
    return [dict create x1 $x y1 $y x2 [expr {$x + $w + 1.86}] y2 [expr {$y + $l + 0.4}] \
        tx1 [expr {$x + 0.395}] ty1 [expr {$y + 0.395}] \
        tx2 [expr {$x + $w + 0.005}] ty2 [expr {$y + $l + 0.005}]]
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

proc draw::new {name} {
    variable cell
    catch {cellname delete $name}
    cellname create $name
    load $name
    set cell $name
    snap internal
}

# Places a drawn cell as an instance with its origin at x y, turned or
# mirrored as Magic's getcell orientations give (0, 90, 180, 270, h, v).
proc draw::place {name x y {orientation 0}} {
    variable cell
    load $cell
    draw::area $x $y $x $y
    if {$orientation eq "0"} {
        getcell $name child 0 0 parent [draw::um $x] [draw::um $y]
    } else {
        getcell $name $orientation child 0 0 parent [draw::um $x] [draw::um $y]
    }
    select clear
}
