blocker bench: leerx small-signal gain under a 1015 MHz blocker
* -----------------------------------------------------------------------------
* blocker.sp    915 MHz gain with and without a -12 dBm blocker
* -----------------------------------------------------------------------------

.include rig.cir

* EMF peaks of a -40 dBm tone and a -12 dBm blocker in 50 ohm
.param emf_tone    = 6.3246m
.param emf_blocker = 0.15887

vdd    vdd      0  {vdd}
vlp    lp_set   0  0
ven    en_set   0  {vdd}

vemf   emf   mid   dc 0 ac 1 sin(0 {emf_tone} 915meg 0 0 0)
vblk   mid   0     dc 0 sin(0 {emf_blocker} 1015meg 0 0 0)
rport  emf   rfin  50
xlo    vdd 0 lo lob                                     board_lo_static
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0   leerx

.control
set num_threads=1
.include bank_search.cir
let bank_code_full = const.best_code
print bank_code_full

* The window from 50 to 250 ns holds whole periods of both tones. Both runs
* take the same 40 ps step, which moved the gain change by 0.001 dB at tt
* against 20 ps and took less than half the time.
save v(outp) v(outn) v(rfin)
tran 20p 250n 0 40p
write blocker_on.raw v(outp) v(outn) v(rfin)

alterparam emf_blocker = 0
reset
.include bank_code.cir
tran 20p 250n 0 40p
write blocker_off.raw v(outp) v(outn) v(rfin)

let corner_vdd = const.vsup
let corner_temp = @rport[temp]
print corner_vdd corner_temp
.endc
.end
