* ---------------------------------------------------------------------------
* harness.spice   Controls, Iref sink and loads around one Veslo
* ---------------------------------------------------------------------------
* en rises with a 100 ps edge through 1 kohm from en_start, which is 0 V
* unless a bench starts enabled. The code bits are static levels through
* 1 kohm. Iref is drawn by a sink with 0.1 V of compliance and 1 Mohm of
* output resistance, and steps by step_frac while the step node is at 1 V.

.subckt veslo_harness supply en code0 code1 code2 code3 code4 iref out_p out_n step
+ code=16 i_ref=375u step_frac=0 t_en=5n v_on=1.2 en_start=0

* enable
Ven     en_src  0       pwl(0 {en_start} {t_en} {en_start} {t_en+100p} {v_on})
Ren     en_src  en      1k

* bank code
Vbit4   bit4    0       {v_on*(floor(code/16)-2*floor(code/32))}
Vbit3   bit3    0       {v_on*(floor(code/8)-2*floor(code/16))}
Vbit2   bit2    0       {v_on*(floor(code/4)-2*floor(code/8))}
Vbit1   bit1    0       {v_on*(floor(code/2)-2*floor(code/4))}
Vbit0   bit0    0       {v_on*(code-2*floor(code/2))}
Rbit4   bit4    code4   1k
Rbit3   bit3    code3   1k
Rbit2   bit2    code2   1k
Rbit1   bit1    code1   1k
Rbit0   bit0    code0   1k

* Iref sink
Biref   iref    0       i={i_ref}*(1+{step_frac}*v(step))*tanh(v(iref)/0.1)
Rref    iref    0       1meg

* divider inputs
Cout_p  out_p   0       30f
Cout_n  out_n   0       30f
.ends veslo_harness
