# Model gate coupling with the pair off

## 1 Failure

The tank run (bench/model/tank.sp) gives k_gate, the swing of one gate over the differential swing of the tank, with Vctrl held at 0 V so that the pair is off. The gate swing is k_gate·V0. At tt, 27 °C, 1.20 V the model bench (`signoff sim signoff/veslo.toml model --corner tt --samples 0 --at vdd=1.2 --at temp=27`, drawn pair) gave k_gate = 0.3415, while the steady-state transient of the same run gave a gate fundamental of 0.2510 V against a tank fundamental of 0.7876 V, a coupling of 0.3187. The tank run's coupling was therefore 7.2 % high, and the gate swing with it.

## 2 Cause

Cc drives the gate node against the pair's gate capacitance, and that capacitance is least with the pair off. In oscillation the pair conducts for about 240° of each cycle, so its gates carry inversion charge for most of it. Three block runs of the whole IP at the same point were compared with the transient's 0.3187. They are listed below.

| Run | Coupling |
|---|---|
| small signal, Vctrl at 0 V (tank.sp) | 0.3415 |
| small signal at fixed gate levels, weighted over the cycle as a nonlinear capacitance (sin² weight) | 0.3065 |
| transient with both tank nodes driven at 0.7876 V and 2.433 GHz, Vctrl held at 0.820 V | 0.3184 |

The weighted small-signal table holds both sides at the same level, so the shared source node rises with both sides' current and the drains stay at vdd, neither of which holds in oscillation. The driven run carries the pair through its real cycle and reproduces the transient within 0.1 %.

## 3 Fix

bench/model/gate.sp drives both tank nodes about vdd at the model's amplitude and the tank's f0, with Vctrl held at the model's level, and the bench takes the coupling from the fundamentals of the gates and the tank. The model solves first with the tank run's coupling and then twice more, each time with the coupling of a driven run at the last prediction. The last two couplings agree within 0.5 % at every point run. Over the four supply and temperature points of tt the driven coupling came within 0.4 % of the transient's (0.3190 against 0.3195 at -40 °C and 1.08 V, 0.3161 against 0.3172 at 85 °C and 1.32 V).
