* ---------------------------------------------------------------------------
* noise.sp   Whole-IP noise at the model's gate bias
* ---------------------------------------------------------------------------
* Vctrl is held through 1 H at the level that the model's bias loop settles
* at, so the gates sit at their swing midpoint while the copy, the fold, the
* replica, Rb and the tank's loss resistors all stay noisy at f0. The
* noise is referred to a differential current into the tank.
.include ../../spice/veslo.spice
.include ../../spice/veslo_core.spice
.include ../harness.spice

* ---------------------------------------------------------------------------
* Whole IP at the model's gate bias
* ---------------------------------------------------------------------------
Vsup    vdd     0       {vdd}
Vstep   step    0       0
Xdrive  vdd en code0 code1 code2 code3 code4 iref out_p out_n step   veslo_harness code=16 t_en=1n v_on={vdd} en_start={vdd}
Xdut    vdd 0 en code0 code1 code2 code3 code4 iref out_p out_n      veslo
Vhold   hold    0       {vctrl_model}
Lhold   hold    xdut.xcore.vctrl  1

Itank   xdut.tank_n  xdut.tank_p  dc 0 ac 1

* KLU gives wrong .noise results, so the sparse solver is named here
.options sparse
.noise v(xdut.tank_p, xdut.tank_n) Itank lin 1 {f_carrier} {f_carrier}

.control
run
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
