cubic buffer case: linear LNA in a loop with a cubic transconductor buffer
* -----------------------------------------------------------------------------
* cubic_buffer.sp    IM3 of a loop whose only nonlinearity is the buffer
* -----------------------------------------------------------------------------

* The core is a linear gain of -10 with a 50 ohm, 1 pF input. The buffer is
* a transconductor of 50 mS (Ro = 20 ohm) whose own IIP3 into an AC short
* is 1 V peak. The branch is 5 ohm in series with a 915 MHz tank of 4 nH
* and 300 ohm. Tones at 1015 and 1115 MHz, then a small 915 MHz tone.
.param emf_pair  = 20m
.param emf_small = 0

vemf   emf   mid   dc 0 sin(0 {emf_small} 915meg 0 0 0)
vone   mid   next  dc 0 sin(0 {emf_pair} 1015meg 0 0 0)
vtwo   next  0     dc 0 sin(0 {emf_pair} 1115meg 0 0 0)
rport  emf   rfin  50

* core
rlna   rfin  0     50
clna   rfin  0     1p
elna   gate  0     rfin 0 -10

* buffer and branch
bbuf   0     src   i = 0.05*v(gate, src) - 0.0666667*v(gate, src)*v(gate, src)*v(gate, src)
rser   src   tank  5
lt     tank  rfin  4n
ct     tank  rfin  7.5639p
rp     tank  rfin  300

.control
set num_threads=1
save v(rfin)
tran 10p 250n 0 10p
write cubic_buffer_low.raw v(rfin)
alterparam emf_pair = 40m
reset
tran 10p 250n 0 10p
write cubic_buffer_high.raw v(rfin)
alterparam emf_pair = 0
alterparam emf_small = 1m
reset
tran 10p 250n 0 10p
write cubic_buffer_small.raw v(rfin)
.endc
.end
