buffer block: leerx buffer gm and output conductance compression
* -----------------------------------------------------------------------------
* buffer_tran.sp    buffer output current against drive amplitude
* -----------------------------------------------------------------------------

* The same hookup as buffer_ac.sp with the loop on. The input tone runs
* with the output shorted at RF, then the output tone with the input held.

vdd    vdd     0       {vdd}
ven    en      0       {vdd}
iref   vdd     iref_s  20u
rref   iref_s  iref    1meg

xbias  vdd 0 iref ibcs ibcas ibcg ibrep ibota   leerx_bias
xrep   vdd 0 ibrep ibota vgn vgp                leerx_replica
xbuf   vdd 0 in out en vgn vgp                  leerx_buffer

vin    in      0       dc {vdd/2} sin({vdd/2} 0 1015meg)
cshort out     sense   1u
vout   sense   0       dc 0 sin(0 0 1015meg)

.control
set num_threads=1
save v(in) v(out) i(vout)
setplot const
let vmid = @vdd[dc]/2
let amplitudes = vector(4)
let amplitudes[0] = 0.010
let amplitudes[1] = 0.020
let amplitudes[2] = 0.030
let amplitudes[3] = 0.040
let step = 0

* ten periods each, tones read over the last five
while const.step < 4
  let amplitude = const.amplitudes[const.step]
  alter @vin[sin] = [ $&const.vmid $&amplitude 1015meg ]
  alter @vout[sin] = [ 0 0 1015meg ]
  tran 5p 9.853n 0 5p
  write buffer_gm_tone{$&const.step}.raw v(in) v(out) i(vout)

  alter @vin[sin] = [ $&const.vmid 0 1015meg ]
  alter @vout[sin] = [ 0 $&amplitude 1015meg ]
  tran 5p 9.853n 0 5p
  write buffer_ro_tone{$&const.step}.raw v(in) v(out) i(vout)
  let const.step = const.step + 1
end
.endc
.end
