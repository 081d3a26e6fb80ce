loop bench: leerx buffer loop gain and input resistance in both ranges
* -----------------------------------------------------------------------------
* loop.sp    buffer loop gain by Tian's method, and Re(Zin)
* -----------------------------------------------------------------------------

.include rig.cir

vdd    vdd      0  {vdd}
vlp    lp_set   0  0
ven    en_set   0  {vdd}

* The port is 50 or 150 ohm at the far end of an ideal 50 ohm line, so a
* reflection of 0 or 0.5 whose phase turns with the line delay. Both are
* altered in place, which needs no reset.
vemf   emf   0  dc 0 ac 1
rport  emf   far  50
tline  rfin  0  far 0  z0=50 td=1f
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
let source = 0
let sources = 1
let phase = 0
let step = 0
let td_now = 1e-15
let phase_hz = vector(64)
let phases = 0

* Source 0 is matched. Its unity crossings, or its loop-gain peak where it
* has none, each get eight sources of reflection 0.5 whose phases are set at
* that frequency, so the bench runs 1 + 8 sources for each crossing.
while const.range < 2
  let const.source = 0
  let const.sources = 1
  while const.source < const.sources
    if const.source = 0
      alter @tline[td] = 1e-15
      alter rport resistance = 50
      alter vlp dc = const.vsup*const.range
      alter vemf acmag = 1
      alter vt acmag = 0
      alter it acmag = 0
      .include bank_search.cir
      ac dec 100 10meg 10g
      if const.range = 0
        write zin_full.raw v(emf) v(rfin)
      else
        write zin_lowpower.raw v(emf) v(rfin)
      end
      alter vemf acmag = 0
    else
      let const.phase = floor((const.source - 1)/8)
      let const.step = const.source - 1 - 8*const.phase
      let const.td_now = max(const.step/(16*const.phase_hz[const.phase]), 1e-15)
      alter @tline[td] = $&const.td_now
      alter rport resistance = 150
    end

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

    * crossings of the matched source
    if const.source = 0
      let current_ratio = i(vt)/(1 - i(vt))
      let gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
      let magnitude = mag(gain)
      let hz = real(frequency)
      let points = length(magnitude)
      let peak = 0
      let index = 1
      let const.phases = 0
      while index < points
        if magnitude[index] > magnitude[peak]
          let peak = index
        end
        if (magnitude[index] - 1)*(magnitude[index - 1] - 1) <= 0
          let share = ln(magnitude[index - 1])/(ln(magnitude[index - 1]) - ln(magnitude[index]))
          let const.phase_hz[const.phases] = exp(ln(hz[index - 1]) + share*(ln(hz[index]) - ln(hz[index - 1])))
          let const.phases = min(const.phases + 1, 63)
        end
        let index = index + 1
      end
      if const.phases = 0
        let const.phase_hz[0] = hz[peak]
        let const.phases = 1
      end
      let const.sources = 1 + 8*const.phases
      setplot new
      let phase_list = const.phase_hz[0, const.phases - 1]
      if const.range = 0
        write loop_full_phases.raw phase_list
        let sources_full = const.sources
        print sources_full
      else
        write loop_lowpower_phases.raw phase_list
        let sources_lowpower = const.sources
        print sources_lowpower
      end
    end

    let const.source = const.source + 1
  end
  let const.range = const.range + 1
end

let corner_vdd = const.vsup
print corner_vdd
echo "corner_temp = $&const.corner_temp"
.endc
.end
