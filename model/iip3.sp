iip3 bench: leerx two-tone intermodulation at 1015 and 1115 MHz on the model
* -----------------------------------------------------------------------------
* iip3.sp    out-of-band two-tone test with the IM3 product at 915 MHz
* -----------------------------------------------------------------------------

.include rig.cir

* Tone levels are the port's available power per tone, in dBm. Each level
* is held on a spare source, so the control block can read its EMF.
.param tone_low_dbm  = -35
.param tone_high_dbm = -30
vlow   low_ref   0  {sqrt(0.4*pwr(10, tone_low_dbm/10))}
vhigh  high_ref  0  {sqrt(0.4*pwr(10, tone_high_dbm/10))}

vdd    vdd      0  {vdd}
vlp    lp       0  0
ven    loop_en  0  {vdd}

* port with two tones in series, LO in its I phase
vemf   emf   mid   dc 0 ac 1 sin(0 0 1015meg)
vemf2  mid   0     dc 0 sin(0 0 1115meg)
rport  emf   rfin  50
xlo    vdd 0 lo lob                                           board_lo_static
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0   leerx

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save v(emf) v(rfin) v(outp) v(outn)

* full range at the least |S11| code
.include bank_search.cir
let bank_code_iip3 = const.best_code
print bank_code_iip3
ac lin 3 815meg 1015meg
write iip3_gain.raw v(emf) v(rfin) v(outp) v(outn)

* The tones start at zero, and their step rings the loop near 915 MHz for
* some 30 ns well above the IM3 product, so the tones are read after that.
let emf = @vlow[dc]
alter @vemf[sin] = [ 0 $&emf 1015meg ]
alter @vemf2[sin] = [ 0 $&emf 1115meg ]
tran 2p 80n 0 2p
write iip3_low.raw v(rfin) v(outp) v(outn)
let emf = @vhigh[dc]
alter @vemf[sin] = [ 0 $&emf 1015meg ]
alter @vemf2[sin] = [ 0 $&emf 1115meg ]
tran 2p 80n 0 2p
write iip3_high.raw v(rfin) v(outp) v(outn)

let corner_vdd = const.vsup
let corner_temp = @rport[temp]
print corner_vdd corner_temp
.endc
.end
