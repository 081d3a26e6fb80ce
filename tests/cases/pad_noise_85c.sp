* pad_noise_85c.sp    6.02 dB pad at 85 C, port at 290 K
.include pad.cir
.temp 85
vemf   emf   0    dc 0 ac 1
rport  emf   in   50
xpad   in    out  0  pad6db
* noiseless load
gload  out   0    out 0 20m
.noise v(out) vemf lin 1 915meg 915meg
.control
set num_threads=1
op
let circuit = @rport[temp]
alter @rport[dtemp] = 16.85 - circuit
run
write pad_noise_85c.raw noise1.all
.endc
.end
