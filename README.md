# Veslo

Veslo is a 2.4 GHz LC oscillator hard block for the radio of a wearable patch, in IHP SG13G2. It is a high-swing class-C core with RC-coupled gates whose average current is regulated by a 1:8 replica pair and an integrating bias loop on Cb, so that its swing and device stress hold while the coin cell sags from 1.32 V to 1.08 V. A 5-bit switched MIM bank tunes the tank and an AC-coupled sg13_lv source follower drives the divider. The leaves are xschem schematics, the levels above them are SPICE, and everything runs in ngspice.

This is a first cut on transistors. It oscillates and settles at every corner point where it starts, and at tt it meets the frequency, band, loop-stability and power rows. The amplitude window, the start-up time at 85 °C and the buffer output are not met yet, and the model and the layout are not built. Section 3 gives the figures and section 5 what is pending.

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
| veslo_pair | xschem/veslo_pair.sch, drawn | 24 sg13_hv unit devices of 24 µm per side over Rs of 25 Ω (unbypassed), a replica of 3 units per side on the same gates over 8 Rs, Cc of 2 pF, Rb of 5 kΩ |
| veslo_bias | xschem/veslo_bias.sch, drawn | Iref diode and its copy of 1.46 into Vctrl (a quarter of it rising with temperature), replica fold that also holds the replica drains, Cb of 15 pF with RZ of 8 kΩ, start-up charge, clamps, buffer bias |
| veslo_bank | xschem/veslo_bank.sch | 0.52 pF fixed MIM and five binary bits of 82 fF unit MIMs with 75 µm sg13_hv unit switches |
| veslo_buf | xschem/veslo_buf.sch | 170 fF MIM coupling, fixed gate bias from ibias, sg13_lv followers with 0.4 mA sinks |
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

Every figure below comes from the schematic netlists with estimated wire loads. None comes from an extracted layout or from the model. The run is `signoff run signoff/veslo.toml` of 2026-12-21, recorded in runs/2026-12-21-schematic, at the three corners of the specification and the supply and temperature points of each row. The table gives the typical figure and the range over the points where the core oscillates.

| Row | Limit | tt, 1.20 V, 27 °C | Range over corners | Status |
|---|---|---|---|---|
| f_mid_typ | 2.38 GHz to 2.50 GHz | 2.436 GHz | | met |
| f_mid | 2.28 GHz to 2.60 GHz | 2.436 GHz | 2.345 GHz to 2.543 GHz | met |
| band_high, code 0 | 2.52 GHz or more | 2.690 GHz | 2.603 GHz to 2.788 GHz | met |
| band_low, code 31 | 2.36 GHz or less | 2.255 GHz | 2.164 GHz to 2.356 GHz | met |
| amp_mid | 0.6375 V to 0.8625 V | 0.436 V | 0.286 V to 0.560 V, no start at three points | missed |
| amp_mid_mismatch, 10 samples | 0.6375 V to 0.8625 V | 0.409 V to 0.466 V | | missed |
| loop_step | 20 % or less | 10.8 % | 3.8 % to 10.8 % | met |
| t_start | 200 ns or less | 132 ns | 76 ns to 268 ns, no start at three points | missed |
| stress_lv, 1.32 V | 0 V margin or more | | 0.122 V least | met where the core starts |
| stress_hv, 1.32 V | 0 V margin or more | | 1.385 V least | met where the core starts |
| buf_out | 400 mV or more | 295 mV | 186 mV to 370 mV | missed |
| power | 11 mW or less | 6.46 mW | | met |
| pushing, stretch | 15 MHz/V or less | 25.4 MHz/V | 25.3 MHz/V to 32.3 MHz/V | missed, stretch |
| stress_hv_card, own stretch, 1.6 V | 0 V margin or more | | -0.015 V least | missed, stretch |
| pn_1m, pn_1m_stretch, model_agreement | | | | no model yet |

The core does not start at 85 °C for tt at 1.08 V and for ss_cold at 1.08 V and 1.32 V. At each osc run the amplitude printed as the least and the greatest cycle over the last 30 ns agree within 0.5 %, so the core settles and does not squeg where it starts. The hv drain-to-bulk peak exceeds the model card's 1.6 V by up to 0.015 V (ff_hot, -40 °C, 1.32 V). The locked stress_hv row uses 3.0 V, from the kit's own I/O cells and the process's junction breakdown.

The plot below shows the tt osc run of the same 2026-12-21 run from en. After the fast rise the amplitude creeps toward its final value with a time constant of about 60 ns (0.432 V at 300 ns, 0.436 V at 400 ns), because m is close to 1 and the loop on Cb sets the last few percent.

![Start-up at tt](doc/plots/startup_tt.png)

The hold bench (bench/hold.sp, `signoff sim signoff/veslo.toml hold --corner tt`, recorded in runs/2026-12-21-schematic/hold_tt.txt) drives the tank at the steady 2.436 GHz and 0.436 V, lets the loop find Vctrl, then holds Vctrl through 10 Ω and steps the amplitude by 5 % each way. The table below gives m = d ln I1 / d ln V0 at tt.

| Case | Vctrl | m |
|---|---|---|
| Rs of 20 Ω in place | 0.875 V | 0.89 |
| Rs and the replica's 8 Rs shorted | 0.808 V | 1.03 |

The CI run time of `bash .ci/run` on a clean clone is recorded in section 6.

## 4 Use

The commands below cover the work.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaves and runs the osc bench at tt, 1.20 V, 27 °C through `signoff sim`, printing its figures |
| `make layout` | draws veslo_pair, veslo_bias and veslo_bank with layout/veslo_core.tcl in Magic and writes their GDS to build/layout/ |
| `make test` | netlists and draws the leaves, runs the pytest cases of the measurement code, then `signoff run` whole on each configuration in signoff/ |
| `make crossings` | runs the osc and band benches once at the crossed corners, the kick halved and doubled, and codes 0 and 31 from en when hot, outside CI, into runs/DATE-crossings/ |
| `make plots`, `make layout-plots` | redraw the start-up plot from the last signoff run and the pictures of the drawn cells from their GDS |

`make netlist` alone writes build/netlist/. The benches are plain ngspice decks in bench/ (osc, band, step, push, the hold bench with no row, and the short benches of the drawn leaves: pair_ratio, bias_copy and bank_bit), and design decks for single blocks are in bench/design/. Design failures met on the way are written up in doc/notes/, and the plan review is in doc/design_review.rst.

## 5 Tools and pending items

The project needs the tools below. .ci/run installs the Python packages and checks for the rest.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread per run |
| xschem | netlisting the leaves |
| Magic | drawing the pair, bias block and bank, and their extraction |
| Netgen, KLayout | LVS and the kit's DRC deck, run by signoff |
| IHP SG13G2 PDK under $PDK_ROOT | device models, xschem symbols, Magic technology and device generators |
| Python 3.11 with numpy and pytest | measurement code, save lists and tests |
| matplotlib, and $PYTHON_EXE with the klayout module | `make plots` and `make layout-plots` only, not used by CI |
| signoff | the project's sign-off: it runs the benches at every corner, checks the drawn leaves' DRC and LVS, and holds each figure to the specification |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. The run ends in SIGNOFF OPEN while the items of signoff/pending stand, and CI prints that list.

## 6 CI

.ci/run installs what it uses and runs `make test` with an empty HOME. It fails on SIGNOFF FAIL and passes on SIGNOFF OPEN or PASS. On a clean clone of 2026-12-21 with an empty HOME, on an 8-core machine, it took 832 s and ended in SIGNOFF OPEN, with the spec figures equal to the recorded run. The whole signoff run is 34 runs of up to 400 ns at a 5 ps maximum step (25 of osc, including 10 mismatch samples, and 3 each of band, step and push), and one more osc run checks the planted fault. That fault, tests/faults/code_bus_reversed.patch, reverses the bank code bus at the top level, and signoff checks that f_mid_typ then fails.
