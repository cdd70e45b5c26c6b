* ---------------------------------------------------------------------------
* bias.sp   veslo_bias copy into Vctrl over temperature
* ---------------------------------------------------------------------------
* Run from bench/ as `ngspice -b design/bias.sp` so that .spiceinit loads
* the OSDI models.

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
* Set for tt. For ss swap in mos_ss and res_wcs, for ff mos_ff and res_bcs.
* The PTAT part rests on RQ, so the resistor corner moves the copy.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

.include ../../build/netlist/veslo_bias.spice

* ---------------------------------------------------------------------------
* Supply, enable and Iref
* ---------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  iref  0     375u

* ---------------------------------------------------------------------------
* Held nodes
* ---------------------------------------------------------------------------
* Vctrl is held at its typical level. The fold carries a known current
* from rep, at least Iref/4 so that the start-up charge stays off, and the
* copy is taken from two fold currents, where the fold's share is linear.
Vctrl vctrl 0     0.8
Irep  rep   0     200u
Vgp   g_p   0     0.8
Vgn   g_n   0     0.8
Vbuf  ibias 0     0.6

Xbias vdd 0 en iref vctrl rep g_p g_n ibias  veslo_bias

.control
set noaskquit

* ---------------------------------------------------------------------------
* Copy into Vctrl at -40 C, 27 C and 85 C
* ---------------------------------------------------------------------------
dc temp -40 85 1
let i_low = i(vctrl)
alter irep dc = 400u
dc temp -40 85 1
let i_high = i(vctrl)
let icopy_ua = (2*dc1.i_low - i_high)*1e6
let k_cold   = 0
let k_room   = 67
let k_hot    = 125
let icopy_m40_ua = icopy_ua[k_cold]
let icopy_27_ua  = icopy_ua[k_room]
let icopy_85_ua  = icopy_ua[k_hot]
let ncopy_27     = icopy_27_ua/375
let slope_pct_k  = (icopy_85_ua - icopy_m40_ua)/icopy_27_ua/125*100
print icopy_m40_ua icopy_27_ua icopy_85_ua ncopy_27 slope_pct_k
.endc
.end
