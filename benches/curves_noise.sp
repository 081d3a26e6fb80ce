curves_noise bench: leerx noise figure from 850 to 980 MHz in both ranges
* -----------------------------------------------------------------------------
* curves_noise.sp    NF against frequency, loop on and off
* -----------------------------------------------------------------------------

* The loop-off runs keep the code chosen with the loop on. On the 1 MHz grid
* points 52, 65 and 78 are 902, 915 and 928 MHz. Each noise run leaves its
* integrated plot current, so the spectra are read from the plot before it.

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
noise v(outp,outn) vemf lin 131 850meg 980meg
setplot previous
write curves_noise_full_on.raw inoise_spectrum onoise_spectrum
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_low = nf[52]
let nf_mid = nf[65]
let nf_high = nf[78]
let nf_least = minimum(nf)
echo "nf_full_on_902_db = $&nf_low"
echo "nf_full_on_915_db = $&nf_mid"
echo "nf_full_on_928_db = $&nf_high"
echo "nf_full_on_least_db = $&nf_least"

alter ven dc = 0
noise v(outp,outn) vemf lin 131 850meg 980meg
setplot previous
write curves_noise_full_off.raw inoise_spectrum onoise_spectrum
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_mid = nf[65]
echo "nf_full_off_915_db = $&nf_mid"
alter ven dc = const.vsup

* low-power range
alter vlp dc = const.vsup
.include bank_search.cir
let bank_code_lowpower = const.best_code
print bank_code_lowpower
noise v(outp,outn) vemf lin 131 850meg 980meg
setplot previous
write curves_noise_lowpower_on.raw inoise_spectrum onoise_spectrum
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_low = nf[52]
let nf_mid = nf[65]
let nf_high = nf[78]
let nf_least = minimum(nf)
echo "nf_lowpower_on_902_db = $&nf_low"
echo "nf_lowpower_on_915_db = $&nf_mid"
echo "nf_lowpower_on_928_db = $&nf_high"
echo "nf_lowpower_on_least_db = $&nf_least"

alter ven dc = 0
noise v(outp,outn) vemf lin 131 850meg 980meg
setplot previous
write curves_noise_lowpower_off.raw inoise_spectrum onoise_spectrum
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_mid = nf[65]
echo "nf_lowpower_off_915_db = $&nf_mid"

let corner_vdd = const.vsup
print corner_vdd
echo "corner_temp = $&const.corner_temp"
.endc
.end
