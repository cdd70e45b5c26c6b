.. ---------------------------------------------------------------------------
.. datasheet.rst   Veslo 2.4 GHz class-C LC oscillator datasheet
.. ---------------------------------------------------------------------------

=========================================
Veslo 2.4 GHz class-C LC oscillator IP
=========================================

1 Description
=============

Veslo is a 2.4 GHz LC oscillator hard block for the radio of a wearable
patch, in IHP SG13G2. Its core is a high-swing class-C pair of sg13_hv
devices with RC-coupled gates. A 1:8 replica pair shares the gates, and an
integrating bias loop on Cb holds the replica's average current to a copy of
the reference current Iref, so that the pair's average current, and with it
the swing, the phase noise and the device stress, stay put while the coin
cell sags from 1.32 V to 1.08 V. A 5-bit binary MIM bank tunes the tank over
the band, and an AC-coupled sg13_lv source follower drives the divider.

The pair, the bias block and the bank are drawn in Magic. The buffer is a
schematic, and the 2 nH centre-tapped tank coil stays outside the IP.

The main features are listed below.

- 2.13 GHz to 2.85 GHz over code and corners, with 2.36 GHz to 2.52 GHz
  covered at every corner.
- Phase noise of -123.7 dBc/Hz at 1 MHz at typical, an estimate from the
  model, and -120.4 dBc/Hz or better over corners, supply and temperature.
- 8.43 mW at typical from one supply of 1.08 V to 1.32 V.
- Start-up within 126 ns of en at every corner, supply and temperature.

2 Block diagram
===============

The blocks are connected as shown below.

.. code-block:: text

                    vdd                              vdd
                     |                                |
             +-------+-------+                  +-----+-----+
             |  veslo_ind    |   tank_p, tank_n | veslo_buf |--> out_p, out_n
             |  2 nH, Q 10   +--------+-------->| lv source |
             +---------------+        |         | follower  |
                                      |         +-----+-----+
             +---------------+        |               ^ ibias
    code --->|  veslo_bank   +--------+               |
             |  fixed + 5 bit|        |               |
             +---------------+        |               |
             +---------------+        |               |
             |  veslo_pair   +--------+               |
             |  pair over Rs | g_p, g_n, rep, vctrl   |
             |  replica 1:8  +--------+               |
             +---------------+        |               |
             +---------------+        |               |
    iref --->|  veslo_bias   +--------+---------------+
    en ----->|  copy, fold,  |
             |  Cb, start-up |
             +---------------+

The table below names the source and the contents of each block.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Block
     - Source
     - Contents
   * - veslo_pair
     - xschem/veslo_pair.sch, drawn
     - 24 sg13_hv units of 24 µm per side over Rs of 30 Ω, a replica of 3
       units per side on the same gates over 8 Rs, Cc of 2 pF, Rb of 5 kΩ
   * - veslo_bias
     - xschem/veslo_bias.sch, drawn
     - Iref diode and its NMOS copy of 1.37 (a quarter of it rising with
       temperature), replica fold into a summing node, gain stage driving
       Vctrl with Cb of 15 pF and RZ of 7.5 kΩ as its Miller capacitor,
       start-up charge, clamps, buffer bias
   * - veslo_bank
     - xschem/veslo_bank.sch, drawn
     - 0.52 pF fixed MIM and five binary bits of 82 fF unit MIMs with 78 µm
       sg13_hv unit switches, whose gates are driven from a regulated gate
       supply near 1.05 V
   * - veslo_buf
     - xschem/veslo_buf.sch
     - 170 fF MIM coupling, fixed gate bias from ibias, sg13_lv followers
       in isolated p-wells tied to their sources, with 0.58 mA sinks
   * - veslo_ind
     - spice/veslo_ind.spice
     - the external coil's model, two coupled halves with series and
       parallel loss, Q of 10 from 2.2 GHz to 2.7 GHz

3 Pins
======

The top-level subcircuit ``veslo`` has the pins below. The levels are those
at which the IP was simulated.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 44

   * - Pin
     - Direction
     - Minimum
     - Maximum
     - Function
   * - vdd
     - supply
     - 1.08 V
     - 1.32 V
     - core, bias and buffer supply, and the coil's centre tap
   * - vss
     - ground
     - 0 V
     - 0 V
     - ground and substrate
   * - en
     - input
     - 0 V
     - vdd
     - high enables the IP, low leaves only leakage
   * - code0 to code4
     - input
     - 0 V
     - vdd
     - bank code, static while the IP runs, code0 the LSB; 0 sets every bit
       off (highest frequency), 16 is mid code
   * - iref
     - input
     - 0.56 V
     - 0.94 V
     - 375 µA drawn out of the pin by the reference; the range is the pin's
       level while enabled, over corners and grid
   * - out_p, out_n
     - output
     - 0.28 V
     - 0.38 V
     - buffer outputs into 30 fF each; the range is their common level,
       and the swing is given in section 5

4 Operating conditions
======================

The IP is specified under the conditions below, and sections 5 to 7 give
its figures over them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.08 V to 1.32 V
     - typical 1.20 V
   * - Temperature
     - -40 °C to 85 °C
     - typical 27 °C
   * - Reference current
     - 375 µA
     - sink with 0.1 V of compliance and 1 MΩ of output resistance
   * - Tank coil
     - 2 nH, Q of 10
     - differential, centre-tapped to vdd, outside the IP
   * - Output load
     - 30 fF per side
     - the divider's input
   * - Corners
     - tt, ss_cold, ff_hot
     - tt at 1.20 V and 27 °C; ss_cold is MOS ss with the resistor, MIM and
       HBT corners wcs at 1.08 V and -40 °C; ff_hot is MOS ff with bcs at
       1.32 V and 85 °C

5 Electrical characteristics
============================

The table below gives every row of the specification and the IP's own rows.
Minimum and maximum are taken over the three corners and over the supply and
temperature points that the row names, and for amp_mid_mismatch over the ten
mismatch samples. Typical is tt at 1.20 V and 27 °C. Every figure comes from
`signoff run signoff/veslo.toml` of 2026-12-22, recorded in
runs/2026-12-22-model. The source column says whether a figure comes from
the transistors, with the pair's extracted layout and the bias block and the
bank as schematics (extracted pair), or from the model. Rows marked as
missed are listed in section 9.

.. list-table::
   :header-rows: 1
   :widths: 19 25 8 8 8 14 18

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Frequency, mid code (f_mid_typ)
     - tt
     - 2.433 GHz
     - 2.433 GHz
     - 2.433 GHz
     - 2.38 GHz to 2.50 GHz
     - extracted pair
   * - Frequency, mid code (f_mid)
     - 3 corners
     - 2.359 GHz
     - 2.433 GHz
     - 2.513 GHz
     - 2.28 GHz to 2.60 GHz
     - extracted pair
   * - Frequency, code 0 (band_high)
     - 3 corners
     - 2.722 GHz
     - 2.783 GHz
     - 2.849 GHz
     - 2.52 GHz or more
     - extracted pair
   * - Frequency, code 31 (band_low)
     - 3 corners
     - 2.126 GHz
     - 2.203 GHz
     - 2.288 GHz
     - 2.36 GHz or less
     - extracted pair
   * - Phase noise at 1 MHz, mid code (pn_1m)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - -125.8 dBc/Hz
     - -123.7 dBc/Hz
     - -120.4 dBc/Hz
     - -112 dBc/Hz or less
     - model, estimate
   * - Phase noise at 1 MHz, stretch (pn_1m_stretch)
     - tt
     - -123.7 dBc/Hz
     - -123.7 dBc/Hz
     - -123.7 dBc/Hz
     - -118 dBc/Hz or less
     - model, estimate
   * - Model amplitude error (model_agreement)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 0.1 %
     - 2.1 %
     - 3.1 %
     - 10 % or less
     - model against extracted pair
   * - Tank amplitude, peak differential, mid code (amp_mid)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 0.561 V
     - 0.779 V
     - 0.873 V
     - 0.6375 V to 0.8625 V
     - extracted pair, missed
   * - Tank amplitude with mismatch (amp_mid_mismatch)
     - tt, 10 fixed seeds
     - 0.757 V
     - 0.781 V (mean)
     - 0.801 V
     - 0.6375 V to 0.8625 V
     - extracted pair
   * - Overshoot after a +10 % Iref step (loop_step)
     - 3 corners
     - 0.81 %
     - 1.17 %
     - 1.53 %
     - 20 % or less
     - extracted pair
   * - Start-up time from en (t_start)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 61.0 ns
     - 87.6 ns
     - 125.9 ns
     - 200 ns or less
     - extracted pair
   * - Least sg13_lv margin to 1.6 V (stress_lv)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - 0.094 V
     -
     - 0.205 V
     - 0 V or more
     - extracted pair
   * - Least sg13_hv margin to 3.0 V (stress_hv)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - 1.088 V
     -
     - 1.335 V
     - 0 V or more
     - extracted pair
   * - Least sg13_hv drain and source to bulk margin to 1.6 V (stress_hv_card, own stretch)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - -0.312 V
     -
     - -0.065 V
     - 0 V or more
     - extracted pair, missed
   * - Buffer output, peak differential, 30 fF per side (buf_out)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 379.8 mV
     - 506.5 mV
     - 540.3 mV
     - 400 mV or more
     - extracted pair, missed
   * - Supply power, steady oscillation (power)
     - tt
     - 8.43 mW
     - 8.43 mW
     - 8.43 mW
     - 11 mW or less
     - extracted pair
   * - Supply pushing, mid code, vdd ± 50 mV (pushing, stretch)
     - 3 corners
     - 37.6 MHz/V
     - 38.1 MHz/V
     - 47.0 MHz/V
     - 15 MHz/V or less
     - extracted pair, missed
   * - Supply current with en low (idle_current, own)
     - 3 corners, 1.32 V, -40 °C and 85 °C
     - 0.014 µA
     -
     - 23.4 µA
     - 50 µA or less
     - extracted pair

The osc runs at the other rows' points give more figures for the
integrator. Over every corner, supply and temperature point the mid-code
frequency runs from 2.347 GHz (ss_cold, 85 °C, 1.08 V) to 2.520 GHz (ff_hot,
-40 °C, 1.32 V), and the supply power from 7.00 mW (ss_cold, -40 °C,
1.08 V) to 9.90 mW (ff_hot, 85 °C, 1.32 V). Over the same points the
buffer's common output level is 0.28 V to 0.38 V, and the iref pin sits at
0.56 V to 0.94 V (model bench, steady-state transient).

6 Model, phase noise and figure of merit
========================================

6.1 Model
---------

The model (veslo/model.py) takes its parameters from block simulations that
its bench (bench/model, run by veslo/model_bench.py) makes at the same corner
and point. It gives the following.

- f0 = 1/(2π√(LC)), with C the tank's differential capacitance at mid code
  from a small-signal run of the whole IP with the pair's gates held at 0 V,
  and L from a small-signal run of the coil alone.
- The amplitude as the bias loop's fixed point, V0 = α(V0)·Idc(V0)·Rp. Rp is
  the tank's loss resistance from the same small-signal runs. The model
  scans V0 from 0.05 V to 1.25 V and takes the first point where α·Idc·Rp
  falls through V0, and fails where it finds none. At each V0 the gates
  swing by k·V0, with the gate coupling k from a run of the whole IP with
  the tank driven at the model's V0 and f0 and Vctrl held at the model's
  level. Vctrl is the level at which the replica's average current over the
  cycle, from a DC sweep of one pair unit over its gate, drain and source
  voltages, with its drains at the fold's level and its source through
  8·Rs, equals the replica current that the bias block holds. That current
  and the fold's level come from a run of veslo_bias alone, in which a
  swept current is drawn from its rep pin. Idc and α = I1/Idc are the
  pair's average current and differential fundamental over the cycle at
  that Vctrl, from the same unit sweep, with the drains swinging about vdd
  and the shared source node solved through Rs at each instant. The pair
  draws about 8.2 times the replica's current, because its drains swing
  while the replica's sit at the fold's level. A 150 ns steady-state
  transient of the whole IP is read only for the comparison and the power.
- The phase noise from Leeson's equation,
  L(Δf) = 10·log10((2·F·k·T/Psig)·(1 + (f0/(2·Q·Δf))²)), with
  Psig = V0²/(2·Rp) and Q = 2π·f0·C·Rp. F is the tank's whole noise
  current density over that of its loss alone, 4kT/Rp, from .noise of the
  whole IP with Vctrl held at the model's level, so that the gates sit at
  the midpoint of their swing. The .noise run uses the sparse solver, and the
  bench checks in each run that the kit's rppd and rsil resistors and the
  coil's loss resistors give their thermal noise.

The phase noise is an estimate. Leeson's equation with F from a single
operating point leaves out the cyclostationary noise of the class-C pair and
the flicker noise that is up-converted close to the carrier, and the coil is
a model.

The table below gives the parameters at each point, from the model bench of
the same run. model_agreement holds the amplitude error to 10 %. f0 comes out
about 2 % above the transistors' frequency (2.483 GHz against 2.433 GHz at
tt), because the pair's capacitance is taken with the pair off.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 8 7 8 7 10 10 10

   * - Corner and point
     - f0 (GHz)
     - C (pF)
     - Rp (Ω)
     - Q
     - Idc (mA)
     - α
     - V0, model (V)
     - V0, transistors (V)
     - Error (%)
   * - tt, 27 °C, 1.20 V
     - 2.483
     - 2.049
     - 270
     - 8.63
     - 4.14
     - 0.693
     - 0.775
     - 0.792
     - 2.1
   * - tt, -40 °C, 1.08 V
     - 2.483
     - 2.050
     - 273
     - 8.73
     - 4.00
     - 0.721
     - 0.788
     - 0.795
     - 0.9
   * - tt, -40 °C, 1.32 V
     - 2.489
     - 2.039
     - 282
     - 8.99
     - 3.98
     - 0.729
     - 0.819
     - 0.827
     - 1.0
   * - tt, 85 °C, 1.08 V
     - 2.477
     - 2.059
     - 255
     - 8.17
     - 4.22
     - 0.651
     - 0.701
     - 0.717
     - 2.3
   * - tt, 85 °C, 1.32 V
     - 2.483
     - 2.050
     - 268
     - 8.57
     - 4.28
     - 0.668
     - 0.766
     - 0.788
     - 2.7
   * - ss_cold, -40 °C, 1.08 V
     - 2.409
     - 2.177
     - 257
     - 8.47
     - 3.88
     - 0.706
     - 0.705
     - 0.717
     - 1.6
   * - ss_cold, -40 °C, 1.32 V
     - 2.414
     - 2.167
     - 270
     - 8.87
     - 3.91
     - 0.718
     - 0.758
     - 0.771
     - 1.8
   * - ss_cold, 85 °C, 1.08 V
     - 2.404
     - 2.186
     - 237
     - 7.81
     - 3.86
     - 0.616
     - 0.562
     - 0.575
     - 2.2
   * - ss_cold, 85 °C, 1.32 V
     - 2.408
     - 2.178
     - 254
     - 8.36
     - 4.17
     - 0.655
     - 0.693
     - 0.715
     - 3.1
   * - ff_hot, -40 °C, 1.08 V
     - 2.566
     - 1.919
     - 288
     - 8.91
     - 4.09
     - 0.733
     - 0.864
     - 0.863
     - 0.1
   * - ff_hot, -40 °C, 1.32 V
     - 2.573
     - 1.908
     - 294
     - 9.08
     - 4.06
     - 0.739
     - 0.883
     - 0.882
     - 0.1
   * - ff_hot, 85 °C, 1.08 V
     - 2.560
     - 1.928
     - 273
     - 8.46
     - 4.38
     - 0.667
     - 0.798
     - 0.812
     - 1.7
   * - ff_hot, 85 °C, 1.32 V
     - 2.567
     - 1.918
     - 282
     - 8.73
     - 4.39
     - 0.680
     - 0.843
     - 0.861
     - 2.0

6.2 Phase noise and figure of merit
-----------------------------------

The table below gives the noise factor, the phase noise at 1 MHz and the
figure of merit FoM = -L(1 MHz) + 20·log10(f0/1 MHz) - 10·log10(P/1 mW) at
each point, with P the whole IP's supply power in the same transient. Both L
and FoM are estimates from the model. pn_1m is -112 dBc/Hz or better at
every point, and pn_1m_stretch, -118 dBc/Hz at tt, is met.

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 16 14 16

   * - Corner and point
     - F
     - Psig (mW)
     - L(1 MHz) (dBc/Hz)
     - P (mW)
     - FoM (dB)
   * - tt, 27 °C, 1.20 V
     - 2.78
     - 1.11
     - -123.7
     - 8.52
     - 182.3
   * - tt, -40 °C, 1.08 V
     - 2.74
     - 1.14
     - -125.0
     - 7.34
     - 184.3
   * - tt, -40 °C, 1.32 V
     - 2.71
     - 1.19
     - -125.5
     - 9.08
     - 183.8
   * - tt, 85 °C, 1.08 V
     - 2.72
     - 0.96
     - -121.9
     - 7.78
     - 180.9
   * - tt, 85 °C, 1.32 V
     - 2.76
     - 1.10
     - -122.8
     - 9.71
     - 180.8
   * - ss_cold, -40 °C, 1.08 V
     - 2.72
     - 0.97
     - -124.4
     - 7.11
     - 183.5
   * - ss_cold, -40 °C, 1.32 V
     - 2.71
     - 1.06
     - -125.2
     - 8.90
     - 183.3
   * - ss_cold, 85 °C, 1.08 V
     - 2.57
     - 0.67
     - -120.4
     - 7.19
     - 179.5
   * - ss_cold, 85 °C, 1.32 V
     - 2.68
     - 0.95
     - -122.4
     - 9.47
     - 180.2
   * - ff_hot, -40 °C, 1.08 V
     - 2.74
     - 1.30
     - -125.5
     - 7.53
     - 184.9
   * - ff_hot, -40 °C, 1.32 V
     - 2.70
     - 1.32
     - -125.8
     - 9.26
     - 184.3
   * - ff_hot, 85 °C, 1.08 V
     - 2.83
     - 1.17
     - -122.6
     - 8.06
     - 181.7
   * - ff_hot, 85 °C, 1.32 V
     - 2.83
     - 1.26
     - -123.2
     - 9.96
     - 181.4

7 Current with en low and area
==============================

With en low the clamps hold the gates and Vctrl at vss, the reference
branch is off and only leakage flows. The table below gives the supply
current from the idle bench (bench/idle.sp), a 200 ns transient with en low
throughout, the code inputs at mid code and the reference sink connected,
at 1.32 V. The bench refuses a run whose current still moves by more than
2 % over its last 50 ns. The row idle_current, the IP's own, holds it to
50 µA.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - -40 °C
     - 85 °C
   * - tt
     - 0.060 µA
     - 9.26 µA
   * - ss_cold
     - 0.014 µA
     - 2.86 µA
   * - ff_hot
     - 0.263 µA
     - 23.4 µA

The drawn core is three leaves, each judged on its own layout with zero DRC
errors and an LVS match in its own configuration. The table below gives
their areas from the layout (`signoff run` on each configuration, recorded
in runs/2026-12-22-model/drawn.txt). The leaves are not yet placed
together, so the core's area is given as their sum, 101,047 µm², without
the wiring between them. The buffer is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Area (µm²)
     - Row of its own, over tt, ss_cold and ff_hot
   * - veslo_pair
     - 16,963
     - replica_ratio 8.04 to 8.12 (limit 7.8 to 8.2), 67 devices match
   * - veslo_bias
     - 61,359
     - copy_ratio 1.355 to 1.579 (limit 1.28 to 1.62), 32 devices match
   * - veslo_bank
     - 22,725
     - bank_msb_ratio 3.12 to 3.47 (limit 3.1 or more), 73 devices match

8 Curves
========

Each curve below is drawn by a committed script from the recorded results
of the run named in section 5 (`make plots`). Frequency against code is
measured at codes 0, 16 and 31 and joined by straight lines.

.. image:: plots/frequency_code.png
   :alt: frequency at codes 0, 16 and 31 at the three corners

.. image:: plots/amplitude_supply_temperature.png
   :alt: tank amplitude at mid code against temperature at 1.08 V and 1.32 V

.. image:: plots/startup_tt.png
   :alt: start-up from en at tt, tank voltage, cycle amplitude, Vctrl and en

.. image:: plots/phase_noise.png
   :alt: phase noise estimate against offset at tt and at the highest point

The drawn cells are shown below, from their GDS (`make layout-plots`).

.. image:: plots/layout_veslo_pair.png
   :alt: veslo_pair layout

.. image:: plots/layout_veslo_bias.png
   :alt: veslo_bias layout

.. image:: plots/layout_veslo_bank.png
   :alt: veslo_bank layout

9 Exceptions
============

The IP does not yet meet its specification in full. The items below are
missed, not built or estimated. Each missed row stands in signoff/pending,
or is printed as a missed stretch row by every signoff run.

- The tank amplitude at mid code (amp_mid) spreads from 0.561 V at ss_cold,
  85 °C, 1.08 V to 0.873 V at ff_hot, -40 °C, 1.32 V, wider than its window
  of 0.6375 V to 0.8625 V. At tt it holds 0.705 V to 0.814 V over supply and
  temperature. Three recorded attempts did not close it (design note on the
  amplitude window).
- The buffer output (buf_out) is 379.8 mV at ss_cold, 85 °C, 1.08 V against
  400 mV, because it follows the short tank amplitude there.
- Supply pushing (pushing, stretch) is 37.6 MHz/V to 47.0 MHz/V against
  15 MHz/V.
- The tank peaks above the model card's 1.6 V rating of hv drain and source
  to bulk. The least margin (stress_hv_card, the IP's own stretch row) is
  -0.312 V at ff_hot, -40 °C, 1.32 V, and the margin is negative at every
  corner at 1.32 V. The locked stress_hv row holds these junctions to 3.0 V,
  which rests on the kit's own 3.3 V I/O cells, whose sg13_hv drains sit on
  the pad over grounded substrate, and on the process's junction breakdown
  of 12 V (Veslo architecture, section 4.4). At 1.08 V the margin is still
  negative at ff_hot, -40 °C (-0.051 V, osc bench).
- The whole-IP rows simulate the pair's extracted layout, but the bias block
  and the bank as schematics, the bank with the tank wiring of its layout as
  an estimated load. With their extracted netlists a hold run timed out at
  30 minutes. Both are judged on their own layouts in their own
  configurations.
- The leaves are not placed together, the buffer is not drawn, and the IP has
  no top-level layout.
- The phase noise is an estimate from the model (section 6). The model's f0
  is about 2 % above the transistors' frequency, because the pair's
  capacitance is taken with the pair off.

The crossed corners (ss with cap bcs, ff with cap wcs, ff at 85 °C and
1.08 V), the kick halved and doubled, and codes 0 and 31 from en were run
once outside CI with `make crossings` (runs/2026-12-22-crossings). Every run
started and settled.
