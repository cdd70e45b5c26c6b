* ---------------------------------------------------------------------------
* veslo.spice   Veslo oscillator IP, top level
* ---------------------------------------------------------------------------
* The tank inductor sits outside the drawn core and centre-taps to vdd.

.subckt veslo vdd vss en code0 code1 code2 code3 code4 iref out_p out_n
Xcore  tank_p tank_n en iref code0 code1 code2 code3 code4 ibias vdd vss   veslo_core
Xind   tank_p tank_n vdd                                                   veslo_ind
Xbuf   tank_p tank_n out_p out_n ibias vdd vss                             veslo_buf

* ---------------------------------------------------------------------------
* Estimated wire loads, to be replaced by extraction
* ---------------------------------------------------------------------------
Cw_ind_p  tank_p  vss  50f      ; estimate: leads from the core to the inductor
Cw_ind_n  tank_n  vss  50f      ; estimate
Cw_buf_p  out_p   vss  10f      ; estimate: buffer output routing
Cw_buf_n  out_n   vss  10f      ; estimate
.ends veslo
