* -----------------------------------------------------------------------------
* sweep_broken.cir    leerx that calls a subcircuit nobody defines
* -----------------------------------------------------------------------------

.subckt leerx vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0
rin    rfin   vss   50
rtie   tka    rfin  1m
riref  iref   vss   10k
xcore  rfin   outp  outn  vss  leerx_absent
.ends
