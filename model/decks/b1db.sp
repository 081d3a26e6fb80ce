b1db deck: leerx 915 MHz gain under one out-of-band blocker
* -----------------------------------------------------------------------------
* b1db.sp    915 MHz gain under a blocker at one offset
* -----------------------------------------------------------------------------

* Filled in by model/sweep.py. The board lines repeat those of
* benches/rig.cir, which also loads the transistor netlists of leerx.
* The model's bank reads its pins as levels, so ideal sources set them
* here, where the benches' rig drives them from logic cells.

${header}
${netlists}
.include ${board}

* bank pins, set by the code search
vb3    b3       0  0
vb2    b2       0  0
vb1    b1       0  0
vb0    b0       0  0

* board parts and mixer load
xfront rfin tka 0                      board_front
xmix   vdd 0 outp outn lo lob ifp ifn  board_mixer
xiref  vdd iref                        board_iref

* EMF peaks of the -40 dBm tone and of the blocker in 50 ohm
.param emf_tone    = ${emf_tone}
.param emf_blocker = ${emf_blocker}

vdd    vdd      0  {vdd}
vlp    lp       0  0
ven    loop_en  0  {vdd*${loop_on}}

vemf   emf   mid   dc 0 ac 1 sin(0 {emf_tone} 915meg 0 0 0)
vblk   mid   0     dc 0 sin(0 {emf_blocker} ${blocker_hz} 0 0 0)
rport  emf   rfin  50
xlo    vdd 0 lo lob                                     board_lo_static
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0   leerx

.control
set num_threads=1
.include ${benches}/bank_search.cir
let bank_code = const.best_code
print bank_code

save v(outp) v(outn) v(rfin)
tran ${step} ${stop} 0 ${step}
write b1db.raw v(outp) v(outn) v(rfin)
.endc
.end
