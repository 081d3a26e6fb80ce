noise bench: leerx noise figure in both ranges
* -----------------------------------------------------------------------------
* noise.sp    NF at 915 MHz in both ranges, loop on and off
* -----------------------------------------------------------------------------

* The loop-off runs keep the code chosen with the loop on. The CS and CG path
* gains from rfin are read at the same code.

.include port.cir

.control
set num_threads=1

* The port must stay at 290 K whatever the corner, and its instance
* temperature would move only its resistance, so dtemp is set instead.
op
setplot const
let corner_temp = @rport[temp]
alter @rport[dtemp] = 16.85 - const.corner_temp

* full range
.include bank_search.cir
let bank_code_full = const.best_code
print bank_code_full
ac lin 1 915meg 915meg
write paths_full.raw v(rfin) v(outp) v(outn)
noise v(outp,outn) vemf lin 1 915meg 915meg
write noise_full.raw inoise_spectrum onoise_spectrum
alter ven dc = 0
noise v(outp,outn) vemf lin 1 915meg 915meg
write noise_full_loopoff.raw inoise_spectrum onoise_spectrum
alter ven dc = const.vsup

* low-power range
alter vlp dc = const.vsup
.include bank_search.cir
let bank_code_lowpower = const.best_code
print bank_code_lowpower
ac lin 1 915meg 915meg
write paths_lowpower.raw v(rfin) v(outp) v(outn)
noise v(outp,outn) vemf lin 1 915meg 915meg
write noise_lowpower.raw inoise_spectrum onoise_spectrum
alter ven dc = 0
noise v(outp,outn) vemf lin 1 915meg 915meg
write noise_lowpower_loopoff.raw inoise_spectrum onoise_spectrum

let corner_vdd = const.vsup
print corner_vdd
echo "corner_temp = $&const.corner_temp"
.endc
.end
