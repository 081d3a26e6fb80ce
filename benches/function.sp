function bench: whole leerx in transient with the LO running
* -----------------------------------------------------------------------------
* function.sp    two -30 dBm tones, LO at 900 MHz, loop on
* -----------------------------------------------------------------------------

.include rig.cir

* EMF peak of a -30 dBm tone in 50 ohm
.param emf_tone = 20m
.param flo      = 900meg

vdd    vdd      0  {vdd}
vlp    lp_set   0  0
ven    en_set   0  {vdd}

vemf   emf   mid   dc 0 ac 1 sin(0 {emf_tone} 915meg 0 0 0)
vblk   mid   0     dc 0 sin(0 {emf_tone} 1015meg 0 0 0)
rport  emf   rfin  50
xlo    vdd 0 lo lob                                     board_lo
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0   leerx

.control
set num_threads=1
.include bank_search.cir
let bank_code_full = const.best_code
print bank_code_full

* The window from 100 to 300 ns holds whole periods of both tones, the
* LO and the 15 MHz IF. A 40 ps step reads the gain 0.08 dB below a 10 ps
* step at tt, in about a third of the time.
save v(outp) v(outn) v(rfin) v(ifp) v(ifn)
tran 5p 300n 0 40p
write function.raw v(outp) v(outn) v(rfin) v(ifp) v(ifn)

let corner_vdd = const.vsup
let corner_temp = @rport[temp]
print corner_vdd corner_temp
.endc
.end
