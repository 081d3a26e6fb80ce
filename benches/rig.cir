* -----------------------------------------------------------------------------
* rig.cir    leerx on its board, with supply and pin sources
* -----------------------------------------------------------------------------

.include ../spice/leerx_core.spice
.include ../spice/leerx.spice
.include ../board/board.spice

* bank pins, set by the code search, and the pin drivers
vb3    b3_set   0  0
vb2    b2_set   0  0
vb1    b1_set   0  0
vb0    b0_set   0  0
.include pins.cir

* board parts and mixer load
xfront rfin tka 0                      board_front
xmix   vdd 0 outp outn lo lob ifp ifn  board_mixer
xiref  vdd iref                        board_iref

* Extra input node capacitance, a knob of the loop map, zero in every run
* of the benches themselves.
.param cin_extra = 0
cextra rfin 0 {cin_extra}
