* ---------------------------------------------------------------------------
* gate_drive.sp   veslo_bank capacitance and loss against gate_supply
* ---------------------------------------------------------------------------
* Run from bench/ as `ngspice -b design/gate_drive.sp` after make pex.

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
* Set for tt at 27 C. For ss_cold swap in mos_ss, cap_wcs and res_wcs with
* vdd=1.08, and for ff_hot mos_ff, cap_bcs and res_bcs with vdd=1.32, each
* with temp at -40 or 85.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd  = 1.2
.param gate = 1.05

.include ../../build/pex/veslo_bank.spice

* ---------------------------------------------------------------------------
* Supplies, code levels and the forced gate supply
* ---------------------------------------------------------------------------
* A source on the internal node overrides the regulator, so that the gate
* drive of the on switches is set by hand.
Vdd     vdd   0  {vdd}
Vhi     hi    0  {vdd}
Vlo     lo    0  0
Vgate31 x31.gate_supply  0  {gate}
Vgate1  x1.gate_supply   0  {gate}

* ---------------------------------------------------------------------------
* Tank drive, 1 V differential about vdd
* ---------------------------------------------------------------------------
Vp31  p31  0  dc {vdd} ac  0.5
Vn31  n31  0  dc {vdd} ac -0.5
Vp1   p1   0  dc {vdd} ac  0.5
Vn1   n1   0  dc {vdd} ac -0.5
Vp0   p0   0  dc {vdd} ac  0.5
Vn0   n0   0  dc {vdd} ac -0.5

*      tank_p tank_n  code0 code1 code2 code3 code4  vdd vss
X31    p31    n31     hi    hi    hi    hi    hi     vdd 0  veslo_bank
X1     p1     n1      hi    lo    lo    lo    lo     vdd 0  veslo_bank
X0     p0     n0      lo    lo    lo    lo    lo     vdd 0  veslo_bank

.control
set noaskquit
let omega = 2*pi*2.4e9

* ---------------------------------------------------------------------------
* Code 31 against the gate drive
* ---------------------------------------------------------------------------
* With one LSB's step in capacitance and loss at each level
foreach level 0.95 1.00 1.03 1.05 1.07 1.10 1.15 1.20
  alterparam gate=$level
  reset
  ac lin 1 2.4g 2.4g
  let y31 = -(i(vp31) - i(vn31))/2
  let y1  = -(i(vp1) - i(vn1))/2
  let y0  = -(i(vp0) - i(vn0))/2
  let c31_ff    = imag(y31)/omega*1e15
  let g31_us    = real(y31)*1e6
  let lsb_c_ff  = (imag(y1) - imag(y0))/omega*1e15
  let lsb_g_us  = (real(y1) - real(y0))*1e6
  echo "gate $level"
  print c31_ff g31_us lsb_c_ff lsb_g_us
end
.endc
.end
