* ---------------------------------------------------------------------------
* steady.sp   Whole IP in steady oscillation at mid code
* ---------------------------------------------------------------------------
* en is high from the start, so the operating point leaves the bias loop
* settled with the pair quiet, and a kick of 0.5 pC sets the tank going at
* once. The loop then only moves Cb from its quiet level to its oscillating
* one. The last whole cycles are measured.
.include ../../spice/veslo.spice
.include ../../spice/veslo_core.spice
.include ../harness.spice

.param t_kick  = 1n
.param i_kick  = 500u

* ---------------------------------------------------------------------------
* Supply, controls and the device under test
* ---------------------------------------------------------------------------
Vsup    vdd     0       {vdd}
Vstep   step    0       0
Xdrive  vdd en code0 code1 code2 code3 code4 iref out_p out_n step   veslo_harness code=16 t_en=1n v_on={vdd} en_start={vdd}
Xdut    vdd 0 en code0 code1 code2 code3 code4 iref out_p out_n      veslo

Ikick   0       xdut.tank_p     pulse(0 {i_kick} {t_kick} 20p 20p 1n 1)

.save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.g_p) v(xdut.xcore.g_n) v(xdut.xcore.vctrl) v(vdd) i(vsup)
.save v(iref) v(out_p) v(out_n)
.save l.xdut.xind.l1#branch l.xdut.xind.l2#branch @r.xdut.xind.rp1[i] @r.xdut.xind.rp2[i]

* The 12.5 ps step suits the trapezoidal rule that the configuration sets,
* which reads f 0.3 % low there and does not damp the tank. Under gear the
* same step would read f about 1.2 % low and damp the tank.
.control
tran 12.5p 150n 0 12.5p
write steady.raw
.endc
