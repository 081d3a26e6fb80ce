curves_notch bench: leerx notch centre at every bank code
* =============================================================================
* curves_notch.sp    notch centre against bank code
* =============================================================================

* The tank is set up as in the notch bench: rfin held at AC ground, 1 A AC
* into tka, and the centre taken at the zero of the phase of v(tka).

.include ../board/board.spice
.include ../build/xschem/leerx_bank.spice

.param bit3 = 0 bit2 = 0 bit1 = 0 bit0 = 0

* =============================================================================
* Supply and code
* =============================================================================

vdd     vdd     0       {vdd}
vb3     b3_set  0       {vdd*bit3}
vb2     b2_set  0       {vdd*bit2}
vb1     b1_set  0       {vdd*bit1}
vb0     b0_set  0       {vdd*bit0}

* bank pins from kit logic cells
.include bank_pins.cir

* =============================================================================
* Tank
* =============================================================================

xfront  rfin    tka     0       board_front
vground rfin    0       0
xbank   vdd 0 tka rfin b3 b2 b1 b0 leerx_bank

iprobe  0       tka     dc 0 ac 1

* corner record
btemp   temp_c  0       v = temper
rtemp   temp_c  0       1meg

.control
set num_threads=1

op
echo "supply_v = $&v(vdd)"
echo "temp_c = $&v(temp_c)"

* code sweep
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3v = floor($code/8)
  let bit2v = floor($code/4) - 2*floor($code/8)
  let bit1v = floor($code/2) - 2*floor($code/4)
  let bit0v = $code - 2*floor($code/2)
  alterparam bit3 = $&bit3v
  alterparam bit2 = $&bit2v
  alterparam bit1 = $&bit1v
  alterparam bit0 = $&bit0v
  reset

  ac lin 861 700meg 1130meg
  meas ac fcentre when vp(tka)=0 fall=1
  let centre = fcentre/1e6
  echo "centre_mhz_$code = $&centre"
end
.endc

.end
