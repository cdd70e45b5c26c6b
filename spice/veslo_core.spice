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
Cw_tank_p  tank_p  vss  89.5f   ; strap to the pair, estimate, and the bank's own 68.5 fF, the sum of every capacitor on tank_p in its Magic extraction
Cw_tank_n  tank_n  vss  89.5f   ; the same for tank_n
Cw_g_p     g_p     vss  5f      ; estimate: gate line from the pair to the bias clamps
Cw_g_n     g_n     vss  5f      ; estimate
Cw_vctrl   vctrl   vss  20f     ; estimate: bias block to Rb
Cw_rep     rep     vss  15f     ; estimate: replica drains to the fold
.ends veslo_core
