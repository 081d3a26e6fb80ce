* budget_loop.sp    ideal loop of known segments, opened by Tian's probe
* forward -6 from rfin with 300 ohm out, 1 pF on bufin, buffer 0.8 with a
* 20 ohm, 2 pF pole, branch a 1 ns high-pass, node 0.5 through 10 ohm into
* 50 ohm and 3 pF. The full range then lists the matched crossings and runs
* sixteen sources of other forward gains.
vemf  emf   0     dc 0 ac 0
rport emf   rfin  50
enode nx    0     tka 0 0.5
rnode nx    rfin  10
cnode rfin  0     3p
eg    gx    0     rfin 0 -6
rg    gx    outn  300
vt    bufin outn  dc 0 ac 1
it    0     bufin dc 0 ac 0
cb    bufin 0     1p
xdut  bufin tka   loop_cell

.subckt loop_cell bufin tka
eb    bx    0     bufin 0 0.8
rb    bx    bout  20
cbo   bout  0     2p
ebr   tx    0     bout 0 1
cbr   tx    tka   10p
rbr   tka   0     100
.ends

.control
set num_threads=1
setplot const
let source = 1
let pass = 0
let phases = 0
let phase_hz = vector(8)
foreach range full lowpower
  alter vemf acmag = 1
  alter vt acmag = 0
  ac lin 3 815meg 1015meg
  write budget_{$range}_closed.raw v(emf) v(rfin) v(outn) v(xdut.bout)
  alter vemf acmag = 0
  alter vt acmag = 1
  ac dec 200 10meg 10g
  write budget_{$range}_v.raw v(bufin) v(outn) v(xdut.bout) v(tka) v(rfin)
  let voltage_ratio = -v(outn)/v(bufin)
  set voltage_plot = $curplot
  alter vt acmag = 0
  alter it acmag = 1
  ac dec 200 10meg 10g
  write budget_{$range}_i.raw i(vt)
  alter it acmag = 0

  * mismatched sources of the full range, each its own forward gain
  if const.pass = 0
    let current_ratio = i(vt)/(1 - i(vt))
    let gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
    let magnitude = mag(gain)
    let hz = real(frequency)
    let index = 1
    while index < length(magnitude)
      if (magnitude[index] - 1)*(magnitude[index - 1] - 1) <= 0
        let share = ln(magnitude[index - 1])/(ln(magnitude[index - 1]) - ln(magnitude[index]))
        let const.phase_hz[const.phases] = exp(ln(hz[index - 1]) + share*(ln(hz[index]) - ln(hz[index - 1])))
        let const.phases = const.phases + 1
      end
      let index = index + 1
    end
    setplot new
    let phase_list = const.phase_hz[0, const.phases - 1]
    write budget_full_phases.raw phase_list
    foreach forward 6.5 7 7.5 8 8.5 9 9.5 10 5 5.5 12 4.5 11 6 7 8
      alter @eg[gain] = -$forward
      alter vt acmag = 1
      ac dec 100 10meg 10g
      write budget_full_{$&const.source}_v.raw v(bufin) v(outn) v(xdut.bout) v(tka) v(rfin)
      alter vt acmag = 0
      alter it acmag = 1
      ac dec 100 10meg 10g
      write budget_full_{$&const.source}_i.raw i(vt)
      alter it acmag = 0
      let const.source = const.source + 1
    end
  end
  alter @eg[gain] = -1
  let const.pass = 1
end
.endc
.end
