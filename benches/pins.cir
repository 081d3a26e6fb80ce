* -----------------------------------------------------------------------------
* pins.cir    control pins driven by kit logic cells
* -----------------------------------------------------------------------------

* A register of the chip's logic drives each control pin, so every pin
* takes a buf_1 on vdd and vss. The decks set the levels at the _set nodes.
xdrvlp  lp_set  0 0 vdd vdd lp       sky130_fd_sc_hd__buf_1
xdrven  en_set  0 0 vdd vdd loop_en  sky130_fd_sc_hd__buf_1
xdrvb3  b3_set  0 0 vdd vdd b3       sky130_fd_sc_hd__buf_1
xdrvb2  b2_set  0 0 vdd vdd b2       sky130_fd_sc_hd__buf_1
xdrvb1  b1_set  0 0 vdd vdd b1       sky130_fd_sc_hd__buf_1
xdrvb0  b0_set  0 0 vdd vdd b0       sky130_fd_sc_hd__buf_1

* Newton's first guess leaves each driver's output low, and from there the
* inverter chains behind the pins kept the whole circuit's operating points
* from converging (with lp low at every corner, and at ff_cold with a driver
* on loop_en or on any bank pin), so ngspice fell back to source stepping and
* the runs took twice as long. With these guesses Newton converges at once at
* every loop-on point. They are only first guesses, so the levels that a deck
* sets still hold.
.nodeset v(lp)=0 v(loop_en)={vdd} v(b3)={vdd} v(b2)={vdd} v(b1)={vdd} v(b0)={vdd}
