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

* The 12.5 ps step suits the trapezoidal rule that the configuration sets,
* which reads f 0.3 % low there and does not damp the tank. Under gear the
* same step would read f about 1.2 % low and damp the tank. At its slowest
* point, ss_cold at 85 C and 1.08 V, the envelope creeps by 0.03 % from
* 250 ns to 300 ns, so the run ends at 350 ns and the settle check reads
* its last 50 ns.
.control
tran 12.5p 350n 0 12.5p
write osc.raw
.endc
.end
