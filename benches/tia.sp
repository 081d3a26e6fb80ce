* leerx tia bench: loop gain of both RF TIAs inside the core
* =============================================================================
* tia.sp    TIA loop gain, transimpedance and path gains
* =============================================================================

.include ../spice/leerx_core.spice
.include ../board/board.spice

.param lpsel = 0

* -----------------------------------------------------------------------------
* Supply, range and bias
* -----------------------------------------------------------------------------

vdd     vdd    0      {vdd}
vlp     lp     0      {vdd*lpsel}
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
* Core with both feedback loops opened for injection
* -----------------------------------------------------------------------------

xcore   vdd 0 rfin outp outn lp ibcs ibcas ibcg tincs fbcs tincg fbcg leerx_core

vics    fbcs   tincs  dc 0 ac 0
iics    0      tincs  dc 0 ac 0
vicg    fbcg   tincg  dc 0 ac 0
iicg    0      tincg  dc 0 ac 0

.control
set num_threads=1
let pm_least = 1000

foreach lpv 0 1
  alterparam lpsel = $lpv
  reset

  * operating point
  op
  let vdd_v = v(vdd)
  let idd_ma = -1000*i(vdd)
  if $lpv = 0
    echo "vdd = $&vdd_v"
    echo "idd_full_ma = $&idd_ma"
  else
    echo "idd_lowpower_ma = $&idd_ma"
  end
  print v(outp) v(outn) v(tincs) v(tincg) v(rfin)

  * two breaks, each with a voltage run and a current run
  foreach ib 1 2
    if $ib = 1
      set brk = cs
    else
      set brk = cg
    end
    alter vi$brk ac = 1
    alter ii$brk ac = 0
    ac dec 40 10e6 20e9
    set plot_v = $curplot
    alter vi$brk ac = 0
    alter ii$brk ac = 1
    ac dec 40 10e6 20e9
    alter ii$brk ac = 0

    * Middlebrook double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
    let vx = {$plot_v}.tin$brk
    let tv = -(vx + 1)/vx
    let ifb = -i(vi$brk)
    let ti = ifb/(1 - ifb)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tm = mag(t)
    let tp = cph(t)*180/pi

    * every unity crossing
    let npts = length(tm)
    let k = 1
    let ncross = 0
    while k < npts
      if ((tm[k] - 1)*(tm[k-1] - 1) <= 0)
        let frac = (1 - tm[k-1])/(tm[k] - tm[k-1])
        let pmk = 180 + tp[k-1] + frac*(tp[k] - tp[k-1])
        let fk = frequency[k-1] + frac*(frequency[k] - frequency[k-1])
        let ncross = ncross + 1
        echo "crossing $brk lp=$lpv at $&fk Hz pm $&pmk"
        if pmk < pm_least
          let pm_least = pmk
        end
      end
      let k = k + 1
    end
    if ncross = 0
      echo "no unity crossing for $brk lp=$lpv"
      let pm_least = -999
    end

    * transimpedance of the closed TIA at 915 MHz
    alter vi$brk ac = 0
    alter ii$brk ac = 1
    ac lin 1 915e6 915e6
    alter ii$brk ac = 0
    if $ib = 1
      let zt = mag(v(outp))
    else
      let zt = mag(v(outn))
    end
    if $ib = 1
      if $lpv = 0
        echo "tia_cs_full_ohm = $&zt"
      else
        echo "tia_cs_lowpower_ohm = $&zt"
      end
    else
      if $lpv = 0
        echo "tia_cg_ohm = $&zt"
      else
        echo "tia_cg_lowpower_ohm = $&zt"
      end
    end
  end

  * path gains from rfin at 915 MHz
  alter vsrc ac = 1
  ac lin 1 915e6 915e6
  alter vsrc ac = 0
  let gcg = v(outn)/v(rfin)
  let gcs = v(outp)/v(rfin)
  let cg_gain = mag(gcg)
  let cg_phase = vp(gcg)*180/pi
  let cg_lag = 180 - cg_phase
  let cs_gain = mag(gcs)
  let cs_phase = vp(gcs)*180/pi
  let yin = (v(src) - v(rfin))/50/v(rfin)
  let gin_ms = 1000*real(yin)
  if $lpv = 0
    echo "cg_gain = $&cg_gain"
    echo "cg_phase_deg = $&cg_phase"
    echo "cg_lag_deg = $&cg_lag"
    echo "cs_gain = $&cs_gain"
    echo "cs_phase_deg = $&cs_phase"
    echo "core_gin_full_ms = $&gin_ms"
  else
    echo "cg_gain_lowpower = $&cg_gain"
    echo "cg_phase_lowpower_deg = $&cg_phase"
    echo "cs_gain_lowpower = $&cs_gain"
    echo "core_gin_lowpower_ms = $&gin_ms"
  end
end

echo "pm_deg = $&pm_least"
.endc

.end
