# Circuit fault for the model rows

## 1 Failure

The second planted circuit fault has to move a model figure past its limit, and the first three slips tried did not. Each was planted in a scratch copy and run through the model bench with `signoff sim signoff/veslo.toml model` at the points below.

| Slip | Pair netlist | Point | pn_1m | amp_err_pct |
|---|---|---|---|---|
| none | extracted | tt, 27 °C, 1.20 V | -123.7 dBc/Hz | 2.1 % |
| none | extracted | ss_cold, 85 °C, 1.08 V | -120.4 dBc/Hz | 2.2 % |
| Rb at a tenth (1.9 µm long), both sides | schematic | tt, 27 °C, 1.20 V | -121.5 dBc/Hz | 2.3 % |
| Rb at a tenth, both sides | schematic | ss_cold, 85 °C, 1.08 V | -117.8 dBc/Hz | 2.5 % |
| Cc2 at 26.5 µm square, one side | schematic | tt, 27 °C, 1.20 V | -122.3 dBc/Hz | 3.8 % |
| Cc2 at 26.5 µm square, one side | schematic | ss_cold, 85 °C, 1.08 V | -117.7 dBc/Hz | 11.9 % |
| g_p clamp gated by en instead of its inverse | extracted | tt, 27 °C, 1.20 V | no figure | no figure |

## 2 Cause

Rb at a tenth loads the tank through Cc and lowers Rp by about 10 % (270 ohm to 243 ohm at tt). The model sees that loss in its small-signal run, so it tracks the amplitude, and the phase noise moves by 2 dB to 3 dB. pn_1m keeps at least 8 dB at every point, so a slip has to cut the signal power and the tank's Q together by about a factor of six to fail it, and none of the slips tried came near that. The one-sided Cc2 breaks the symmetry that the model assumes, but only reaches the limit where the core is weakest. The clamp slip holds g_p low and the core does not start, which is a crash of the bench and not a catch.

## 3 Fix

The planted fault is tests/faults/buffer_supply_on_tank.patch, which wires the buffer's supply pin to tank_p at the top level. The oscillator still runs, but the followers' 0.8 mA now flows through the coil, which the model reads as the pair's average current. With it the model bench gave 15.6 % at tt, 27 °C, 1.20 V, 16.6 % at ss_cold, 85 °C, 1.08 V and 18.1 % at ff_hot, -40 °C, 1.32 V, with the extracted pair, so model_agreement fails. The model's own average current from the swept unit (idc_iv_ma, 4.18 mA at tt) then disagrees with the coil's (idc_ma, 4.86 mA), which points at the cause.

## 4 Failure with the predicting model

The model now predicts the amplitude from block runs alone, and reads the steady-state transient only for the amplitude that it is compared with and for the power. It no longer takes the coil's average current as the pair's, so the buffer's current through the coil no longer reaches its prediction. The slip of section 3 was planted again in a scratch copy and run through the model bench (`signoff sim signoff/veslo.toml model --corner C --samples 0 --at vdd=V --at temp=T`, drawn pair) at the points below, and model_agreement held at every one.

| Slip | Point | V0, model | V0, transistors | amp_err_pct | pn_1m |
|---|---|---|---|---|---|
| buffer supply on tank_p | tt, 85 °C, 1.32 V | 0.732 V | 0.762 V | 3.8 % | -121.9 dBc/Hz |
| buffer supply on tank_p | ss_cold, 85 °C, 1.08 V | 0.529 V | 0.552 V | 4.1 % | -119.5 dBc/Hz |
| buffer supply on tank_p | ff_hot, -40 °C, 1.32 V | 0.851 V | 0.850 V | 0.1 % | -124.7 dBc/Hz |

## 5 Cause

The slip loads the tank, and the model's tank and gate runs are made on the whole IP with the slip in place, so the prediction follows the transistors. A slip that a model row catches must lie where the model's block runs do not reach. The model holds the replica's drains at the fold's level and its current against the copy of the bias block alone, so a replica wired to another net at the core level is in the whole-IP transient but in none of the runs that the prediction takes.

## 6 Fix

The planted fault is now tests/faults/replica_drains_on_vdd.patch, which ties the pair's replica drains to vdd in veslo_core instead of the fold's rep net. The replica's current then never reaches the fold, the loop loses its feedback, and the start-up charge holds Vctrl at vdd. The model still predicts the designed amplitude, and the transistors run far above it. The table below gives the runs of the same bench with this slip.

| Slip | Point | V0, model | V0, transistors | Vctrl, transistors | amp_err_pct |
|---|---|---|---|---|---|
| replica drains on vdd | tt, 85 °C, 1.32 V | 0.752 V | 1.795 V | 1.32 V | 58.1 % |
| replica drains on vdd | ss_cold, 85 °C, 1.08 V | 0.548 V | 1.070 V | 1.08 V | 48.8 % |
| replica drains on vdd | ff_hot, -40 °C, 1.32 V | 0.879 V | 2.302 V | 1.32 V | 61.8 % |

The slip fails model_agreement by a factor of five or more at each corner that was run, with the design unchanged.

## 7 Later change

The fault check simulates the row that a fault names at every point of that row, so this fault cost twelve model runs in each CI run. With the replica drains on vdd the core runs at more than twice its designed amplitude and power, so the fault is now aimed at the power row, which one osc run at tt decides. The table below gives both rows with the slip, from `signoff run signoff/veslo.toml --only faults` on the sources of the commit that moved the transient benches to the trapezoidal rule at 10 ps, with the pair extracted and the bias block and bank from their schematics.

| Row | Runs with the slip | Figure with the slip | Limit | Time of the fault's runs |
|---|---|---|---|---|
| model_agreement | 12 model runs, every corner and grid point | 39.4 % to 64.5 % | 10 % or less | 1557 s, one run at a time |
| power | 1 osc run, tt, 27 °C, 1.20 V | 17.63 mW | 11 mW or less | 284 s |

In the same osc run (`signoff sim signoff/veslo.toml osc --corner tt --samples 0 --at vdd=1.2 --at temp=27` in a copy with the slip) the amplitude read 1.707 V to 1.711 V against 0.764 V without it, and f_mid 2.365 GHz, below the 2.38 GHz of f_mid_typ.
