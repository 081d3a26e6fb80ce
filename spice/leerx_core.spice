* =============================================================================
* leerx_core.spice    noise-canceling LNA core
* =============================================================================

.subckt leerx_core_open vdd vss rfin outp outn lp ibcs ibcas ibcg tincs fbcs tincg fbcg

* -----------------------------------------------------------------------------
* Slice bias
* -----------------------------------------------------------------------------

* ibcs sink, 1/35 of a slice nfet
XMB1 ibcs ibcs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* Cascoded replica of a slice at 1/35 sets vbp, so the pfet current
* follows the nfet current at the slice drain voltages.
XMB2 rn ibcs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XMB3 vbp ibcas rn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XMB7 vbp vcp rp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.68 nf=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nrd=0.4265 nrs=0.4265
XMB8 rp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.68 nf=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nrd=0.4265 nrs=0.4265
XCB1 ibcs vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCB2 vdd vbp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* cascode gate bias from ibcas
XMB4 ibcas ibcas vss vss sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XMB5 vcp ibcas vss vss sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XMB6 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=1.0 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
XCB3 ibcas vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCB4 vdd vcp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* -----------------------------------------------------------------------------
* Input coupling and gate bias
* -----------------------------------------------------------------------------

XCIN rfin gn sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1  $ about 10 times the nfet gates
XCIP rfin gp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1  $ about 10 times the pfet gates
XRGN ibcs gn vss sky130_fd_pr__res_high_po_0p35 L=18.3 mult=1 m=1  $ 20 kohm, light on rfin
XRGP vbp gp vss sky130_fd_pr__res_high_po_0p35 L=18.3 mult=1 m=1

* -----------------------------------------------------------------------------
* Range decode
* -----------------------------------------------------------------------------

XML1 lpb lp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XML2 lpb lp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452

* -----------------------------------------------------------------------------
* CS path
* -----------------------------------------------------------------------------

Xslice0 vdd vss gn gp tincs ibcas vcp vdd leerx_slice
Xslice1 vdd vss gn gp tincs ibcas vcp vdd leerx_slice
Xslice2 vdd vss gn gp tincs ibcas vcp vdd leerx_slice
Xslice3 vdd vss gn gp tincs ibcas vcp vdd leerx_slice
Xslice4 vdd vss gn gp tincs ibcas vcp lpb leerx_slice
Xslice5 vdd vss gn gp tincs ibcas vcp lpb leerx_slice
Xslice6 vdd vss gn gp tincs ibcas vcp lpb leerx_slice
Xslice7 vdd vss gn gp tincs ibcas vcp lpb leerx_slice

* two TIA cells in parallel make the CS TIA
Xtiacs0 vdd vss tincs outp fbcs lp leerx_tia
Xtiacs1 vdd vss tincs outp fbcs lp leerx_tia

* -----------------------------------------------------------------------------
* CG path
* -----------------------------------------------------------------------------

Xcg vdd vss rfin tincg ibcg leerx_cg
* one TIA cell held at its high setting
Xtiacg vdd vss tincg outn fbcg vdd leerx_tia

* -----------------------------------------------------------------------------
* Wire loads, estimates
* -----------------------------------------------------------------------------

CWrfin rfin vss 30f
CWoutp outp vss 30f
CWoutn outn vss 30f
CWtincs tincs vss 30f
CWtincg tincg vss 30f

.ends leerx_core_open

.subckt leerx_core vdd vss rfin outp outn lp ibcs ibcas ibcg
Xopen vdd vss rfin outp outn lp ibcs ibcas ibcg tincs tincs tincg tincg leerx_core_open
.ends leerx_core
