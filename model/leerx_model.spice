* -----------------------------------------------------------------------------
* leerx_model.spice    leerx top level on the Verilog-A model
* -----------------------------------------------------------------------------

* The model's parameters come from a corner's parameter file written by
* model/fit.py, which the deck includes beside this netlist. The compiled
* model/leerx.va must be loaded first (pre_osdi).

* knobs, neutral as built
.param ga_scale         = 1
.param rser_scale       = 1
.param ro_scale         = 1
.param gin_scale        = 1
.param cg_pole_scale    = 1
.param loopoff_repaired = 0

* =============================================================================
* Loop opened at the buffer input
* =============================================================================

.subckt leerx_open vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0 bufin

* core
ncore   rfin outp outn lp vdd vss                       leerx_core_model

* reflecting branch
nbuf    bufin bout loop_en vdd vss                      leerx_buffer_model
cdc     bout    branch  {branch_cdc}
rser    branch  tka     {branch_rser*rser_scale}
cpbr    branch  vss     {branch_cpar}
cptka   tka     vss     {branch_cpar}
nbank   tka rfin bank3 bank2 bank1 bank0 vdd vss        leerx_bank_model

* wire and bottom-plate loads of the drawn macro, as in leerx.spice
cbout   bout    vss     0.61p
cbranch branch  vss     87f

* The reference pin sinks its 20 uA into a diode-connected device.
riref   iref    vss     30k
.ends

* =============================================================================
* Closed loop
* =============================================================================

.subckt leerx vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0
xtop vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0 outn leerx_open
.ends

* =============================================================================
* Model cards
* =============================================================================

.model leerx_core_model leerx_core
+ ga_scale={ga_scale}  gin_scale={gin_scale}  cg_pole_scale={cg_pole_scale}
+ yin_g_fr={core_yin_g_fr}      yin_c_fr={core_yin_c_fr}      yin_a1_fr={core_yin_a1_fr}
+ yin_a2_fr={core_yin_a2_fr}    yin_t1_fr={core_yin_t1_fr}    yin_t2_fr={core_yin_t2_fr}
+ yin_g_lp={core_yin_g_lp}      yin_c_lp={core_yin_c_lp}      yin_a1_lp={core_yin_a1_lp}
+ yin_a2_lp={core_yin_a2_lp}    yin_t1_lp={core_yin_t1_lp}    yin_t2_lp={core_yin_t2_lp}
+ gin_fr={core_gin_fr}          gin_lp={core_gin_lp}          yrev_g_fr={core_yrev_g_fr}
+ yrev_c_fr={core_yrev_c_fr}    yrev_a1_fr={core_yrev_a1_fr}  yrev_a2_fr={core_yrev_a2_fr}
+ yrev_t1_fr={core_yrev_t1_fr}  yrev_t2_fr={core_yrev_t2_fr}  yrev_g_lp={core_yrev_g_lp}
+ yrev_c_lp={core_yrev_c_lp}    yrev_a1_lp={core_yrev_a1_lp}  yrev_a2_lp={core_yrev_a2_lp}
+ yrev_t1_lp={core_yrev_t1_lp}  yrev_t2_lp={core_yrev_t2_lp}  cs_gm_fr={core_cs_gm_fr}
+ cs_k3_fr={core_cs_k3_fr}      cs_tz_fr={core_cs_tz_fr}      cs_tp_fr={core_cs_tp_fr}
+ cs_tq_fr={core_cs_tq_fr}      cs_a1_fr={core_cs_a1_fr}      cs_a2_fr={core_cs_a2_fr}
+ cs_gm_lp={core_cs_gm_lp}      cs_k3_lp={core_cs_k3_lp}      cs_tz_lp={core_cs_tz_lp}
+ cs_tp_lp={core_cs_tp_lp}      cs_tq_lp={core_cs_tq_lp}      cs_a1_lp={core_cs_a1_lp}
+ cs_a2_lp={core_cs_a2_lp}      ycs_g_fr={core_ycs_g_fr}      ycs_c_fr={core_ycs_c_fr}
+ ycs_a1_fr={core_ycs_a1_fr}    ycs_a2_fr={core_ycs_a2_fr}    ycs_t1_fr={core_ycs_t1_fr}
+ ycs_t2_fr={core_ycs_t2_fr}    ycs_g_lp={core_ycs_g_lp}      ycs_c_lp={core_ycs_c_lp}
+ ycs_a1_lp={core_ycs_a1_lp}    ycs_a2_lp={core_ycs_a2_lp}    ycs_t1_lp={core_ycs_t1_lp}
+ ycs_t2_lp={core_ycs_t2_lp}    cg_gm_fr={core_cg_gm_fr}      cg_k3_fr={core_cg_k3_fr}
+ cg_tz_fr={core_cg_tz_fr}      cg_tp_fr={core_cg_tp_fr}      cg_tq_fr={core_cg_tq_fr}
+ cg_a1_fr={core_cg_a1_fr}      cg_a2_fr={core_cg_a2_fr}      cg_gm_lp={core_cg_gm_lp}
+ cg_k3_lp={core_cg_k3_lp}      cg_tz_lp={core_cg_tz_lp}      cg_tp_lp={core_cg_tp_lp}
+ cg_tq_lp={core_cg_tq_lp}      cg_a1_lp={core_cg_a1_lp}      cg_a2_lp={core_cg_a2_lp}
+ ycg_g_fr={core_ycg_g_fr}      ycg_c_fr={core_ycg_c_fr}      ycg_a1_fr={core_ycg_a1_fr}
+ ycg_a2_fr={core_ycg_a2_fr}    ycg_t1_fr={core_ycg_t1_fr}    ycg_t2_fr={core_ycg_t2_fr}
+ ycg_g_lp={core_ycg_g_lp}      ycg_c_lp={core_ycg_c_lp}      ycg_a1_lp={core_ycg_a1_lp}
+ ycg_a2_lp={core_ycg_a2_lp}    ycg_t1_lp={core_ycg_t1_lp}    ycg_t2_lp={core_ycg_t2_lp}

.model leerx_buffer_model leerx_buffer
+ ro_scale={ro_scale}  loopoff_repaired={loopoff_repaired}
+ gm={buffer_gm}                  go={buffer_go}                  c_gm={buffer_c_gm}
+ c_ro={buffer_c_ro}              y11_g_on={buffer_y11_g_on}      y11_c_on={buffer_y11_c_on}
+ y11_a1_on={buffer_y11_a1_on}    y11_a2_on={buffer_y11_a2_on}    y21_g_on={buffer_y21_g_on}
+ y21_c_on={buffer_y21_c_on}      y21_a1_on={buffer_y21_a1_on}    y21_a2_on={buffer_y21_a2_on}
+ y12_g_on={buffer_y12_g_on}      y12_c_on={buffer_y12_c_on}      y12_a1_on={buffer_y12_a1_on}
+ y12_a2_on={buffer_y12_a2_on}    y22_g_on={buffer_y22_g_on}      y22_c_on={buffer_y22_c_on}
+ y22_a1_on={buffer_y22_a1_on}    y22_a2_on={buffer_y22_a2_on}    tin1_on={buffer_tin1_on}
+ tin2_on={buffer_tin2_on}        tout1_on={buffer_tout1_on}      tout2_on={buffer_tout2_on}
+ y11_g_off={buffer_y11_g_off}    y11_c_off={buffer_y11_c_off}    y11_a1_off={buffer_y11_a1_off}
+ y11_a2_off={buffer_y11_a2_off}  y21_g_off={buffer_y21_g_off}    y21_c_off={buffer_y21_c_off}
+ y21_a1_off={buffer_y21_a1_off}  y21_a2_off={buffer_y21_a2_off}  y12_g_off={buffer_y12_g_off}
+ y12_c_off={buffer_y12_c_off}    y12_a1_off={buffer_y12_a1_off}  y12_a2_off={buffer_y12_a2_off}
+ y22_g_off={buffer_y22_g_off}    y22_c_off={buffer_y22_c_off}    y22_a1_off={buffer_y22_a1_off}
+ y22_a2_off={buffer_y22_a2_off}  tin1_off={buffer_tin1_off}      tin2_off={buffer_tin2_off}
+ tout1_off={buffer_tout1_off}    tout2_off={buffer_tout2_off}

.model leerx_bank_model leerx_bank
+ cs_0={bank_cs_0}    cs_b3={bank_cs_b3}  cs_b2={bank_cs_b2}
+ cs_b1={bank_cs_b1}  cs_b0={bank_cs_b0}  ks_0={bank_ks_0}
+ ks_b3={bank_ks_b3}  ks_b2={bank_ks_b2}  ks_b1={bank_ks_b1}
+ ks_b0={bank_ks_b0}  ct_0={bank_ct_0}    ct_b3={bank_ct_b3}
+ ct_b2={bank_ct_b2}  ct_b1={bank_ct_b1}  ct_b0={bank_ct_b0}
+ kt_0={bank_kt_0}    kt_b3={bank_kt_b3}  kt_b2={bank_kt_b2}
+ kt_b1={bank_kt_b1}  kt_b0={bank_kt_b0}  cr_0={bank_cr_0}
+ cr_b3={bank_cr_b3}  cr_b2={bank_cr_b2}  cr_b1={bank_cr_b1}
+ cr_b0={bank_cr_b0}  kr_0={bank_kr_0}    kr_b3={bank_kr_b3}
+ kr_b2={bank_kr_b2}  kr_b1={bank_kr_b1}  kr_b0={bank_kr_b0}
