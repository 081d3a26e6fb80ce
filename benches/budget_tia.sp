budget_tia bench: leerx CG TIA response and the factors of g a
* =============================================================================
* budget_tia.sp    CG TIA transimpedance and the factors of g a
* =============================================================================

.include ../spice/leerx_core.spice
.include ../board/board.spice

* -----------------------------------------------------------------------------
* Supply and bias, full range
* -----------------------------------------------------------------------------

vdd     vdd    0      {vdd}
vlp     lp     0      0
xiref   vdd iref                                      board_iref
xbias   vdd 0 iref ibcs ibcas ibcg ibrep ibota        leerx_bias

* -----------------------------------------------------------------------------
* Source and loads
* -----------------------------------------------------------------------------

vsrc    src    0      dc 0 ac 0
rsrc    src    rfin   50
cpad    rfin   0      0.2p

xmix    vdd 0 outp outn lo lob ifp ifn board_mixer
xlo     vdd 0 lo lob board_lo_static

* Loop buffer on outn, its branch ended in the in-band branch impedance so
* that the outer loop stays open.
xrep    vdd 0 ibrep ibota vgn vgp                     leerx_replica
xbuf    vdd 0 outn bout vdd vgn vgp                   leerx_buffer
xcdc    bout branch sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24
rbranch branch 0      330

* -----------------------------------------------------------------------------
* Core with the CG TIA loop closed through its probe
* -----------------------------------------------------------------------------

xcore   vdd 0 rfin outp outn lp ibcs ibcas ibcg tincs tincs tincg fbcg leerx_core

vicg    fbcg   tincg  dc 0 ac 0
iicg    0      tincg  dc 0 ac 0

.control
set num_threads=1
save v(vdd) i(vdd) v(rfin) v(outn) v(bout)

op
let corner_vdd = v(vdd)
let idd_full_ma = -1000*i(vdd)
let corner_temp = @rsrc[temp]
print corner_vdd corner_temp idd_full_ma

* closed TIA, 1 A into its input
alter iicg ac = 1
ac dec 200 10meg 10g
write budget_tia_zt.raw v(outn)
ac lin 3 815meg 1015meg
write budget_tia_zt_points.raw v(outn)
alter iicg ac = 0

* path from rfin, outer loop open
alter vsrc ac = 1
ac lin 3 815meg 1015meg
write budget_tia_path.raw v(rfin) v(outn) v(bout)
.endc

.end
