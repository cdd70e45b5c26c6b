* ---------------------------------------------------------------------------
* veslo_ind.spice   Centre-tapped 2 nH tank inductor model
* ---------------------------------------------------------------------------
* The kit has no inductor model, so the tank coil is two coupled halves, each
* with series loss in the winding and parallel loss across it. The two losses
* are equal at 2.45 GHz, which keeps Q at 10 within 0.1 from 2.2 GHz to
* 2.7 GHz and makes Rp follow f rather than f squared.

.subckt veslo_ind tank_p tank_n ct
.param k_ind   = 0.5
.param l_diff  = 2.0n
.param q_ind   = 10
.param f_flat  = 2.45g
.param l_half  = 'l_diff/(2*(1+k_ind))'
.param x_half  = '6.283185307*f_flat*l_half*(1+k_ind)'
.param rs_half = 'x_half/(2*q_ind)'
.param rp_half = 'x_half*2*q_ind'

* winding halves
L1   tank_p  n1      'l_half'            ; 0.667 nH, 2 nH differential with k 0.5
R1   n1      ct      'rs_half'           ; series loss, half of 1/Q at f_flat
Rp1  tank_p  ct      'rp_half'           ; parallel loss, the other half
L2   ct      n2      'l_half'
R2   n2      tank_n  'rs_half'
Rp2  ct      tank_n  'rp_half'
K12  L1 L2   'k_ind'
.ends veslo_ind
