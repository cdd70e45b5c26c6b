# Model amplitude low against the drawn pair

## 1 Failure

With its parameters from block runs alone, the model's amplitude comes out below the transistors' at every point, by up to 5.2 %, and most at 85 °C. The table below gives, at each point, the model's V0, the transistors' V0 and amp_err_pct from the model bench with the drawn pair (`signoff sim signoff/veslo.toml model --corner C --samples 0 --at vdd=1.08,1.32 --at temp=-40,85`). Vctrl, Idc and the gate coupling each agree with the steady-state transient within 0.6 % at every one of these points, so the shortfall lies in α·Rp, that is in the pair's fundamental current against the tank's loss.

| Corner | -40 °C, 1.08 V | -40 °C, 1.32 V | 85 °C, 1.08 V | 85 °C, 1.32 V |
|---|---|---|---|---|
| tt | 0.781 V, 0.795 V, 1.8 % | 0.811 V, 0.827 V, 1.9 % | 0.688 V, 0.717 V, 4.1 % | 0.752 V, 0.788 V, 4.5 % |
| ss_cold | 0.697 V, 0.717 V, 2.8 % | 0.748 V, 0.771 V, 3.1 % | 0.547 V, 0.575 V, 4.7 % | 0.678 V, 0.715 V, 5.2 % |
| ff_hot | 0.861 V, 0.863 V, 0.3 % | 0.879 V, 0.882 V, 0.4 % | 0.786 V, 0.812 V, 3.1 % | 0.831 V, 0.861 V, 3.5 % |

## 2 Cause

The whole IP was driven at the tank by two voltage sources at tt, 27 °C, 1.20 V, with the transient's amplitude (0.7875 V) and frequency (2.433 GHz) and Vctrl held at the transient's 0.820 V, and the in-phase current of the sources was read. The cases below were run by hand with the same corner files. The pair's current is the tank's loss less the sources' in-phase current, and the unit's I-V is evaluated with each run's own gate waveforms.

| Case | Tank loss, pair off | Sources, pair on | Pair, from the drive | Pair, unit I-V | Excess |
|---|---|---|---|---|---|
| drawn pair | 2.958 mA | -0.034 mA | 2.992 mA | 2.864 mA | 4.5 % |
| schematic pair | 2.958 mA | 0.088 mA | 2.870 mA | 2.868 mA | 0.1 % |
| drawn pair, its extracted wiring capacitors removed | 2.958 mA | -0.095 mA | 3.053 mA | 3.002 mA | 1.7 % |

With the pair off the tank's loss, 2.958 mA at 0.7875 V, is 266.2 Ω, as the small-signal tank run gives at the same frequency (266.1 Ω), so the tank itself is linear. The unit's I-V gives the schematic pair's fundamental within 0.1 %. The drawn pair delivers 4.5 % more than its I-V, about two fifths of it from its per-finger devices and the rest from its wiring capacitors, with its average current within 0.2 % of the I-V's. The excess is therefore a dynamic current of the drawn layout that no DC sweep of a unit holds.

## 3 Fix

None in the model yet. The model keeps the unit's I-V, as section 7 of the Veslo architecture asks (α from the conduction angle), and its error stays inside the 10 % of model_agreement at every point run. A model of the layout's charge, or a unit I-V taken from a transient of the drawn pair, would close it.
