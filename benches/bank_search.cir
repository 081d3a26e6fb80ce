* -----------------------------------------------------------------------------
* bank_search.cir    control lines choosing the least |S11| code
* -----------------------------------------------------------------------------

* Every code is tried at 915 MHz with the pins as the deck set them. The
* results live in the const plot, so they outlast each analysis.
setplot const
let vsup = @vdd[dc]
let best_s11 = 1e9
let best_code = 0
let code = 0
while const.code < 16
  .include bank_code.cir
  ac lin 1 915meg 915meg
  let s11_now = mag(2*v(rfin)/v(emf) - 1)
  if s11_now < const.best_s11
    let const.best_s11 = s11_now
    let const.best_code = const.code
  end
  let const.code = const.code + 1
end

let const.code = const.best_code
.include bank_code.cir
