.. ---------------------------------------------------------------------------
.. design_review.rst   Veslo plan review findings and their cover
.. ---------------------------------------------------------------------------

===================
Veslo design review
===================

1 Findings
==========

The plan was reviewed before design work by passes that saw only the
specification, the plan and the locked limits. Each pass worked concrete
cases by hand with the kit's model cards, and reported only faults it could
show. The table below keeps each finding with its fix and the test or run
that covers it. The cover column names what exists now. Where a cover is
still to be built or a row is still missed, signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Class-C amplitude at fixed Vctrl is an unstable equilibrium when
       m = d ln I1 / d ln V0 exceeds 1, so the core can squeg at tt and
       every other corner.
     - Blocks amp_mid, t_start, loop_step and the model
     - Rs shared by the pair sources (8 Rs for the replica), bypassed so it
       acts on the envelope only. A zero from RZ in series with Cb.
     - The hold bench prints m with Rs in place and shorted. The osc bench
       prints amp_v as its least and greatest cycle amplitude. loop_step.
   * - R2
     - At ss_cold, 1.08 V, code 31 a 200 um pair cannot start from a
       Vctrl capped at 0.90 V.
     - Blocks t_start or band_high
     - The Iref copy works in weak inversion so Vctrl reaches 1.0 V. The
       pair is sized for start-up first and its capacitance is carried in
       the tank budget.
     - t_start at ss_cold over the grid. band_high and band_low at every
       corner. make crossings at codes 0 and 31.
   * - R3
     - The loop pole left out Cc, so Cb came out too small and slow to
       charge, with 14 % to 42 % overshoot.
     - Blocks loop_step or t_start
     - Start-up charge into Cb within about 20 ns of en. RZ in series with
       Cb gives the loop its zero.
     - t_start over the grid. loop_step at every corner.
   * - R4
     - The amplitude window did not close: alpha of 0.73 to 0.85 and a
       series-loss inductor put the amplitude outside 0.6375 V to 0.8625 V.
     - Blocks amp_mid
     - Flat-Q inductor model. Replica drains held near vdd - 0.4 V. The
       amplitude is centred through Rp and alpha first, and through a copy
       ratio of at most 1.15 last.
     - amp_mid over the grid. amp_mid_mismatch. The model's alpha.
   * - R5
     - A bank on/off ratio of 2.5 puts code 0 at 2.46 GHz to 2.48 GHz at
       ss_cold.
     - Blocks band_high or band_low
     - On/off ratio of at least 3.1 at ss_cold with a bank Q of at least
       15 at code 31. The bank spans about +-17 % of the tank.
     - band_high and band_low at every corner. The bank design deck
       bench/design/bank.sp, which prints ratio and Q per bit.
   * - R6
     - The tank peaks at 1.70 V to 1.84 V, above the model card's 1.6 V
       for hv drain and source to bulk.
     - Conflict inside the specification
     - 3.0 V is used, from the kit's own I/O cells and the process's
       junction breakdown.
     - stress_hv at 3.0 V. The stretch row stress_hv_card at 1.6 V.
   * - R7
     - A kick at en decays before the pair has gain, so t_start measures
       solver round-off.
     - Erodes t_start
     - The start-up charge brings the pair to full bias first and the
       benches kick 25 ns after en.
     - make crossings with the kick halved and doubled.
   * - R8
     - Start-up overshoot at 1.32 V drives a vdd-tracking lv follower gate
       to about 1.7 V.
     - Blocks stress_lv
     - Buffer gate bias fixed at 0.95 V or less, coupling ratio 0.85 or
       less, stress taken over the whole run from en.
     - stress_lv at 1.32 V and both temperature ends.
   * - R9
     - A 250 ns osc run leaves 50 ns to settle, and the CI budget passes
       30 minutes.
     - Erodes the CI budget
     - osc runs 400 ns at a 12.5 ps maximum step under the trapezoidal
       rule, which reads f 0.3 % low without damping the tank, and saves
       only the MOS terminal nodes. Every other bench is shorter. The circuit faults
       are aimed at rows of one osc run.
     - The CI run time, recorded in the README.
   * - R10
     - tt and ss, 85 °C, 1.08 V, code 16. A 16-unit pair at a flat copy
       of Iref lost 16 % of its amplitude between 27 °C and 85 °C, so a
       copy ratio centred at 0.75 V left the hot and slow points below
       0.6375 V.
     - Blocks amp_mid
     - A pair of 24 units of 24 µm per side, deeper in class-C. A
       proportional-to-temperature part of the Iref copy, made from Iref
       itself. A copy ratio of 1.49 drawn at 1 µm. The window is still
       missed at ss, 85 °C, 1.08 V and ff, -40 °C, 1.32 V (pending).
     - The three-point check at tt before the corners (design note on the
       amplitude). amp_mid over the grid at every corner.
   * - R11
     - tt, amp_mid_mismatch. The amplitude moves about twice as fast as
       Idc, and the fold's NMOS mirror of 10 µm² per device gave about
       1.2 % of current at 1σ, so 3σ was about ±9 % of amplitude.
     - Over-commits the amplitude window
     - A replica of three units per side on the pair's gates. The fold
       grown sixteen and four times squegged at ff and -40 °C, so it keeps
       the first cut's sizes (design note on the fold). Its NMOS mirror was
       later removed with the summing node (R15), and the copy's NMOS
       mirror is drawn 4 µm long. The mismatch is judged by the seeds.
     - amp_mid_mismatch on its ten fixed seeds, with their spread in the
       README.
   * - R12
     - Any corner where the wider pair gives m above about 1.06. The gate
       node's time constant grows with the pair, and the envelope pole
       then outruns the correction through the gates, so the core squegs.
       With Rs bypassed a 16-unit pair squegged at tt, -40 °C, 1.32 V.
     - Blocks loop_step, amp_mid and t_start
     - Rs stays in the pulse path, unbypassed, at 30 Ω. m must be 1.0 or
       less at every corner and both temperature ends (0.94 at ff, -40 °C).
     - The hold bench at each corner and temperature end, with m in the
       README. loop_step at every corner. The least and greatest cycle
       amplitude of every osc run.
   * - R13
     - tt and ss, 85 °C, code 31, from en. The start gain was taken at a
       Vctrl that the circuit never holds. At the replica's diode level it
       is about 1.1 to 1.2, and a boost released on the replica current
       ends at once.
     - Blocks the code 31 start when hot
     - The start is taken at the held start bias, the replica's diode
       level. A boost that released on a rectified gate swing or a time-out
       was built and removed, because the 24-unit pair starts from the
       diode level at every corner (design note on the start-up boost).
       The start gain itself was not computed as a figure.
     - make crossings, start-up at codes 0 and 31 at 85 °C. band_low at
       ff_hot over the grid. t_start over the grid.
   * - R14
     - Every corner, steady state. A replica cascode fed from Vctrl cannot
       hold the replica drains near vdd - 0.4 V, because Vctrl sits near
       the hv threshold, below the wanted drain voltage, so the cascode
       collapses and the replica leaves saturation.
     - Blocks amp_mid through the replica ratio
     - The replica current is folded by an lv PMOS diode from vdd, whose
       source-gate drop holds the replica drains. A third of it is sourced
       into the loop's summing node (R15). The fold's current is in the
       power budget.
     - amp_mid over the grid. The design note on the replica drain hold.
   * - R15
     - ss_cold, 85 °C, 1.08 V. The copy of Iref drove Vctrl directly, so
       with Vctrl near 0.94 V the copy PMOS had 0.14 V across it against
       its diode's 0.5 V, and the pair's current fell 7.5 % from 1.32 V
       to 1.08 V. With the amplitude moving faster than the current, the
       supply alone moved the amplitude by about 20 % there.
     - Blocks amp_mid
     - The copy and the folded replica current meet at a summing node held
       at the copy diode's level by an NMOS gain stage, whose output is
       Vctrl, with Cb and RZ as its Miller capacitor. Vctrl reaches within
       0.15 V of vdd at that point with the copy's drain within 50 mV of
       its diode's (design note on the copy headroom).
     - The copy_headroom row of the bias block's own configuration (ss_cold,
       85 °C). amp_mid over the grid. loop_step at every corner. t_start
       over the grid with Cb precharged. The hold bench at the six corner
       ends.
   * - R16
     - ss_cold, 85 °C, 1.08 V, code 16. The bank's on switches took their
       gate drive from vdd, so Rp fell 7.2 % from 1.32 V to 1.08 V, and
       by 2.3 % to 5.0 % at the other corner ends. Wider switches alone
       would need about four times the width, which breaks the MSB's
       on/off ratio.
     - Blocks amp_mid
     - The on-switch gates take a regulated gate supply inside the bank,
       held near its 1.08 V level, so Rp moves by at most 1.3 % between
       1.08 V and 1.32 V at every corner end (design note on the bank loss
       against supply).
     - rp_ohm of the model bench at every corner and grid point. band_high
       and band_low at every corner with 10 MHz of margin. The bank's own
       configuration, bank_msb_ratio.
   * - R17
     - Every point of model_agreement. The model read the amplitude, the
       gate swing, the drain level and the pair's current from the same
       whole-IP transient that it was compared with, so the row compared
       the transistors largely with themselves.
     - Voids model_agreement
     - The model solves V0 = alpha(V0) Idc Rp as a fixed point from block
       runs alone: the tank's admittance, the gate coupling from a driven
       run, one pair unit's I-V, and the replica current that the bias
       block holds from a run of that block alone. The whole-IP transient
       is read only for the comparison.
     - model_agreement at every corner and grid point. The pytest cases of
       the solve (a known fixed point, a case with no solution). With the
       replica drains on vdd, model_agreement read 39 % to 65 % at all
       twelve points (design note on the circuit fault for the model rows).
       CI plants that fault against power, which fails in one osc run.
   * - R18
     - ss_cold, 85 °C, 1.08 V. Run to 1.2 µs, the envelope rose from
       0.6563 V at 400 ns to a settled 0.6647 V, with a time constant of
       about 110 ns near RZ Cb, and t_start to 90 % of the settled value was
       154.4 ns against 140.9 ns printed. The model bench's 150 ns
       transient approaches from above and was still falling by 0.35 % to
       0.7 % per 20 ns.
     - Biases amp_mid, t_start, loop_step and model_agreement
     - RZ joins sum to cbt and Cb, one MIM of 3.75 pF, joins cbt to Vctrl,
       so that RZ Cb is 28 ns, and the gain stage runs at 281 uA (MA 18 um
       by 1 um, MAL 480 um by 1 um) to keep the step damped (design note on
       the bias loop's settling). The osc bench ends at 350 ns. The osc,
       step and model benches read each cycle's crest and trough at the
       vertex of a parabola, print the envelope's creep over their last
       50 ns as creep_pct, and fail when it exceeds 0.1 % (design note on
       the settle check). The model's steady run starts at the model's
       operating point and lasts 200 ns (design note on the steady run's
       start).
     - creep_pct of every osc, step and model run over the grid. The CI
       run of 2026-12-23 on the settled loop (runs/2026-12-23-settled-ci)
       gives at most 0.018 % for osc (ff_hot, 85 °C, 1.08 V), 0.032 % for
       step (tt) and 0.016 % for the model's steady run.
       The pytest cases of the check: tails of 0.05 % and 0.1 % per 10 ns
       and ringing of ±1 % at periods of 10 ns, 17.8 ns and 50 ns fail, and
       a settled envelope with sampling noise passes.
   * - R19
     - Any corner. The bank's gate-supply regulator is a feedback loop with
       a start-up of its own (it rang from 0.84 V to 1.30 V without its
       Miller MIM), and only a design deck outside CI runs it.
     - The specification's showing of stability and start-up
     - The gate_supply bench runs the extracted bank alone from a 10 µs
       vdd ramp from 0 V, through supply steps between 1.08 V and 1.32 V
       with 1 µs edges and code steps from 0 to 31 and back, and prints the
       regulator's start, overshoot and settling, each a row of the IP's
       own at every corner and grid point with its limit's reason beside
       it (design note on the bank loss against supply, section 4). In the
       CI run of 2026-12-23 on the settled loop (runs/2026-12-23-settled-ci)
       gate_supply_start and gate_supply_settle are met, at most 1633 ns
       and 680 ns, and gate_supply_overshoot is missed, with 77.1 mV against 40 mV after
       the code's rise at 1.32 V and 67.9 mV after the supply step out of
       dropout at ss_cold. Six attempts at the regulator each moved one
       case at the cost of the other or left the step out of dropout as it
       was (design note on the gate-supply overshoot).
     - gate_supply rows over the grid, and the pytest cases of their
       measurement. signoff/pending, row gate_supply_overshoot, and item
       gate-supply-loop for the missing enable.
   * - R20
     - A clean clone with an empty HOME. make sim exited 1 within a second,
       because the osc bench reads the pair's GDS from build/layout/ and the
       sim target built only the netlists.
     - Breaks the README's first command
     - The sim target builds the layout before it runs the osc bench.
     - make sim and make test on a clean clone with an empty HOME before an
       issue is closed.
   * - R21
     - 0.6536 V at ss_cold, 85 °C, 1.08 V (2.5 % of margin) and 0.8428 V
       at ff_hot, -40 °C, 1.08 V (2.3 %), against the 3 % asked. The
       corners' spread, a ratio of 1.29 against the window's 1.35, leaves
       about 3 % for mismatch.
     - Erodes amp_mid's margin for mismatch
     - Open. On the settled envelope of the extracted core the spread
       between those two points is a ratio of 1.274 to 1.276, where 3 % at
       both ends allows 1.274. Three more attempts are recorded in the
       design note on the amplitude window. The design takes the copy
       sink MCS at 44.5 um, which gives 0.6561 V (2.9 % of margin) and
       0.8371 V (2.95 %) in the CI run of 2026-12-23 on the settled loop
       (runs/2026-12-23-settled-ci).
     - amp_mid over the grid. signoff/pending, item amp-margin.
   * - R22
     - ff_hot, -40 °C, 1.32 V on the extracted core. The amplitude rings
       with a period of 17.8 ns and a decay of about 130 ns, with Vctrl and
       sum, and read 0.815 V to 0.842 V over the last 30 ns of the osc run,
       with t_start 159.7 ns (signoff run of 2026-12-23). Gear at 5 ps
       shows the same, and the schematics of the bias block and the bank
       read 0.826 V to 0.827 V.
     - Biases amp_mid and t_start at the corner of highest m
     - The extraction put about 190 fF on sum, 108 fF of it Cb's bottom
       plate, and at 56 MHz, where Cb is nearly a short, that capacitance
       with RZ put a pole in the loop's proportional path. Cb's bottom plate
       is now on Vctrl, RZ on the sum side and MA 18 um by 1 um, which leave
       91 fF of wiring on sum (design note on the envelope ringing).
     - osc over the grid with the settle check of R18. At this point the
       CI run of 2026-12-23 on the settled loop (runs/2026-12-23-settled-ci)
       reads 0.8209 V with a creep of 0.002 % and t_start 49.2 ns.
   * - R23
     - The datasheet gave pn_1m, buf_out and t_start without conditions.
     - Misleads integrators
     - It names the noise left out, buf_out's mid code, code 31's shortfall
       and raising en after vdd.
     - runs/2026-12-23-conditions
