* ---------------------------------------------------------------------------
* gate_swing.sp   veslo_bank gate supply with and without tank swing
* ---------------------------------------------------------------------------
* Run from bench/ as `ngspice -b design/gate_swing.sp` after make pex.

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd   = 1.2
.param swing = 0.375
.param t_on  = 0.5u

.include ../../build/pex/veslo_bank.spice

* ---------------------------------------------------------------------------
* Supply and code, 0 to 31 at t_on
* ---------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vcode   code    0       pwl(0 0 {t_on} 0 {t_on+100p} {vdd})
Rbit0   code    code0   1k
Rbit1   code    code1   1k
Rbit2   code    code2   1k
Rbit3   code    code3   1k
Rbit4   code    code4   1k

* ---------------------------------------------------------------------------
* Banks with the tank at 2.4 GHz and with the tank still
* ---------------------------------------------------------------------------
* swing is per side, so the tank swings 0.75 V peak differential.
Vswing_p  swing_p  vdd  sin(0 {swing} 2.4g)
Vswing_n  swing_n  vdd  sin(0 {-swing} 2.4g)
Vquiet_p  quiet_p  vdd  0
Vquiet_n  quiet_n  vdd  0

*        tank_p   tank_n   code0 code1 code2 code3 code4  vdd vss
Xswing   swing_p  swing_n  code0 code1 code2 code3 code4  vdd 0  veslo_bank
Xquiet   quiet_p  quiet_n  code0 code1 code2 code3 code4  vdd 0  veslo_bank

* Options of the whole-IP runs
.options method=trap reltol=1e-4
.save v(code) v(xswing.gate_supply) v(xquiet.gate_supply)

.control
set noaskquit
tran 12.5p 2.5u 0 12.5p

* ---------------------------------------------------------------------------
* Levels before and after the code step, and the swing's share
* ---------------------------------------------------------------------------
foreach bank xswing xquiet
  meas tran {$bank}_code0_v  avg v({$bank}.gate_supply) from=0.3u to=0.5u
  meas tran {$bank}_code31_v avg v({$bank}.gate_supply) from=2.0u to=2.5u
  meas tran {$bank}_dip_v    min v({$bank}.gate_supply) from=0.5u to=1.0u
  meas tran {$bank}_peak_v   max v({$bank}.gate_supply) from=0.5u to=2.5u
  meas tran {$bank}_ripple_v pp  v({$bank}.gate_supply) from=2.0u to=2.5u
end
let code0_shift_mv  = (xswing_code0_v - xquiet_code0_v)*1e3
let code31_shift_mv = (xswing_code31_v - xquiet_code31_v)*1e3
let dip_shift_mv    = (xswing_dip_v - xquiet_dip_v)*1e3
let peak_shift_mv   = (xswing_peak_v - xquiet_peak_v)*1e3
print code0_shift_mv code31_shift_mv dip_shift_mv peak_shift_mv
.endc
.end
