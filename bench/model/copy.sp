* ---------------------------------------------------------------------------
* copy.sp   Bias block alone, Vctrl against the replica current
* ---------------------------------------------------------------------------
* The replica's current is drawn from the rep pin as a swept DC source, and
* Vctrl is left unloaded, since Rb draws no current from it at DC. Vctrl
* falls through the model's operating level where the replica current
* balances the copy, so the model reads the balance current from the sweep
* at that level. Only the block's pins are driven. The level of sum at the
* model's Vctrl is read as well, as the start of the steady-state run.

.param i_ref   = 375u
.param v_gate  = 0.8
.param r_ibias = 9k

* ---------------------------------------------------------------------------
* Supply, enable and reference
* ---------------------------------------------------------------------------
Vsup    vdd     0       {vdd}
Ven     en_src  0       {vdd}
Ren     en_src  en      1k

* Iref sink with 0.1 V of compliance and 1 Mohm, as in the IP's harness
Biref   iref    0       i={i_ref}*tanh(v(iref)/0.1)
Rref    iref    0       1meg

* ---------------------------------------------------------------------------
* Pins that the pair and the buffer load
* ---------------------------------------------------------------------------
Vgp     g_p     0       {v_gate}
Vgn     g_n     0       {v_gate}
Ribias  ibias   0       {r_ibias}          ; buffer bias at about 0.9 V
Irep    rep     0       0

* ---------------------------------------------------------------------------
* Block under test
* ---------------------------------------------------------------------------
Xbias   vdd 0 en iref vctrl rep g_p g_n ibias   veslo_bias

.control
dc Irep 0 1.2m 0.5u
wrdata copy.txt v(vctrl) v(rep) v(xbias.sum)
.endc
