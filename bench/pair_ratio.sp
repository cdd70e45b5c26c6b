* pair_ratio.sp   Replica-to-pair DC current ratio of veslo_pair
* ---------------------------------------------------------------------------
* Both gates sit at 0.8 V, near the diode level that the bias loop holds.
* The pair drains sit at vdd - 0.4 V, where a tank of 0.8 V peak
* differential puts them while the pair conducts, and the replica drains at
* vdd - 0.45 V, where the fold's PMOS diode holds them. A two-point sweep of
* an idle source stands in for .op, which .meas cannot read.
* ---------------------------------------------------------------------------
.param vgate = 0.8

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
Vtp     tank_p   0       {vdd - 0.4}
Vtn     tank_n   0       {vdd - 0.4}
Vgp     g_p      0       {vgate}
Vgn     g_n      0       {vgate}
Vctrl   vctrl    0       {vgate}
Vrep    rep      0       {vdd - 0.45}
Vidle   idle     0       0

* ---------------------------------------------------------------------------
* Pair under test
* ---------------------------------------------------------------------------
Xpair   tank_p tank_n g_p g_n vctrl rep 0            veslo_pair

* ---------------------------------------------------------------------------
* Ratio
* ---------------------------------------------------------------------------
.dc Vidle 0 1 1
.meas dc pair_ma    find par('-(i(vtp) + i(vtn)) * 1e3') at=0.5
.meas dc replica_ma find par('-i(vrep) * 1e3')           at=0.5
.meas dc ratio      find par('(i(vtp) + i(vtn)) / i(vrep)') at=0.5
.end
