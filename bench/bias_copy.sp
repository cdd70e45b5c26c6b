* bias_copy.sp   Replica current held by veslo_bias, and Vctrl headroom
* ---------------------------------------------------------------------------
* The current drawn from rep is swept upwards through the balance point,
* where the folded replica current equals the copy of n Iref at sum and the
* gain stage takes Vctrl through 0.8 V. The sweep starts above the start-up
* threshold, so that the start-up charge stays off.
* ---------------------------------------------------------------------------
.param i_ref = 375u

* ---------------------------------------------------------------------------
* Supply, controls and pins
* ---------------------------------------------------------------------------
Vdd     vdd      0       {vdd}
Ven     en       0       {vdd}
Vgp     g_p      0       0.8
Vgn     g_n      0       0.8
Vibias  ibias    0       0.6

Iref    iref     0       {i_ref}
Irep    rep      0       {i_ref}

Xbias   vdd 0 en iref vctrl rep g_p g_n ibias      veslo_bias

* ---------------------------------------------------------------------------
* Balance and headroom
* ---------------------------------------------------------------------------
.dc Irep 420u 720u 0.25u

* replica current held by the loop, over Iref
.meas dc i_balance when v(vctrl)=0.8
.meas dc ratio     param='i_balance / i_ref'

* copy drain (sum) less its diode's drain (ncopy) with Vctrl at vdd - 0.15 V
.meas dc drain_mv  find par('(v(xbias.sum) - v(xbias.ncopy)) * 1e3') when v(vctrl)='vdd - 0.15'

* Vctrl's distance from vdd where the copy drain has fallen 50 mV below ncopy
.meas dc reach_v   find par('vdd - v(vctrl)') when par('v(xbias.sum) - v(xbias.ncopy)')=-0.05
.end
