* budget_tia.sp    ideal TIA of known poles, gm and buffer
* Zt = 400 ohm over a section of 2 GHz and Q 0.9, Gm 10 mS, a = 0.85 with a
* 100 ps pole.
vsrc  src   0     dc 0 ac 0
rsrc  src   rfin  50
gcg   0     tincg rfin 0 10m
iicg  0     tincg dc 0 ac 0
rin   tincg 0     1
etia  y     0     tincg 0 -400
rl    y     z     88.4194128
ll    z     outn  6.33257398n
cl    outn  0     1p
ebuf  bx    0     outn 0 0.85
rbuf  bx    bout  100
cbuf  bout  0     1p
.control
set num_threads=1
alter iicg ac = 1
ac dec 200 10meg 10g
write budget_tia_zt.raw v(outn)
ac lin 3 815meg 1015meg
write budget_tia_zt_points.raw v(outn)
alter iicg ac = 0
alter vsrc ac = 1
ac lin 3 815meg 1015meg
write budget_tia_path.raw v(rfin) v(outn) v(bout)
.endc
.end
