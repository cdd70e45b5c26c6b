# Veslo

Veslo is a 2.4 GHz LC oscillator hard block for the radio of a wearable patch, in IHP SG13G2. It is a high-swing class-C core with RC-coupled gates whose average current is regulated by a 1:8 replica pair and an integrating bias loop on Cb, so that its swing and device stress hold while the coin cell sags from 1.32 V to 1.08 V. A 5-bit switched MIM bank tunes the tank and an AC-coupled sg13_lv source follower drives the divider. The leaves are xschem schematics, the levels above them are SPICE, and everything runs in ngspice.

The core (pair, bias block and bank) is drawn in Magic, and each drawn leaf passes the kit's DRC and an LVS match in a configuration of its own. The whole IP starts and settles at every corner and grid point. The amplitude window is missed at its slow and hot end (0.561 V against 0.6375 V) and at its fast and cold end (0.873 V against 0.8625 V), and the buffer output with it at the slow and hot end. A Python model gives the phase noise, an estimate, and is held to the transistors' amplitude. The datasheet, doc/datasheet.rst, presents the IP to an integrator. Section 3 gives the figures and section 5 what is pending.

## 1 Block diagram

The blocks are connected as shown below.

```
                 vdd                              vdd
                  |                                |
          +-------+-------+                  +-----+-----+
          |  veslo_ind    |   tank_p, tank_n | veslo_buf |--> out_p, out_n
          |  2 nH, Q 10   +--------+-------->| lv source |    (30 fF each)
          +---------------+        |         | follower  |
                                   |         +-----+-----+
          +---------------+        |               ^ ibias
 code --->|  veslo_bank   +--------+               |
          |  fixed + 5 bit|        |               |
          +---------------+        |               |
          +---------------+        |               |
          |  veslo_pair   +--------+               |
          |  M1 M2 over Rs| g_p, g_n, rep, vctrl   |
          |  replica 1:8  +--------+               |
          +---------------+        |               |
          +---------------+        |               |
 iref --->|  veslo_bias   +--------+---------------+
 en ----->|  copy, fold,  |
          |  Cb, start-up |
          +---------------+
```

| Block | Source | Contents |
|---|---|---|
| veslo_pair | xschem/veslo_pair.sch, drawn | 24 sg13_hv unit devices of 24 µm per side over Rs of 30 Ω (unbypassed), a replica of 3 units per side on the same gates over 8 Rs, Cc of 2 pF, Rb of 5 kΩ |
| veslo_bias | xschem/veslo_bias.sch, drawn | Iref diode and its NMOS copy of 1.37 (a quarter of it rising with temperature), replica fold that holds the replica drains and sources a third of their current into a summing node, an NMOS gain stage driving Vctrl with Cb of 15 pF and RZ of 7.5 kΩ as its Miller capacitor, start-up charge, clamps, buffer bias |
| veslo_bank | xschem/veslo_bank.sch, drawn | 0.52 pF fixed MIM and five binary bits of 82 fF unit MIMs with 78 µm sg13_hv unit switches in six fingers, whose gates are driven from a regulated gate supply near 1.05 V |
| veslo_buf | xschem/veslo_buf.sch | 170 fF MIM coupling, fixed gate bias from ibias, sg13_lv followers in isolated p-wells tied to their sources, with 0.58 mA sinks |
| veslo_ind | spice/veslo_ind.spice | centre-tapped 2 nH model, two coupled halves with series and parallel loss, Q of 10 within 0.1 from 2.2 GHz to 2.7 GHz |
| veslo_core, veslo | spice/veslo_core.spice, spice/veslo.spice | pair, bias and bank, then core, inductor and buffer, each with the estimated loads of the wires between blocks |

Every schematic is a source, edited as an xschem schematic, with the reason for each size beside its device. Unit devices are xschem vector instances, so that each unit is its own instance in the netlist and draws its own mismatch. The drawn leaves are laid out by one Magic script, layout/veslo_core.tcl (`make layout`), with the pair and replica units in one row, the replica at the centre, the pair mirrored about it and a dummy at each end.

## 2 Ports

The top-level subcircuit `veslo` has the ports below. Control inputs are static CMOS levels.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| en | input | high enables, low leaves only leakage |
| code0 to code4 | input | bank code[4:0], 0 is every bit off (highest frequency), 16 is mid code |
| iref | input | 375 µA drawn out of the pin by the reference |
| out_p, out_n | output | buffer outputs, each loaded by 30 fF |

## 3 Results

The figures below come from `signoff run signoff/veslo.toml` of 2026-12-22 on this commit's sources, recorded in runs/2026-12-22-model. The pair is simulated from its extracted layout. The bias block and the bank are simulated from their schematics, the bank with the tank wiring of its extracted layout as an estimated load, because with their extracted netlists a hold run timed out at 30 minutes and an osc run was stopped unfinished after 15 minutes (signoff/pending, item ip-extracted). The phase noise rows come from the Python model, veslo/model.py, whose bench takes its parameters from block runs at the same corner and point. The table gives, for every row, the worst figure over the three corners, the supply and temperature points of the row and the mismatch samples, and where it occurs. The datasheet, doc/datasheet.rst, gives the minimum, typical and maximum of every row, the model's parameters at every point, the figure of merit, the pins and the curves.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| f_mid_typ | 2.38 GHz to 2.50 GHz | 2.433 GHz | tt | met |
| f_mid | 2.28 GHz to 2.60 GHz | 2.359 GHz and 2.513 GHz | ss_cold and ff_hot | met |
| band_high, code 0 | 2.52 GHz or more | 2.722 GHz | ss_cold | met |
| band_low, code 31 | 2.36 GHz or less | 2.288 GHz | ff_hot | met |
| pn_1m, model | -112 dBc/Hz or less | -120.4 dBc/Hz | ss_cold, 85 °C, 1.08 V | met, estimate |
| pn_1m_stretch, model | -118 dBc/Hz or less | -123.7 dBc/Hz | tt | met, estimate |
| model_agreement | 10 % or less | 3.1 % | ss_cold, 85 °C, 1.32 V | met |
| amp_mid | 0.6375 V to 0.8625 V | 0.561 V and 0.873 V | ss_cold, 85 °C, 1.08 V and ff_hot, -40 °C, 1.32 V | missed |
| amp_mid_mismatch, 10 samples | 0.6375 V to 0.8625 V | 0.757 V and 0.801 V | tt, seeds 3 and 1 | met |
| loop_step | 20 % or less | 1.53 % | ss_cold | met |
| t_start | 200 ns or less | 125.9 ns | ss_cold, 85 °C, 1.08 V | met |
| stress_lv, 1.32 V | 0 V margin or more | 0.094 V | ss_cold, -40 °C | met |
| stress_hv, 1.32 V | 0 V margin or more | 1.088 V | ff_hot, -40 °C | met |
| buf_out | 400 mV or more | 379.8 mV | ss_cold, 85 °C, 1.08 V | missed |
| power | 11 mW or less | 8.43 mW | tt | met |
| pushing, stretch | 15 MHz/V or less | 47.0 MHz/V | ss_cold (tt 38.1 MHz/V) | missed, stretch |
| stress_hv_card, own stretch, 1.6 V | 0 V margin or more | -0.312 V | ff_hot, -40 °C, 1.32 V | missed, stretch |
| idle_current, own, 1.32 V | 50 µA or less | 23.4 µA | ff_hot, 85 °C | met |

The model gives -123.7 dBc/Hz at 1 MHz and a figure of merit of 182.3 dB at tt, and its amplitude agrees with the transistors' within 0.1 % to 3.1 % at every point. The phase noise is an estimate from Leeson's equation with the noise factor from .noise at the steady gate bias (datasheet, section 6).

At tt the amplitude holds 0.705 V to 0.814 V over supply and temperature, but the process corners widen the spread beyond the window, so amp_mid is missed at both ends (design note on the amplitude window). Every osc run settles: its least and greatest cycle amplitude over the last 30 ns agree within 0.5 %.

![Start-up at tt](doc/plots/startup_tt.png)

`make crossings` ran once on 2026-12-22, outside CI, with the same netlists, and its results are kept in runs/2026-12-22-crossings. The table below gives them. Every run started and settled.

| Case | Bench | Figures |
|---|---|---|
| ss, cap bcs, -40 °C, 1.08 V | osc | 2.513 GHz, 0.767 V, t_start 97.6 ns, buffer 491 mV |
| ff, cap wcs, 85 °C, 1.32 V | osc | 2.358 GHz, 0.781 V, t_start 79.9 ns, buffer 517 mV |
| ff, 85 °C, 1.08 V | osc | 2.503 GHz, 0.803 V, t_start 77.9 ns, buffer 493 mV |
| tt, kick of 25 µA, 50 µA and 100 µA | osc | t_start 86.5 ns, 87.6 ns and 88.0 ns, so the kick moves it by less than 2 ns |
| ss, cap bcs, -40 °C, 1.08 V | band from en | code 0 2.844 GHz, code 31 2.291 GHz |
| ff, cap wcs, 85 °C, 1.32 V | band from en | code 0 2.726 GHz, code 31 2.123 GHz |
| tt, 85 °C, 1.08 V | band from en | code 0 2.768 GHz, code 31 2.195 GHz |
| ss, 85 °C, 1.08 V | band from en | code 0 2.711 GHz, code 31 2.116 GHz |

The hold bench (bench/hold.sp) drives the tank at the steady frequency and amplitude of the osc run at the same point, lets the loop find Vctrl, then holds Vctrl through 10 Ω and steps the amplitude by 5 % each way. It was run with `signoff sim signoff/veslo.toml hold --corner C --samples 0 --at vdd=V --at temp=T --at f0=F --at amp=A` on the drawn pair and the bias schematic, recorded in runs/2026-12-22-extracted-pair/hold.txt. The table below gives m = d ln I1 / d ln V0. The points tt at 85 °C, ss_cold at -40 °C and ff_hot at 85 °C were not run in this session.

| Point | Drive | m, Rs of 30 Ω in place | m, Rs shorted |
|---|---|---|---|
| tt, 27 °C, 1.20 V | 2.452 GHz, 0.778 V | 0.74 | 1.40 |
| tt, -40 °C, 1.32 V | 2.458 GHz, 0.799 V | 0.87 | 1.65 |
| ss_cold, 85 °C, 1.08 V | 2.365 GHz, 0.630 V | 0.66 | 1.13 |
| ff_hot, -40 °C, 1.32 V | 2.545 GHz, 0.855 V | 0.94 | 1.70 |

m is highest at ff and -40 °C, where the pair is deepest in class-C, and stays below 1.0 everywhere that it was run. With Rs shorted it would squeg at every point.

The drawn leaves are judged in their own configurations of kind analog, each with one row on the block alone, at the same three corners. The table below gives the figures of `signoff run` on each, recorded in runs/2026-12-22-model/drawn.txt.

| Cell | Area | DRC | LVS | Row | Figures over tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| veslo_pair | 16,963 µm² | 0 errors | match, 67 devices | replica_ratio, 7.8 to 8.2 | 8.04 to 8.12 |
| veslo_bias | 61,359 µm² | 0 errors | match, 32 devices | copy_ratio, 1.28 to 1.62 | 1.355 to 1.579 |
| veslo_bank | 22,725 µm² | 0 errors | match, 73 devices | bank_msb_ratio, 3.1 or more | 3.12 to 3.47 |

The pictures below are drawn from the built GDS by tools/plot_layout.py (`make layout-plots`).

![veslo_pair](doc/plots/layout_veslo_pair.png)

![veslo_bias](doc/plots/layout_veslo_bias.png)

![veslo_bank](doc/plots/layout_veslo_bank.png)

## 4 Use

The commands below cover the work.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaves and runs the osc bench at tt, 1.20 V, 27 °C through `signoff sim`, printing its figures |
| `make layout` | draws veslo_pair, veslo_bias and veslo_bank with layout/veslo_core.tcl in Magic and writes their GDS to build/layout/ |
| `make test` | netlists and draws the leaves, runs the pytest cases of the measurement code, then `signoff run` whole on each configuration in signoff/ |
| `make crossings` | runs the osc and band benches once at the crossed corners, the kick halved and doubled, and codes 0 and 31 from en when hot, outside CI, into runs/DATE-crossings/ |
| `make record` | copies the result tables of the last `signoff run signoff/veslo.toml` into runs/2026-12-22-model/, with the osc and model figures at every point (tools/osc_points.py, tools/model_points.py) |
| `make plots`, `make layout-plots` | redraw the datasheet's curves from that record and the start-up plot from the last signoff run, and the pictures of the drawn cells from their GDS |

`make netlist` alone writes build/netlist/. The benches are plain ngspice decks in bench/ (osc, band, step, push, idle, the hold bench with no row, and the short benches of the drawn leaves: pair_ratio, bias_copy and bank_bit), and design decks for single blocks are in bench/design/. The model bench is the command `python3 -m veslo.model_bench`, which runs the decks in bench/model/ (the tank's admittance, one pair unit's I-V, a steady-state transient, .noise at the steady gate bias and a check of the resistors' thermal noise) and then the model's equations. Design failures met on the way are written up in doc/notes/, and the plan review is in doc/design_review.rst.

## 5 Tools and pending items

The project needs the tools below. .ci/run installs the Python packages and checks for the rest.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread per run |
| xschem | netlisting the leaves |
| Magic | drawing the pair, bias block and bank, and their extraction |
| Netgen, KLayout | LVS and the kit's DRC deck, run by signoff |
| IHP SG13G2 PDK under $PDK_ROOT | device models, xschem symbols, Magic technology and device generators |
| Python 3.11 with numpy and pytest | measurement code, the model and its bench, save lists and tests |
| matplotlib, and $PYTHON_EXE with the klayout module | `make plots` and `make layout-plots` only, not used by CI |
| signoff | the project's sign-off: it runs the benches at every corner, checks the drawn leaves' DRC and LVS, and holds each figure to the specification |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. The run ends in SIGNOFF OPEN while the items of signoff/pending stand, and CI prints that list.

## 6 CI

.ci/run installs what it uses and runs `make test` with an empty HOME. It fails on SIGNOFF FAIL and passes on SIGNOFF OPEN or PASS. `make test` netlists the leaves, draws the core in Magic, runs the pytest cases and then `signoff run` on signoff/veslo.toml and on the three configurations of the drawn leaves. The whole-IP run holds 34 transistor runs of up to 400 ns at a 5 ps maximum step (25 of osc, including 10 mismatch samples, and 3 each of band, step and push), 13 runs of the model bench (each a 150 ns steady-state transient with its block runs), and 6 short runs of the idle bench. Two planted circuit faults are checked. tests/faults/code_bus_reversed.patch reverses the bank code bus at the top level, so that f_mid_typ fails in one more osc run. tests/faults/buffer_supply_on_tank.patch wires the buffer's supply pin to tank_p, so that model_agreement fails in 12 more model runs. The layout fault, tests/faults/replica_gate_open.patch, leaves one replica unit's gate off the shared gate line in the layout script, and signoff/veslo_pair.toml checks that LVS catches it.

On a clean clone of 2026-12-22 with an empty HOME, on this 8-core machine with nothing else running, .ci/run took 4441 s (74 minutes) on this commit's sources before this paragraph was written, and every configuration ended in SIGNOFF OPEN or PASS. signoff printed 3816 s for the whole-IP spec check and 577 s for its check of the two circuit faults. This is over the aim of 30 minutes and inside CI's limit of 120 minutes. Most of the time goes to the drawn pair's extraction, which holds 168 transistor fingers in place of 54 instances, and to its parasitic capacitors, which slow every run.