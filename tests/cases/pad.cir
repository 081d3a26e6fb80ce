* pad.cir    matched 6.02 dB resistive pi pad, 50 ohm

.subckt pad6db in out gnd
* voltage ratio 2, so L = 4
rshin  in   gnd  150
rser   in   out  37.5
rshout out  gnd  150
.ends
