* ---------------------------------------------------------------------------
* tank.sp   Tank admittance at mid code, pair held off
* ---------------------------------------------------------------------------
* The whole IP with the pair's gates held at 0 V through Vctrl, so that the
* tank sees every load of the core, bank and buffer but no gain. A lone copy
* of the inductor is swept beside it, so that the core's part and the
* inductor's part of the admittance can be told apart. k_gate is one gate's
* swing over the differential tank swing; with the pair off it is the model's
* first guess only, and gate.sp gives the coupling in oscillation.
.include ../../spice/veslo.spice
.include ../../spice/veslo_core.spice
.include ../harness.spice

* ---------------------------------------------------------------------------
* Whole IP, enabled, pair off
* ---------------------------------------------------------------------------
Vsup    vdd     0       {vdd}
Vstep   step    0       0
Xdrive  vdd en code0 code1 code2 code3 code4 iref out_p out_n step   veslo_harness code=16 t_en=1n v_on={vdd} en_start={vdd}
Xdut    vdd 0 en code0 code1 code2 code3 code4 iref out_p out_n      veslo
Voff    xdut.xcore.vctrl  0  0

* 1 A differential into the tank
Itank   xdut.tank_n  xdut.tank_p  dc 0 ac 1

* ---------------------------------------------------------------------------
* Inductor alone
* ---------------------------------------------------------------------------
Xcoil   coil_p coil_n coil_ct  veslo_ind
Vct     coil_ct 0       0
Icoil   coil_n  coil_p  dc 0 ac 1

.control
ac lin 141 1.8g 3.2g
let z_total = v(xdut.tank_p) - v(xdut.tank_n)
let z_coil  = v(coil_p) - v(coil_n)
let k_gate  = v(xdut.xcore.g_n) / z_total
wrdata tank.txt real(z_total) imag(z_total) real(z_coil) imag(z_coil) mag(k_gate)
.endc
