core block: leerx core compression at 1015 MHz in both ranges
* -----------------------------------------------------------------------------
* core_tran.sp    core output tones against rfin amplitude
* -----------------------------------------------------------------------------

* The outputs carry the board's mixer quad in its I phase, so the core
* compresses at the swing it has in the loop. rfin is driven directly.

.include ../../board/board.spice

vdd    vdd     0       {vdd}
vlp    lp      0       0
iref   vdd     iref_s  20u
rref   iref_s  iref    1meg

xcore  vdd 0 rfin outp outn lp ibcs ibcas ibcg tincs tincs tincg tincg  leerx_core
xbias  vdd 0 iref ibcs ibcas ibcg ibrep ibota                          leerx_bias
xrep   vdd 0 ibrep ibota vgn vgp                                       leerx_replica

xmix   vdd 0 outp outn lo lob ifp ifn   board_mixer
xlo    vdd 0 lo lob                     board_lo_static

vin    rfin    0       dc 0 sin(0 10m 1015meg)

.control
set num_threads=1
save v(rfin) v(outp) v(outn)
setplot const
let vsup = @vdd[dc]
let amplitudes = vector(4)
let amplitudes[0] = 0.010
let amplitudes[1] = 0.020
let amplitudes[2] = 0.030
let amplitudes[3] = 0.040
let range = 0
let step = 0

* Each run spans ten periods, and the input network settles within two.
while const.range < 2
  alter vlp dc = const.vsup*const.range
  if const.range = 0
    set label = full
  else
    set label = lowpower
  end
  let const.step = 0
  while const.step < 4
    let amplitude = const.amplitudes[const.step]
    alter @vin[sin] = [ 0 $&amplitude 1015meg ]
    tran 10p 9.853n 0 10p
    write core_{$label}_tone{$&const.step}.raw v(rfin) v(outp) v(outn)
    let const.step = const.step + 1
  end
  let const.range = const.range + 1
end
.endc
.end
