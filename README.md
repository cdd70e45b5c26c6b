# Veslo

Veslo is a 2.4 GHz LC oscillator hard block for the radio of a wearable patch, in IHP SG13G2. It is a high-swing class-C core with RC-coupled gates whose average current is regulated by a 1:8 replica pair and an integrating bias loop on Cb, so that its swing and device stress hold while the coin cell sags from 1.32 V to 1.08 V. A 5-bit switched MIM bank tunes the tank and an AC-coupled sg13_lv source follower drives the divider. The leaves are xschem schematics, the levels above them are SPICE, and everything runs in ngspice.

The core (pair, bias block and bank) is drawn in Magic, and each drawn leaf passes the kit's DRC and an LVS match in a configuration of its own. The whole IP starts at every corner and grid point, and every row of the specification is met in the whole-IP runs, with the pair, the bias block and the bank from their extracted layouts. One row of the IP's own, gate_supply_overshoot, is missed. The bias loop settles inside each run, and the osc, step and model benches read no figure until the envelope has settled. The tank amplitude spans 0.656 V to 0.837 V against its window of 0.6375 V to 0.8625 V. A Python model predicts the amplitude as the bias loop's fixed point from block runs and estimates the phase noise from the white noise of the tank and core. The datasheet, doc/datasheet.rst, presents the IP to an integrator. Section 3 gives the figures and section 5 what is pending.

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
| veslo_bias | xschem/veslo_bias.sch, drawn | Iref diode and its NMOS copy of 1.35 (a quarter of it rising with temperature), replica fold that holds the replica drains and sources a third of their current into a summing node sum, an NMOS gain stage MA of 18 µm by 1 µm at 281 µA driving Vctrl, with RZ of 7.5 kΩ from sum to cbt and Cb of 3.75 pF from cbt to Vctrl as its Miller network (RZ·Cb of 28 ns), start-up charge, clamps, buffer bias |
| veslo_bank | xschem/veslo_bank.sch, drawn | 0.52 pF fixed MIM and five binary bits of 82 fF unit MIMs with 78 µm sg13_hv unit switches in six fingers, whose gates are driven from a regulated gate supply near 1.05 V |
| veslo_buf | xschem/veslo_buf.sch | 170 fF MIM coupling, fixed gate bias from ibias, sg13_lv followers in isolated p-wells tied to their sources, with 0.58 mA sinks |
| veslo_ind | spice/veslo_ind.spice | centre-tapped 2 nH model, two coupled halves with series and parallel loss, Q of 10 within 0.1 from 2.2 GHz to 2.7 GHz |
| veslo_core, veslo | spice/veslo_core.spice, spice/veslo.spice | pair, bias and bank, then core, inductor and buffer, each with the estimated loads of the wires between blocks |

Every schematic is a source, edited as an xschem schematic, with the reason for each size beside its device. Unit devices are xschem vector instances, so that each unit is its own instance in the netlist and draws its own mismatch. The drawn leaves are laid out by one Magic script, layout/veslo_core.tcl (`make layout`), with the pair and replica units in one row, the replica at the centre, the pair mirrored about it and a dummy at each end. The bias block and the bank are extracted for the whole-IP runs by layout/extract.tcl (`make pex`), from a flat copy of each cell with parallel fingers merged, and every internal net carries a label with its schematic name, so that the benches' probes and the stress saves reach it.

## 2 Ports

The top-level subcircuit `veslo` has the ports below. Control inputs are static CMOS levels.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| en | input | high enables, raised once vdd has been inside its range for 2 µs (datasheet, section 4), low leaves leakage and the bank's gate supply |
| code0 to code4 | input | bank code[4:0], 0 is every bit off (highest frequency), 16 is mid code |
| iref | input | 375 µA drawn out of the pin by the reference |
| out_p, out_n | output | buffer outputs, each loaded by 30 fF |

## 3 Results

The figures below come from `signoff run signoff/veslo.toml` as run by .ci/run on a clean clone of this design's sources on 2026-12-23, recorded in runs/2026-12-23-settled-ci. Every transistor figure comes from the extracted core: the pair from signoff's per-finger Magic extraction, and the bias block and the bank from the merged Magic extraction that `make pex` writes (layout/extract.tcl), in which parallel fingers are one instance. The buffer is not drawn and is simulated from its schematic. The phase noise rows come from the Python model, veslo/model.py, whose bench takes its parameters from block runs of the same extracted core at the same corner and point. The gate_supply rows come from the gate_supply bench, which runs the extracted bank alone. The table gives, for every row, the worst figure over the three corners, the supply and temperature points of the row and the mismatch samples, and where it occurs. The datasheet, doc/datasheet.rst, gives the minimum, typical and maximum of every row, the model's parameters at every point, the figure of merit, the pins and the curves.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| f_mid_typ | 2.38 GHz to 2.50 GHz | 2.429 GHz | tt | extracted core | met |
| f_mid | 2.28 GHz to 2.60 GHz | 2.359 GHz and 2.506 GHz | ss_cold and ff_hot | extracted core | met |
| band_high, code 0 | 2.52 GHz or more | 2.673 GHz | ss_cold | extracted core | met |
| band_low, code 31 | 2.36 GHz or less | 2.308 GHz | ff_hot | extracted core | met |
| pn_1m, model | -112 dBc/Hz or less | -121.2 dBc/Hz | ss_cold, 85 °C, 1.32 V | model on the extracted core | met, estimate |
| pn_1m_stretch, model | -118 dBc/Hz or less | -123.1 dBc/Hz | tt | model on the extracted core | met, estimate |
| model_agreement | 10 % or less | 4.4 % | ss_cold, 85 °C, 1.32 V | model against the extracted core | met |
| amp_mid | 0.6375 V to 0.8625 V | 0.656 V and 0.837 V | ss_cold, 85 °C, 1.08 V and ff_hot, -40 °C, 1.08 V | extracted core | met |
| amp_mid_mismatch, 10 samples | 0.6375 V to 0.8625 V | 0.745 V and 0.771 V | tt, samples 7 and 8 | extracted core | met |
| loop_step | 20 % or less | 7.86 % | tt (ss_cold 6.12 %, ff_hot 4.66 %) | extracted core | met |
| t_start | 200 ns or less | 62.0 ns | ss_cold, 85 °C, 1.08 V | extracted core | met |
| stress_lv, 1.32 V | 0 V margin or more | 0.206 V | ss_cold, -40 °C | extracted core | met |
| stress_hv, 1.32 V | 0 V margin or more | 1.016 V | ff_hot, -40 °C | extracted core | met |
| buf_out, mid code | 400 mV or more | 458.3 mV | ss_cold, 85 °C, 1.08 V | extracted core | met |
| power | 11 mW or less | 8.21 mW | tt | extracted core | met |
| pushing, stretch | 15 MHz/V or less | 34.9 MHz/V | ss_cold (tt 27.3 MHz/V) | extracted core | missed, stretch |
| stress_hv_card, own stretch, 1.6 V | 0 V margin or more | -0.384 V | ff_hot, -40 °C, 1.32 V | extracted core | missed, stretch |
| idle_current, own, 1.32 V | 50 µA or less | 12.35 µA | ff_hot, 85 °C | extracted core | met |
| gate_supply_start, own | 2000 ns or less | 1633 ns | tt, 85 °C, 1.08 V | extracted bank | met |
| gate_supply_overshoot, own | 40 mV or less | 77.1 mV | ff_hot, -40 °C, 1.32 V | extracted bank | missed |
| gate_supply_settle, own | 1000 ns or less | 680 ns | tt, 85 °C, 1.08 V | extracted bank | met |

At code 31, at 85 °C and 1.08 V, the buffer output fails 400 mV at ss_cold and tt, at frequencies below the band (datasheet, section 5).

The table below gives the steady amplitude of every osc run of amp_mid. The least and greatest cycle amplitude over the last 30 ns agree to 0.1 mV at every point but ff_hot, 85 °C, 1.08 V, so one value is given for each of the others. The window keeps 2.9 % of margin at its low end and 2.95 % at its high end, where 3 % was aimed at (signoff/pending, item amp-margin). At tt, 27 °C and 1.20 V the amplitude is 0.7589 V.

| Corner | -40 °C, 1.08 V | -40 °C, 1.32 V | 85 °C, 1.08 V | 85 °C, 1.32 V |
|---|---|---|---|---|
| tt | 0.7857 V | 0.7687 V | 0.7319 V | 0.7262 V |
| ss_cold | 0.7230 V | 0.7137 V | 0.6561 V | 0.6567 V |
| ff_hot | 0.8370 V | 0.8209 V | 0.7983 V to 0.7985 V | 0.7942 V |

The spread is process and temperature, with supply moving the amplitude by 2.2 % or less at every corner and temperature. The bias loop compares the copy of Iref with the folded replica current at a summing node held well inside the rails, and drives Vctrl from a gain stage with RZ and Cb as its Miller network, so the copy does not lose current at 1.08 V. The bank's on switches take a regulated gate supply, so Rp moves by at most 1.3 % between 1.08 V and 1.32 V. The pair works in class AB, with a conduction angle of 225° to 295° (model bench), because Vctrl must sit above the hv threshold for m to stay below 1.0 (design note on the amplitude window).

Every amplitude is read from a settled envelope. The osc run lasts 350 ns, and the osc, step and model benches read each cycle's crest and trough at the vertex of a parabola and fail a run whose envelope creeps by more than 0.1 % over its last 50 ns (design note on the settle check). Over the osc runs of the grid and at tt, 27 °C, 1.20 V, the tank creeps by 0.0013 % to 0.018 % and the buffer output by 0.0014 % to 0.017 %, the most at ff_hot, 85 °C, 1.08 V. The mismatch samples creep by 0.0012 % to 0.0020 %, and the step runs by 0.020 % to 0.032 % (runs/2026-12-23-settled-ci/samples.txt and step.txt). With RZ·Cb at 28 ns and the stronger gain stage, the loop has no slow tail left, and the envelope at ff_hot and -40 °C no longer rings (design notes on the bias loop's settling and on the envelope ringing). The osc run at ff_hot, -40 °C and 1.32 V creeps by 0.0019 %, with t_start of 49.2 ns.

The model predicts the amplitude as the bias loop's fixed point from block runs, and reads the whole-IP transient only for the comparison. That transient lasts 200 ns and starts at the model's operating point, with Vctrl at the model's level and sum and cbt at the level that the bias block alone gives there (design note on the start of the model bench's steady-state transient). It creeps by 0.0015 % to 0.016 % over its last 50 ns and reads within 0.01 % of the osc bench's amplitude at every point, so the error below is the model's own. The table below gives model_agreement at every point. At tt, 27 °C and 1.20 V the error is 2.8 %.

| Corner | -40 °C, 1.08 V | -40 °C, 1.32 V | 85 °C, 1.08 V | 85 °C, 1.32 V |
|---|---|---|---|---|
| tt | 1.0 % | 1.1 % | 3.4 % | 3.8 % |
| ss_cold | 2.1 % | 2.2 % | 4.1 % | 4.4 % |
| ff_hot | 0.4 % | 0.3 % | 2.6 % | 2.8 % |

The model lies below the transistors at every point but ff_hot at -40 °C. It gives -123.1 dBc/Hz at 1 MHz and a figure of merit of 181.8 dB at tt. The phase noise is an estimate from Leeson's equation with the noise factor from .noise at the model's steady gate bias, and covers the white noise of the tank and core only. It leaves out the frequency modulation from the low-frequency noise of the bias loop, of the reference current and of the gate supply, which is not computed, so it is not the IP's whole phase noise (datasheet, section 6.1).

![Start-up at tt](doc/plots/startup_tt.png)

`make crossings CROSSING_DIR=runs/2026-12-23-crossings-settled CROSSING_JOBS=8` ran once on 2026-12-23, outside CI, on the sources and extracted netlists of runs/2026-12-23-settled-ci, and the table below gives its figures. Every run started and settled, with creeps of at most 0.018 %, and every figure of a row that gates lay inside its limit. The hv junction margin against the model card's 1.6 V, a stretch row, was -0.187 V in the ff case with cap wcs.

| Case | Bench | Figures |
|---|---|---|
| ss, cap bcs, -40 °C, 1.08 V | osc | 2.510 GHz, 0.7936 V, t_start 38.7 ns, buffer 517 mV |
| ff, cap wcs, 85 °C, 1.32 V | osc | 2.355 GHz, 0.7220 V, t_start 37.6 ns, buffer 503 mV |
| ff, 85 °C, 1.08 V | osc | 2.499 GHz, 0.7983 V to 0.7985 V, t_start 37.7 ns, buffer 505 mV |
| tt, kick of 25 µA, 50 µA and 100 µA | osc | t_start 35.9 ns, 34.9 ns and 33.8 ns, with the amplitude at 0.7589 V in each |
| ss, cap bcs, -40 °C, 1.08 V | band from en | code 0 2.791 GHz, code 31 2.313 GHz |
| ff, cap wcs, 85 °C, 1.32 V | band from en | code 0 2.674 GHz, code 31 2.144 GHz |
| tt, 85 °C, 1.08 V | band from en | code 0 2.718 GHz, code 31 2.218 GHz |
| ss, 85 °C, 1.08 V | band from en | code 0 2.663 GHz, code 31 2.141 GHz |

The hold bench (bench/hold.sp) drives the tank at the steady frequency and amplitude of the osc run at the same point, lets the loop find Vctrl, then holds Vctrl through 10 Ω and steps the amplitude by 5 % each way. It was run at the six corner ends with `signoff sim -j 1 signoff/veslo.toml hold --corner C --samples 0 --at vdd=V --at temp=T --at f0=F --at amp=A` on the extracted core, with the drive taken from an osc run over the grid on the same sources as the CI run, and is recorded in runs/2026-12-23-settled-hold/hold.txt. The table below gives m = d ln I1 / d ln V0.

| Point | Drive | Vctrl held | m, Rs in place | m, Rs shorted |
|---|---|---|---|---|
| tt, -40 °C, 1.32 V | 2.435 GHz, 0.7687 V | 0.790 V | 0.84 | 1.51 |
| tt, 85 °C, 1.08 V | 2.420 GHz, 0.7319 V | 0.863 V | 0.65 | 1.20 |
| ss_cold, -40 °C, 1.32 V | 2.365 GHz, 0.7136 V | 0.884 V | 0.78 | 1.50 |
| ss_cold, 85 °C, 1.08 V | 2.350 GHz, 0.6561 V | 0.967 V | 0.63 | 1.15 |
| ff_hot, -40 °C, 1.32 V | 2.513 GHz, 0.8209 V | 0.698 V | 0.89 | 1.42 |
| ff_hot, 85 °C, 1.08 V | 2.499 GHz, 0.7983 V | 0.760 V | 0.68 | 1.23 |

m is highest at ff and -40 °C, where the pair is deepest in class C, and stays below 1.0 at all six ends. With Rs shorted it would squeg at every one of them. At the end of highest m, ff_hot at -40 °C and 1.32 V, the osc run's envelope settles without ringing, as given above.

The drawn leaves are judged in their own configurations of kind analog, each with the rows of the block alone, at the same three corners, on signoff's per-finger extraction. The table below gives the results of the same CI run, recorded in runs/2026-12-23-settled-ci/drawn.txt, which holds each check's verdict and each leaf's area but not the rows' figures.

| Cell | Area | DRC | LVS | Rows of its own | Result |
|---|---|---|---|---|---|
| veslo_pair | 16,963 µm² | passed | match | replica_ratio, 7.8 to 8.2 | met |
| veslo_bias | 43,534 µm² | passed | match | copy_ratio, 1.29 to 1.50, and copy_headroom, ss_cold at 85 °C, 0.15 V or less | met |
| veslo_bank | 26,843 µm² | passed | match | bank_msb_ratio, 3.1 or more | met |

The pictures below are drawn from the built GDS by tools/plot_layout.py (`make layout-plots`).

![veslo_pair](doc/plots/layout_veslo_pair.png)

![veslo_bias](doc/plots/layout_veslo_bias.png)

![veslo_bank](doc/plots/layout_veslo_bank.png)

## 4 Use

The commands below cover the work.

| Command | What it does |
|---|---|
| `make sim` | netlists and draws the leaves and runs the osc bench at tt, 1.20 V, 27 °C through `signoff sim`, printing its figures |
| `make layout` | draws veslo_pair, veslo_bias and veslo_bank with layout/veslo_core.tcl in Magic and writes their GDS to build/layout/ |
| `make pex` | extracts the bias block and the bank from their GDS with layout/extract.tcl in Magic, from a flat copy with parallel fingers merged, into build/pex/, the netlists that the whole-IP runs simulate |
| `make test` | netlists and draws the leaves, runs the pytest cases of the measurement code, then `signoff run` whole on each configuration in signoff/ |
| `make crossings` | runs the osc and band benches once at the crossed corners, the kick halved and doubled, and codes 0 and 31 from en when hot, outside CI, into runs/DATE-crossings/ or the folder that CROSSING_DIR names |
| `make record` | copies the result tables of the last `signoff run signoff/veslo.toml` into runs/2026-12-23-settled-ci/, with the osc and model figures at every point (tools/osc_points.py, tools/model_points.py) |
| `make plots`, `make layout-plots` | redraw the datasheet's curves from that record and the start-up plot from the last signoff run, and the pictures of the drawn cells from their GDS |

`make netlist` alone writes build/netlist/. The benches are plain ngspice decks in bench/ (osc, band, step, push, idle, gate_supply, the hold bench with no row, and the short benches of the drawn leaves: pair_ratio, bias_copy and bank_bit), and design decks for single blocks are in bench/design/. The model bench is the command `python3 -m veslo.model_bench`, which runs the decks in bench/model/ (the tank's admittance, one pair unit's I-V, a steady-state transient, .noise at the steady gate bias and a check of the resistors' thermal noise) and then the model's equations. Design failures met on the way are written up in doc/notes/, and the plan review is in doc/design_review.rst.

## 5 Tools and pending items

The project needs the tools below. .ci/run installs the Python packages and checks for the rest.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread per run |
| xschem | netlisting the leaves |
| Magic | drawing the pair, bias block and bank, and their extraction (signoff's and `make pex`) |
| Netgen, KLayout | LVS and the kit's DRC deck, run by signoff |
| IHP SG13G2 PDK under $PDK_ROOT | device models, xschem symbols, Magic technology and device generators |
| Python 3.11 with numpy and pytest | measurement code, the model and its bench, save lists and tests |
| matplotlib, and $PYTHON_EXE with the klayout module | `make plots` and `make layout-plots` only, not used by CI |
| signoff | the project's sign-off: it runs the benches at every corner, checks the drawn leaves' DRC and LVS, and holds each figure to the specification |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. A run ends in SIGNOFF OPEN while a check that fails is listed in signoff/pending, and CI prints that list. The list now holds one such check, the row of the IP's own gate_supply_overshoot. It reads 77.1 mV at ff_hot, -40 °C, 1.32 V against 40 mV, and is missed at 10 of its 36 figures, after the code's rise to 31 at 1.32 V at every corner and after the supply step out of dropout at ss_cold (design note on the gate-supply overshoot). The list also holds the project's own open items, on which no check of signoff fails. The bank's gate-supply regulator has no enable input, so it draws 5.4 µA to 7.1 µA with en low (gate-supply-loop). The amplitude keeps 2.9 % and 2.95 % of margin at the ends of its window, where 3 % was aimed at (amp-margin). The IP is not released while any of them stands.

## 6 CI

.ci/run installs what it uses and runs `make test` with an empty HOME. It fails on SIGNOFF FAIL and passes on SIGNOFF OPEN or PASS. `make test` netlists the leaves, draws the core in Magic, extracts the bias block and the bank, runs the pytest cases and then `signoff run` on signoff/veslo.toml and on the three configurations of the drawn leaves. The whole-IP run holds 34 transistor runs at a 12.5 ps maximum step under the trapezoidal rule. They are 25 osc runs of 350 ns, including 10 mismatch samples, 3 step runs of 390 ns, and 3 runs each of band and push of 300 ns. It also holds 13 runs of the model bench, each a 200 ns steady-state transient with its block runs, 12 runs of the gate_supply bench, each a 45 µs transient of the extracted bank alone, and 6 short runs of the idle bench. At that step the trapezoidal rule reads f 0.3 % low and does not damp the tank (design note on the integration step of the whole-IP transients). Two planted circuit faults are checked, each in one more osc run. tests/faults/code_bus_reversed.patch reverses the bank code bus at the top level, so that f_mid_typ fails (2.709 GHz in the CI run below, runs/2026-12-23-settled-ci/faults.txt). tests/faults/replica_drains_on_vdd.patch ties the replica drains to vdd in veslo_core instead of the fold, so that the bias loop loses its feedback, the core runs at 1.71 V, and power fails (17.6 mW). Both fault runs settle, with creeps of 0.0018 % and 0.0060 %. The design note on the circuit fault for the model rows shows the same slip failing model_agreement, which would take 12 more model runs. The layout fault, tests/faults/replica_gate_open.patch, leaves one replica unit's gate off the shared gate line in the layout script, and signoff/veslo_pair.toml checks that LVS catches it.

On a clean clone of 2026-12-23 with an empty HOME, .ci/run took 1424 s (24 minutes) on this design's sources (runs/2026-12-23-settled-ci/verdict.txt). The whole-IP configuration ended in SIGNOFF OPEN, since its spec check passed 17 of its 18 items and left gate_supply_overshoot open, as signoff/pending lists it. Each of the three configurations of the drawn leaves ended in SIGNOFF PASS (drawn.txt in the same folder). signoff printed 1078 s for the whole-IP spec check and 310 s for its check of the two circuit faults, both of which failed their rows as intended. The processes used 7,775 core-seconds in all (7,751 s user and 24 s system), so a 2-core machine would need at least about 3,890 s, inside CI's limit of 7200 s.

Most of each transistor run's time goes to the drawn pair's per-finger extraction, which holds 168 transistor fingers in place of 54 instances and is kept so because the kit puts a gate resistance on every instance.
