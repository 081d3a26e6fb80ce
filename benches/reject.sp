reject bench: leerx rejection of a 1015 MHz tone in both ranges
* -----------------------------------------------------------------------------
* reject.sp    1015 MHz input rejection, loop on against off
* -----------------------------------------------------------------------------

.include port.cir

.control
set num_threads=1
save v(emf) v(rfin) v(outp) v(outn) v(xdut.xtop.bout)

* The three points are 815, 915 and 1015 MHz. The loop admittance printed
* beside the rows is the input admittance with the loop on less that with it
* off, at 915 MHz.

* full range
.include bank_search.cir
let bank_code_full = const.best_code
print bank_code_full
ac lin 3 815meg 1015meg
write reject_full_on.raw v(emf) v(rfin) v(outn) v(xdut.xtop.bout)
alter ven dc = 0
ac lin 3 815meg 1015meg
write reject_full_off.raw v(emf) v(rfin) v(outn) v(xdut.xtop.bout)
alter ven dc = const.vsup

* low-power range
alter vlp dc = const.vsup
.include bank_search.cir
let bank_code_lowpower = const.best_code
print bank_code_lowpower
ac lin 3 815meg 1015meg
write reject_lowpower_on.raw v(emf) v(rfin) v(outn) v(xdut.xtop.bout)
alter ven dc = 0
ac lin 3 815meg 1015meg
write reject_lowpower_off.raw v(emf) v(rfin) v(outn) v(xdut.xtop.bout)

let corner_vdd = const.vsup
let corner_temp = @rport[temp]
print corner_vdd corner_temp
.endc
.end
