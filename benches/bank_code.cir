* -----------------------------------------------------------------------------
* bank_code.cir    control lines that set the bank pins to code
* -----------------------------------------------------------------------------

let bit3 = floor(const.code/8)
let bit2 = floor(const.code/4) - 2*floor(const.code/8)
let bit1 = floor(const.code/2) - 2*floor(const.code/4)
let bit0 = const.code - 2*floor(const.code/2)
alter vb3 dc = const.vsup*bit3
alter vb2 dc = const.vsup*bit2
alter vb1 dc = const.vsup*bit1
alter vb0 dc = const.vsup*bit0
