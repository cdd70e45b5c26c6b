* gate_supply.sp   veslo_bank gate-supply regulator start and steps

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* vdd ramps from 0 V in 10 us, about as fast as a coin cell charges the
* board's decoupling. The supply steps take 1 us, ten times faster than the
* cell's sag under a load step. They come once at code 0, where gate_supply
* carries the least load, and once at code 31, where every on-switch gate
* hangs on it.
.param t_ramp   = 10u
.param t_edge   = 1u
.param t_code   = 100p
.param t_hold   = 5u
.param t_up     = 't_ramp + t_hold'
.param t_back   = 't_up + t_hold'
.param t_on     = 't_back + t_hold'
.param t_up31   = 't_on + t_hold'
.param t_back31 = 't_up31 + t_hold'
.param t_off    = 't_back31 + t_hold'
.param v_other  = 'vdd < 1.2 ? 1.32 : 1.08'

* ---------------------------------------------------------------------------
* Supply and code
* ---------------------------------------------------------------------------
Vsup    vdd     0       pwl(0 0 {t_ramp} {vdd}
+                           {t_up}     {vdd}     {t_up+t_edge}     {v_other}
+                           {t_back}   {v_other} {t_back+t_edge}   {vdd}
+                           {t_up31}   {vdd}     {t_up31+t_edge}   {v_other}
+                           {t_back31} {v_other} {t_back31+t_edge} {vdd})
Vcode   code    0       pwl(0 0 {t_on} 0 {t_on+t_code} {vdd} {t_off} {vdd} {t_off+t_code} 0)
Rbit0   code    code0   1k
Rbit1   code    code1   1k
Rbit2   code    code2   1k
Rbit3   code    code3   1k
Rbit4   code    code4   1k

* ---------------------------------------------------------------------------
* Tank held at the centre tap
* ---------------------------------------------------------------------------
* The tank swing is left out, since it would make the run some two hundred
* times longer. At tt and 1.20 V a 2.4 GHz sine of 0.75 V peak differential
* moved gate_supply's levels by less than 0.01 mV and raised its peak after
* code 0 to 31 by 3.6 mV (bench/design/gate_swing.sp).
Vtank_p tank_p  vdd     0
Vtank_n tank_n  vdd     0

Xdut    tank_p tank_n code0 code1 code2 code3 code4 vdd 0   veslo_bank

.save v(vdd) v(code4) v(xdut.gate_supply) v(xdut.control)

.control
tran 1n 45u 0 2n
write gate_supply.raw
.endc
.end
