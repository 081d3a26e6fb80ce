* -----------------------------------------------------------------------------
* sweep_leak.cir    cubic LNA with a fixed 915 MHz leak on its output
* -----------------------------------------------------------------------------

* The leak stands at 915 MHz whatever the input, so IM3 seems to grow with
* a slope near zero.
.subckt leerx vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0
rin    rfin   vss   55.32
cin    rfin   vss   4.62p
rtie   tka    rfin  1m
riref  iref   vss   10k
vleak  leak   vss   dc 0 sin(0 1m 915meg 0 0 0)

bcore  core   vss   v = 5*v(rfin, vss) - 66.6667*v(rfin, vss)*v(rfin, vss)*v(rfin, vss)
bp     outp   vss   v = v(vdd, vss)/2 + v(core, vss)/2 + v(leak, vss)/2
bn     outn   vss   v = v(vdd, vss)/2 - v(core, vss)/2 - v(leak, vss)/2
.ends
