* ---------------------------------------------------------------------------
* veslo_core.spice   Veslo core: pair, bias loop and bank
* ---------------------------------------------------------------------------

.subckt veslo_core tank_p tank_n en iref code0 code1 code2 code3 code4 ibias vdd vss
Xpair  tank_p tank_n g_p g_n vctrl rep vss                      veslo_pair
Xbias  vdd vss en iref vctrl rep g_p g_n ibias                  veslo_bias
Xbank  tank_p tank_n code0 code1 code2 code3 code4 vdd vss      veslo_bank

* ---------------------------------------------------------------------------
* Estimated wire loads, to be replaced by extraction
* ---------------------------------------------------------------------------
Cw_tank_p  tank_p  vss  21f     ; estimate: strap from the bank to the pair, since the bank's extraction carries its own wiring
Cw_tank_n  tank_n  vss  21f     ; estimate
Cw_g_p     g_p     vss  5f      ; estimate: gate line from the pair to the bias clamps
Cw_g_n     g_n     vss  5f      ; estimate
Cw_vctrl   vctrl   vss  20f     ; estimate: bias block to Rb
Cw_rep     rep     vss  15f     ; estimate: replica drains to the fold
.ends veslo_core
