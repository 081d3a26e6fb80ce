budget bench: leerx loop gain split into its segments in both ranges
* -----------------------------------------------------------------------------
* budget.sp    loop gain by segments, matched and mismatched sources
* -----------------------------------------------------------------------------

.include rig.cir

vdd    vdd      0  {vdd}
vlp    lp_set   0  0
ven    en_set   0  {vdd}

* port at the far end of the loop bench's line, and static LO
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
save v(emf) v(rfin) v(bufin) v(outn) v(xdut.bout) v(tka) i(vt)
op
setplot const
let vsup = @vdd[dc]
let corner_temp = @rport[temp]
let source = 0
let sources = 1
let phase = 0
let step = 0
let td_now = 1e-15
let phase_hz = vector(64)
let phases = 0

foreach lpv 0 1
  alter vlp dc = const.vsup*$lpv
  alter vemf acmag = 1
  alter vt acmag = 0
  alter it acmag = 0
  .include bank_search.cir

  * closed loop at the three reject points
  ac lin 3 815meg 1015meg
  if $lpv = 0
    let bank_code_full = const.best_code
    print bank_code_full
    write budget_full_closed.raw v(emf) v(rfin) v(outn) v(xdut.bout)
  else
    let bank_code_lowpower = const.best_code
    print bank_code_lowpower
    write budget_lowpower_closed.raw v(emf) v(rfin) v(outn) v(xdut.bout)
  end
  alter vemf acmag = 0

  * voltage injection, every segment's nodes
  alter vt acmag = 1
  ac dec 200 10meg 10g
  let voltage_ratio = -v(outn)/v(bufin)
  set voltage_plot = $curplot
  if $lpv = 0
    write budget_full_v.raw v(bufin) v(outn) v(xdut.bout) v(tka) v(rfin)
  else
    write budget_lowpower_v.raw v(bufin) v(outn) v(xdut.bout) v(tka) v(rfin)
  end

  * current injection
  alter vt acmag = 0
  alter it acmag = 1
  ac dec 200 10meg 10g
  if $lpv = 0
    write budget_full_i.raw i(vt)
  else
    write budget_lowpower_i.raw i(vt)
  end
  alter it acmag = 0

  * The full range adds the loop bench's mismatched sources, eight of
  * reflection 0.5 at each unity crossing of the matched source or at its
  * peak where it has none, on the loop bench's frequency grid. The peak is
  * sought only on every second point, which is that grid, so that both
  * benches set the same phases.
  if $lpv = 0
    let current_ratio = i(vt)/(1 - i(vt))
    let gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
    let magnitude = mag(gain)
    let hz = real(frequency)
    let points = length(magnitude)
    let peak = 0
    let index = 1
    while index < points
      if 2*floor(index/2) = index
        if magnitude[index] > magnitude[peak]
          let peak = index
        end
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
    write budget_full_phases.raw phase_list
    let sources_full = const.sources
    print sources_full

    alter rport resistance = 150
    let const.source = 1
    while const.source < const.sources
      let const.phase = floor((const.source - 1)/8)
      let const.step = const.source - 1 - 8*const.phase
      let const.td_now = max(const.step/(16*const.phase_hz[const.phase]), 1e-15)
      alter @tline[td] = $&const.td_now

      alter vt acmag = 1
      alter it acmag = 0
      ac dec 100 10meg 10g
      write budget_full_{$&const.source}_v.raw v(bufin) v(outn) v(xdut.bout) v(tka) v(rfin)
      alter vt acmag = 0
      alter it acmag = 1
      ac dec 100 10meg 10g
      write budget_full_{$&const.source}_i.raw i(vt)
      alter it acmag = 0

      let const.source = const.source + 1
    end
    alter @tline[td] = 1e-15
    alter rport resistance = 50
  end
end

let corner_vdd = const.vsup
print corner_vdd
echo "corner_temp = $&const.corner_temp"
.endc
.end
