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
