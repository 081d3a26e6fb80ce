loop bench: leerx buffer loop gain and input resistance in both ranges
* -----------------------------------------------------------------------------
* loop.sp    buffer loop gain by Tian's method, and Re(Zin)
* -----------------------------------------------------------------------------

.include rig.cir

vdd    vdd      0  {vdd}
vlp    lp       0  0
ven    loop_en  0  {vdd}

.param td_line = 1f
.param rfar    = 50

* The port is 50 or 150 ohm at the far end of an ideal 50 ohm line, so a
* reflection of 0 or 0.5 whose phase turns with the line delay.
vemf   emf   0  dc 0 ac 1
rport  emf   far  {rfar}
tline  rfin  0  far 0  z0=50 td={td_line}
xlo    vdd 0 lo lob                                              board_lo_static
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0 bufin   leerx_open

* Tian probe at the buffer input
vt     bufin  outn  dc 0 ac 0
it     0      bufin dc 0 ac 0

.control
set num_threads=1
save v(emf) v(rfin) v(bufin) v(outn) i(vt)
op
setplot const
let vsup = @vdd[dc]
let corner_temp = @rport[temp]
let range = 0
let lowpower = 0
let source = 0
let fup = 2.5e9

while const.range < 2
  let const.lowpower = const.range
  let const.source = 0
  while const.source < 9
    * A delay change needs a reset, which restores every pin.
    if const.source > 0
      let td_now = (const.source - 1)/(16*const.fup)
      alterparam td_line = $&td_now
      alterparam rfar = 150
      reset
    end
    alter vlp dc = const.vsup*const.lowpower
    if const.source = 0
      .include bank_search.cir
      ac dec 100 10meg 10g
      if const.range = 0
        write zin_full.raw v(emf) v(rfin)
      else
        write zin_lowpower.raw v(emf) v(rfin)
      end
    else
      let const.code = const.best_code
      .include bank_code.cir
    end
    alter vemf acmag = 0

    * voltage injection
    alter vt acmag = 1
    alter it acmag = 0
    ac dec 100 10meg 10g
    let voltage_ratio = -v(outn)/v(bufin)
    set voltage_plot = $curplot
    if const.range = 0
      write loop_full_{$&const.source}_v.raw v(bufin) v(outn)
    else
      write loop_lowpower_{$&const.source}_v.raw v(bufin) v(outn)
    end

    * current injection
    alter vt acmag = 0
    alter it acmag = 1
    ac dec 100 10meg 10g
    if const.range = 0
      write loop_full_{$&const.source}_i.raw i(vt)
    else
      write loop_lowpower_{$&const.source}_i.raw i(vt)
    end

    * The upper crossing with the matched source sets the line delays. Where
    * the loop gain never falls through one, the last crossing found stays.
    if const.source = 0
      let current_ratio = i(vt)/(1 - i(vt))
      let gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
      let magnitude = mag(gain)
      let upper_crossing = const.fup
      meas ac upper_crossing when magnitude=1 fall=last
      let const.fup = upper_crossing
      if const.range = 0
        let upper_crossing_full_mhz = upper_crossing/1e6
        print upper_crossing_full_mhz
      else
        let upper_crossing_lowpower_mhz = upper_crossing/1e6
        print upper_crossing_lowpower_mhz
      end
    end

    let const.source = const.source + 1
  end
  alterparam td_line = 1f
  alterparam rfar = 50
  reset
  let const.range = const.range + 1
end

let corner_vdd = const.vsup
print corner_vdd
echo "corner_temp = $&const.corner_temp"
.endc
.end
