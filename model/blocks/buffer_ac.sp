buffer block: leerx buffer two-port with its bias, loop on and off
* -----------------------------------------------------------------------------
* buffer_ac.sp    buffer admittance parameters for both loop_en states
* -----------------------------------------------------------------------------

* The input sits at the TIA output level (vdd/2). The output is shorted at
* RF through 1 uF to a 0 V source, so the follower keeps its own DC level.
* One port is driven at a time, and the port currents give the admittance
* parameters.

* With the loop off only leakage holds the output, and the operating point
* that ngspice finds there depends on the path it takes. The output is
* therefore held through 1 Gohm at the level where the leakage balances,
* which a sweep finds first. The reject bench lands on that level too.

vdd    vdd     0       {vdd}
ven    en      0       {vdd}
iref   vdd     iref_s  20u
rref   iref_s  iref    1meg

xbias  vdd 0 iref ibcs ibcas ibcg ibrep ibota   leerx_bias
xrep   vdd 0 ibrep ibota vgn vgp                leerx_replica
xbuf   vdd 0 in out en vgn vgp                  leerx_buffer

vin    in      0       dc {vdd/2} ac 1
cshort out     sense   1u
vout   sense   0       dc 0 ac 0
rhold  out     hold    1g
vhold  hold    0       dc {vdd/2}

.control
set num_threads=1
save v(in) v(out) i(vin) i(vout) i(vhold)
setplot const
let vsup = @vdd[dc]
let state = 1

while const.state > -1
  alter ven dc = const.vsup*const.state
  if const.state = 1
    set label = on
  else
    set label = off
    dc vhold 0 $&const.vsup 0.01
    meas dc rest when i(vhold)=0
    alter vhold dc = $&rest
  end

  * input driven
  alter vin acmag = 1
  alter vout acmag = 0
  ac dec 20 50meg 6g
  write buffer_{$label}_in.raw v(in) v(out) i(vin) i(vout)
  ac lin 5 815meg 1215meg
  write buffer_{$label}_in_band.raw v(in) v(out) i(vin) i(vout)

  * output driven
  alter vin acmag = 0
  alter vout acmag = 1
  ac dec 20 50meg 6g
  write buffer_{$label}_out.raw v(in) v(out) i(vin) i(vout)
  ac lin 5 815meg 1215meg
  write buffer_{$label}_out_band.raw v(in) v(out) i(vin) i(vout)

  let const.state = const.state - 1
end
.endc
.end
