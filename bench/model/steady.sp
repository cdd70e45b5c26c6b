* ---------------------------------------------------------------------------
* steady.sp   Whole IP in steady oscillation at mid code
* ---------------------------------------------------------------------------
* en is high from the start, and the operating point holds Vctrl at the
* model's Vctrl, and sum and cbt at the level where the bias block alone
* gives that Vctrl, so that Cb, from cbt to Vctrl, starts near its
* oscillating charge. From the quiet loop's operating point Cb started
* 0.13 V away, and its slow mode near RZ Cb was still moving at 150 ns.
* A 0.2 ns kick sized by the model's amplitude sets the tank going at once,
* and the loop then moves only by the model's error. The model bench gives vctrl_start, sum_start and
* i_kick. The last whole cycles are measured.
.include ../../spice/veslo.spice
.include ../../spice/veslo_core.spice
.include ../harness.spice

.param t_kick  = 1n

* ---------------------------------------------------------------------------
* Supply, controls and the device under test
* ---------------------------------------------------------------------------
Vsup    vdd     0       {vdd}
Vstep   step    0       0
Xdrive  vdd en code0 code1 code2 code3 code4 iref out_p out_n step   veslo_harness code=16 t_en=1n v_on={vdd} en_start={vdd}
Xdut    vdd 0 en code0 code1 code2 code3 code4 iref out_p out_n      veslo

* about half a cycle, so that the whole charge drives the tank
Ikick   0       xdut.tank_p     pulse(0 {i_kick} {t_kick} 20p 20p 0.2n 1)

.ic v(xdut.xcore.vctrl)={vctrl_start} v(xdut.xcore.xbias.cbt)={sum_start} v(xdut.xcore.xbias.sum)={sum_start}

.save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.g_p) v(xdut.xcore.g_n) v(xdut.xcore.vctrl) v(vdd) i(vsup)
.save v(iref) v(out_p) v(out_n)
.save l.xdut.xind.l1#branch l.xdut.xind.l2#branch @r.xdut.xind.rp1[i] @r.xdut.xind.rp2[i]

* The 12.5 ps step suits the trapezoidal rule that the configuration sets,
* which reads f 0.3 % low there and does not damp the tank. Under gear the
* same step would read f about 1.2 % low and damp the tank.
.control
tran 12.5p 200n 0 12.5p
write steady.raw
.endc
