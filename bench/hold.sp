* hold.sp   Pair with Vctrl held, m = d ln I1 / d ln V0 at the steady point
* ---------------------------------------------------------------------------
* The tank nodes are driven at the steady frequency and amplitude of the osc
* run at the same corner and point, given as f0 and amp (--at f0=... amp=...).
* The bias loop first finds Vctrl for that amplitude, then Vctrl is held there
* through 10 ohm while the amplitude steps 5 % down and up. The same is
* repeated with Rs and the replica's 8 Rs shorted.
* ---------------------------------------------------------------------------
.param f0      = 2.44g
.param amp     = 0.75
.param vhold   = 0.8
.param r_hold  = 1e12
.param r_short = 1e12

* ---------------------------------------------------------------------------
* Supply, controls, drive
* ---------------------------------------------------------------------------
Vsup    vdd      0       {vdd}
Ven     en_src   0       {vdd}
Ren     en_src   en      1k
Biref   iref     0       i=375u*tanh(v(iref)/0.1)
Rref    iref     0       1meg
Vtp     tank_p   0       sin({vdd} {amp/2} {f0} 0 0 0)
Vtn     tank_n   0       sin({vdd} {amp/2} {f0} 0 0 180)

* ---------------------------------------------------------------------------
* Pair and bias loop
* ---------------------------------------------------------------------------
Xpair   tank_p tank_n g_p g_n vctrl rep 0            veslo_pair
Xbias   vdd 0 en iref vctrl rep g_p g_n ibias        veslo_bias
Rbuf    ibias    0       8k
Vhold   hold     0       {vhold}
Rhold   hold     vctrl   {r_hold}
Rshort  xpair.src  0     {r_short}
Rshortr xpair.srcr 0     {r_short}

.control
* Rs in place, then the source node shorted
foreach case 1 2
  if $case = 1
    alterparam r_short = 1e12
  else
    alterparam r_short = 1m
    alterparam amp = $nominal_amp
  end

  * steady Vctrl with the loop closed, at the given amplitude
  alterparam r_hold = 1e12
  reset
  tran 5p 300n 250n 5p
  meas tran vc avg v(vctrl) from=280n to=300n
  meas tran top max v(tank_p) from=280n to=300n
  meas tran bottom min v(tank_p) from=280n to=300n
  set held = "$&vc"
  let v_nominal = top - bottom
  let v_low = 0.95 * v_nominal
  let v_high = 1.05 * v_nominal
  set low_amp = "$&v_low"
  set high_amp = "$&v_high"
  set nominal_amp = "$&v_nominal"

  * power window of whole cycles from 41 ns
  meas tran supply avg v(vdd) from=280n to=300n
  set level = "$&supply"
  meas tran cycles_40 trig v(tank_p) val=$level rise=10 targ v(tank_p) val=$level rise=50
  let period = cycles_40 / 40
  let t_to = 41n + floor(18.5n / period) * period
  set window_end = "$&t_to"

  * Vctrl held, amplitude 5 % down, then 5 % up
  alterparam vhold = $held
  alterparam r_hold = 10
  alterparam amp = $low_amp
  reset
  tran 5p 60n 40n 5p
  let drive = (v(tank_p) - v(tank_n)) * (i(vtp) - i(vtn)) / 2
  meas tran p_low avg drive from=41n to=$window_end
  set low = "$&p_low"
  alterparam amp = $high_amp
  reset
  tran 5p 60n 40n 5p
  let drive = (v(tank_p) - v(tank_n)) * (i(vtp) - i(vtn)) / 2
  meas tran p_high avg drive from=41n to=$window_end
  meas tran idc avg i(vsup) from=41n to=$window_end
  set high = "$&p_high"

  * I1 = -2 P / V0 at each amplitude
  let slope = ln(($high / $high_amp) / ($low / $low_amp)) / ln(1.05 / 0.95)
  if $case = 1
    let m_rs = slope
    let vctrl_rs = $held
    print m_rs vctrl_rs
  else
    let m_short = slope
    let vctrl_short = $held
    print m_short vctrl_short
  end
end
.endc
.end
