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

* With lp low, Newton's first guess left the driver's output near vdd, and
* every operating point of the whole circuit failed Newton and fell back to
* source stepping, doubling the run times. The guess starts lp low.
.nodeset v(lp)=0
