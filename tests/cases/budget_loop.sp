* budget_loop.sp    ideal loop of known segments, opened by Tian's probe
* forward -6 from rfin with 300 ohm out, 1 pF on bufin, buffer 0.8 with a
* 20 ohm, 2 pF pole, branch a 1 ns high-pass, node 0.5 through 10 ohm into
* 50 ohm and 3 pF.
vemf  emf   0     dc 0 ac 0
rport emf   rfin  50
enode nx    0     tka 0 0.5
rnode nx    rfin  10
cnode rfin  0     3p
eg    gx    0     rfin 0 -6
rg    gx    outn  300
vt    bufin outn  dc 0 ac 1
it    0     bufin dc 0 ac 0
cb    bufin 0     1p
xdut  bufin tka   loop_cell

.subckt loop_cell bufin tka
eb    bx    0     bufin 0 0.8
rb    bx    bout  20
cbo   bout  0     2p
ebr   tx    0     bout 0 1
cbr   tx    tka   10p
rbr   tka   0     100
.ends

.control
set num_threads=1
foreach range full lowpower
  alter vemf acmag = 1
  alter vt acmag = 0
  ac lin 3 815meg 1015meg
  write budget_{$range}_closed.raw v(emf) v(rfin) v(outn) v(xdut.bout)
  alter vemf acmag = 0
  alter vt acmag = 1
  ac dec 200 10meg 10g
  write budget_{$range}_v.raw v(bufin) v(outn) v(xdut.bout) v(tka) v(rfin)
  alter vt acmag = 0
  alter it acmag = 1
  ac dec 200 10meg 10g
  write budget_{$range}_i.raw i(vt)
  alter it acmag = 0
  alter @eg[gain] = -1
end
.endc
.end
