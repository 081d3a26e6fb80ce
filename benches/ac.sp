ac bench: leerx gain and S11 in both ranges
* -----------------------------------------------------------------------------
* ac.sp    gain and S11 in both ranges, loop on and off
* -----------------------------------------------------------------------------

* The loop-off runs keep the code chosen with the loop on.

.include port.cir

.control
set num_threads=1
save v(emf) v(rfin) v(outp) v(outn)

* full range
.include bank_search.cir
let bank_code_full = const.best_code
print bank_code_full
ac lin 51 902meg 928meg
write ac_full.raw v(emf) v(rfin) v(outp) v(outn)
ac lin 301 800meg 1.1g
write ac_wide_full.raw v(emf) v(rfin) v(outp) v(outn)
alter ven dc = 0
ac lin 51 902meg 928meg
write ac_full_loopoff.raw v(emf) v(rfin) v(outp) v(outn)
alter ven dc = const.vsup

* low-power range
alter vlp dc = const.vsup
.include bank_search.cir
let bank_code_lowpower = const.best_code
print bank_code_lowpower
ac lin 51 902meg 928meg
write ac_lowpower.raw v(emf) v(rfin) v(outp) v(outn)
ac lin 301 800meg 1.1g
write ac_wide_lowpower.raw v(emf) v(rfin) v(outp) v(outn)
alter ven dc = 0
ac lin 51 902meg 928meg
write ac_lowpower_loopoff.raw v(emf) v(rfin) v(outp) v(outn)

* corner
let corner_vdd = const.vsup
let corner_temp = @rport[temp]
print corner_vdd corner_temp
.endc
.end
