# =============================================================================
# leerx_open.tcl    Magic drawing of the leerx macro
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

# =============================================================================
# Sizes, from leerx.spice
# =============================================================================

set cdc_w        30      ;# Cdc plate, 24 plates for 43 pF
set cdc_l        30
set cdc_nx       12
set cdc_ny       2
set rser_w       20      ;# Rser, wide so its heads stay small
set rser_l       1

# channels between the blocks and routes
set gap          14      ;# between the core and its neighbours
set edge         12      ;# left edge channel
set foot         16      ;# bottom edge channel, pins and the vss strap
set strap        6       ;# supply strap width, metal5
set signal       0.4     ;# bias and control routes
set rf           3.0     ;# bout and branch

# =============================================================================
# Blocks
# =============================================================================

namespace eval open {
    variable place
    array set place {}
}

# Each block is read from the GDS that its own script wrote beside this
# folder. The macro holds them as instances.
foreach cell {leerx_core leerx_buffer leerx_replica leerx_bias leerx_bank} {
    gds read ../$cell.gds
}

# Bounding box of a block in its own coordinates, and its size
proc open::bounds {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {magic::i2u $value}]
}

proc open::size {cell} {
    lassign [open::bounds $cell] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Instance of a block with its lower-left corner at x y, turned about its
# vertical axis where flip is set.
proc open::put {cell x y {flip 0}} {
    variable place
    lassign [open::size $cell] w h
    set place($cell) [list $x $y $w $h $flip]
    load leerx_open
    if {$flip} {
        draw::place $cell [expr {$x + $w}] $y h
    } else {
        draw::place $cell $x $y
    }
}

# Centre and layer of a block's pin, in the macro's coordinates
proc open::pin {cell name} {
    variable place
    lassign $place($cell) x y w h flip
    load $cell
    select top cell
    findlabel $name
    lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
    select area labels
    set layer [string map {metal m} [setlabel layer]]
    select clear
    load leerx_open
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {$y + ($y1 + $y2) / 2.0}]
    if {$flip} {
        set cx [expr {$x + $w - $cx}]
    } else {
        set cx [expr {$x + $cx}]
    }
    return [list $cx $cy $layer]
}

# Orthogonal path through the given corners. Each segment is drawn on the
# layer given for it, with a via stack at every corner where two layers meet.
proc open::path {width layers points} {
    set last [expr {[llength $points] / 2 - 1}]
    for {set i 0} {$i < $last} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        set layer [lindex $layers $i]
        draw::wire $layer $x1 $y1 $x2 $y2 $width
        if {$i > 0} {
            set before [lindex $layers [expr {$i - 1}]]
            if {$before ne $layer} {open::hop $x1 $y1 $before $layer $width}
        }
    }
}

# Via stack between two metals, either order
proc open::hop {x y a b {width 0}} {
    set order {li m1 m2 m3 m4 m5}
    if {[lsearch $order $a] > [lsearch $order $b]} {lassign [list $b $a] a b}
    if {$a ne $b} {draw::via $x $y $a $b $width $width}
}

# From a pin, a stub on the pin's own layer to x, then a stack to layer.
# Returns the stub's end.
proc open::stub {cell name x layer {width 0.3}} {
    lassign [open::pin $cell $name] px py player
    draw::wire $player $px $py $x $py $width
    open::hop $x $py $player $layer
    return [list $x $py]
}

proc open::stubv {cell name y layer {width 0.3}} {
    lassign [open::pin $cell $name] px py player
    draw::wire $player $px $py $px $y $width
    open::hop $px $y $player $layer
    return [list $px $y]
}

# =============================================================================
# Floorplan
# =============================================================================

# Middle row: bank, core and the buffer, the buffer turned so that its input
# faces the right edge, where bufin is. Bottom row: bias and replica under
# the core, below the core's pins. Top row: Cdc and Rser. The bank's gate
# drivers and decoupling hang below its origin down to the bottom edge, so
# the bank rises as far as they need.
draw::new leerx_open

lassign [open::size leerx_core]    core_w core_h
lassign [open::size leerx_bank]    bank_w bank_h
lassign [open::size leerx_buffer]  buf_w buf_h
lassign [open::size leerx_replica] rep_w rep_h
lassign [open::size leerx_bias]    bias_w bias_h

set core_x  [expr {$edge + $bank_w + $gap}]
set core_y  [expr {$foot + max($bias_h, $rep_h) + $gap}]
set bank_x  $edge
set bank_y1 [lindex [open::bounds leerx_bank] 1]
set bank_y  [expr {max($core_y - 5, 1 - $bank_y1)}]
set buf_x   [expr {$core_x + $core_w + $gap}]
set buf_y   [expr {$core_y - 4.8}]
set bias_x  [expr {$core_x + 95}]
set rep_x   [expr {$core_x + 228}]

open::put leerx_core    $core_x $core_y
open::put leerx_bank    $bank_x $bank_y
open::put leerx_buffer  $buf_x  $buf_y 1
open::put leerx_bias    $bias_x $foot
open::put leerx_replica $rep_x  $foot

set right   [expr {$buf_x + $buf_w + 3}]
set middle  [expr {max($core_y + $core_h, $bank_y + $bank_y1 + $bank_h, $buf_y + $buf_h)}]
set vdd_y   [expr {$middle + 4 + $strap / 2.0}]
set vss_y   [expr {2 + $strap / 2.0}]
set cdc_y   [expr {$vdd_y + $strap / 2.0 + 6}]
set channel [expr {$core_x + $core_w}]

# =============================================================================
# Cdc and Rser
# =============================================================================

# The bottom plates face bout, which the buffer drives, so their substrate
# capacitance loads a low impedance. The kit brings each column's bottom
# plates up to a metal4 strip at its right side. The strips run down to one
# metal4 bus below the array, and every top plate comes up to one metal5
# sheet, the branch node.
set cdc_x [expr {$edge + 30}]
lassign [draw::device sky130_fd_pr__cap_mim_m3_1 [list w $cdc_w l $cdc_l nx $cdc_nx ny $cdc_ny] \
    $cdc_x [expr {$cdc_y + 4}] corner] cx1 cy1 cx2 cy2
set pitch_x [expr {($cx2 - $cx1 + 1.2) / $cdc_nx}]
set pitch_y [expr {($cy2 - $cy1 + 1.2) / $cdc_ny}]
set cdc_bus [expr {$cy1 - 2.5}]
draw::rect m4 $cx1 [expr {$cdc_bus - 1.5}] [expr {$channel + 9 + $rf / 2.0}] [expr {$cdc_bus + 1.5}]
for {set i 0} {$i < $cdc_nx} {incr i} {
    set x [expr {$cx1 + $i * $pitch_x}]
    draw::rect m4 [expr {$x + $cdc_w + 1.36}] $cdc_bus [expr {$x + $cdc_w + 1.84}] [expr {$cy1 + 0.1}]
    for {set j 0} {$j < $cdc_ny} {incr j} {
        set y [expr {$cy1 + $j * $pitch_y}]
        draw::via [expr {$x + 0.2 + $cdc_w / 2.0}] [expr {$y + 0.2 + $cdc_l / 2.0}] m4 m5 \
            [expr {$cdc_w - 4}] [expr {$cdc_l - 4}]
    }
}
draw::rect m5 [expr {$edge + 2}] $cy1 [expr {$cx2 - 1}] $cy2

# Rser left of the array, its top head on the branch sheet and its bottom
# head down to tka
set rser [draw::res 5p73 $rser_l 2 [expr {$cdc_y + 20}] [list w $rser_w]]
set rser_xc [dict get $rser xc]
draw::via $rser_xc [dict get $rser htop] m1 m5 [expr {$rser_w - 2}] 0.3
draw::rect m5 [expr {$rser_xc - $rser_w / 2.0}] [expr {[dict get $rser htop] - 1}] \
    [expr {$edge + 3}] [expr {[dict get $rser htop] + 1}]
draw::rect m5 [expr {$edge + 2}] [expr {[dict get $rser htop] - 1}] [expr {$edge + 4}] $cy2
draw::via $rser_xc [dict get $rser hbot] m1 m4 [expr {$rser_w - 2}] 0.3

# =============================================================================
# RF routes
# =============================================================================

# tka and rfin side by side on the left edge
lassign [open::pin leerx_bank tka] tka_x tka_y tka_layer
draw::wire m3 0 $tka_y $tka_x $tka_y 0.6
draw::pin tka m3 0 [expr {$tka_y - 0.3}] 1 [expr {$tka_y + 0.3}]
draw::wire m4 4 $tka_y 4 [dict get $rser hbot] $rf
draw::via 4 $tka_y m3 m4 0.6 0.6
draw::wire m4 4 [dict get $rser hbot] $rser_xc [dict get $rser hbot] $rf

set rfin_y [expr {$tka_y - 10}]
lassign [open::pin leerx_bank rfin] bank_rfin_x bank_rfin_y
lassign [open::pin leerx_core rfin] core_rfin_x core_rfin_y
draw::pin rfin m3 0 [expr {$rfin_y - 0.6}] 1 [expr {$rfin_y + 0.6}]
open::path 1.2 {m3 m4 m3} [list 0 $rfin_y 8 $rfin_y 8 $bank_rfin_y $bank_rfin_x $bank_rfin_y]
set bank_r [expr {$bank_x + $bank_w}]
open::path 3.4 {m5 m4} [list 8 $core_rfin_y [expr {$bank_r + 1.5}] $core_rfin_y \
    [expr {$core_x + 1}] $core_rfin_y]
draw::via 8 $core_rfin_y m4 m5 1.2 1.2

# outp and outn cross the buffer on metal5 to the right edge. bufin is the
# buffer's input brought to the edge beside them.
foreach {net column height width} {outn 2 62 0.4 outp 5 70 0.3} {
    lassign [open::pin leerx_core $net] x y
    set x2 [expr {$channel + $column}]
    set y2 [expr {$core_y + $height}]
    draw::wire m2 $x $y $x2 $y $width
    draw::via $x2 $y m2 m4
    open::path 1.6 {m4 m5} [list $x2 $y $x2 $y2 $right $y2]
    draw::pin $net m5 [expr {$right - 1.6}] [expr {$y2 - 0.8}] $right [expr {$y2 + 0.8}]
}

lassign [open::pin leerx_buffer in] x y
draw::wire m4 $x $y $right $y 1.0
draw::pin bufin m4 [expr {$right - 1}] [expr {$y - 0.5}] $right [expr {$y + 0.5}]

# bout up the channel to the bottom plates of Cdc
lassign [open::pin leerx_buffer out] x y
open::path $rf {m4 m4} [list $x $y [expr {$channel + 9}] $y [expr {$channel + 9}] $cdc_bus]

# =============================================================================
# Bias and control routes
# =============================================================================

# loop break nets of the core, joined below it
set below [expr {$core_y - 1.5}]
foreach {a b y} [list tincg fbcg [expr {$core_y - 3}] tincs fbcs [expr {$core_y - 6}]] {
    lassign [open::stubv leerx_core $a $below m4] xa
    lassign [open::stubv leerx_core $b $below m4] xb
    open::path 0.3 {m4 m3 m4} [list $xa $below $xa $y $xb $y $xb $below]
}

# bias currents up to the core
foreach net {ibcs ibcas ibcg} {
    lassign [open::stubv leerx_core $net $below m4] x
    lassign [open::pin leerx_bias $net] px py player
    open::path $signal {m3 m4} [list $px $py $x $py $x $below]
}

# replica currents under the replica to its pins on the right side
set rep_l [expr {$rep_x - 3}]
set rep_r [expr {$rep_x + $rep_w + 3}]
foreach {net step} {ibrep 0 ibota 2} {
    lassign [open::pin leerx_bias $net] px py
    lassign [open::stub leerx_replica $net [expr {$rep_x + $rep_w + 1.5}] m3] qx qy
    set low [expr {$foot - 4 - $step}]
    open::path $signal {m3 m4 m3 m4 m3} [list $px $py [expr {$rep_l - $step}] $py \
        [expr {$rep_l - $step}] $low [expr {$rep_r + $step}] $low [expr {$rep_r + $step}] $qy $qx $qy]
}

# buffer gate bias from the replica, up the channel
foreach {net column} {vgn 4 vgp 7} {
    lassign [open::stub leerx_replica $net [expr {$rep_x + $rep_w + 1.5}] m3] px py
    lassign [open::pin leerx_buffer $net] qx qy
    set x [expr {$channel + $column}]
    open::path $signal {m3 m4 m3} [list $px $py $x $py $x $qy $qx $qy]
}

# control pins on the bottom edge
proc open::down {cell name pin x} {
    lassign [open::pin $cell $name] px py player
    if {$x eq ""} {set x $px}
    if {$x != $px} {
        draw::wire $player $px $py $x $py 0.4
        open::hop $x $py $player m4
    } else {
        open::hop $px $py $player m4
    }
    draw::wire m4 $x $py $x 0 0.4
    draw::pin $pin m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1
}

open::down leerx_core lp lp {}
open::down leerx_bias iref iref [expr {$bias_x + $bias_w + 3}]
open::down leerx_buffer en loop_en [expr {$channel + 12}]
foreach bit {3 2 1 0} {
    open::down leerx_bank b$bit bank$bit {}
}

# =============================================================================
# Supplies
# =============================================================================

# vdd on a metal5 strap above the middle row and vss on one along the
# bottom edge. Each block's supply pins rise to metal5 beside the pin and
# run straight to the strap.
draw::wire m5 0 $vdd_y $right $vdd_y $strap
draw::wire m5 0 $vss_y $right $vss_y $strap
draw::pin vdd m5 0 [expr {$vdd_y - $strap / 2.0}] 2 [expr {$vdd_y + $strap / 2.0}]
draw::pin vss m5 0 [expr {$vss_y - $strap / 2.0}] 2 [expr {$vss_y + $strap / 2.0}]

proc open::rail {cell name strap_y {dx 0} {dy 0}} {
    lassign [open::pin $cell $name] px py player
    set x [expr {$px + $dx}]
    set y [expr {$py + $dy}]
    if {$dx != 0 || $dy != 0} {
        draw::wire $player $px $py $x $py 1.0
        draw::wire $player $x $py $x $y 1.0
    }
    draw::via $x $y $player m5 1.2 1.2
    draw::wire m5 $x $y $x $strap_y 2.0
}

open::rail leerx_core    vdd $vdd_y
open::rail leerx_core    vss $vss_y
open::rail leerx_bank    vdd $vdd_y 13
open::rail leerx_bank    vss $vss_y 10
open::rail leerx_buffer  vdd $vdd_y 0 2
open::rail leerx_buffer  vss $vss_y 0 -2
open::rail leerx_replica vdd $vdd_y 0 2
open::rail leerx_replica vss $vss_y 0 -2
open::rail leerx_bias    vdd $vdd_y -3
open::rail leerx_bias    vss $vss_y -3

# =============================================================================
# Build
# =============================================================================

save leerx_open
gds write leerx_open.gds
quit -noprompt
