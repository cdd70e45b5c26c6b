* band.sp   Veslo at code 0 and code 31, band edges
.include ../spice/veslo.spice
.include ../spice/veslo_core.spice
.include harness.spice

.param t_en   = 5n
.param t_kick = 't_en+25n'
.param i_kick = 50u

* ---------------------------------------------------------------------------
* Two devices on one supply, every bank bit off and every bit on
* ---------------------------------------------------------------------------
Vsup     vdd    0       {vdd}
Vstep    step   0       0
Xdrive0  vdd en0  c0_0 c0_1 c0_2 c0_3 c0_4 iref0 out0_p out0_n step        veslo_harness code=0 t_en={t_en} v_on={vdd}
Xcode0   vdd 0 en0 c0_0 c0_1 c0_2 c0_3 c0_4 iref0 out0_p out0_n            veslo
Xdrive31 vdd en31 c31_0 c31_1 c31_2 c31_3 c31_4 iref31 out31_p out31_n step  veslo_harness code=31 t_en={t_en} v_on={vdd}
Xcode31  vdd 0 en31 c31_0 c31_1 c31_2 c31_3 c31_4 iref31 out31_p out31_n      veslo

Ikick0   0      xcode0.tank_p   pulse(0 {i_kick} {t_kick} 20p 20p 1n 1)
Ikick31  0      xcode31.tank_p  pulse(0 {i_kick} {t_kick} 20p 20p 1n 1)

.ic v(xcode0.xcore.vctrl)=0 v(xcode0.xcore.xbias.cbt)=0 v(xcode31.xcore.vctrl)=0 v(xcode31.xcore.xbias.cbt)=0
.save v(xcode0.tank_p) v(xcode0.tank_n) v(xcode31.tank_p) v(xcode31.tank_n)

* The 12.5 ps step suits the trapezoidal rule that the configuration sets,
* which reads f 0.3 % low there and does not damp the tank. Under gear the
* same step would read f about 1.2 % low and damp the tank.
.control
tran 12.5p 300n 0 12.5p
write band.raw
.endc
.end
