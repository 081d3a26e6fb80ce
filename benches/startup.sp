startup bench: leerx start-up from a supply ramp, and idle power
* -----------------------------------------------------------------------------
* startup.sp    supply ramp, settling and idle power in both ranges
* -----------------------------------------------------------------------------

.include rig.cir

* The DC values serve the bank search, the ramps the transient.
vdd    vdd      0  dc {vdd}  pwl(0 0  1u {vdd})
ven    loop_en  0  dc {vdd}  pwl(0 0  1u {vdd})
vlp    lp       0  dc 0      pwl(0 0  12u 0  12.05u {vdd})

vemf   emf   0  dc 0 ac 1
rport  emf   rfin  50
xlo    vdd 0 lo lob                                     board_lo_static
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0   leerx

.control
set num_threads=1
.include bank_search.cir
let bank_code_full = const.best_code
print bank_code_full

save i(vdd) v(outp) v(outn) v(rfin) v(tka) v(xdut.xtop.bout) v(xdut.xtop.branch)
+ v(xdut.xtop.vgn) v(xdut.xtop.vgp) v(xdut.xtop.ibcs) v(xdut.xtop.ibcas)
+ v(xdut.xtop.ibcg) v(xdut.xtop.ibrep) v(xdut.xtop.ibota)
tran 2n 20u 0 2n
meas tran supply_full     avg i(vdd) from=10u to=12u
meas tran supply_lowpower avg i(vdd) from=18u to=20u
let power_full_mw = -supply_full*const.vsup*1e3
let power_lowpower_mw = -supply_lowpower*const.vsup*1e3
print power_full_mw power_lowpower_mw
write startup.raw v(outp) v(outn) v(rfin) v(tka) v(xdut.xtop.bout) v(xdut.xtop.branch)
+ v(xdut.xtop.vgn) v(xdut.xtop.vgp) v(xdut.xtop.ibcs) v(xdut.xtop.ibcas)
+ v(xdut.xtop.ibcg) v(xdut.xtop.ibrep) v(xdut.xtop.ibota)

let corner_vdd = const.vsup
let corner_temp = @rport[temp]
print corner_vdd corner_temp
.endc
.end
