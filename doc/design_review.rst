=====================
akamix design review
=====================

1 Result
========

Before design work the architecture was checked against concrete cases
worked through its numbers (headroom, range, stability and start-up at the
worst corner, the logic's sequences and the CPU time of the longest run). A
second review of the architecture added four cases (R1 to R4). The table gives each finding, its
severity, the fix in the design, and the test or run that covers it with its
status. Figures are at the typical corner on the schematic unless stated, and
name the run that made them: ``sim`` is ``signoff sim signoff/akamix.toml
BENCH --corner tt`` (with ten fixed mismatch seeds where it says so) and
``run`` is the whole ``signoff run signoff/akamix.toml``. The figures in
this table are those of the first landing. Rows R1 to R3, which it lists as
open, are carried on in sections 2 and 3: R1 as W3 and the ripple_2g row, R2
as L4, and R3 as the landing_offsets row, now met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - Gm Vce at the LO peak reaches 1.53 to 1.60 V at fast_hot when VLO is
       tied to VCC.
     - serious
     - VLO = VCC - VB + Vbe from a replica npn with an hv NMOS cascode, Gm
       emitters near 0.6 V.
     - headroom at every corner in ``run``: vce_max 1.35 V at tt and
       1.48 V at slow_cold, the worst corner. The crossings at -40 C with
       3.465 V and 85 C with 3.135 V have not been run.
   * - 2
     - Follower and if_amp pair Vce reach 1.53 to 1.69 V with 0.28 V of IF
       swing a side.
     - serious
     - Followers share one decoupled 125 ohm collector resistor, collector
       loads drop 0.65 V, hv NMOS sinks and tail.
     - headroom, as row 1. The worst group at tt is the if_amp pair
       (1.35 V).
   * - 3
     - LO ripple at the comparator from the Gm pair's DC imbalance, 4 to
       13 mV.
     - serious
     - Eight Gm instances a side (the architecture asked for four), a 0.25 ns RC at
       the comparator input, and 150 fF across each feedback resistor, which
       rolls the IF stage off near 2.3 GHz.
     - mixer ripple log (ripple_pp_mv) over ten seeds at each corner in
       ``run``: 0.21 to 1.17 mV peak to peak at a 5.9 GHz LO, against 1.6 to
       8.7 mV at tt with four instances and no feedback capacitor (sim).
       Above the 0.5 mV budget in most seeds. The 2.000 GHz LO case is R1.
   * - 4
     - A six-decision SAR truncates, so the residual reaches one LSB.
     - serious
     - Half-unit sink on during the search (one unit current on the OUTN
       side only, half an LSB of differential output).
     - offset_after_cal over ten seeds at each corner in ``run``: -6.9 to
       +3.8 mV with the final comparator (-12.2 mV with its working copy).
       The comparator offset dominates (section 2).
   * - 5
     - Pre-trim offset coverage with the kit's area draw, the bleed and RF
       and RB mismatch.
     - serious
     - Quad and if_amp pair of eight instances a device, bleed of four
       instances a side at 0.5 V overdrive, RF and RB of 65 um2 each.
       The bleed length is 1 um, not 2 um, because of the start-up time
       (failure note 5).
     - offset_before_cal over ten seeds at each corner in ``run``: -9.6 to
       +12.1 mV, within the 31 mV range. offset_terms over ten seeds in sim, static terms with the
       LO held in each state: bleed 3.8 mV, pair with RF, RB and followers
       3.4 mV, all static terms 4.9 mV sigma. The bleed term is over the
       2.6 mV of the architecture's budget.
   * - 6
     - Trim range at fast_hot shrinks with rppd to about +-29 mV.
     - moderate
     - Not as planned. The unit current comes from the IREF mirror, and the
       LSB is set 10% high at tt (1.11 mV) so that it stays at or above
       0.984 mV at fast_hot.
     - own row trim_lsb (mixer.lsb_mv at least 0.984 mV) at every corner in
       ``run``: 1.00 mV at fast_hot, 1.21 mV at slow_cold.
   * - 7
     - DAC settling with weak-inversion units and crossing drives.
     - serious
     - Units at 0.25 V overdrive, D and DN overlap by 90 to 145 ps.
     - own row dac_settle (error at the comparator input 2 ns after a code
       step at most 0.25 mV) at every corner in ``run``: 0.10 mV at tt,
       0.24 mV at slow_cold.
   * - 8
     - X common mode drifts with Vbe and bleed error.
     - moderate
     - if_amp tail is an hv NMOS sink.
     - headroom at fast_hot in ``run``. The run with the bleed 10% high and
       low has not been done.
   * - 9
     - CPU time of the mixer run, up to 7.5 min.
     - moderate
     - LO off at a coarse step until 20 ns before RST_N. ngspice lowers
       trtol to 1 with XSPICE devices, so the decks set ``xtrtol=7``.
     - one mixer run at tt on one core: about 2 min (``make mixer``).
   * - R1
     - With a 2.000 GHz LO every decision samples the same ripple phase and
       the filter attenuates 3.9 times instead of 11.2.
     - serious
     - Ripple cut at the source (row 3).
     - ``make ripple-2g`` at tt, ten seeds: 1.4 to 6.4 mV peak to peak of
       ripple at the comparator against 0.3 to 0.9 mV at 5.9 GHz, residual
       -8.4 to +5.3 mV. The residual is no worse than at 5.9 GHz, where the
       comparator offset dominates, but one seed is past 8 mV. Corners not
       run. Still open, listed as ripple_2g in signoff/pending.
   * - R2
     - Gm and other npn13G2 see well over 1.5 V while VCC is up before
       IREF, and during the ramp.
     - serious
     - The VBRF follower is fed from a diode, not a resistor, so it no
       longer saturates and starves the reference while it charges the RF
       coupling capacitors. No start-up path without IREF yet.
     - own rows vce_ramp and vce_late_iref (startup_vce) at every corner,
       both unmet and listed: up to 2.29 V during the ramp (slow_cold, the
       quad) and 3.41 V with IREF 300 ns late (fast_hot, the mirror npn)
       in sim. With IREF absent the Gm pair sits at 1.84 V at tt (a core
       run outside the project).
   * - R3
     - A symmetrical circuit lands on 31 or 32 whatever the settling, so
       cal_landing cannot see a slow search.
     - moderate
     - Settling is covered by its own row (row 7). The mismatch seeds show
       code errors of up to 2, from the comparator offset, which the
       nominal row does not judge.
     - still open, listed as landing_offsets in signoff/pending. The mixer
       runs with injected offsets of both signs are not built.
   * - R4
     - The 200 ns start-up depends on an unspecified coupling capacitor.
     - moderate
     - At most 10 pF on each RF and LO pin is specified, the mixer bench
       uses 10 pF, and the VLO replica runs at 2 mA (470 ohm) so VLO
       charges those capacitors quickly.
     - startup row (mixer.settle_ns) at every corner in ``run``: 49 to
       60 ns.

2 Review of the first landing
=============================

The first landing was read and rerun on a clean clone, and the runs at other
LO frequencies, drives and loads added nine findings. Section 1 keeps the
figures of the first landing's sign-off run. The table below gives the
fixes and the figures now, which come from the CI run on commit a61dd4c (``ci``) on
the extracted core, from ``sim`` runs named in the row, or from the make
targets of section 4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - L1
     - The co-simulated SAR missed input changes in 8 of 33 mixer runs, so
       their offsets, trim step and code error were measured at wrong codes.
     - serious
     - d_cosim cannot abandon a time step, so a rejected analog step lost
       an output that Icarus had already made (failure note 11). The SAR
       is now its synthesised gate netlist of kit cells, simulated as XSPICE
       primitives of each cell's function, which roll back with the solver.
       The mixer testbench forces its codes from PWL sources with no stop,
       alter or resume (failure note 12), and the measurement reads the
       code on the TRIM pins at every sample of every window and fails a
       run whose window holds another code.
     - every mixer run of ``ci`` (33) and of the make targets: 33 of 33 runs gave figures, none with a window
       holding another code; unit
       tests of the measurement with a bit stuck in a window and a moved
       landed code.
   * - L2
     - code_error was taken against the best of five swept codes.
     - serious
     - The best code is the one of least residual over all 64 codes, from
       the line fitted to the forced codes.
     - unit tests with landings six codes below and above the best code;
       cal_landing in ``ci``: 0 or 1 code at every corner; with mismatch, 0 to 2
       codes over the seeds. In the CI run on commit b3f1ed7: 0 or 1 code
       at every corner, and 0 to 3 codes over the seeds (3 at slow_cold
       seed 9, which left -3.54 mV). In the CI run on commit ef08fd6, with
       the asynchronous decision path: 0 codes at every corner, and 0 to 2
       codes over the seeds, within -2.44 to +2.54 mV.
   * - L3
     - Comparator offset 2.3 to 3.3 mV sigma set the residual.
     - serious
     - Filter resistors 6 um wide (their mismatch under the evaluation
       current was the largest term), input pair 80 um by 1.5 um, larger
       latch and reset devices, a one-finger equalizer and a 0.24 pF filter
       capacitor that keeps the 0.29 ns time constant (failure notes 29,
       30); from commit d8d61bf, up-shifter pull-ups of 0.7 um for an
       earlier reset edge (failure note 38).
     - own rows cmp_offset (30 samples, sigma, at most 2 mV) and
       cmp_decision (at most 2 ns) at every corner in ``ci``: sigma 1.42, 1.19 and 1.66 mV at tt, slow_cold and
       fast_hot, decision within 1.80 ns. In the CI run on commit b3f1ed7:
       sigma 1.46, 1.19 and 1.73 mV, decision within 1.81 ns, and
       cmp_decision_warm (ss, 27 C, 3.135 V) 1.97 ns. In the CI run on
       commit ef08fd6, with the decision strobes: sigma 1.46, 1.19 and
       1.75 mV, decision within 1.90 ns, and cmp_decision_warm 2.08 ns,
       unmet and listed (failure note 41).
   * - L4
     - Start-up headroom: the quad reached 2.29 V during the ramp and the
       mirror npn 3.41 V with IREF late.
     - serious
     - A keep-alive reference fed from VCC starts the bias without IREF,
       hv NMOS cascodes bound the mirror npns, a stiffer VLO replica with
       an npn follower charges the LO coupling capacitors, the bleed gate
       capacitor is 1.35 pF (failure note 23) and a clamp holds X near
       VLO.
     - own rows vce_ramp, vce_late_iref and vce_no_iref at every corner in
       ``ci``: worst 1.34, 1.45 and 1.45 V, all at fast_hot. ``make startup-slow`` (20 us ramp): 1.03 to 1.43 V,
       every case met (section 4).
   * - L5
     - The mixer aborted at fast_hot as the LO started, at LO frequencies
       other than 5.9 GHz.
     - serious
     - The LO generator's amplitude rises over 2 ns as a raised cosine
       (failure note 31), after two fast_hot seeds stopped at 5.9 GHz in
       the first CI run on the extracted core. A 9.9 GHz run takes up to
       7 min, so the bench's time-out is 15 min.
     - every mixer run of ``ci``; ``make lo-band`` before the soft start,
       six runs, none aborted (section 4).
   * - L6
     - Gain at 1 GHz IF 1.0 to 1.4 dB under the gain at 100 MHz.
     - moderate
     - The feedback capacitor went from 150 to 50 fF. Since T8 there is
       none, and 1.5 pF across X sets the stage's roll-off.
     - own row if_band (conversion.if_band_db within 1 dB) at every corner
       in ``ci``: -0.12 to -0.24 dB; -0.65 to -0.71 dB in the CI run on
       commit 066b4da.
   * - L7
     - if_amp held two 0 V loop probes.
     - moderate
     - The feedback nodes are ports of if_amp, joined to the outputs in
       cells/akamix.spice; the probes are in the stability testbench.
     - LVS of the drawn if_amp in ``ci`` (signoff/core.toml); phase margin
       86.5 degrees before and after on the schematic (``sim`` at tt),
       80.1 to 80.5 degrees on the extracted core.
   * - L8
     - cells/sar_cal.spice found the Icarus image by a path counted from
       the run folder.
     - moderate
     - The SAR is a gate netlist with no file to find, so ``signoff sim
       ... --out DIR`` works for every deck.
     - every run of this work used ``--out``.
   * - L9
     - Stray tokens on one headroom Vce line, the group list copied in
       startup_vce.
     - minor
     - One list, benches/vce_groups.spice, included by both, covering every
       npn13G2 (39 groups).
     - headroom at every corner in ``ci``: worst 1.45 V at slow_cold.

3 Review of the second work order
=================================

A review of the plan and of the work order for this landing added five
findings, given below as W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - W1
     - The startup row could not fail: settling was judged against each
       node's value at 158 ns from 18 ns, and VBP, VBT and VBDAC were not
       watched.
     - serious
     - The quiet bias phase lasts 210 ns from 90 % supply (the LO starts at
       230 ns), every bias node is watched (VBRF, VLO, X, VBT, VBP, VBDAC),
       and the measurement fails when its window is not longer than the
       200 ns limit.
     - startup row in ``ci``: 32.1 to 33.6 ns against 200 ns, window 210 ns; unit tests with a node still moving
       at the window's end and with a window shorter than the limit.
   * - W2
     - With IREF late a calibration ran on a dead bias and landed at 0 or
       63.
     - serious
     - The bias now starts on its keep-alive reference, and the README
       states that RST_N must rise after IREF flows, because the search on
       the keep-alive bias has a trim step of 0.72 mV instead of 1.10 mV.
     - ``make iref-late`` (section 4).
   * - W3
     - A 2 GHz ripple gate taken at the decision instant measures the LO
       start phase.
     - serious
     - Own row ripple_2g on half the peak-to-peak of the filtered comparator
       input over ten whole LO periods, ten seeds at every corner, against
       8 mV less three comparator sigmas, half a step and the DAC step error
       (1.2 mV).
     - ripple_2g in ``ci``: 1.53 to 8.49 mV over 29 of the 30 runs (one stopped in its
       operating point). Unmet, in signoff/pending with the
       attempts of failure note 26. In the CI run on commit b3f1ed7, with
       the deck's operating point converging at fast_hot seed 5: 1.54 to
       9.86 mV over all 30 runs, and the same in the CI run on ef08fd6.
   * - W4
     - CI's CPU time would exceed 180 core-minutes.
     - serious
     - Landing runs as a calibration-only deck, the 2 GHz ripple as a 16 ns
       deck, long cases as make targets, three forced codes in the mixer
       instead of five, faults on short decks, at most four simulations at
       a time, and the shorter windows of failure note 37.
     - CPU time of the CI run on commit ef08fd6: 163.3 core-minutes,
       44 min 7 s on 8 cores (151.8 and 40 min 56 s on b3f1ed7).
   * - W5
     - No fault showed the model's fit following a changed block.
     - serious
     - Five faults: a wrong-bus strap in the drawn if_amp, a start-up
       follower removed from the bias, the if_amp RF and RB at half length
       (a block the model is fitted from), a SAR search that stops a
       decision early, and a model pole taken at the RF frequency.
     - fault runs of the CI run on commit ef08fd6: caught by LVS, vce_ramp,
       conv_gain, sar_bench and model_gain. The model bench under the
       if_amp fault is in section 4.6.

4 Runs outside CI
=================

The make targets below are too long for CI. Each line names the target, the
commit it ran on and its figures.

4.1 LO band ends
----------------

``make lo-band`` on commit a4a57b9, with the first drawn core and the
comparator still being sized. Every run finished; none aborted. The two runs
at 9.9 GHz at tt and slow_cold took about 7 min each and were repeated with
the bench's time-out raised from 6 to 15 min.

.. list-table::
   :header-rows: 1

   * - LO
     - Corner
     - Gain
     - Offset after calibration
     - Code error
   * - 2.000 GHz
     - tt, slow_cold, fast_hot
     - 9.35, 10.02, 8.58 dB
     - -0.05, 1.11, -0.09 mV
     - 0, 1, 0
   * - 9.9 GHz
     - tt, slow_cold, fast_hot
     - 8.87, 9.56, 8.09 dB
     - 0.45, -0.20, 0.03 mV
     - 1, 0, 0

The same target on commit 35673de, with the final core and comparator
(``make lo-band JOBS=6``), in a copy of that commit's tree: every run
finished, none aborted.

.. list-table::
   :header-rows: 1

   * - LO
     - Corner
     - Gain
     - Offset after calibration
     - Code error
   * - 2.000 GHz
     - tt, slow_cold, fast_hot
     - 9.33, 10.01, 8.57 dB
     - 0.51, -0.64, 0.47 mV
     - 0, 1, 0
   * - 9.9 GHz
     - tt, slow_cold, fast_hot
     - 8.81, 9.54, 8.00 dB
     - 0.11, -1.09, 0.11 mV
     - 0, 1, 0

4.2 Calibration with a 2.000 GHz LO
-----------------------------------

``make ripple-2g`` at tt only, ten seeds, on commit 1608cc2 with the final
comparator cell: offset after calibration -2.0 to +1.0 mV, code error 0 to
2, offset before trim -14.5 to +12.6 mV, at the one LO start phase of the
testbench. The ripple at the comparator input was 3.6 to 16.9 mV peak to
peak. The same target at slow_cold and fast_hot, on commit cbdaa22, gave
-2.5 to +1.5 mV and -3.2 to +2.1 mV after calibration, with code errors of
0 to 2 and 1 to 3. Every seed holds the 8 mV row at one LO start phase,
though the ripple row that gates this case is unmet.

On commit 35673de, with the comparator's earlier reset edge (failure note
38), ``make ripple-2g JOBS=8`` ran the ten seeds at all three corners in a
copy of that commit's tree. All 33 runs finished. Offset after calibration:
-1.14 to +1.05 mV at tt, -3.45 to +1.48 mV at slow_cold and -3.22 to
+2.17 mV at fast_hot, with code errors of 0 to 1, 0 to 3 and 0 to 3 over
the seeds; offset before trim -14.7 to +12.8 mV.

4.3 Slow supply ramp
--------------------

``make startup-slow`` (20 us ramp) on the bias of commit a4a57b9, with the
core as schematics. Highest npn13G2 Vce with IREF on time, 300 ns late and
absent: 1.03, 1.23, 1.23 V at tt, 1.12, 1.20, 1.20 V at slow_cold and 1.34,
1.43, 1.43 V at fast_hot. Every run converged.

4.4 Crossings
-------------

``make crossings`` ran each block's shortest testbench once with no mismatch
at four crossings: cold_high (ss, -40 C, 3.465 V, passives wcs), hot_low
(ff, 85 C, 3.135 V, passives bcs), slow_passives (ff MOS, hbt bcs, res and
cap wcs, 3.3 V, 27 C) and fast_passives (ss MOS, hbt wcs, res and cap bcs).
The runs were on commit b0e99a4, headroom and startup_vce on 1608cc2 after
the emitter names were drawn, and the comparator on d1dc27e.

.. list-table::
   :header-rows: 1

   * - Figure
     - cold_high
     - hot_low
     - slow_passives
     - fast_passives
   * - S11, worst (dB)
     - -19.4
     - -18.1
     - -19.6
     - -18.4
   * - Gain at 6 GHz (dB)
     - 9.88
     - 8.36
     - 9.93
     - 8.26
   * - Flatness, 10 less 2 GHz (dB)
     - -0.53
     - -0.60
     - -0.54
     - -0.61
   * - 1 GHz IF less 100 MHz (dB)
     - -0.23
     - -0.12
     - -0.23
     - -0.11
   * - Phase margin (deg)
     - 80.1
     - 80.6
     - 81.0
     - 78.5
   * - Highest Vce, LO 0 dBm, RF -8 dBm (V)
     - 1.45
     - 1.26
     - 1.32
     - 1.36
   * - Highest Vce in the 20 ns ramp, IREF on time (V)
     - 1.32
     - 1.27
     - 1.23
     - 1.39
   * - DAC step error at the decision (mV)
     - 0.19
     - 0.06
     - 0.20
     - 0.06
   * - Comparator decision (ns), up-shifter pull-ups 0.5 um
     - 1.33
     - 1.46
     - 1.12
     - fails
   * - Comparator decision (ns), up-shifter pull-ups 0.7 um
     - 1.33
     - 1.46
     - 1.14
     - 1.74

With the comparator as first drawn, every figure held its limit but the
comparator's at fast_passives, where 3 of its 5 decisions at 0.5 mV from
the offset came out wrong: a late reset edge left the latch repeating its
last decision (failure note 38). With the up-shifter pull-ups widened to
0.7 um, run with ``signoff sim benches/crossings.toml comparator`` on
commit b3f1ed7, every crossing decides, and the case is
kept in CI as the row cmp_decision_warm (ss MOS, 27 C, 3.135 V). The same
comparator with ss MOS at 85 C and 3.135 V, a point outside the crossings
above, decides in 2.05 to 2.24 ns, past the 2 ns clk-high phase; it is
listed in signoff/pending as comparator_slow_hot. The trim DAC bench gave a unit
current of 1.20 to 1.23 uA and a range of 151 to 155 uA at the four
crossings, and the logic_if bench a clock delay of 0.07 to 0.11 ns; neither
has a limit of its own.

4.5 IREF late
-------------

``make iref-late`` on commit d1dc27e (IREF from 300 ns, after the
calibration): the search ran on the keep-alive bias with a trim step of
0.73 mV instead of 1.10 mV, 16.2 mA of supply current and a gain of
8.42 dB, and landed on the best code of that bias. The README states the
RST_N rule that follows.

On commit 4ecfb6b, with the Delta-Vbe keep-alive reference of failure note
46, the same target gave a trim step of 0.98 mV on the keep-alive bias
against 1.13 mV once IREF flows, 20.6 mA of supply current, a gain of
8.96 dB, and a landing on the best code of that bias.

4.6 Model bench under the planted if_amp fault
----------------------------------------------

The patch tests/faults/if_amp_feedback_short.patch (RF and RB of if_amp at
half length) was applied to a copy of commit 07c9e6d, the core redrawn with
``make layout``, and two benches run there. The conversion bench at fast_hot
gave a gain of 2.23 dB at 6 GHz, so conv_gain misses as the fault entry
expects. The model bench at tt, fitted from the changed blocks, followed
the transistors:

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - Under the fault
   * - Transimpedance term
     - 420.5 ohm
     - 209.5 ohm
   * - IF pole
     - 5.9 GHz
     - none in the band (fitted as flat)
   * - Model gain at 6 GHz
     - 9.19 dB
     - 3.14 dB
   * - Transistor gain at 6 GHz
     - 9.18 dB
     - 3.13 dB
   * - Model gain less transistor gain
     - +0.014 dB
     - +0.014 dB
   * - Trim step
     - 1.108 mV
     - 0.554 mV

The design column is the model bench at tt on commit cf4057a.

4.7 SAR timing through the OpenROAD flow
----------------------------------------

``make flow`` on commit 2aeb752 routes the SAR logic with no violation on a
die of 101.5 um square (129 cells without fill) and gives a hold slack of
+0.146 ns at the fast Liberty corner and a setup slack of -0.926 ns at the
slow one, from the comparator input. Failure note 32 gives the path, the
three schedules timed on the routed design and why the row stays open.

On commit 290ec8b, with the asynchronous decision path of section 5,
``make flow`` gives no routing violation, a setup slack of +0.041 ns and a
hold slack of +0.035 ns, both on the window held for cmp_clk, and +0.09 ns
on the trim pins at the slow Liberty corner.

4.8 Crossings of the keep-alive bias and the preamplified comparator
--------------------------------------------------------------------

The headroom testbench, with IREF on time, absent (1 nA) and rising while
the LO and RF run, each case with the RF at 6 GHz and at 2 GHz, ran at the
four crossings of section 4.4 on commit 066b4da (``make crossings JOBS=5``).
Every npn13G2 stayed under 1.5 V. The table gives the worst of the two
tones and the gain at 1 GHz IF against 100 MHz from the same run. With IREF
on time at tt, -40 C, 3.465 V and VDDL 1.26 V, a point inside the
crossings, the worst was 1.447 V, and with IREF absent and rising 1.468 and
1.482 V (``signoff sim signoff/akamix.toml headroom headroom_iref --corner
tt --at temp=-40 --at vdd=3.465 --at vdd_logic=1.26``, same commit).

.. list-table::
   :header-rows: 1

   * - Crossing
     - IREF on time (V)
     - IREF absent (V)
     - IREF rising (V)
     - 1 GHz IF less 100 MHz (dB)
   * - cold_high
     - 1.445
     - 1.469
     - 1.481
     - -0.64
   * - hot_low
     - 1.261
     - 1.315
     - 1.315
     - -0.73
   * - slow_passives
     - 1.315
     - 1.342
     - 1.351
     - -0.72
   * - fast_passives
     - 1.368
     - 1.406
     - 1.405
     - -0.68

The comparator testbench at the same crossings, on the comparator of commit
0965ba2 with no mismatch, decided every trial right, in 0.91, 1.00, 0.82
and 1.15 ns at cold_high, hot_low, slow_passives and fast_passives, with
its strobe at half VDDL 0.87, 0.95, 0.78 and 1.09 ns after the clock edge
and a current of 885 to 915 uA.

4.9 Landing with the SAR as transistor cells
--------------------------------------------

``make landing-cells`` on commit 4ecfb6b ran the landing testbench with the
SAR as the kit's standard cells at transistor level (the generated
sar_cal_cells.spice) in place of the gate models, with the four injected
offsets at tt and at the comparator's slowest point (ss MOS, 85 C,
3.135 V). Each run took about 440 s, against about 80 s with the gate
models. The table gives the code error of each landing beside the gate
models' runs of the same cells in the CI run on commit 0965ba2 (rows
landing_offsets and landing_slow_hot).

.. list-table::
   :header-rows: 1

   * - Injected offset (steps)
     - tt, transistor cells
     - tt, gate models
     - slowest point, transistor cells
     - slowest point, gate models
   * - +15.6
     - 0
     - 0
     - 1
     - 0
   * - -16.4
     - 0
     - 0
     - 0
     - 0
   * - +7.6
     - 0
     - 0
     - 0
     - 0
   * - -24.4
     - 0
     - 0
     - 0
     - 0

The one landing that differs lies 0.03 of a step from a code transition at
the slowest point (16.03 steps measured), so its decision turns on about
35 uV at the comparator input; both landings leave less than half a step
(+0.62 and -0.55 mV) and meet the one-code row. The gate models' delays
thus do not flatter the logic by more than such a tie.

5 Review of the asynchronous decision path
==========================================

The decision path was changed to close the SAR's setup slack (failure note
32): the comparator's READY and ZERO strobes clock the decision flops and
move the trim code through two gates. A review that was given the
requirements and the change, and took no part in it, worked the cases
below through it on commit a0bf1c8, with its own decks and Icarus benches.
It checked as holding: the flow's slacks, each timing exception, the flops
holding their values before the strobes fall, the two direct gates on a
decision, late and metastable decisions at slow_cold (strobes up to 2.59 ns
after the clock within 1 uV of the threshold, still ending before deciding
moves), a reset during a search, a second reset, and power-up with the
reset held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - A1
     - The 2 ns of DAC settling behind the trim deadline were measured with
       the comparator clock low. Clocked as the SAR clocks it, the 16-code
       step is still 1.25 mV off at the latch release at slow_cold.
     - serious
     - The dac_step bench now also runs clocked and gives the row
       dac_settle_clocked. No design change yet; the schedule before the
       change missed the same budget (failure note 40).
     - dac_settle_clocked: 1.15 mV at slow_cold, 0.70 mV at tt, 0.41 mV at
       fast_hot in the CI run on commit ef08fd6, unmet, in signoff/pending. The landing
       testbench lands within one code at every corner.
   * - A2
     - The RTL said deciding only moves while both strobes are low, but the
       strobes of the last decision can outlast the rising edge by 0.3 ns.
       The stand-in comparators of the benches end their strobes earlier.
     - minor
     - The comment now says that the clock tree and clock-to-output delay
       keep the move after the strobes fall, which the constraints check
       with a margin for the two gates.
     - ``make flow``: that check has +0.30 ns at the slow corner and
       +0.28 ns at the fast one. On transistors at slow_cold, clk to trim
       took 0.91 ns against 0.76 ns needed.
   * - A3
     - OVR_EN raised for two periods during a search: the comparator goes on
       deciding on the forced code, and 44 of 64 offsets land wrong once it
       falls. The parent commit does the same.
     - minor
     - The datasheet now says so and that such a search must be repeated.
       The landed code returns when OVR_EN is raised after DONE, which the
       self-checking SAR testbench checks.
     - not changed in the logic.
   * - A4
     - The datasheet still described the decision as taken at the falling
       edge, with DONE rising with the half-unit sink.
     - minor
     - Datasheet section 5 rewritten to the new timing.
     - doc/datasheet.md.

The comparator bench at the crossings of section 4.4, on commit a0bf1c8
with no mismatch, gave decisions of 1.41, 1.51, 1.22 and 1.81 ns at
cold_high, hot_low, slow_passives and fast_passives, and every decision
came out right. With ss MOS at 85 C and 3.135 V the strobes reach half
VDDL 2.05 to 2.32 ns after the clock edge and settle at 2.39 ns, so the
decision row misses there (comparator_slow_hot in signoff/pending). The
landing testbench at that point (``signoff sim signoff/akamix.toml landing
--corner slow_cold --at temp=85``, commit a0bf1c8) landed all four
injected offsets on their best code.


6 Review of the third landing
=============================

The landing at commit 9d034a9 was read and rerun on a clean clone, and the
review worked the cases below through it with its own short runs. The
table gives the fix of each finding and its figures, which come from the
CI run of ``.ci/run`` on commit 0965ba2 in a fresh clone with an empty HOME
(``ci``) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - T1
     - With IREF absent and the LO and RF present, the keep-alive bias held
       VBRF 0.08 to 0.4 V under its IREF level while VLO stayed, and the
       Gm Vce reached 1.505 to 1.512 V at the corners and 1.573 V at
       cold_high.
     - serious
     - The keep-alive stack runs on a Delta-Vbe current into rhigh, 76 to
       132 mV under the IREF level at every corner and crossing, and the
       IREF part of the VBRF sink lowers VLO while IREF is absent (failure
       note 46). A level within 50 mV, as first proposed, shifted the IREF
       branch currents by 1.0 %, because each keep-alive device shares its
       emitter with an IREF one.
     - own rows vce_lo_no_iref (IREF 1 nA) and vce_lo_late_iref (IREF
       rising over 10 ns, 5 ns after the LO starts on the keep-alive
       bias), LO 0 dBm and RF -8 dBm, in ``ci``: 1.353 and 1.362 V at tt,
       1.471 and 1.490 V at slow_cold, 1.478 and 1.478 V at fast_hot. At
       the crossings (section 4.8) 1.469 V at worst with IREF absent, at
       cold_high.
   * - T2
     - RST_N reached every flop's reset through one inverter; with 50 ps
       of reset skew a release near the falling edge that arms the search
       left run and idle set, and DONE rose on code 32.
     - serious
     - RST_N clears two synchronizer flops on CLK's falling edge at once,
       and the second releases every other flop and starts the search, so
       run and idle come from one flop (failure note 42). DONE rises one
       CLK period later, so RST_N moves 4 ns earlier in the mixer and
       landing testbenches. The constraints false-path RST_N and time the
       synchronized release as recovery and removal.
     - own row sar_release on the gate netlist, 41 releases in 5 ps steps
       across a falling edge, eleven copies with flop resets up to 50 ps
       apart: 0 wrong landings in ``ci`` (30 of 451 on the RTL of
       9d034a9); sar_bench, sar_reset, sar_gates and the flow's rows met.
   * - T3
     - signoff/core.toml judged lo_quad and if_amp only by area, so the
       one-sided LO coupling of failure note 25 would pass.
     - moderate
     - Rows on the extracted blocks: the quad's differential collector
       current at twice a 2.000 GHz LO with no mismatch and no RF, and the
       output stage's transimpedance at 100 MHz and its flatness to 1 GHz
       into the IF lines and load. A planted layout fault gives the upper
       quad row the lower row's bus order, as before note 25.
     - lo_quad_ripple in ``ci``: 2.17 to 2.40 uA against 6 uA, and
       34.4 uA at tt with the fault applied to a copy (``signoff sim
       signoff/core.toml lo_quad_block``); the fault run of ``ci`` catches
       it. if_amp_transimpedance 374.6 to 466.6 ohm against 300 ohm;
       if_amp_flatness -0.05 to -0.17 dB.
   * - T4
     - The constraints took the comparator's strobe at slow_cold, while
       with ss MOS at 85 C and 3.135 V it came 2.05 to 2.32 ns after the
       clock edge.
     - moderate
     - The slow Liberty corner takes the comparator's figures at that
       point and keeps the slow_cold strobe end as a second hold case. The
       comparator now decides within 1.37 ns there (P1).
     - ``make flow`` on 0965ba2 with those figures: no routing violation,
       setup +0.107 ns, hold +0.022 ns; sar_setup_slack and
       sar_hold_slack met in ``ci``.
   * - T5
     - The gate netlist used typical delays at every corner.
     - moderate
     - Each cell takes the delay of the kit's Liberty at its load, at the
       Liberty corner that the logic supply selects: slow at 1.14 V
       (slow_cold and the slowest point), typical at 1.2 V, fast at 1.26 V
       (failure note 45).
     - landing_slow_hot (ss, 85 C, 3.135 V, slow delays, four injected
       offsets): 0 codes in ``ci``; landing_offsets 0 to 1 code. The same
       landings with the SAR as the kit's transistor cells are in section
       4.9.
   * - T6
     - CI took 44 min and 163 core-minutes on 8 cores, over the 30 minutes
       that the specification aims at.
     - moderate
     - A mismatch sample of the mixer stops after the code sweep (it has
       no use for the RF tone), code windows of ten LO periods and 3.5 ns
       steps, CLK from 229 ns, and six simulations at a time.
     - ``ci``: 24 min 50 s and 128.6 core-minutes (user 7649 s, system
       65 s), with the benches added here; the CI run on commit 1702082:
       23 min 54 s and 123.5 core-minutes (user 7352 s, system 57 s).
   * - T7
     - ``make mixer`` and ``make bench`` stopped in a fresh clone because
       they did not draw the core first.
     - moderate
     - Every target that simulates the drawn core depends on the layout,
       and the Makefile takes the machine image's tool locations unless
       the environment gives them.
     - ``make mixer`` in a fresh clone of eb661d1 under ``env -i`` with an
       empty HOME: 116 s, 9.17 dB, landed on the best code.
   * - T8
     - At 2 GHz RF the 4.1 GHz RF + LO sum clipped if_amp: pair Vce
       1.60 V, slow_cold.
     - moderate
     - 1.5 pF across X, no feedback capacitor (failure note 56).
     - vce_max and IREF rows at both tones: 1.490 V worst, CI run on
       066b4da.

The trim step was also held to its 0.984 mV floor at every mismatch seed
with room for three sigmas of its spread: trim_lsb is now judged over the
ten seeds at every corner. The DAC's unit fingers were first made 3 %
wider than the reference fingers, which gave 1.005 to 1.068 mV at fast_hot
in ``ci`` with a sigma of 0.019 mV over the seeds, less than three sigmas
above the floor. At 6 % wider (commit 1ea1e07, ``signoff sim
signoff/akamix.toml mixer --corner fast_hot``) the step reads 1.029 to
1.093 mV over the ten seeds, a mean of about 1.05 mV less three sigmas of
0.019 mV giving 0.99 mV, and 1.048 mV without mismatch. The same run
landed every seed within 2.9 mV, and the landing testbench at fast_hot
landed its four injected offsets on their best codes.

The mixer's ripple log at the comparator's filter node, one nanosecond
before the first decision at a 5.9 GHz LO, reads 0.18 to 11.3 mV peak to
peak over the seeds in ``ci``, where the first landing read 0.21 to
1.17 mV with the comparator's earlier filter. The decisions see it after
the preamplifier's own pole and at an LO phase that moves from decision to
decision, and the offset after calibration holds within -1.93 to
+2.36 mV over the seeds in ``ci``. No row judges it; the 2.000 GHz case,
where every decision samples one phase, is the row ripple_2g.

7 Review of the plan's new sections
===================================

A review of the plan's sections on the calibration timing, a second IF
bandwidth setting, the substrate networks and the drawn macro added the
findings below. P3 to P5 concern the second IF bandwidth setting and the
substrate networks, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - P1
     - At the comparator's slowest point the strobe took 2.05 to 2.32 ns,
       which left about -0.4 ns of setup slack and 1.6 ns of settling, and
       eight resizings of the StrongARM alone traded speed against
       offset.
     - serious
     - A cascoded hv preamplifier with rppd loads and a gain of 7.5 to 9.9
       ahead of a StrongARM sized for speed; its gates are the filter
       capacitor, so the filter no longer changes when the latch fires
       (failure notes 49 to 53).
     - comparator_slow_hot: 1.334 to 1.372 ns over 30 samples against
       1.5 ns; cmp_offset 0.88 to 1.45 mV sigma; cmp_decision at most
       1.21 ns; cmp_decision_warm 1.31 ns; dac_settle_clocked 0.070 to
       0.091 mV against 0.25 mV, all in ``ci``.
   * - P2
     - The new work would take CI to 182 to 191 core-minutes.
     - serious
     - The savings of T6; the new benches are costed in the README's
       per-bench table.
     - ``ci``: 128.6 core-minutes; 123.5 on commit 1702082.
