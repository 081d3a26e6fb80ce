budget bench: leerx loop gain split into its segments in both ranges
* -----------------------------------------------------------------------------
* budget.sp    loop gain by segments, matched source
* -----------------------------------------------------------------------------

.include rig.cir

vdd    vdd      0  {vdd}
vlp    lp       0  0
ven    loop_en  0  {vdd}

* matched port and static LO
vemf   emf   0  dc 0 ac 1
rport  emf   rfin  50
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
end

let corner_vdd = const.vsup
print corner_vdd
echo "corner_temp = $&const.corner_temp"
.endc
.end
