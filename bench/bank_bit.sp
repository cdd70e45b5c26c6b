* bank_bit.sp   veslo_bank MSB on/off capacitance ratio at 2.4 GHz

* ---------------------------------------------------------------------------
* Supplies and code levels
* ---------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vhi    hi     0  {vdd}
Vlo    lo     0  0

* ---------------------------------------------------------------------------
* Tank drive, 1 V differential about vdd
* ---------------------------------------------------------------------------
Vp_on   p_on   0  dc {vdd} ac  0.5
Vn_on   n_on   0  dc {vdd} ac -0.5
Vp_off  p_off  0  dc {vdd} ac  0.5
Vn_off  n_off  0  dc {vdd} ac -0.5

* ---------------------------------------------------------------------------
* MSB alone on (code 16) and every bit off (code 0)
* ---------------------------------------------------------------------------
*      tank_p tank_n  code0 code1 code2 code3 code4  vdd vss
Xon    p_on   n_on    lo    lo    lo    lo    hi     vdd 0  veslo_bank
Xoff   p_off  n_off   lo    lo    lo    lo    lo     vdd 0  veslo_bank

.control
ac lin 1 2.4g 2.4g

* The MSB current is its tank-side MIM admittance times the drop from
* tank_p to a4, and that MIM is the same on and off, so the ratio of the
* drops is the bit's on/off capacitance ratio, wiring on a4 included.
let drop_on   = 0.5 - v(xon.a4)
let drop_off  = 0.5 - v(xoff.a4)
let ratio_msb = real(drop_on)/real(drop_off)
let q_msb     = -real(drop_on)/imag(drop_on)
print ratio_msb q_msb
.endc
.end
