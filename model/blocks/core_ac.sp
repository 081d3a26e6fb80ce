core block: leerx core small-signal two-port in both ranges
* -----------------------------------------------------------------------------
* core_ac.sp    core input admittance, gains and output impedances
* -----------------------------------------------------------------------------

* rfin is held at 0 V DC by its source, as the choke holds it on the board.
* Each output carries a 1 A AC probe that is off except in its own run, so
* the three runs give the hybrid parameters of the core with open outputs.

vdd    vdd     0       {vdd}
vlp    lp      0       0
iref   vdd     iref_s  20u
rref   iref_s  iref    1meg

xcore  vdd 0 rfin outp outn lp ibcs ibcas ibcg tincs tincs tincg tincg  leerx_core
xbias  vdd 0 iref ibcs ibcas ibcg ibrep ibota                          leerx_bias
xrep   vdd 0 ibrep ibota vgn vgp                                       leerx_replica

vin    rfin    0       dc 0 ac 1
ioutp  0       outp    dc 0 ac 0
ioutn  0       outn    dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) i(vin)
setplot const
let vsup = @vdd[dc]
let range = 0

while const.range < 2
  alter vlp dc = const.vsup*const.range
  if const.range = 0
    set label = full
  else
    set label = lowpower
  end

  * rfin driven
  alter vin acmag = 1
  alter ioutp acmag = 0
  alter ioutn acmag = 0
  ac dec 40 50meg 6g
  write core_{$label}_rfin.raw v(outp) v(outn) i(vin)
  ac lin 5 815meg 1215meg
  write core_{$label}_rfin_band.raw v(outp) v(outn) i(vin)

  * outp driven
  alter vin acmag = 0
  alter ioutp acmag = 1
  ac dec 40 50meg 6g
  write core_{$label}_outp.raw v(outp) v(outn) i(vin)
  ac lin 5 815meg 1215meg
  write core_{$label}_outp_band.raw v(outp) v(outn) i(vin)

  * outn driven
  alter ioutp acmag = 0
  alter ioutn acmag = 1
  ac dec 40 50meg 6g
  write core_{$label}_outn.raw v(outp) v(outn) i(vin)
  ac lin 5 815meg 1215meg
  write core_{$label}_outn_band.raw v(outp) v(outn) i(vin)

  let const.range = const.range + 1
end
.endc
.end
