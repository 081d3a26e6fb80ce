* s11_load.sp    25 ohm load behind a 50 ohm port
vemf  emf   0  dc 0 ac 1
rport emf   port  50
rload port  0     25
.control
set num_threads=1
ac lin 51 902meg 928meg
write s11_load.raw v(emf) v(port)
set filetype=ascii
write s11_load_ascii.raw v(emf) v(port)
.endc
.end
