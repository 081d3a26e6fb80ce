* tian_loop.sp    single loop of known gain, opened by Tian's probe
* The amplifier is -10 from node amp, 100 ohm out, returning to node back.
* At the joined node sit 1 kohm and 1.2 pF in all.
rin   amp  0     1k
cin   amp  0     0.2p
eamp  drive 0    amp 0 -10
rout  drive back 100
cback back 0     1p
vt    amp  back  dc 0 ac 1
it    0    amp   dc 0 ac 0
.control
set num_threads=1
ac dec 10 1meg 10g
write tian_loop_v.raw v(amp) v(back)
alter vt acmag = 0
alter it acmag = 1
ac dec 10 1meg 10g
write tian_loop_i.raw i(vt)
.endc
.end
