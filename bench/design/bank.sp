* ---------------------------------------------------------------------------
* bank.sp   veslo_bank capacitance, Q, ratio and stress
* ---------------------------------------------------------------------------
* Run from bench/ as `ngspice -b design/bank.sp` so that .spiceinit loads
* the OSDI models.

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
* Set for tt. For ss_cold swap in mos_ss, cap_wcs and res_wcs with vdd=1.08
* and temp=-40, and for ff_hot mos_ff, cap_bcs and res_bcs with vdd=1.32 and
* temp=85. The stress transient always runs at 1.32 V.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param vswing = 0.7
.param ftank  = 2.4g

.include ../../build/netlist/veslo_bank.spice

* ---------------------------------------------------------------------------
* Supplies and code levels
* ---------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vhi   hi   0  {vdd}
Vlo   lo   0  0

* ---------------------------------------------------------------------------
* Tank drive, one pair per instance
* ---------------------------------------------------------------------------
* Code 0 and code 31 also carry the stress sines for the transient.
Vp0   p0   0  dc {vdd} ac  0.5 sin({vdd}  {vswing} {ftank})
Vn0   n0   0  dc {vdd} ac -0.5 sin({vdd} {-vswing} {ftank})
Vpb0  pb0  0  dc {vdd} ac  0.5
Vnb0  nb0  0  dc {vdd} ac -0.5
Vpb1  pb1  0  dc {vdd} ac  0.5
Vnb1  nb1  0  dc {vdd} ac -0.5
Vpb2  pb2  0  dc {vdd} ac  0.5
Vnb2  nb2  0  dc {vdd} ac -0.5
Vpb3  pb3  0  dc {vdd} ac  0.5
Vnb3  nb3  0  dc {vdd} ac -0.5
Vpb4  pb4  0  dc {vdd} ac  0.5
Vnb4  nb4  0  dc {vdd} ac -0.5
Vp31  p31  0  dc {vdd} ac  0.5 sin({vdd}  {vswing} {ftank})
Vn31  n31  0  dc {vdd} ac -0.5 sin({vdd} {-vswing} {ftank})

* ---------------------------------------------------------------------------
* Banks at code 0, each bit alone (bit 4 alone is code 16) and code 31
* ---------------------------------------------------------------------------
*        tank_p tank_n  code0 code1 code2 code3 code4  vdd vss
Xcode0   p0   n0        lo lo lo lo lo  vdd 0  veslo_bank
Xbit0    pb0  nb0       hi lo lo lo lo  vdd 0  veslo_bank
Xbit1    pb1  nb1       lo hi lo lo lo  vdd 0  veslo_bank
Xbit2    pb2  nb2       lo lo hi lo lo  vdd 0  veslo_bank
Xbit3    pb3  nb3       lo lo lo hi lo  vdd 0  veslo_bank
Xbit4    pb4  nb4       lo lo lo lo hi  vdd 0  veslo_bank
Xcode31  p31  n31       hi hi hi hi hi  vdd 0  veslo_bank

.control
set noaskquit

* ---------------------------------------------------------------------------
* Small signal at 2.4 GHz
* ---------------------------------------------------------------------------
* The rest of the tank (pair, buffer, wiring) and the inductor give the
* frequency estimate.
let omega = 2*pi*2.4e9
let crest = 0.70e-12
let ltank = 2.0e-9
ac lin 1 2.4g 2.4g

* Admittance across the tank, 1 V differential drive
let y0  = -(i(vp0) - i(vn0))/2
let y31 = -(i(vp31) - i(vn31))/2
foreach k 0 1 2 3 4
  let yb$k = -(i(vpb$k) - i(vnb$k))/2
end

* Block totals
let c_code0_ff  = imag(y0)/omega*1e15
let q_code0     = imag(y0)/real(y0)
let c_code16_ff = imag(yb4)/omega*1e15
let q_code16    = imag(yb4)/real(yb4)
let c_code31_ff = imag(y31)/omega*1e15
let q_code31    = imag(y31)/real(y31)
print c_code0_ff q_code0 c_code16_ff q_code16 c_code31_ff q_code31

* Each bit alone
* The bit current is its MIM admittance times the drop from tank_p to a.
* The MIM is the same on and off, so the drops give the on/off ratio and
* the Q, and the block's step gives the on and off values.
let c_off_ff  = 0
let ratio_min = 100
let q_on_min  = 1000
foreach k 0 1 2 3 4
  let drop_off = 0.5 - v(xcode0.a{$k})
  let drop_on  = 0.5 - v(xbit{$k}.a{$k})
  let step_ff  = (imag(yb$k) - imag(y0))/omega*1e15
  let ratio_b$k      = real(drop_on)/real(drop_off)
  let c_off_b{$k}_ff = step_ff/(ratio_b$k - 1)
  let c_on_b{$k}_ff  = c_off_b{$k}_ff*ratio_b$k
  let q_on_b$k       = -real(drop_on)/imag(drop_on)
  let q_off_b$k      = -real(drop_off)/imag(drop_off)
  let c_off_ff = c_off_ff + c_off_b{$k}_ff
  if ratio_b$k < ratio_min
    let ratio_min = ratio_b$k
  end
  if q_on_b$k < q_on_min
    let q_on_min = q_on_b$k
  end
  print c_on_b{$k}_ff c_off_b{$k}_ff ratio_b$k q_on_b$k q_off_b$k
end
print ratio_min q_on_min

* Fixed MIM, switched range and the bits' own Q at code 31
* The fixed MIM's loss is left in the bits' Q, which only lowers it.
let c_fixed_ff    = c_code0_ff - c_off_ff
let c_range_ff    = c_code31_ff - c_code0_ff
let c_lsb_ff      = c_range_ff/31
let q_bits_code31 = (c_code31_ff - c_fixed_ff)*1e-15*omega/real(y31)
print c_fixed_ff c_off_ff c_range_ff c_lsb_ff q_bits_code31

* Frequency estimate
let f_code0_ghz  = 1e-9/(2*pi*sqrt(ltank*(c_code0_ff*1e-15 + crest)))
let f_code16_ghz = 1e-9/(2*pi*sqrt(ltank*(c_code16_ff*1e-15 + crest)))
let f_code31_ghz = 1e-9/(2*pi*sqrt(ltank*(c_code31_ff*1e-15 + crest)))
print f_code0_ghz f_code16_ghz f_code31_ghz

* Gate supply on the MSB's gates at the set supply
op
let gate_supply_v = v(xbit4.gate_supply)
print gate_supply_v

* ---------------------------------------------------------------------------
* Stress at 1.32 V with 0.7 V per side
* ---------------------------------------------------------------------------
alterparam vdd=1.32
reset
save vdd
foreach c code0 code31
  foreach k 0 1 2 3 4
    save x{$c}.a{$k} x{$c}.b{$k} x{$c}.gate{$k} x{$c}.bias{$k}
  end
end
save xcode31.gate_supply
tran 1p 5n 0 2p

* Switch terminal pairs: drain a, source b, bulk vss
let hv_vgs_max = 0
let hv_vgd_max = 0
let hv_vgb_max = 0
let hv_vds_max = 0
let hv_vdb_max = 0
let hv_vsb_max = 0
let lv_max_v   = 0
foreach c code0 code31
  foreach k 0 1 2 3 4
    let va = v(x{$c}.a{$k})
    let vb = v(x{$c}.b{$k})
    let vg = v(x{$c}.gate{$k})
    let vx = v(x{$c}.bias{$k})
    let peak = vecmax(abs(vg - vb))
    if peak > hv_vgs_max
      let hv_vgs_max = peak
    end
    let peak = vecmax(abs(vg - va))
    if peak > hv_vgd_max
      let hv_vgd_max = peak
    end
    let peak = vecmax(abs(vg))
    if peak > hv_vgb_max
      let hv_vgb_max = peak
    end
    let peak = vecmax(abs(va - vb))
    if peak > hv_vds_max
      let hv_vds_max = peak
    end
    let peak = vecmax(abs(va))
    if peak > hv_vdb_max
      let hv_vdb_max = peak
    end
    let peak = vecmax(abs(vb))
    if peak > hv_vsb_max
      let hv_vsb_max = peak
    end

* Driver nodes against each other and the rails (the code pins are rails)
    foreach pair 1 2 3 4 5 6
      if $pair = 1
        let peak = vecmax(abs(vg))
      end
      if $pair = 2
        let peak = vecmax(abs(vg - v(vdd)))
      end
      if $pair = 3
        let peak = vecmax(abs(vx))
      end
      if $pair = 4
        let peak = vecmax(abs(vx - v(vdd)))
      end
      if $pair = 5
        let peak = vecmax(abs(vg - vx))
      end
      if $pair = 6
        let peak = vecmax(abs(v(vdd)))
      end
      if peak > lv_max_v
        let lv_max_v = peak
      end
    end
  end
end
print hv_vgs_max hv_vgd_max hv_vgb_max hv_vds_max hv_vdb_max hv_vsb_max lv_max_v

* Gate supply at 1.32 V, held near its 1.08 V level
let gate_supply_stress_v = vecmax(v(xcode31.gate_supply))
print gate_supply_stress_v

* Off switches at code 0: gate against the lower of a and b, which must
* stay well below threshold
let off_vgs_max_v  = -10
let off_node_min_v = 10
foreach k 0 1 2 3 4
  let vlow = v(xcode0.a{$k})
  let vb   = v(xcode0.b{$k})
  let vlow = vlow*(vlow < vb) + vb*(vb <= vlow)
  let peak = vecmax(v(xcode0.gate{$k}) - vlow)
  if peak > off_vgs_max_v
    let off_vgs_max_v = peak
  end
  let low = vecmin(vlow)
  if low < off_node_min_v
    let off_node_min_v = low
  end
end

* On switches at code 31: a and b must not forward-bias to the substrate
let on_node_min_v = 10
let on_node_max_v = -10
foreach node a b
  foreach k 0 1 2 3 4
    let low  = vecmin(v(xcode31.{$node}{$k}))
    let high = vecmax(v(xcode31.{$node}{$k}))
    if low < on_node_min_v
      let on_node_min_v = low
    end
    if high > on_node_max_v
      let on_node_max_v = high
    end
  end
end
print off_vgs_max_v off_node_min_v on_node_min_v on_node_max_v

* Margins: hv 3.0 V on every pair, the card's 1.6 V on the junctions, lv 1.6 V
let hv_peak_v = hv_vgs_max
foreach name hv_vgd_max hv_vgb_max hv_vds_max hv_vdb_max hv_vsb_max
  if $name > hv_peak_v
    let hv_peak_v = $name
  end
end
let hv_junction_v = hv_vdb_max
if hv_vsb_max > hv_junction_v
  let hv_junction_v = hv_vsb_max
end
let hv_margin_v               = 3.0 - hv_peak_v
let hv_card_junction_margin_v = 1.6 - hv_junction_v
let lv_margin_v               = 1.6 - lv_max_v
print hv_peak_v hv_margin_v hv_card_junction_margin_v lv_margin_v
.endc

.end
