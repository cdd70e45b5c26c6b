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
- Tank amplitude of 0.656 V to 0.837 V peak differential over corners,
  supply and temperature, 0.759 V at typical.
- Phase noise of -123.1 dBc/Hz at 1 MHz at typical and -121.2 dBc/Hz or
  better over corners, supply and temperature, the model's estimate of the
  white noise of the tank and core only. The frequency modulation from the
  low-frequency noise of the bias loop, the reference current and the gate
  supply is not computed (section 6.1).
- 8.21 mW at typical from one supply of 1.08 V to 1.32 V.
- Start-up within 63 ns of en at every corner, supply and temperature, with
  en raised after vdd (section 4).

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
     - Iref diode and its NMOS copy of 1.35 (a quarter of it rising with
       temperature), replica fold into a summing node sum, gain stage MA
       of 18 µm by 1 µm at 281 µA driving Vctrl, with RZ of 7.5 kΩ from
       sum to cbt and Cb of 3.75 pF from cbt to Vctrl as its Miller
       network (RZ·Cb of 28 ns), start-up charge, clamps, buffer bias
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
     - high enables the IP, raised once vdd is up (section 4); low stops
       the core, the bias block and the buffer (section 7)
   * - code0 to code4
     - input
     - 0 V
     - vdd
     - bank code, static while the IP runs, code0 the LSB; 0 sets every bit
       off (highest frequency), 16 is mid code
   * - iref
     - input
     - 0.54 V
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
     - sink with 0.1 V of compliance and 1 MΩ of output resistance. Its
       noise at low frequency reaches the output as phase noise.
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
   * - Power-up order
     - en 2 µs or more after vdd
     - en is raised once vdd has been inside its range for the gate
       supply's start time, 2 µs for supply ramps of up to 10 µs
       (gate_supply_start). t_start and the other figures hold from en in
       this order. With en raised while vdd ramps, the start takes longer
       than 200 ns (331.9 ns at ss_cold, 85 °C, 1.08 V for a 20 ns ramp,
       runs/2026-12-23-conditions).

5 Electrical characteristics
============================

The table below gives every row of the specification and the IP's own rows.
Minimum and maximum are taken over the three corners and over the supply and
temperature points that the row names, and for amp_mid_mismatch over the ten
mismatch samples. Typical is tt at 1.20 V and 27 °C. Every figure comes from
`signoff run signoff/veslo.toml` as run by .ci/run on a clean clone on
2026-12-23, recorded in runs/2026-12-23-settled-ci. The source column says
whether a figure comes from the transistors of the extracted core, the pair,
the bias block and the bank from their extracted layouts and the buffer from
its schematic (extracted, run of 2026-12-23), from the extracted bank alone
(extracted bank, run of 2026-12-23), or from the model.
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
     - 2.429 GHz
     - 2.429 GHz
     - 2.429 GHz
     - 2.38 GHz to 2.50 GHz
     - extracted, run of 2026-12-23
   * - Frequency, mid code (f_mid)
     - 3 corners
     - 2.359 GHz
     - 2.429 GHz
     - 2.506 GHz
     - 2.28 GHz to 2.60 GHz
     - extracted, run of 2026-12-23
   * - Frequency, code 0 (band_high)
     - 3 corners
     - 2.673 GHz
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
     - -125.2 dBc/Hz
     - -123.1 dBc/Hz
     - -121.2 dBc/Hz
     - -112 dBc/Hz or less
     - model on the extracted core, estimate
   * - Phase noise at 1 MHz, stretch (pn_1m_stretch)
     - tt
     - -123.1 dBc/Hz
     - -123.1 dBc/Hz
     - -123.1 dBc/Hz
     - -118 dBc/Hz or less
     - model on the extracted core, estimate
   * - Model amplitude error (model_agreement)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 0.3 %
     - 2.8 %
     - 4.4 %
     - 10 % or less
     - model against the extracted core
   * - Tank amplitude, peak differential, mid code (amp_mid)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 0.656 V
     - 0.759 V
     - 0.837 V
     - 0.6375 V to 0.8625 V
     - extracted, run of 2026-12-23
   * - Tank amplitude with mismatch (amp_mid_mismatch)
     - tt, 10 fixed seeds
     - 0.745 V
     - 0.758 V (mean)
     - 0.771 V
     - 0.6375 V to 0.8625 V
     - extracted, run of 2026-12-23
   * - Overshoot after a +10 % Iref step (loop_step)
     - 3 corners
     - 4.66 %
     - 7.86 %
     - 7.86 %
     - 20 % or less
     - extracted, run of 2026-12-23
   * - Start-up time from en (t_start)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 36.5 ns
     - 34.9 ns
     - 62.0 ns
     - 200 ns or less
     - extracted, run of 2026-12-23
   * - Least sg13_lv margin to 1.6 V (stress_lv)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - 0.206 V
     -
     - 0.228 V
     - 0 V or more
     - extracted, run of 2026-12-23
   * - Least sg13_hv margin to 3.0 V (stress_hv)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - 1.016 V
     -
     - 1.280 V
     - 0 V or more
     - extracted, run of 2026-12-23
   * - Least sg13_hv drain and source to bulk margin to 1.6 V (stress_hv_card, own stretch)
     - 3 corners, 1.32 V, -40 °C and 85 °C, start-up included
     - -0.384 V
     -
     - -0.120 V
     - 0 V or more
     - extracted, run of 2026-12-23, missed
   * - Buffer output, peak differential, 30 fF per side (buf_out)
     - mid code, 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 458.3 mV
     - 514.2 mV
     - 533.5 mV
     - 400 mV or more
     - extracted, run of 2026-12-23
   * - Supply power, steady oscillation (power)
     - tt
     - 8.21 mW
     - 8.21 mW
     - 8.21 mW
     - 11 mW or less
     - extracted, run of 2026-12-23
   * - Supply pushing, mid code, vdd ± 50 mV (pushing, stretch)
     - 3 corners
     - 27.3 MHz/V
     - 27.3 MHz/V
     - 34.9 MHz/V
     - 15 MHz/V or less
     - extracted, run of 2026-12-23, missed
   * - Supply current with en low (idle_current, own)
     - 3 corners, 1.32 V, -40 °C and 85 °C
     - 5.93 µA
     -
     - 12.35 µA
     - 50 µA or less
     - extracted, run of 2026-12-23
   * - Gate supply start from a 10 µs vdd ramp (gate_supply_start, own)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 0 ns
     -
     - 1633 ns
     - 2000 ns or less
     - extracted bank, run of 2026-12-23
   * - Gate supply overshoot at code 31 (gate_supply_overshoot, own)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 0.5 mV
     -
     - 77.1 mV
     - 40 mV or less
     - extracted bank, run of 2026-12-23, missed
   * - Gate supply settling after supply and code edges (gate_supply_settle, own)
     - 3 corners, 1.08 V and 1.32 V, -40 °C and 85 °C
     - 0 ns
     -
     - 680 ns
     - 1000 ns or less
     - extracted bank, run of 2026-12-23

At code 31, at 85 °C and 1.08 V, the buffer output fails 400 mV at ss_cold
(337.3 mV at 2.141 GHz) and at tt (395.9 mV at 2.218 GHz), at frequencies
below the band (osc runs at code 31 outside CI, runs/2026-12-23-conditions).

The typical figures of amp_mid, t_start and buf_out come from the osc run at
tt, 1.20 V and 27 °C, which the rows themselves do not name. The amplitude
keeps 2.9 % of margin to the window at its low end and 2.95 % at its high
end. The osc runs at the other rows' points give more figures for the
integrator. Over every corner, supply and temperature point the mid-code
frequency runs from 2.350 GHz (ss_cold, 85 °C, 1.08 V) to 2.513 GHz (ff_hot,
-40 °C, 1.32 V), and the supply power from 7.10 mW (ss_cold, -40 °C,
1.08 V) to 9.41 mW (ff_hot, 85 °C, 1.32 V). Over the same points the
buffer's common output level is 0.29 V to 0.39 V, and the iref pin sits at
0.54 V to 0.94 V (model bench, steady-state transient).

The osc run is a 350 ns transient with en raised at 5 ns, and the step run
one of 390 ns with the Iref step at 250 ns. Each cycle's crest and trough are read at the
vertex of a parabola through the extreme sample and its two neighbours. A
run gives no figure unless the envelope's creep over its last 50 ns, the
spread of its 8-cycle running mean over the mean amplitude, is 0.1 % or
less. Over the osc runs of the grid and at typical, the tank creeps by
0.0013 % to 0.018 % and the buffer output by 0.0014 % to 0.017 %. The
least and greatest cycle amplitude over the last 30 ns then agree to
0.15 mV or better at every point.

The gate_supply rows come from a bench of the bank alone, from its
extracted layout, with its tank pins held at vdd. vdd ramps from 0 V in
10 µs at code 0 and then steps to the other end of the supply range and back
with edges of 1 µs. The code rises from 0 to 31, the supply steps again at
code 31, and the code falls back to 0, with each state held for 5 µs. The
start is counted from vdd at 90 % of its level, the settling from the end of
each edge, both until gate_supply stays within 10 mV of its final level. The
overshoot is the peak of gate_supply above its final level at code 31.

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
  transient of the whole IP is read only for the comparison and the power.
  It starts at the model's operating point, with Vctrl at the model's level
  and sum and cbt at the level that the bias block alone gives at that
  Vctrl, and a kick of 0.2 ns sized by the model's amplitude sets the tank
  going at once.
- The phase noise from Leeson's equation,
  L(Δf) = 10·log10((2·F·k·T/Psig)·(1 + (f0/(2·Q·Δf))²)), with
  Psig = V0²/(2·Rp) and Q = 2π·f0·C·Rp. F is the tank's whole noise
  current density over that of its loss alone, 4kT/Rp, from .noise of the
  whole IP with Vctrl held at the model's level, so that the gates sit at
  the midpoint of their swing. The .noise run uses the sparse solver, and the
  bench checks in each run that the kit's rppd and rsil resistors and the
  coil's loss resistors give their thermal noise.

The phase noise is an estimate of the white noise of the tank and the core
only, and is not the IP's whole phase noise. It leaves out the frequency
modulation from the low-frequency noise of the bias loop, of the reference
current and of the gate supply, which is not computed. Within the bias
loop's bandwidth the noise at its summing node and that of Iref move the
pair's current and with it the amplitude, which moves the frequency as
supply pushing does, and the gate supply's noise moves the bank's
capacitance. Leeson's equation with F from a single operating point also
leaves out the cyclostationary noise of the class-C pair and the flicker
noise that is up-converted close to the carrier, and the coil is a model.

The table below gives the parameters at each point, from the model bench of
the same run, with k the gate coupling and Vctrl the model's own level.
model_agreement holds the amplitude error to 10 %. The transistors' amplitude
here is that of the model bench's 200 ns steady-state transient, which
creeps by 0.0015 % to 0.016 % over its last 50 ns and reads within 0.01 % of
the osc bench's amplitude at the same point. The model's V0 lies below the
transistors' at every point but ff_hot at -40 °C. f0 comes out about 2 %
above the transistors' frequency (2.485 GHz against 2.429 GHz at tt),
because the pair's capacitance is taken with the pair off.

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
     - 0.831
     - 4.16
     - 0.680
     - 0.738
     - 0.759
     - 2.8
   * - tt, -40 °C, 1.08 V
     - 2.484
     - 2.047
     - 268
     - 8.56
     - 0.318
     - 0.801
     - 4.06
     - 0.716
     - 0.778
     - 0.786
     - 1.0
   * - tt, -40 °C, 1.32 V
     - 2.490
     - 2.037
     - 269
     - 8.56
     - 0.319
     - 0.792
     - 3.95
     - 0.716
     - 0.760
     - 0.769
     - 1.1
   * - tt, 85 °C, 1.08 V
     - 2.479
     - 2.057
     - 254
     - 8.13
     - 0.312
     - 0.868
     - 4.33
     - 0.644
     - 0.707
     - 0.732
     - 3.4
   * - tt, 85 °C, 1.32 V
     - 2.485
     - 2.046
     - 254
     - 8.13
     - 0.314
     - 0.857
     - 4.26
     - 0.645
     - 0.699
     - 0.726
     - 3.8
   * - ss_cold, -40 °C, 1.08 V
     - 2.412
     - 2.171
     - 249
     - 8.21
     - 0.330
     - 0.900
     - 4.06
     - 0.699
     - 0.708
     - 0.723
     - 2.1
   * - ss_cold, -40 °C, 1.32 V
     - 2.417
     - 2.162
     - 253
     - 8.30
     - 0.332
     - 0.888
     - 3.94
     - 0.701
     - 0.698
     - 0.714
     - 2.2
   * - ss_cold, 85 °C, 1.08 V
     - 2.407
     - 2.181
     - 236
     - 7.78
     - 0.325
     - 0.972
     - 4.27
     - 0.624
     - 0.629
     - 0.656
     - 4.1
   * - ss_cold, 85 °C, 1.32 V
     - 2.412
     - 2.171
     - 238
     - 7.82
     - 0.326
     - 0.961
     - 4.21
     - 0.627
     - 0.628
     - 0.657
     - 4.4
   * - ff_hot, -40 °C, 1.08 V
     - 2.566
     - 1.920
     - 283
     - 8.77
     - 0.302
     - 0.706
     - 4.07
     - 0.729
     - 0.840
     - 0.837
     - 0.4
   * - ff_hot, -40 °C, 1.32 V
     - 2.573
     - 1.909
     - 284
     - 8.77
     - 0.304
     - 0.698
     - 3.97
     - 0.730
     - 0.823
     - 0.821
     - 0.3
   * - ff_hot, 85 °C, 1.08 V
     - 2.560
     - 1.929
     - 271
     - 8.40
     - 0.297
     - 0.765
     - 4.37
     - 0.658
     - 0.778
     - 0.798
     - 2.6
   * - ff_hot, 85 °C, 1.32 V
     - 2.567
     - 1.918
     - 271
     - 8.39
     - 0.298
     - 0.754
     - 4.31
     - 0.660
     - 0.772
     - 0.794
     - 2.8

6.2 Phase noise and figure of merit
-----------------------------------

The table below gives the noise factor, the phase noise at 1 MHz and the
figure of merit FoM = -L(1 MHz) + 20·log10(f0/1 MHz) - 10·log10(P/1 mW) at
each point, with P the whole IP's supply power in the same transient. Both L
and FoM are estimates from the model, with what they leave out given in
section 6.1. pn_1m is -112 dBc/Hz or better at every point, and
pn_1m_stretch, -118 dBc/Hz at tt, is met.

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
     - 2.80
     - 1.04
     - -123.1
     - 8.21
     - 181.8
   * - tt, -40 °C, 1.08 V
     - 2.77
     - 1.13
     - -124.8
     - 7.16
     - 184.1
   * - tt, -40 °C, 1.32 V
     - 2.74
     - 1.08
     - -124.6
     - 8.70
     - 183.1
   * - tt, 85 °C, 1.08 V
     - 2.77
     - 0.98
     - -121.9
     - 7.61
     - 181.0
   * - tt, 85 °C, 1.32 V
     - 2.75
     - 0.96
     - -121.8
     - 9.29
     - 180.0
   * - ss_cold, -40 °C, 1.08 V
     - 2.77
     - 1.00
     - -124.2
     - 7.10
     - 183.3
   * - ss_cold, -40 °C, 1.32 V
     - 2.74
     - 0.96
     - -124.1
     - 8.64
     - 182.4
   * - ss_cold, 85 °C, 1.08 V
     - 2.67
     - 0.84
     - -121.2
     - 7.46
     - 180.1
   * - ss_cold, 85 °C, 1.32 V
     - 2.66
     - 0.83
     - -121.2
     - 9.18
     - 179.2
   * - ff_hot, -40 °C, 1.08 V
     - 2.75
     - 1.25
     - -125.2
     - 7.21
     - 184.8
   * - ff_hot, -40 °C, 1.32 V
     - 2.72
     - 1.19
     - -125.0
     - 8.77
     - 183.8
   * - ff_hot, 85 °C, 1.08 V
     - 2.85
     - 1.12
     - -122.3
     - 7.70
     - 181.6
   * - ff_hot, 85 °C, 1.32 V
     - 2.83
     - 1.10
     - -122.2
     - 9.41
     - 180.7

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
     - 8.23 µA
   * - ss_cold
     - 5.93 µA
     - 6.22 µA
   * - ff_hot
     - 7.11 µA
     - 12.35 µA

The drawn core is three leaves, each judged on its own layout, where it
passes the kit's DRC, matches its schematic in LVS and meets the rows of its
own in its own configuration. The table below gives their areas from the
layout and those rows with their limits (`signoff run` on each configuration
in the same CI run, recorded in runs/2026-12-23-settled-ci/drawn.txt). The
leaves are not yet placed together, so the core's area is given as their
sum, 87,340 µm², without the wiring between them. The buffer is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Area (µm²)
     - Rows of its own, over tt, ss_cold and ff_hot
   * - veslo_pair
     - 16,963
     - replica_ratio, 7.8 to 8.2, met
   * - veslo_bias
     - 43,534
     - copy_ratio, 1.29 to 1.50, and copy_headroom at ss_cold and 85 °C,
       0.15 V or less, both met
   * - veslo_bank
     - 26,843
     - bank_msb_ratio, 3.1 or more, met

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

The IP does not yet meet every row that it is held to. The items below are
missed, open, not built, not yet run on this design or estimated. The missed
row of the IP's own and the open items stand in signoff/pending, and the
stretch rows are printed as missed by every signoff run.

- gate_supply_overshoot, a row of the IP's own, is missed at 10 of its 36
  figures, with 77.1 mV at ff_hot, -40 °C, 1.32 V against 40 mV. The
  overshoot exceeds the limit after the code's rise to 31 at 1.32 V at every
  corner (60.8 mV to 77.1 mV) and after the supply step out of dropout at
  ss_cold (62.0 mV to 67.9 mV). The bank's capacitance and loss follow
  gate_supply until it settles, within 680 ns of every edge
  (gate_supply_settle). Six recorded attempts at the regulator are in the
  design note on the gate-supply overshoot.
- The bank's gate-supply regulator has no enable input, so it keeps running
  with en low (section 7).
- amp_mid keeps 2.9 % of margin at its low end and 2.95 % at its high end,
  where 3 % was aimed at. The recorded attempts at centring are in the
  design note on the amplitude window, section 5.
- Supply pushing (pushing, stretch) is 27.3 MHz/V to 34.9 MHz/V against
  15 MHz/V.
- The tank peaks above the model card's 1.6 V rating of hv drain and source
  to bulk. The least margin (stress_hv_card, the IP's own stretch row) is
  -0.384 V at ff_hot, -40 °C, 1.32 V, and the margin is negative at every
  corner at 1.32 V. The locked stress_hv row holds these junctions to 3.0 V,
  which rests on the kit's own 3.3 V I/O cells, whose sg13_hv drains sit on
  the pad over grounded substrate, and on the process's junction breakdown
  of 12 V (Veslo architecture, section 4.4). At 1.08 V the margin is still
  negative at ff_hot and tt, -40 °C (-0.139 V and -0.095 V, osc bench).
- The leaves are not placed together, the buffer is not drawn, and the IP has
  no top-level layout.
- The phase noise is an estimate from the model of the white noise of the
  tank and core only, without the frequency modulation from the bias loop,
  the reference current and the gate supply (section 6.1). The model's f0
  is about 2 % above the transistors' frequency, because the pair's
  capacitance is taken with the pair off.
- The crossed corners (ss with cap bcs, ff with cap wcs, ff at 85 °C and
  1.08 V), the kick halved and doubled, and codes 0 and 31 from en run only
  outside CI (`make crossings`). Their one run on this design is recorded
  in runs/2026-12-23-crossings-settled, where every figure of a row that
  gates lies inside its limit.
