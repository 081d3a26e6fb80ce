* =============================================================================
* board.spice    off-core parts and bench load of leerx
* =============================================================================

.param lchoke = 6n
.param flo    = 900meg

* =============================================================================
* Coil, choke and pads
* =============================================================================

.subckt board_front rfin tka vss
* coil, 4 nH in all from the tka pad to the rfin pad, package and bond wires
* included, so no package or bond wire part is added here; Q 15 at 915 MHz
Lt      tka    lt_r    4n
Rt      lt_r   rfin    1.53

* choke, Q 15 at 915 MHz
Lc      rfin   lc_r    {lchoke}
Rc      lc_r   vss     {6.2831853*915meg*lchoke/15}

* pads
Cprfin  rfin   vss     0.2p
Cptka   tka    vss     0.2p
.ends board_front

* =============================================================================
* Voltage-mode mixer
* =============================================================================

.subckt board_mixer vdd vss outp outn lo lob ifp ifn
* coupling and bias
Ccp     outp   mp      1p
Ccn     outn   mn      1p
Vmix    mbias  vss     0.5
Rbp     mp     mbias   20k
Rbn     mn     mbias   20k

* switching quad
XM1 mp lo  ifp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM2 mp lob ifn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM3 mn lo  ifn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM4 mn lob ifp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* baseband input
* The 20 kohm load is a noiseless conductance, because it stands for an
* amplifier's input, not a part. A controlled source carries no noise in any
* compatibility mode, where the noisy flag of a resistor depends on it.
Cifp    ifp    vss     0.2p
Cifn    ifn    vss     0.2p
Gif     ifp    ifn     ifp ifn 50u
.ends board_mixer

* =============================================================================
* Local oscillator
* =============================================================================

.subckt board_lo_static vdd vss lo lob
* I phase
Rlo     vdd    lo      50
Rlob    vss    lob     50
.ends board_lo_static

.subckt board_lo vdd vss lo lob
Vph     ph     vss     pulse(0 1 0 50p 50p {0.5/flo-50p} {1/flo})
Blo     lo_s   vss     v = v(vdd, vss)*v(ph, vss)
Blob    lob_s  vss     v = v(vdd, vss)*(1 - v(ph, vss))
Rlo     lo_s   lo      50
Rlob    lob_s  lob     50
.ends board_lo

* =============================================================================
* Reference current
* =============================================================================

.subckt board_iref vdd iref
* The series resistor keeps the ideal source off the pin at RF.
Iref    vdd    iref_s  20u
Rref    iref_s iref    1meg
.ends board_iref
