* bias_copy.sp   Iref copy into Vctrl of veslo_bias
* ---------------------------------------------------------------------------
* The fold sinks its current from Vctrl through MF4, so the current into the
* Vctrl source is the copy less the fold's sink. A second instance with its
* iref pin held at vdd carries the same fold and no copy, and the difference
* of the two Vctrl currents is the copy alone. The replica drains draw the
* balance current of 550 uA, about 1.47 Iref, rather than sitting at a fixed
* voltage, since at ss_cold the fold's diode carries only 59 uA at
* vdd - 0.45 V and the start-up charge then stays on. A two-point sweep of an idle source stands
* in for .op, which .meas cannot read.
* ---------------------------------------------------------------------------
.param i_ref = 375u
.param i_rep = 550u

* ---------------------------------------------------------------------------
* Supply, controls and pins
* ---------------------------------------------------------------------------
Vdd     vdd      0       {vdd}
Ven     en       0       {vdd}
Vgp     g_p      0       0.8
Vgn     g_n      0       0.8
Vibias  ibias    0       0.6
Vidle   idle     0       0

Iref    iref     0       {i_ref}
Vctrl   vctrl    0       0.8
Irep    rep      0       {i_rep}

Vioff   iref_off 0       {vdd}
Vcoff   vctrl_off 0      0.8
Iroff   rep_off  0       {i_rep}

* ---------------------------------------------------------------------------
* Bias block under test, and its copy with no Iref
* ---------------------------------------------------------------------------
Xbias   vdd 0 en iref     vctrl     rep     g_p g_n ibias      veslo_bias
Xoff    vdd 0 en iref_off vctrl_off rep_off g_p g_n ibias      veslo_bias

* ---------------------------------------------------------------------------
* Copy ratio
* ---------------------------------------------------------------------------
.dc Vidle 0 1 1
.meas dc copy_ua  find par('(i(vctrl) - i(vcoff)) * 1e6')         at=0.5
.meas dc sink_ua  find par('-i(vcoff) * 1e6')                     at=0.5
.meas dc rep_drop_v find par('vdd - v(rep)')                      at=0.5
.meas dc ratio    find par('(i(vctrl) - i(vcoff)) / {i_ref}')     at=0.5
.end
