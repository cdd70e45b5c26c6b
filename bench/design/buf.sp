veslo_buf design bench

* ---------------------------------------------------------------------------
* buf.sp   Follower buffer swing, bias, stress and load
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
* Set for ss_cold at 85 C and 1.08 V with the tank at the low edge of the
* amplitude window, where the output is least. Swap these lines by hand for
* the other corners and the stress case.
*   corner    mos      cap      res      dio     vsupply  temp
*   tt        mos_tt   cap_typ  res_typ  dio_tt  1.20     27
*   ss_cold   mos_ss   cap_wcs  res_wcs  dio_ss  1.08     -40 or 85
*   ff_hot    mos_ff   cap_bcs  res_bcs  dio_ff  1.32     85
* vtank is 0.6375 or 0.75 V peak differential, and 1.4 V at 1.32 V for stress.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ss
.temp 85
.param vsupply = 1.08
.param vtank   = 0.6375

.param freq    = 2.4e9
.param ifeed   = 100u

.include ../../build/netlist/veslo_buf.spice
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
Vdd      vdd            0  {vsupply}
Vss      vss            0  0

* ---------------------------------------------------------------------------
* Tank drive
* ---------------------------------------------------------------------------
Vtank_p  drive_p        0  dc {vsupply} ac 0.5 0   sin({vsupply} {vtank/2} {freq} 0 0 0)
Vtank_n  drive_n        0  dc {vsupply} ac 0.5 180 sin({vsupply} {vtank/2} {freq} 0 0 180)
Rtank_p  drive_p   tank_p  10
Rtank_n  drive_n   tank_n  10

* ---------------------------------------------------------------------------
* Bias current feed
* ---------------------------------------------------------------------------
Vmirror  mirror_vdd     0  {vsupply}
Ifeed    mirror_ref     0  {ifeed}
XMref    mirror_ref mirror_ref mirror_vdd mirror_vdd  sg13_lv_pmos w=160u l=2u ng=32 m=1  ; weak inversion for low compliance
XMcopy   mirror_out mirror_ref mirror_vdd mirror_vdd  sg13_lv_pmos w=160u l=2u ng=32 m=1  ; 1:1 copy of Ifeed
Vibias   mirror_out ibias   0

* ---------------------------------------------------------------------------
* Buffer and divider load
* ---------------------------------------------------------------------------
Xbuf     tank_p tank_n out_p out_n ibias vdd vss  veslo_buf
Cload_p  out_p          0  30f
Cload_n  out_n          0  30f

* ---------------------------------------------------------------------------
* Disabled copy
* ---------------------------------------------------------------------------
* With the oscillator disabled the tank rests at vdd and ibias is left open.
Vdd_off  vdd_off        0  {vsupply}
Xoff     vdd_off vdd_off off_p off_n ibias_off vdd_off vss  veslo_buf
Coff_p   off_p          0  30f
Coff_n   off_n          0  30f

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.tran 1p 20n 0 2p
.save v(tank_p) v(tank_n) v(out_p) v(out_n) v(xbuf.gate_p) v(xbuf.gate_n)
+     v(xbuf.mirror) v(ibias) v(vdd) i(vdd) i(vibias) i(vtank_p) i(vdd_off)

* ---------------------------------------------------------------------------
* Bias and supply
* ---------------------------------------------------------------------------
.meas tran gate_bias_v  find v(xbuf.gate_p) at=0
.meas tran ibias_pin_v  find v(ibias)       at=0
.meas tran ibias_room_v param='vsupply-ibias_pin_v'
.meas tran out_dc_v     find v(out_p)       at=0
.meas tran ibias_avg    avg  i(vibias)      from=16n to=20n
.meas tran idd_avg      avg  i(vdd)         from=16n to=20n
.meas tran ibias_ua     param='ibias_avg*1e6'
.meas tran supply_ma    param='(ibias_avg-idd_avg)*1e3'
.meas tran off_avg      avg  i(vdd_off)     from=16n to=20n
.meas tran off_leak_na  param='-off_avg*1e9'

* ---------------------------------------------------------------------------
* Swing
* ---------------------------------------------------------------------------
.meas tran out_max      max  par('v(out_p)-v(out_n)')             from=16n to=20n
.meas tran out_min      min  par('v(out_p)-v(out_n)')             from=16n to=20n
.meas tran gate_max     max  par('v(xbuf.gate_p)-v(xbuf.gate_n)') from=16n to=20n
.meas tran gate_min     min  par('v(xbuf.gate_p)-v(xbuf.gate_n)') from=16n to=20n
.meas tran tank_max     max  par('v(tank_p)-v(tank_n)')           from=16n to=20n
.meas tran tank_min     min  par('v(tank_p)-v(tank_n)')           from=16n to=20n
.meas tran buf_mv       param='(out_max-out_min)*500'
.meas tran coupling     param='(gate_max-gate_min)/(tank_max-tank_min)'
.meas tran out_low_v    min  par('min(v(out_p),v(out_n))')        from=16n to=20n

* ---------------------------------------------------------------------------
* Stress
* ---------------------------------------------------------------------------
.meas tran gate_peak_v  max  par('max(v(xbuf.gate_p),v(xbuf.gate_n))')
.meas tran follow_p_v   max  par('max(max(abs(v(xbuf.gate_p)-v(out_p)),abs(v(xbuf.gate_p)-v(vdd))),max(max(abs(v(xbuf.gate_p)),abs(v(vdd)-v(out_p))),max(abs(v(vdd)),abs(v(out_p)))))')
.meas tran follow_n_v   max  par('max(max(abs(v(xbuf.gate_n)-v(out_n)),abs(v(xbuf.gate_n)-v(vdd))),max(max(abs(v(xbuf.gate_n)),abs(v(vdd)-v(out_n))),max(abs(v(vdd)),abs(v(out_n)))))')
.meas tran sink_p_v     max  par('max(abs(v(out_p)-v(xbuf.mirror)),max(abs(v(out_p)),abs(v(xbuf.mirror))))')
.meas tran sink_n_v     max  par('max(abs(v(out_n)-v(xbuf.mirror)),max(abs(v(out_n)),abs(v(xbuf.mirror))))')
.meas tran lv_peak_v    param='max(max(follow_p_v,follow_n_v),max(sink_p_v,sink_n_v))'

* ---------------------------------------------------------------------------
* Input capacitance
* ---------------------------------------------------------------------------
* Run the AC point from .control, because batch mode prints only the .meas
* lines of the last analysis.
.csparam freq = {freq}
.control
ac lin 1 $&freq $&freq
let yin = -i(vtank_p)/(v(tank_p)-v(tank_n))
let cin_ff = imag(yin)/(2*pi*freq)*1e15
let rin_kohm = 1/real(yin)/1e3
print cin_ff rin_kohm
.endc

.end
