leerx notch bench
* =============================================================================
* notch.sp    bank and coil tuning range and Q
* =============================================================================

* The bank sits across the board coil with rfin held at AC ground by a 0 V
* source, so the choke and the rfin pad drop out and only the tka pad stays
* across the tank. A 1 A AC current into tka reads Z(tka, rfin) directly. Every
* code is swept, the centre is the zero of the phase, and the bank's own C and
* Q at 915 MHz come from the current through vsense. A 1015 MHz tone then puts
* about 0.5 V peak across the bank to check that off switches stay off.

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
vsense  tka     tka_bank 0
xbank   vdd 0 tka_bank rfin b3 b2 b1 b0 leerx_bank

iprobe  0       tka     dc 0 ac 1 sin(0 0 1015meg)

* corner record
btemp   temp_c  0       v = temper
rtemp   temp_c  0       1meg

.control
set num_threads=1

op
echo "supply_v = $&v(vdd)"
echo "temp_c = $&v(temp_c)"

* code sweep
set qmin = 1e6
set fprev = 0
set stepmax = 0
set stepmin = 1e6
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
  let fc = fcentre/1e6
  set fcv = $&fc

  ac lin 1 915meg 915meg
  let ybank = i(vsense)/v(tka)
  let cbank = imag(ybank)/(2*pi*915e6)*1e12
  let qbank = imag(ybank)/real(ybank)
  echo "code $code: centre $fcv MHz, bank $&cbank pF, Q $&qbank"

  if $code = 0
    echo "fmax_mhz = $fcv"
    echo "c0_pf = $&cbank"
    set fhigh = $fcv
  end
  if $code = 15
    echo "fmin_mhz = $fcv"
    echo "c15_pf = $&cbank"
    set flow = $fcv
  end
  if qbank < $qmin
    set qmin = $&qbank
  end
  if $code > 0
    let step = $fprev - $fcv
    if step > $stepmax
      set stepmax = $&step
    end
    if step < $stepmin
      set stepmin = $&step
    end
  end
  set fprev = $fcv
end

let stepmean = ($fhigh - $flow)/15
echo "q_min = $qmin"
echo "step_mhz = $&stepmean"
echo "step_max_mhz = $stepmax"
echo "step_min_mhz = $stepmin"

* blocker across the bank, code 7 leaves the MSB off and code 8 the rest
foreach code 7 8
  let bit3v = floor($code/8)
  let bit2v = floor($code/4) - 2*floor($code/8)
  let bit1v = floor($code/2) - 2*floor($code/4)
  let bit0v = $code - 2*floor($code/2)
  alterparam bit3 = $&bit3v
  alterparam bit2 = $&bit2v
  alterparam bit1 = $&bit1v
  alterparam bit0 = $&bit0v
  reset

  ac lin 1 1015meg 1015meg
  let amp = 0.5/abs(v(tka))
  alter @iprobe[sin] = [ 0 $&amp 1015meg ]
  tran 10p 30n 0 10p
  if $code = 7
    meas tran blocker_code7_v max v(tka) from=20n to=30n
    meas tran off_min_code7_v min v(xbank.sw3) from=20n to=30n
  end
  if $code = 8
    meas tran blocker_code8_v max v(tka) from=20n to=30n
    meas tran off_min_code8_v min v(xbank.sw2) from=20n to=30n
    meas tran off_lsb_min_code8_v min v(xbank.sw0) from=20n to=30n
  end
  alter @iprobe[sin] = [ 0 0 1015meg ]
end
.endc

.end
