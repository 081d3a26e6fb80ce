* -----------------------------------------------------------------------------
* leerx.spice    leerx top level, core with reflecting loop
* -----------------------------------------------------------------------------

* =============================================================================
* Loop opened at the buffer input
* =============================================================================

* leerx ties bufin to outn. The loop bench reaches bufin on its own to
* insert its probe, so both benches simulate this one netlist.
.subckt leerx_open vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0 bufin

* core and bias
xcore  vdd vss rfin outp outn lp ibcs ibcas ibcg tincs tincs tincg tincg  leerx_core
xbias  vdd vss iref ibcs ibcas ibcg ibrep ibota         leerx_bias
xrep   vdd vss ibrep ibota vgn vgp                      leerx_replica

* reflecting branch
xbuf   vdd vss bufin bout loop_en vgn vgp               leerx_buffer
* Cdc 43 pF, 24 plates of 30 x 30 um, far above the branch impedance at 100 MHz
xcdc   branch bout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24
* Rser, wide poly so its head resistance stays small
xrser  branch tka vss sky130_fd_pr__res_high_po w=20 l=1 m={rser_mult}
xbank  vdd vss tka rfin bank3 bank2 bank1 bank0          leerx_bank

* Wire and bottom-plate loads of the drawn macro, from its extraction: bout
* to vss and vdd, branch to vss. The macro's own configuration simulates
* the extraction itself.
cbout   bout   vss  0.61p
cbranch branch vss  87f
.ends

* =============================================================================
* Closed loop
* =============================================================================

.subckt leerx vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0
xtop vdd vss rfin tka outp outn iref lp loop_en bank3 bank2 bank1 bank0 outn leerx_open
.ends

.param rser_mult = 1
