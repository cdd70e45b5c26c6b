# Envelope ringing at ff_hot and -40 °C on the extracted core

## 1 Failure

On the extracted core the tank amplitude at ff_hot, -40 °C, 1.32 V rings with a period of 17.8 ns and decays slowly. The osc run (`signoff sim signoff/veslo.toml osc --corner ff_hot --samples 0 --at vdd=1.32 --at temp=-40`, commit 01e83b1) read the least and greatest cycle amplitude over its last 30 ns as 0.815 V and 0.843 V, and t_start as 159.7 ns. The table below gives the spread of the cycle amplitudes in windows of 10 ns from the same run.

| Window | Least cycle | Greatest cycle |
|---|---|---|
| 250 ns to 260 ns | 0.787 V | 0.863 V |
| 300 ns to 310 ns | 0.803 V | 0.842 V |
| 350 ns to 360 ns | 0.813 V | 0.847 V |
| 390 ns to 400 ns | 0.817 V | 0.831 V |

Vctrl and the summing node sum ring with it, Vctrl by ±5 mV at 390 ns, while the bank's gate supply holds within 1.2 mV. The ringing is not an artefact of the integration: with gear at 5 ps the same run read 0.817 V to 0.838 V and t_start 159.0 ns, and with the trapezoidal rule at 5 ps 0.815 V to 0.845 V and 176.5 ns. On the schematics of the bias block and the bank (runs/2026-12-22-ci) this point read 0.826 V to 0.827 V.

## 2 Cause

The ringing comes from the capacitance that the extraction adds to sum, about 190 fF. At 56 MHz Cb is nearly a short, so sum sees RZ to Vctrl and its own capacitance to ground, and together they put a pole into the loop's proportional path. The loop at this corner end has little phase to spare, and that lag turned a well-damped mode into one with a quality factor of about 20. Of the 190 fF, 108 fF was the bottom plate of Cb, Metal5 over the substrate, 13 fF the coupling to Cb's top plate, and most of the rest the wiring of sum to vdd, ncopy and rep.

The table below gives scratch runs of the osc deck that the command of section 1 writes at commit 24fecdb, with the bias block's merged extraction edited by hand and run by ngspice alone. The figures are the least and greatest mean cycle amplitude of the 10 ns windows over the last 50 ns.

| Change to the extracted bias block | Window means, last 50 ns |
|---|---|
| none | 0.8227 V to 0.8353 V |
| bias block from its schematic | 0.8288 V to 0.8293 V |
| capacitance of sum to vss, vdd, ncopy and rep removed, 166 fF | 0.8282 V to 0.8286 V |
| bottom plate's 108 fF moved to the node between RZ and Cb | 0.8203 V to 0.8376 V |
| RZ on the sum side, bottom plate's 108 fF on Vctrl | 0.8255 V to 0.8316 V |
| the same, with MA 5 um by 1 um | 0.8423 V to 0.8424 V, 1.6 % higher through the level of sum |
| 0.3 pF from Vctrl to sum | squegs, cycles from 0.001 V to 1.94 V over the last 200 ns |
| Rb of 2.5 kohm | 0.8023 V to 0.8396 V |
| RZ of 3.75 kohm | 0.8291 V to 0.8292 V |

Moving the bottom plate to the node between RZ and Cb does not help, because at the ringing frequency Cb joins that node to sum. A capacitor across RZ and Cb adds the same kind of lag and squegs. A faster gate node, with Rb halved, raises the loop's gain at that frequency and rings more.

## 3 Fix

RZ now joins sum to Cb's top plate, and Cb's bottom plate is on Vctrl, a node driven at low impedance, where its capacitance is harmless. MA is 18 um by 1 um, whose gate is smaller than before at three times the current. The extraction now puts 91 fF on sum, all of it wiring. The gain stage is also stronger and Cb smaller for the slow tail (design note on the bias loop's settling). The osc run at this point (`signoff sim -j 1 signoff/veslo.toml osc --corner ff_hot --samples 0 --at vdd=1.32 --at temp=-40`, commit 9b54f67) reads 0.827 V to 0.831 V over its last 30 ns and t_start 49.2 ns, with window means from 0.8293 V to 0.8294 V over the last 50 ns. At -40 °C and 1.08 V the same corner reads 0.843 V to 0.847 V and t_start 56.4 ns.
