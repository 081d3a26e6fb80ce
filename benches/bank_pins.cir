* -----------------------------------------------------------------------------
* bank_pins.cir    bank pins driven by kit logic cells
* -----------------------------------------------------------------------------

* A register of the chip's logic drives each bank pin, so every pin takes a
* buf_1 on vdd and vss. The decks set the code at the _set nodes.
xdrvb3  b3_set  0 0 vdd vdd b3       sky130_fd_sc_hd__buf_1
xdrvb2  b2_set  0 0 vdd vdd b2       sky130_fd_sc_hd__buf_1
xdrvb1  b1_set  0 0 vdd vdd b1       sky130_fd_sc_hd__buf_1
xdrvb0  b0_set  0 0 vdd vdd b0       sky130_fd_sc_hd__buf_1

* Newton's first guess leaves each driver's output low, and from there the
* inverter chains behind the pins kept the operating points at ff_cold from
* converging, so ngspice fell back to source stepping. These are only first
* guesses, so the code that a deck sets still holds.
.nodeset v(b3)={vdd} v(b2)={vdd} v(b1)={vdd} v(b0)={vdd}
