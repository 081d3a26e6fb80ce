leerx replica-bias loop with the loop buffer and the bias cell
* ============================================================================
* replica.sp    replica loop gain, buffer operating point and margins
* ============================================================================

.include ../board/board.spice
.include ../build/xschem/leerx_bias.spice
.include ../build/xschem/leerx_replica.spice
.include ../build/xschem/leerx_buffer.spice

* ----------------------------------------------------------------------------
* Supply, reference and enable
* ----------------------------------------------------------------------------
vsupply  vdd     0       {vdd}
vbufsup  vdd     vddbuf  0
vrepsup  vdd     vddrep  0
vbiassup vdd     vddbias 0
ven      en      0       {vdd}

* off-chip reference from the board
xiref    vdd     iref    board_iref

* corner temperature as a voltage
btemp    tempc   0       v=temper

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
xbias    vddbias 0 iref ibcs ibcas ibcg biasrep biasota  leerx_bias
xrep     vddrep  0 ibrep ibota vgn vgp                   leerx_replica
xbuf     vddbuf  0 bufin out en vgn vgp                  leerx_buffer

* Each branch current is read on a 0 V source in series, since the blocks
* may run from their extraction, whose devices cannot be probed.
vibrep   biasrep ibrep   0
viota    biasota ibota   0
vics     ibcs    dcs     0
vicas    ibcas   dcas    0
vicg     ibcg    dcg     0

* stand-in consumer diodes
xdcs     dcs     dcs     0 0  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcas    dcas    dcas    0 0  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcg     dcg     dcg     0 0  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Buffer drive and load
* ----------------------------------------------------------------------------
* outn of the core, about 100 ohm
vdrive   drive   0       dc {vdd/2} ac 0 sin({vdd/2} 0.7 1015meg)
rdrive   drive   bufin   100

* Cdc and Rser into about 330 ohm, or into the notch and port
iinject  0       out     dc 0 ac 0
vloadsns out     dcin    0
cdc      dcin    ser     40p
rser     ser     tka     30
rinband  tka     0       330
rnotch   tka     tank    1e12
ltank    tank    tankl   4n
rtankl   tankl   rfin    1.53
ctank    tank    rfin    7.5p
rport    rfin    0       50

* ----------------------------------------------------------------------------
* Headroom copies
* ----------------------------------------------------------------------------
* One finger of each device whose headroom is printed, held at the terminal
* voltages of the original by ideal copies of its nodes, so it loads nothing.
* Its vdsat is that of the original finger.
ecmn_d   cmn_d   0  vdd  0        1
ecmn_g   cmn_g   0  vgn  0        1
ecmn_s   cmn_s   0  out  0        1
xcmn     cmn_d   cmn_g  cmn_s  cmn_s  sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecmp_g   cmp_g   0  vgp  0        1
ecmp_s   cmp_s   0  out  0        1
xcmp     0       cmp_g  cmp_s  cmp_s  sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.35 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
ecmrn_g  cmrn_g  0  vgn  0        1
ecmrn_s  cmrn_s  0  xrep.mid  0   1
xcmrn    cmn_d   cmrn_g cmrn_s cmrn_s sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecmrp_g  cmrp_g  0  vgp  0        1
ecmrp_s  cmrp_s  0  xrep.mid  0   1
xcmrp    cmrp_g  cmrp_g cmrp_s cmrp_s sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.35 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
ecmbs_g  cmbs_g  0  ibrep  0      1
xcmbs    cmrp_g  cmbs_g 0      0      sky130_fd_pr__nfet_01v8 W=7.5 L=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
ecmob_d  cmob_d  0  vgn  0        1
ecmob_g  cmob_g  0  xrep.sense  0 1
ecmob_s  cmob_s  0  xrep.tail  0  1
xcmob    cmob_d  cmob_g cmob_s 0      sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ecmlb_g  cmlb_g  0  xrep.da  0    1
xcmlb    cmob_d  cmlb_g cmn_d  cmn_d  sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ecmot_g  cmot_g  0  ibota  0      1
xcmot    cmob_s  cmot_g 0      0      sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The bias output pfet is copied by its current, since its gate is an inner
* net of the bias cell: a diode of the same size fed the ibcg current has
* the same gate voltage.
fcmp3    cmp3_g  0      vicg  1
xcmp3    cmp3_g  cmp3_g cmn_d  cmn_d  sky130_fd_pr__pfet_01v8 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ----------------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------------
* The replica probe is placed across RSENSE, between the mid node and the
* OTA input gate, so it acts as a series source in the loop. The gate side
* is about 100 times the impedance of the mid node at crossover, so the
* voltage ratio alone gives the loop gain.
vprobe   xrep.sense  xrep.mid  dc 0 ac 0

* known loop: 10 x 10 gain, poles at 1 MHz and 100 MHz
gknown1  0       known1  knownx  0  1m
rknown1  known1  0       10k
cknown1  known1  0       15.9155p
gknown2  knowny  0       known1  0  1m
rknown2  knowny  0       10k
cknown2  knowny  0       159.155f
rknowns  knownx  knowny  1k
vknown   knownx  knowny  dc 0 ac 0

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let supply_v        = v(vdd)
let temp_c          = v(tempc)
let buffer_out_v    = v(out)
let buffer_ma       = i(vbufsup) * 1e3
let replica_ma      = i(vrepsup) * 1e3
let bias_ma         = i(vbiassup) * 1e3
let replica_mid_v   = v(xrep.mid)
let vgn_v           = v(vgn)
let vgp_v           = v(vgp)
let ibcs_ua         = i(vics) * 1e6
let ibcas_ua        = i(vicas) * 1e6
let ibcg_ua         = i(vicg) * 1e6
let ibrep_ua        = i(vibrep) * 1e6
let ibota_ua        = i(viota) * 1e6
let startup_su_v    = v(xbias.su)
print supply_v temp_c
print buffer_out_v buffer_ma replica_ma bias_ma replica_mid_v vgn_v vgp_v
print ibcs_ua ibcas_ua ibcg_ua ibrep_ua ibota_ua startup_su_v

* Vds - Vdsat, Vds from node voltages and Vdsat from the copies
let margin_buf_n_v    = v(vdd) - v(out)             - abs(@m.xcmn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_buf_p_v    = v(out)                      - abs(@m.xcmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_rep_n_v    = v(vdd) - v(xrep.mid)        - abs(@m.xcmrn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_rep_p_v    = v(xrep.mid) - v(vgp)        - abs(@m.xcmrp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_rep_sink_v = v(vgp)                      - abs(@m.xcmbs.msky130_fd_pr__nfet_01v8[vdsat])
let margin_ota_in_v   = v(vgn) - v(xrep.tail)       - abs(@m.xcmob.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_ota_load_v = v(vdd) - v(vgn)             - abs(@m.xcmlb.msky130_fd_pr__pfet_01v8[vdsat])
let margin_ota_tail_v = v(xrep.tail)                - abs(@m.xcmot.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_out_v = v(vdd) - v(ibcg)            - abs(@m.xcmp3.msky130_fd_pr__pfet_01v8[vdsat])
* The bias is extracted, so its pair's headroom is read from its labelled nodes.
let cgm_n_vds_v       = v(xbias.pg) - v(xbias.rs)
let cgm_p_vsd_v       = v(vddbias) - v(xbias.ng)
print margin_buf_n_v margin_buf_p_v margin_rep_n_v margin_rep_p_v
print margin_rep_sink_v margin_ota_in_v margin_ota_load_v margin_ota_tail_v
print margin_bias_out_v cgm_n_vds_v cgm_p_vsd_v

* ---------------------------------------------------------------- known loop
* The probe is checked on a loop whose margin is known in closed form.
alter vknown acmag=1
ac dec 100 1k 10g
let tknown = -v(knowny) / v(knownx)
let magk   = abs(tknown)
let pk     = 180 + cph(tknown) * 180 / pi
meas ac fknown when magk=1 fall=1
meas ac pm_known_deg find pk at=$&fknown
let ww = 2 * pi * fknown
let pm_known_expected_deg = 180 - atan(ww / (2 * pi * 1e6)) * 180 / pi - atan(ww / (2 * pi * 100e6)) * 180 / pi
print pm_known_expected_deg
alter vknown acmag=0

* ---------------------------------------------------------------- replica loop
alter vprobe acmag=1
ac dec 100 1k 10g
let tloop      = -v(xrep.mid) / v(xrep.sense)
let magt       = abs(tloop)
let ploop      = 180 + cph(tloop) * 180 / pi
let loop_dc_db = db(tloop[0])
meas ac replica_ugf_hz when magt=1 fall=1
meas ac pm_deg find ploop at=$&replica_ugf_hz
print loop_dc_db
alter vprobe acmag=0

* ---------------------------------------------------------------- buffer gain and Ro
alter vdrive acmag=1
ac lin 1 915meg 915meg
let gain_loaded        = v(out) / v(bufin)
let buffer_gain_loaded = abs(gain_loaded)
let yin                = (v(drive) - v(bufin)) / 100 / v(bufin)
let buffer_cin_ff      = imag(yin) / (2 * pi * 915e6) * 1e15
print buffer_gain_loaded buffer_cin_ff
set gainplot = $curplot
alter vdrive acmag=0

alter iinject acmag=1
ac lin 1 915meg 915meg
let zout               = v(out) / (1 - i(vloadsns))
let zload              = v(out) / i(vloadsns)
let buffer_ro_ohm      = abs(zout)
let buffer_ro_real_ohm = real(zout)
* open-circuit gain, the a of the loop with Ro taken apart
let buffer_gain        = abs({$gainplot}.gain_loaded * (1 + zout / zload))
print buffer_gain buffer_ro_ohm buffer_ro_real_ohm
alter iinject acmag=0

* ---------------------------------------------------------------- buffer peaking
* in-band load, then the notch load
alter vdrive acmag=1
ac dec 50 1meg 10g
let gdb = db(v(out) / v(bufin))
meas ac buffer_peak_330_db max gdb
alter rinband resistance=1e12
alter rnotch resistance=1m
ac dec 50 1meg 10g
let gdbn = db(v(out) / v(bufin))
meas ac buffer_peak_tank_db max gdbn
alter vdrive acmag=0

* ---------------------------------------------------------------- peak load current
* 0.7 V peak at 1015 MHz into the notch load, past the blocker swing
tran 5p 30n 15n
let iload_ma = i(vloadsns) * 1e3
meas tran push_ma max iload_ma
meas tran pull_ma min iload_ma
let buffer_peak_ma = min(push_ma, -pull_ma)
print buffer_peak_ma

* ---------------------------------------------------------------- loop off
alter ven dc=0
op
let off_buffer_ua = i(vbufsup) * 1e6
let off_gn_v      = v(xbuf.gn)
let off_gp_v      = v(xbuf.gp)
print off_buffer_ua off_gn_v off_gp_v
.endc

.end
