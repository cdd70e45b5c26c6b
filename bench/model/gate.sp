* ---------------------------------------------------------------------------
* gate.sp   Gate swing with the tank driven at the model's amplitude
* ---------------------------------------------------------------------------
* The whole IP with Vctrl held at the model's level and both tank nodes
* driven about vdd at the model's amplitude and the tank's f0. The pair
* conducts over its class-C cycle, so the gates carry the capacitance that
* they have in oscillation, which the small-signal run with the pair off
* leaves out. The drive grows over 1 ns, and the run is written from 4 ns.
.include ../../spice/veslo.spice
.include ../../spice/veslo_core.spice
.include ../harness.spice

* ---------------------------------------------------------------------------
* Whole IP, Vctrl held, tank driven
* ---------------------------------------------------------------------------
Vsup    vdd     0       {vdd}
Vstep   step    0       0
Xdrive  vdd en code0 code1 code2 code3 code4 iref out_p out_n step   veslo_harness code=16 t_en=1n v_on={vdd} en_start={vdd}
Xdut    vdd 0 en code0 code1 code2 code3 code4 iref out_p out_n      veslo
Vhold   xdut.xcore.vctrl  0  {vctrl_drive}

Bdrive_p  xdut.tank_p  0  v = {vdd} + {v0_drive / 2} * sin(6.283185307 * {f_carrier} * time) * min(time / 1n, 1)
Bdrive_n  xdut.tank_n  0  v = {vdd} - {v0_drive / 2} * sin(6.283185307 * {f_carrier} * time) * min(time / 1n, 1)

.save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.g_p) v(xdut.xcore.g_n)

.control
tran 5p $&t_stop 4n 5p
linearize
wrdata gate.txt v(xdut.tank_p) - v(xdut.tank_n) v(xdut.xcore.g_p) v(xdut.xcore.g_n)
.endc
