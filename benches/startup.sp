startup bench: leerx start-up from a supply ramp, and idle power
* -----------------------------------------------------------------------------
* startup.sp    supply ramp against the working point, and idle power
* -----------------------------------------------------------------------------

.include ../spice/leerx_core.spice
.include ../spice/leerx.spice
.include ../board/board.spice

* bank pins, set by the code search, and the pin drivers
vb3    b3_set   0  0
vb2    b2_set   0  0
vb1    b1_set   0  0
vb0    b0_set   0  0
.include pins.cir

* The choke returns through vcg, which carries the CG bias current less the
* few tens of uA that the port takes.
xfront rfin tka choke                  board_front
vcg    choke    0  0
xmix   vdd 0 outp outn lo lob ifp ifn  board_mixer
xiref  vdd iref                        board_iref

* The DC values serve the working point and the bank search, the ramps the
* transient.
vdd    vdd      0  dc {vdd}  pwl(0 0  1u {vdd})
ven    en_set   0  dc {vdd}  pwl(0 0  1u {vdd})
vlp    lp_set   0  dc 0      pwl(0 0  12u 0  12.05u {vdd})

vemf   emf   0  dc 0 ac 1
rport  emf   rfin  50
xlo    vdd 0 lo lob                                     board_lo_static
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0   leerx

* The working point is found from the constant-gm reference's live state, so
* it stands even where the start-up circuit fails.
.nodeset v(xdut.xtop.xbias.pg)=0.6 v(xdut.xtop.xbias.ng)=1.0

.control
set num_threads=1
.include bank_search.cir
let bank_code_full = const.best_code
print bank_code_full

* working point in both ranges
op
write startup_working.raw v(outp) v(outn) v(xdut.xtop.tincs) v(xdut.xtop.tincg)
+ v(xdut.xtop.bout) v(xdut.xtop.vgn) v(xdut.xtop.vgp) v(xdut.xtop.ibcs)
+ v(xdut.xtop.ibcas) v(xdut.xtop.ibcg) v(xdut.xtop.ibrep) v(xdut.xtop.ibota)
+ v(iref) i(vdd) i(vcg)
alter vlp dc = const.vsup
op
write startup_working_lowpower.raw v(outp) v(outn) v(xdut.xtop.tincs) v(xdut.xtop.tincg)
+ v(xdut.xtop.bout) v(xdut.xtop.vgn) v(xdut.xtop.vgp) v(xdut.xtop.ibcs)
+ v(xdut.xtop.ibcas) v(xdut.xtop.ibcg) v(xdut.xtop.ibrep) v(xdut.xtop.ibota)
+ v(iref) i(vdd) i(vcg)
alter vlp dc = 0

* Supply ramp, low-power range from 12 us. A 10 ns step reads the same
* settling time within 2 ns and the same powers as a 2 ns step at tt.
save i(vdd) i(vcg) v(outp) v(outn) v(xdut.xtop.tincs) v(xdut.xtop.tincg)
+ v(xdut.xtop.bout) v(xdut.xtop.vgn) v(xdut.xtop.vgp) v(xdut.xtop.ibcs)
+ v(xdut.xtop.ibcas) v(xdut.xtop.ibcg) v(xdut.xtop.ibrep) v(xdut.xtop.ibota) v(iref)
tran 2n 20u 0 10n
meas tran supply_full     avg i(vdd) from=10u to=12u
meas tran supply_lowpower avg i(vdd) from=18u to=20u
let power_full_mw = -supply_full*const.vsup*1e3
let power_lowpower_mw = -supply_lowpower*const.vsup*1e3
print power_full_mw power_lowpower_mw
write startup.raw v(outp) v(outn) v(xdut.xtop.tincs) v(xdut.xtop.tincg)
+ v(xdut.xtop.bout) v(xdut.xtop.vgn) v(xdut.xtop.vgp) v(xdut.xtop.ibcs)
+ v(xdut.xtop.ibcas) v(xdut.xtop.ibcg) v(xdut.xtop.ibrep) v(xdut.xtop.ibota)
+ v(iref) i(vdd) i(vcg)

let corner_vdd = const.vsup
let corner_temp = @rport[temp]
print corner_vdd corner_temp
.endc
.end
