# Start logic wiring on the drawn bias block

## 1 Failure

With the bias block, the bank and the pair all taken from their extracted layouts, the tank overshoots at start-up and the stretch row stress_hv_card is missed by 0.136 V at tt, 27 °C, 1.2 V. The run was `signoff sim -j 1 signoff/veslo.toml osc --corner tt --samples 0 --at vdd=1.2 --at temp=27` on commit 117871d. The tank peaks at 1.091 V differential at 42.8 ns, and det rises through 0.6 V at 30.1 ns.

## 2 Cause

Each bus of a row ran from its spine column to the east end of the row, and the start logic sat at the east ends of the second and third rows. Its nets therefore carried up to 90 um of Metal3 bus each, and their Metal4 columns stood side by side at the 1.4 um spine pitch. The en and enb buses ran on adjacent tracks along the whole of both rows, so that en's rising edge kicked enb to 1.320 V.

## 3 Fix

The layout of veslo_bias is changed in four ways. No device size and no net of the schematic is changed.

1. The start logic, with the detector devices MD1 and MD2, is placed at the west ends of the second and third rows. MCP and MCN lead the third row, so that enb ends within its first six devices.
2. The start logic nets det, db, enb, stg, start and mid leave the spine and each get a Metal4 column over their own devices, at least 4 um from the next one.
3. Every bus ends 0.3 um beyond its last via instead of at the row end. The supply buses still run the whole row for the well ties.
4. The north tracks nearest the devices go to the start logic nets and sum, and the rest follow in order of their stub count. The smaller devices are aligned to the north edge of their row, which shortens their drain and gate stubs.

en no longer runs on the track beside enb in either row.

## 4 Result

The wiring capacitance of a net is the sum of the capacitors on it in the merged extraction that `make pex` writes. The following table compares the extraction of commit 117871d with that of commit ca0e11a.

| Net | 117871d | ca0e11a |
|---|---|---|
| det | 39.4 fF | 14.1 fF |
| db | 43.9 fF | 13.0 fF |
| stg | 55.9 fF | 18.4 fF |
| start | 39.1 fF | 12.9 fF |
| mid | 36.6 fF | 6.8 fF |
| enb | 53.6 fF | 13.2 fF |
| sum | 200.5 fF | 190.7 fF |
| en | 55.0 fF | 32.1 fF |
| en to enb | 14.7 fF | 1.1 fF |

Of sum's total, 108 fF is its capacitance to vss, against 107 fF before, which the change leaves alone.

The whole-IP figures at tt, 27 °C, 1.2 V come from `signoff sim -j 1 signoff/veslo.toml osc --corner tt --samples 0 --at vdd=1.2 --at temp=27` and the same command for step, on each commit. The following table gives them.

| Figure | 117871d | ca0e11a |
|---|---|---|
| f_mid | 2.3973 GHz | 2.3995 GHz |
| amp_mid | 0.7530 V to 0.7542 V | 0.7552 V to 0.7564 V |
| t_start | 93.93 ns | 94.43 ns |
| buf_out | 512.73 mV | 513.84 mV |
| power | 8.039 mW | 8.039 mW |
| lv margin | 0.2797 V | 0.3362 V |
| hv margin | 1.2638 V | 1.3854 V |
| hv junction margin (stress_hv_card) | -0.1362 V | -0.0146 V |
| loop_step overshoot | 7.48 % | 7.60 % |

The start-up timing, read from the osc run's waveforms, is given in the following table.

| Event | 117871d | ca0e11a |
|---|---|---|
| Peak tank amplitude at start-up | 1.091 V at 42.8 ns | 0.843 V at 46.7 ns |
| det rises from 0.1 V to 0.6 V | 23.9 ns to 30.1 ns | 22.9 ns to 26.9 ns |
| start falls through 0.6 V | 32.8 ns | 28.6 ns |
| enb peak when en rises | 1.320 V | 1.232 V |

The stretch row stress_hv_card is still missed, by 15 mV. det still rises in 4.0 ns, against 2.5 ns on the bias block's schematic in the note cited in section 1, and its remaining 14 fF is spread over its neighbours with none above 3.1 fF. Every other row of the osc and step benches holds at this point.
