* osc.sp   Veslo from enable at mid code, whole IP
.include ../spice/veslo.spice
.include ../spice/veslo_core.spice
.include harness.spice

.param t_en   = 5n
.param t_kick = 't_en+25n'
.param i_kick = 50u

* ---------------------------------------------------------------------------
* Supply, controls and the device under test
* ---------------------------------------------------------------------------
Vsup    vdd     0       {vdd}
Vstep   step    0       0
Xdrive  vdd en code0 code1 code2 code3 code4 iref out_p out_n step   veslo_harness code=16 t_en={t_en} v_on={vdd}
Xdut    vdd 0 en code0 code1 code2 code3 code4 iref out_p out_n      veslo

* 50 fC into tank_p once the start-up charge has finished
Ikick   0       xdut.tank_p     pulse(0 {i_kick} {t_kick} 20p 20p 1n 1)

* Cb starts at its disabled level
.ic v(xdut.xcore.vctrl)=0 v(xdut.xcore.xbias.cbt)=0 v(xdut.xcore.xbias.sum)=0

* every MOS terminal for the stress figures, and the supply current
.include ../build/netlist/osc_saves.spice
.save i(vsup)

* The 10 ps step suits the trapezoidal rule that the configuration sets.
* Under gear it reads f about 14 MHz low and damps the tank.
.control
tran 10p 400n 0 10p
write osc.raw
.endc
.end
