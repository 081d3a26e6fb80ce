iip3 deck: leerx IM3 at 915 MHz from two out-of-band tones
* -----------------------------------------------------------------------------
* iip3.sp    915 MHz gain, then two tones at two levels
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

* EMF peaks in 50 ohm, the tone pair off until the gain is taken
.param emf_tone = ${emf_tone}
.param emf_one  = 0
.param emf_two  = 0

vdd    vdd      0  {vdd}
vlp    lp       0  0
ven    loop_en  0  {vdd}

vemf   emf   mid   dc 0 ac 1 sin(0 {emf_tone} 915meg 0 0 0)
vone   mid   next  dc 0 sin(0 {emf_one} ${first_hz} 0 0 0)
vtwo   next  0     dc 0 sin(0 {emf_two} ${second_hz} 0 0 0)
rport  emf   rfin  50
xlo    vdd 0 lo lob                                     board_lo_static
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0   leerx

.control
set num_threads=1
.include ${benches}/bank_search.cir
let bank_code = const.best_code
print bank_code

* small-signal gain
save v(outp) v(outn) v(rfin)
tran ${step} ${stop} 0 ${step}
write iip3_gain.raw v(outp) v(outn) v(rfin)

* tone pair, lower level
alterparam emf_tone = 0
alterparam emf_one = ${emf_low}
alterparam emf_two = ${emf_low}
reset
.include ${benches}/bank_code.cir
tran ${step} ${stop} 0 ${step}
write iip3_low.raw v(outp) v(outn) v(rfin)

* tone pair, upper level
alterparam emf_one = ${emf_high}
alterparam emf_two = ${emf_high}
reset
.include ${benches}/bank_code.cir
tran ${step} ${stop} 0 ${step}
write iip3_high.raw v(outp) v(outn) v(rfin)
.endc
.end
