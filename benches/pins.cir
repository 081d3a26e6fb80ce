* -----------------------------------------------------------------------------
* pins.cir    control pins driven by kit logic cells
* -----------------------------------------------------------------------------

* A register of the chip's logic drives each control pin, so every pin
* takes a buf_1 on vdd and vss. The decks set the levels at the _set nodes.
xdrvlp  lp_set  0 0 vdd vdd lp       sky130_fd_sc_hd__buf_1
xdrven  en_set  0 0 vdd vdd loop_en  sky130_fd_sc_hd__buf_1
.include bank_pins.cir

* As for the bank pins, the whole circuit's operating points fell back to
* source stepping without these first guesses (with lp low at every corner,
* and at ff_cold with a driver on loop_en), which doubled the run times. With
* them and the bank pins' guesses Newton converges at once at every loop-on
* point.
.nodeset v(lp)=0 v(loop_en)={vdd}
