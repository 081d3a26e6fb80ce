* -----------------------------------------------------------------------------
* cubic_lna.cir    behavioural cubic LNA with the pins of leerx
* -----------------------------------------------------------------------------

* The input resistor and capacitor match rfin to 50 ohm at 915 MHz together
* with the board's choke and pads. tka is tied to rfin, which shorts the
* board's coil, because there is no loop.
.param cubic_a1 = 5
.param cubic_a3 = -66.6667

.subckt leerx vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0
* input
rin    rfin   vss   55.32
cin    rfin   vss   4.62p
rtie   tka    rfin  1m
riref  iref   vss   10k

* memoryless core, outputs centred at vdd/2
bcore  core   vss   v = {cubic_a1}*v(rfin, vss) + {cubic_a3}*v(rfin, vss)*v(rfin, vss)*v(rfin, vss)
bp     outp   vss   v = v(vdd, vss)/2 + v(core, vss)/2
bn     outn   vss   v = v(vdd, vss)/2 - v(core, vss)/2
.ends
