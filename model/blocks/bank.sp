bank block: leerx bank admittance at every code
* -----------------------------------------------------------------------------
* bank.sp    bank two-port between tka and rfin over codes
* -----------------------------------------------------------------------------

* Both ends sit at 0 V DC as on the board. Each code is swept twice, once
* with tka driven and once with rfin driven.

vdd    vdd     0       {vdd}
vb3    b3      0       0
vb2    b2      0       0
vb1    b1      0       0
vb0    b0      0       0

xbank  vdd 0 tka rfin b3 b2 b1 b0   leerx_bank

vtka   tka     0       dc 0 ac 1
vrf    rfin    0       dc 0 ac 0

.control
set num_threads=1
save i(vtka) i(vrf)
setplot const
let vsup = @vdd[dc]
let code = 0

while const.code < 16
  let bit3 = floor(const.code/8)
  let bit2 = floor(const.code/4) - 2*floor(const.code/8)
  let bit1 = floor(const.code/2) - 2*floor(const.code/4)
  let bit0 = const.code - 2*floor(const.code/2)
  alter vb3 dc = const.vsup*bit3
  alter vb2 dc = const.vsup*bit2
  alter vb1 dc = const.vsup*bit1
  alter vb0 dc = const.vsup*bit0

  alter vtka acmag = 1
  alter vrf acmag = 0
  ac lin 13 615meg 1215meg
  write bank_{$&const.code}_tka.raw i(vtka) i(vrf)

  alter vtka acmag = 0
  alter vrf acmag = 1
  ac lin 13 615meg 1215meg
  write bank_{$&const.code}_rfin.raw i(vtka) i(vrf)

  let const.code = const.code + 1
end
.endc
.end
