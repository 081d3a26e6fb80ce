curves_ac bench: leerx S11, gain and input voltage from 600 MHz to 1.3 GHz
* -----------------------------------------------------------------------------
* curves_ac.sp    wideband S11, gain and input voltage, loop on and off
* -----------------------------------------------------------------------------

* The loop-off runs keep the code chosen with the loop on. On the 1 MHz grid
* points 315 and 415 are 915 and 1015 MHz. Each loop-on level at 1015 MHz is
* kept in a variable, because its vector goes with its plot at the next ac.

.include port.cir

.control
set num_threads=1
save v(emf) v(rfin) v(outp) v(outn)

* full range, loop on
.include bank_search.cir
let bank_code_full = const.best_code
print bank_code_full
ac lin 701 600meg 1.3g
write curves_full_on.raw v(emf) v(rfin) v(outp) v(outn)
let gain = db((v(outp) - v(outn))/(v(emf)/2))
let s11 = db(2*v(rfin)/v(emf) - 1)
let vin = db(2*v(rfin)/v(emf))
let gain_at = gain[315]
let s11_at = s11[315]
let vin_on = vin[415]
set vin_on_db = $&vin_on
echo "gain_full_on_915_db = $&gain_at"
echo "s11_full_on_915_db = $&s11_at"
echo "vin_full_on_1015_db = $&vin_on"

* full range, loop off
alter ven dc = 0
ac lin 701 600meg 1.3g
write curves_full_off.raw v(emf) v(rfin) v(outp) v(outn)
let gain = db((v(outp) - v(outn))/(v(emf)/2))
let vin = db(2*v(rfin)/v(emf))
let gain_at = gain[315]
let vin_off = vin[415]
let rejection = vin_off - ($vin_on_db)
echo "gain_full_off_915_db = $&gain_at"
echo "vin_full_off_1015_db = $&vin_off"
echo "rejection_full_1015_db = $&rejection"
alter ven dc = const.vsup

* low-power range, loop on
alter vlp dc = const.vsup
.include bank_search.cir
let bank_code_lowpower = const.best_code
print bank_code_lowpower
ac lin 701 600meg 1.3g
write curves_lowpower_on.raw v(emf) v(rfin) v(outp) v(outn)
let gain = db((v(outp) - v(outn))/(v(emf)/2))
let s11 = db(2*v(rfin)/v(emf) - 1)
let vin = db(2*v(rfin)/v(emf))
let gain_at = gain[315]
let s11_at = s11[315]
let vin_on = vin[415]
set vin_on_db = $&vin_on
echo "gain_lowpower_on_915_db = $&gain_at"
echo "s11_lowpower_on_915_db = $&s11_at"
echo "vin_lowpower_on_1015_db = $&vin_on"

* low-power range, loop off
alter ven dc = 0
ac lin 701 600meg 1.3g
write curves_lowpower_off.raw v(emf) v(rfin) v(outp) v(outn)
let gain = db((v(outp) - v(outn))/(v(emf)/2))
let vin = db(2*v(rfin)/v(emf))
let gain_at = gain[315]
let vin_off = vin[415]
let rejection = vin_off - ($vin_on_db)
echo "gain_lowpower_off_915_db = $&gain_at"
echo "vin_lowpower_off_1015_db = $&vin_off"
echo "rejection_lowpower_1015_db = $&rejection"

* corner
let corner_vdd = const.vsup
let corner_temp = @rport[temp]
print corner_vdd corner_temp
.endc
.end
