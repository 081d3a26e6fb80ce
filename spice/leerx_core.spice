* =============================================================================
* leerx_core.spice    noise-canceling LNA core
* =============================================================================

* The TIA loop break nets (tincs/fbcs, tincg/fbcg) are separate pins of the
* drawn cell, so the tia bench can open each TIA loop. leerx.spice joins them.
.subckt leerx_core vdd vss rfin outp outn lp ibcs ibcas ibcg tincs fbcs tincg fbcg

* -----------------------------------------------------------------------------
* Slice bias
* -----------------------------------------------------------------------------

* ibcs sink
XMB1 ibcs ibcs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=2
XMB2 vbp ibcs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=9  $ 90 uA

* Cascoded replica of one slice finger sets vbp. The copy feeds a cascoded
* replica of one nfet finger, so the nfet current follows the pfet current
* at the slice drain voltages.
XMB3 rp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 m=1
XMB4 vbp vcp rp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 m=1
XMB5 rq vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 m=1
XMB6 vbn vcp rq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 m=1
XMB7 vbn ibcas rn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.75 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.1657 nrs=0.1657 m=1
XMB8 rn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.75 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.1657 nrs=0.1657 m=1
XCB1 vbn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCB2 vdd vbp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* cascode gate bias from ibcas
XMB9 ibcas ibcas vss vss sky130_fd_pr__nfet_01v8 L=1.6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XMB10 vcp ibcas vss vss sky130_fd_pr__nfet_01v8 L=1.6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XMB11 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=1.6 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 m=1
XCB3 ibcas vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCB4 vdd vcp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* -----------------------------------------------------------------------------
* Input coupling and gate bias
* -----------------------------------------------------------------------------

XCIN rfin gn sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1  $ about 10 times the nfet gates
XCIP rfin gp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1  $ about 10 times the pfet gates
XRGN vbn gn vss sky130_fd_pr__res_high_po_0p35 L=18.3 mult=1 m=1  $ 20 kohm, light on rfin
XRGP vbp gp vss sky130_fd_pr__res_high_po_0p35 L=18.3 mult=1 m=1

* -----------------------------------------------------------------------------
* Range decode
* -----------------------------------------------------------------------------

XML1 lpb lp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m=1
XML2 lpb lp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 m=1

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
Xtiacs0 vdd vss tincs outp fbcs lp ibcg leerx_tia
Xtiacs1 vdd vss tincs outp fbcs lp ibcg leerx_tia

* -----------------------------------------------------------------------------
* CG path
* -----------------------------------------------------------------------------

Xcg vdd vss rfin tincg ibcg leerx_cg

* one TIA cell with lp tied low (R1 || R2), plus a series trim resistor
* The CG drives the TIA without a mirror, and the series resistor trims the
* CG gain to g a of about 3.7 at tt. The slow corners run about 12 % higher,
* which leaves 51 deg of loop margin at ss_hot with every block extracted.
Xtiacg vdd vss tincg outn fbcgr vss ibcg leerx_tia
XRFB fbcgr fbcg vss sky130_fd_pr__res_high_po_2p85 L=0.55 mult=1 m=1  $ 206 ohm at tt

.ends leerx_core
