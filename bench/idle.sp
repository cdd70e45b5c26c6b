* idle.sp   Veslo supply current with en low
.include ../spice/veslo.spice
.include ../spice/veslo_core.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Supply, controls and the device under test
* ---------------------------------------------------------------------------
* en stays low for the whole run, since t_en lies beyond its end. The run is
* a transient so that any node the operating point left unsettled shows as
* drift, which the post refuses.
Vsup    vdd     0       {vdd}
Vstep   step    0       0
Xdrive  vdd en code0 code1 code2 code3 code4 iref out_p out_n step   veslo_harness code=16 t_en=1u v_on={vdd}
Xdut    vdd 0 en code0 code1 code2 code3 code4 iref out_p out_n      veslo

.save v(en) v(vdd) i(vsup)

.control
tran 100p 200n 0 1n
write idle.raw
.endc
.end
