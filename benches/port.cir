* -----------------------------------------------------------------------------
* port.cir    leerx on its board, 50 ohm port and static LO
* -----------------------------------------------------------------------------

.include rig.cir

vdd    vdd      0  {vdd}
vlp    lp_set   0  0
ven    en_set   0  {vdd}

* port and LO in its I phase
vemf   emf   0  dc 0 ac 1
rport  emf   rfin  50
xlo    vdd 0 lo lob                                     board_lo_static
xdut   vdd 0 rfin tka outp outn iref lp loop_en b3 b2 b1 b0   leerx
