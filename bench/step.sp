* step.sp   Veslo amplitude after a +10 % Iref step, bias-loop stability
.include ../spice/veslo.spice
.include ../spice/veslo_core.spice
.include harness.spice

.param t_en   = 5n
.param t_kick = 't_en+25n'
.param t_step = 250n

* ---------------------------------------------------------------------------
* Supply, controls and the device under test
* ---------------------------------------------------------------------------
Vsup    vdd     0       {vdd}
Vstep   step    0       pwl(0 0 {t_step} 0 {t_step+1n} 1)
Xdrive  vdd en code0 code1 code2 code3 code4 iref out_p out_n step   veslo_harness code=16 step_frac=0.1 t_en={t_en} v_on={vdd}
Xdut    vdd 0 en code0 code1 code2 code3 code4 iref out_p out_n      veslo

Ikick   0       xdut.tank_p     pulse(0 50u {t_kick} 20p 20p 1n 1)

.ic v(xdut.xcore.vctrl)=0 v(xdut.xcore.xbias.cbt)=0 v(xdut.xcore.xbias.sum)=0
.save v(xdut.tank_p) v(xdut.tank_n) v(step)

* The 12.5 ps step suits the trapezoidal rule that the configuration sets,
* which reads f 0.3 % low there and does not damp the tank. Under gear the
* same step would read f about 1.2 % low and damp the tank.
.control
tran 12.5p 390n 0 12.5p
write step.raw
.endc
.end
