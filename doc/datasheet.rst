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

- 2.15 GHz to 2.79 GHz over code and corners, with 2.31 GHz to 2.67 GHz
  covered at every corner.
- Tank amplitude of 0.652 V to 0.847 V peak differential over corners,
  supply and temperature, 0.765 V at typical.
- Phase noise of -123.2 dBc/Hz at 1 MHz at typical, an estimate from the
  model, and -121.3 dBc/Hz or better over corners, supply and temperature.
- 8.04 mW at typical from one supply of 1.08 V to 1.32 V.
- Start-up within 160 ns of en at every corner, supply and temperature.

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
       Vctrl with Cb of 3.75 pF and RZ of 7.5 kΩ as its Miller capacitor,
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
     - high enables the IP; low stops the core, the bias block and the
       buffer (section 7)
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
     - 0.29 V
     - 0.39 V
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
`signoff run signoff/veslo.toml` as run by .ci/run on a clean clone on
2026-12-23, recorded in runs/2026-12-23-ci. The source column says whether a
figure comes from the transistors of the extracted core, the pair, the bias
block and the bank from their extracted layouts and the buffer from its
schematic (extracted, run of 2026-12-23), or from the model.
Section 9 lists the rows that are missed and the items that are open.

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
     - 2.430 GHz
     - 2.430 GHz
     - 2.430 GHz
     - 2.38 GHz to 2.50 GHz
     - extracted, run of 2026-12-23
   * - Frequency, mid code (f_mid)
     - 3 corners
     - 2.359 GHz
     - 2.430 GHz
     - 2.507 GHz
     - 2.28 GHz to 2.60 GHz
     - extracted, run of 2026-12-23
   * - Frequency, code 0 (band_high)
     - 3 corners
     - 2.670 GHz
     - 2.731 GHz
     - 2.793 GHz
     - 2.52 GHz or more
     - extracted, run of 2026-12-23
   * - Frequency, code 31 (band_low)
     - 3 corners
     - 2.149 GHz
     - 2.224 GHz
     - 2.308 GHz
     - 2.36 GHz or less
     - extracted, run of 2026-12-23
   * - Phase noise at 1 MHz, mid code (pn_1m)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - -125.3 dBc/Hz
     - -123.2 dBc/Hz
     - -121.3 dBc/Hz
     - -112 dBc/Hz or less
     - model on the extracted core, estimate
   * - Phase noise at 1 MHz, stretch (pn_1m_stretch)
     - tt
     - -123.2 dBc/Hz
     - -123.2 dBc/Hz
     - -123.2 dBc/Hz
     - -118 dBc/Hz or less
     - model on the extracted core, estimate
   * - Model amplitude error (model_agreement)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 1.6 %
     - 4.7 %
     - 8.3 %
     - 10 % or less
     - model against the extracted core
   * - Tank amplitude, peak differential, mid code (amp_mid)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 0.652 V
     - 0.765 V
     - 0.847 V
     - 0.6375 V to 0.8625 V
     - extracted, run of 2026-12-23
   * - Tank amplitude with mismatch (amp_mid_mismatch)
     - tt, 10 fixed seeds
     - 0.741 V
     - 0.760 V (mean)
     - 0.779 V
     - 0.6375 V to 0.8625 V
     - extracted, run of 2026-12-23
   * - Overshoot after a +10 % Iref step (loop_step)
     - 3 corners
     - 2.00 %
     - 8.04 %
     - 14.42 %
     - 20 % or less
     - extracted, run of 2026-12-23
   * - Start-up time from en (t_start)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 67.4 ns
     - 92.8 ns
     - 159.7 ns
     - 200 ns or less
     - extracted, run of 2026-12-23
   * - Least sg13_lv margin to 1.6 V (stress_lv)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - 0.206 V
     -
     - 0.229 V
     - 0 V or more
     - extracted, run of 2026-12-23
   * - Least sg13_hv margin to 3.0 V (stress_hv)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - 1.089 V
     -
     - 1.354 V
     - 0 V or more
     - extracted, run of 2026-12-23
   * - Least sg13_hv drain and source to bulk margin to 1.6 V (stress_hv_card, own stretch)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - -0.311 V
     -
     - -0.046 V
     - 0 V or more
     - extracted, run of 2026-12-23, missed
   * - Buffer output, peak differential, 30 fF per side (buf_out)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 455.6 mV
     - 516.8 mV
     - 530.1 mV
     - 400 mV or more
     - extracted, run of 2026-12-23
   * - Supply power, steady oscillation (power)
     - tt
     - 8.04 mW
     - 8.04 mW
     - 8.04 mW
     - 11 mW or less
     - extracted, run of 2026-12-23
   * - Supply pushing, mid code, vdd ± 50 mV (pushing, stretch)
     - 3 corners
     - 27.5 MHz/V
     - 27.5 MHz/V
     - 35.8 MHz/V
     - 15 MHz/V or less
     - extracted, run of 2026-12-23, missed
   * - Supply current with en low (idle_current, own)
     - 3 corners, 1.32 V, -40 °C and 85 °C
     - 5.9 µA
     -
     - 12.3 µA
     - 50 µA or less
     - extracted, run of 2026-12-23

The typical figures of amp_mid, t_start and buf_out come from the osc run at
tt, 1.20 V and 27 °C, which the rows themselves do not name. The amplitude
keeps 2.3 % of margin to the window at its low end and 1.9 % at its high end.
The osc runs at the other rows' points give more figures for the
integrator. Over every corner, supply and temperature point the mid-code
frequency runs from 2.350 GHz (ss_cold, 85 °C, 1.08 V) to 2.513 GHz (ff_hot,
-40 °C, 1.32 V), and the supply power from 6.90 mW (ss_cold, -40 °C,
1.08 V) to 9.24 mW (ff_hot, 85 °C, 1.32 V). Over the same points the
buffer's common output level is 0.29 V to 0.39 V, and the iref pin sits at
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
  while the replica's sit at the fold's level. A 200 ns steady-state
  transient of the whole IP, started with Vctrl at the model's level, is
  read only for the comparison and the power.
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
the same run, with k the gate coupling and Vctrl the model's own level.
model_agreement holds the amplitude error to 10 %. The transistors' amplitude
here is that of the model bench's 150 ns steady-state transient, which still
moves by -1.2 % to +2.4 % over its last 20 ns, the most at ff_hot, -40 °C,
1.32 V where the core rings, and so reads 1.5 % to 6.4 % above the osc
bench's 400 ns run at the same point (section 9). Against the osc bench's
amplitude, which no row compares, the model's V0 lies within 0.4 % to 3.2 %.
f0 comes out about 2 % above the transistors' frequency (2.485 GHz against
2.430 GHz at tt), because the pair's capacitance is taken with the pair off.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 7 7 7 8 8 7 9 9 8

   * - Corner and point
     - f0 (GHz)
     - C (pF)
     - Rp (Ω)
     - Q
     - k
     - Vctrl (V)
     - Idc (mA)
     - α
     - V0, model (V)
     - V0, transistors (V)
     - Error (%)
   * - tt, 27 °C, 1.20 V
     - 2.485
     - 2.046
     - 261
     - 8.34
     - 0.316
     - 0.832
     - 4.21
     - 0.681
     - 0.748
     - 0.785
     - 4.7
   * - tt, -40 °C, 1.08 V
     - 2.484
     - 2.047
     - 268
     - 8.56
     - 0.318
     - 0.802
     - 4.10
     - 0.716
     - 0.786
     - 0.814
     - 3.5
   * - tt, -40 °C, 1.32 V
     - 2.490
     - 2.037
     - 269
     - 8.56
     - 0.319
     - 0.793
     - 3.99
     - 0.717
     - 0.768
     - 0.799
     - 3.9
   * - tt, 85 °C, 1.08 V
     - 2.479
     - 2.057
     - 254
     - 8.13
     - 0.312
     - 0.871
     - 4.39
     - 0.646
     - 0.719
     - 0.759
     - 5.3
   * - tt, 85 °C, 1.32 V
     - 2.485
     - 2.046
     - 254
     - 8.13
     - 0.314
     - 0.860
     - 4.32
     - 0.647
     - 0.710
     - 0.751
     - 5.4
   * - ss_cold, -40 °C, 1.08 V
     - 2.412
     - 2.171
     - 249
     - 8.21
     - 0.331
     - 0.900
     - 4.09
     - 0.700
     - 0.714
     - 0.751
     - 5.0
   * - ss_cold, -40 °C, 1.32 V
     - 2.417
     - 2.162
     - 253
     - 8.30
     - 0.332
     - 0.888
     - 3.97
     - 0.702
     - 0.704
     - 0.740
     - 4.8
   * - ss_cold, 85 °C, 1.08 V
     - 2.407
     - 2.181
     - 236
     - 7.78
     - 0.325
     - 0.975
     - 4.32
     - 0.626
     - 0.639
     - 0.696
     - 8.3
   * - ss_cold, 85 °C, 1.32 V
     - 2.412
     - 2.171
     - 238
     - 7.82
     - 0.327
     - 0.963
     - 4.27
     - 0.629
     - 0.638
     - 0.681
     - 6.3
   * - ff_hot, -40 °C, 1.08 V
     - 2.566
     - 1.920
     - 283
     - 8.77
     - 0.303
     - 0.707
     - 4.11
     - 0.730
     - 0.850
     - 0.863
     - 1.6
   * - ff_hot, -40 °C, 1.32 V
     - 2.573
     - 1.909
     - 284
     - 8.77
     - 0.304
     - 0.698
     - 4.01
     - 0.731
     - 0.833
     - 0.878
     - 5.1
   * - ff_hot, 85 °C, 1.08 V
     - 2.560
     - 1.929
     - 271
     - 8.40
     - 0.297
     - 0.767
     - 4.43
     - 0.660
     - 0.792
     - 0.822
     - 3.7
   * - ff_hot, 85 °C, 1.32 V
     - 2.567
     - 1.918
     - 271
     - 8.39
     - 0.299
     - 0.756
     - 4.37
     - 0.662
     - 0.785
     - 0.818
     - 4.0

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
     - 2.81
     - 1.07
     - -123.2
     - 8.16
     - 182.0
   * - tt, -40 °C, 1.08 V
     - 2.77
     - 1.15
     - -124.9
     - 7.13
     - 184.2
   * - tt, -40 °C, 1.32 V
     - 2.75
     - 1.10
     - -124.7
     - 8.67
     - 183.2
   * - tt, 85 °C, 1.08 V
     - 2.78
     - 1.02
     - -122.0
     - 7.58
     - 181.1
   * - tt, 85 °C, 1.32 V
     - 2.76
     - 0.99
     - -121.9
     - 9.22
     - 180.2
   * - ss_cold, -40 °C, 1.08 V
     - 2.77
     - 1.02
     - -124.2
     - 7.09
     - 183.4
   * - ss_cold, -40 °C, 1.32 V
     - 2.75
     - 0.98
     - -124.2
     - 8.60
     - 182.5
   * - ss_cold, 85 °C, 1.08 V
     - 2.68
     - 0.86
     - -121.3
     - 7.54
     - 180.2
   * - ss_cold, 85 °C, 1.32 V
     - 2.67
     - 0.86
     - -121.3
     - 9.12
     - 179.4
   * - ff_hot, -40 °C, 1.08 V
     - 2.75
     - 1.27
     - -125.3
     - 7.16
     - 184.9
   * - ff_hot, -40 °C, 1.32 V
     - 2.72
     - 1.22
     - -125.1
     - 8.93
     - 183.8
   * - ff_hot, 85 °C, 1.08 V
     - 2.86
     - 1.16
     - -122.5
     - 7.64
     - 181.8
   * - ff_hot, 85 °C, 1.32 V
     - 2.84
     - 1.14
     - -122.4
     - 9.32
     - 180.9

7 Current with en low and area
==============================

With en low the clamps hold the gates and Vctrl at vss, and the reference
branch, the bias block and the buffer are off. The bank's gate-supply
regulator has no enable input and keeps running, and it draws 5.4 µA to
7.1 µA of the current below (DC runs of the bank alone, design note on the
bank loss against supply). The table below gives the supply current from the
idle bench (bench/idle.sp), a 200 ns transient with en low throughout, the
code inputs at mid code and the reference sink connected, at 1.32 V. The
bench refuses a run whose current still moves by more than 2 % over its last
50 ns. The row idle_current, the IP's own, holds it to 50 µA.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - -40 °C
     - 85 °C
   * - tt
     - 6.46 µA
     - 8.21 µA
   * - ss_cold
     - 5.93 µA
     - 6.21 µA
   * - ff_hot
     - 7.11 µA
     - 12.3 µA

The drawn core is three leaves, each judged on its own layout with zero DRC
errors and an LVS match in its own configuration. The table below gives
their areas from the layout (`signoff run` on each configuration in the same
CI run, recorded in runs/2026-12-23-ci/drawn.txt). The leaves are not yet
placed together, so the core's area is given as their sum, 86,278 µm²,
without the wiring between them. The buffer is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Area (µm²)
     - Rows of its own, over tt, ss_cold and ff_hot
   * - veslo_pair
     - 16,963
     - replica_ratio 8.04 to 8.12 (limit 7.8 to 8.2), 67 devices match
   * - veslo_bias
     - 42,472
     - copy_ratio 1.314 to 1.435 (limit 1.29 to 1.50), copy_headroom
       0.057 V at ss_cold and 85 °C (limit 0.15 V or less), 42 devices
       match
   * - veslo_bank
     - 26,843
     - bank_msb_ratio 3.18 to 3.51 (limit 3.1 or more), 92 devices match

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
missed, open, not built or estimated. Each stands in signoff/pending, or is
printed as a missed stretch row by every signoff run.

- The amplitude is read before it has fully settled at two ends of the
  grid. At ff_hot and -40 °C the extracted core rings with a period of
  17.8 ns and a decay of about 130 ns, so the last 30 ns of the osc run at
  1.32 V hold cycles from 0.815 V to 0.842 V and t_start reaches 159.7 ns
  (design note on the envelope ringing). At the slow and hot end the loop's
  slow mode, near RZ·Cb, still lifts the envelope at 400 ns: run to 1.2 µs
  at ss_cold, 85 °C, 1.08 V on the schematics of the bias block and the
  bank, it rose from 0.6563 V at 400 ns to 0.6647 V. The model bench's
  150 ns transient reads up to 6.4 % above the osc bench, which is most of
  model_agreement's 8.3 % at ss_cold, 85 °C, 1.08 V.
- amp_mid keeps 2.3 % of margin at its low end and 1.9 % at its high end,
  where 3 % was aimed at. Three recorded attempts at centring are in the
  design note on the amplitude window.
- The bank's gate-supply regulator is a feedback loop with its own
  start-up, and it runs only in a design deck outside CI. Its start from a
  supply ramp and its settling after supply and code steps have no bench or
  row yet. It has no enable input (section 7).
- Supply pushing (pushing, stretch) is 27.5 MHz/V to 35.8 MHz/V against
  15 MHz/V.
- The tank peaks above the model card's 1.6 V rating of hv drain and source
  to bulk. The least margin (stress_hv_card, the IP's own stretch row) is
  -0.311 V at ff_hot, -40 °C, 1.32 V, and the margin is negative at every
  corner at 1.32 V. The locked stress_hv row holds these junctions to 3.0 V,
  which rests on the kit's own 3.3 V I/O cells, whose sg13_hv drains sit on
  the pad over grounded substrate, and on the process's junction breakdown
  of 12 V (Veslo architecture, section 4.4). At 1.08 V the margin is still
  negative at ff_hot and tt, -40 °C (-0.066 V and -0.007 V, osc bench).
- The leaves are not placed together, the buffer is not drawn, and the IP has
  no top-level layout.
- The phase noise is an estimate from the model (section 6). The model's f0
  is about 2 % above the transistors' frequency, because the pair's
  capacitance is taken with the pair off.

The crossed corners (ss with cap bcs, ff with cap wcs, ff at 85 °C and
1.08 V), the kick halved and doubled, and codes 0 and 31 from en were run
once outside CI with `make crossings` on the same sources and extracted
netlists as the CI run (runs/2026-12-23-crossings-extracted). Every run
started, and every figure of a row that gates lies inside its limit. The hv
junction margin against 1.6 V, the stretch row's, is -0.113 V at ff with cap
wcs. The amplitude there runs from 0.729 V (ff, cap wcs) to 0.812 V (ff,
85 °C, 1.08 V), code 31 reaches 2.313 GHz at ss with cap bcs against the
2.36 GHz of band_low, and the kick halved and doubled moves t_start by less
than 1 ns.
