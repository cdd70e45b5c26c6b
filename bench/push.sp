* push.sp   Veslo supply pushing at mid code, vdd -50 mV and +50 mV
.include ../spice/veslo.spice
.include ../spice/veslo_core.spice
.include harness.spice

.param t_en   = 5n
.param t_kick = 't_en+25n'

* ---------------------------------------------------------------------------
* Two devices, each on its own supply
* ---------------------------------------------------------------------------
Vsup_lo  vdd_lo  0      {vdd-0.05}
Vsup_hi  vdd_hi  0      {vdd+0.05}
Vstep    step    0      0
Xdrivelo vdd_lo en_lo lo_0 lo_1 lo_2 lo_3 lo_4 iref_lo outlo_p outlo_n step   veslo_harness code=16 t_en={t_en} v_on={vdd-0.05}
Xlo      vdd_lo 0 en_lo lo_0 lo_1 lo_2 lo_3 lo_4 iref_lo outlo_p outlo_n      veslo
Xdrivehi vdd_hi en_hi hi_0 hi_1 hi_2 hi_3 hi_4 iref_hi outhi_p outhi_n step   veslo_harness code=16 t_en={t_en} v_on={vdd+0.05}
Xhi      vdd_hi 0 en_hi hi_0 hi_1 hi_2 hi_3 hi_4 iref_hi outhi_p outhi_n      veslo

Ikicklo  0       xlo.tank_p     pulse(0 50u {t_kick} 20p 20p 1n 1)
Ikickhi  0       xhi.tank_p     pulse(0 50u {t_kick} 20p 20p 1n 1)

.ic v(xlo.xcore.vctrl)=0 v(xlo.xcore.xbias.cbt)=0 v(xhi.xcore.vctrl)=0 v(xhi.xcore.xbias.cbt)=0
.save v(xlo.tank_p) v(xlo.tank_n) v(xhi.tank_p) v(xhi.tank_n) v(vdd_lo) v(vdd_hi)

* The 12.5 ps step suits the trapezoidal rule that the configuration sets,
* which reads f 0.3 % low there and does not damp the tank. Under gear the
* same step would read f about 1.2 % low and damp the tank.
.control
tran 12.5p 300n 0 12.5p
write push.raw
.endc
.end
