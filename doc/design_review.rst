Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan.
The table carries each finding forward with the fix that was adopted, the test or run that covers it, and what that run showed.
Results name their run and say whether they come from the schematic or a model.
Findings that came later, from the design itself or from a second reading of the plan, follow in the same form.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 26 18 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - A uniform coarse ladder puts most taps where M3 is off or saturated, and the trim gain spreads 3.9:1 over corners.
     - serious
     - The ladder spans M3's triode window above a diode-connected replica of M3, with graded taps.
     - trim bench at tt, ss and ff
     - See the trim rows below. The grading works at tt for one slice, but the gain still spreads between slices and over corners.
   * - With targets at the ideal levels, the MSB and comparator 1 residuals add at codes 15 and 16, and mid-scale DNL reaches 0.66 to 0.88 LSB.
     - serious
     - Every target sits one fine unit below its ideal level; the fine ladder is 4, 14 × 5 and 6 units with the MSB's target on a return string below vcm.
     - system bench, dnl_lsb and per-comparator residuals
     - System bench at tt, both samples, schematic: DNL 1.00 LSB with one missing code in each. The DC thresholds after trim sit 0.2 to 1.0 LSB below their targets (per-slice residuals in the bench's output), so the residual is no longer centred. Listed.
   * - The fine ladder's current through the 50 Ω vcm source shifts vcm by 3.5 to 4 mV during calibration.
     - serious
     - A return string from vcm to vss carries the same current, and both switch off together.
     - system bench, vcm_shift_mv
     - System bench, schematic: −0.31 mV at tt, −0.45 mV at ss, −0.49 mV at ff.
   * - Reach from mid code was budgeted as 93 mV against a 90 mV limit.
     - serious
     - Systematic error at mid code ±40 mV, σ ≤ 12.5 mV, nominal step 6.6 mV.
     - trim bench, range_mv
     - trim bench on the schematic: missed at tt (73 mV) and ss (29 mV), met at ff (122 mV).
   * - The whole-converter transient was costed at 12 minutes.
     - serious on a 2-core machine
     - Budget 22 minutes a run and a short transient.
     - CPU time of one system run and of the whole CI
     - The 2.54 µs transient took 62.8 and 61.9 CPU-minutes at tt (66.7 and 64.5 at ss, 58.3 and 58.6 at ff), over the 22-minute budget, and the DC sweeps about 6 more. The plan's short transient is already in use, and no shorter one keeps calibration, sine, power-down, wake and ramp.
   * - In power-down the sequencer's flops would see the 100 MHz clock.
     - serious
     - A kit AND gate stops the clock to clock_gen and the sequencer while en is low.
     - system bench, pd_current_ua
     - System bench, schematic: 119 and 126 µA at tt against 2 µA, because Vcal stays above Vtn while the header is open (doc/failures.rst). Listed.
   * - en falling during calibration left a partly trimmed converter marked valid, and a reset while converting left valid high.
     - serious
     - A calibrated flag cleared by rst_n, level-sensitive start, abort on en falling, valid from the flag and the wake count.
     - Icarus bench tests/cases/sequencer_tb.sv (abort, restart, wake, reset while converting)
     - 564 checks, no failure. The signoff logic bench is not built yet.
   * - A 2 µm standard TG passing 0.9 V measured 111 kΩ at ss cold.
     - serious
     - Sizing corner ss, 1.71 V, −40 C. Bootstrapped sampling NMOS, lvt fold, reset and mux gates.
     - on-resistance decks under benches/blocks at ss cold
     - See the switch table below.
   * - The upper slices' standard PMOS is in weak inversion at ss cold.
     - serious
     - M1, M2 and M3 are lvt.
     - trim bench range_mv for slice 15 at ss
     - Range at ss is limited by slice 0, not slice 15 (see the trim rows below).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 26 18 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - The AND gate that stops the clock when en falls keeps the sequencer from ever seeing en low, so valid and the wake count survive power-down, and an aborted search resumes with the fine ladder on.
     - serious
     - en low clears the search state, cal, the ladder enable, the wake count and valid asynchronously; only rst_n clears the trims and the calibrated flag.
     - Icarus bench with the clock stopped while en is low, including an aborted calibration; system bench power-down and wake
     - Icarus bench passes. In the system bench at tt (sample 1, schematic) valid falls 0.36 ns after en and rises 88.6 ns after the wake, on the ninth falling edge. The signoff logic bench with the gated clock is not built yet and is listed as open.
   * - INL and DNL are measured only on the schematic array, so layout coupling that moves a clocked threshold is trimmed in and never seen.
     - serious
     - Once the array is drawn, the calibration transient and the DC sweeps run with the extracted array at every corner, and those figures are labelled extracted.
     - system bench on the extracted cmp_array
     - Not built yet; listed as open.
   * - The trim gain differs by 1.6:1 between the lowest and highest slice at one corner, because the shift from M3 follows M2's overdrive at the switching point.
     - serious
     - None yet. The ladder is graded on slice 8 as a compromise.
     - trim bench at tt
     - step_lsb 0.67 and range_mv 73 at tt, both missed and listed.
   * - The replica diode's window does not follow the slices' current from tt to ss cold, so the trim gain falls by about 3.5 at ss.
     - serious
     - None yet. A ladder current that tracks a replica slice is the candidate.
     - trim bench at ss
     - step_lsb 0.32 met, range_mv 29 missed at ss, listed.
   * - The fine reference path is 2.3 kΩ at ss cold against a 1 kΩ budget, because the tap alone is 0.92 kΩ.
     - moderate
     - Calibration waits two cycles on each tap and resamples it every cycle, so the residual charge-sharing error is mostly a gain error.
     - system bench at ss
     - Run at ss, where the limited trim reach dominates (worst code error 4 and 5), so the reference path's share is not yet known.
   * - With near-minimum gates at the taps, the trim mux takes 18 ns at ss cold to settle within 0.1 mV on 5 fF after a select change from code 31 to 16, and the search gives Vcal half a clock (5 ns) before each decision.
     - moderate
     - None yet. The taps' gates were shrunk so that sixteen muxes do not slow the coarse ladder's settling after enable.
     - benches/blocks/trim_mux_ron.sp at ss, system bench at ss
     - 18.1 ns from code 31 to 16 and 13.9 ns back, schematic at ss; listed with main_every_corner.
   * - The bootstrapped gate reaches vdd plus 0.83 vdd, so three PMOS wells and one cascode junction see up to 2.65 V at ff.
     - moderate
     - None with the kit's devices short of a deep n-well; the oxide itself sees at most about 0.83 vdd.
     - benches/blocks/frontend_tran.sp at ss, tt and ff
     - Recorded, not fixed.

Trim reference
--------------

Dc sweeps of lone first stages (M3 in M2's device type, threshold against Vcal at tt, ss and ff) settled the choice.
With one ladder whose ends follow a replica, the window's curvature changed sign between ss cold, where M3 runs near weak inversion, and ff, where it runs in strong inversion, and the comparators near vcm drifted away from comparator 8 by up to 89 mV at ss.
M3's width is therefore set per slice, with its length at 1 µm for matching, and each of two ladders has its codes 0, 16 and 31 pinned by a replica loop, one ladder for comparators 4 to 15 around a replica of comparator 8 and one for the msb and comparators 1 to 3 around a replica of comparator 2.
Per-slice tap maps on one longer ladder were not used, since a fixed map cannot follow a drift that changes sign over the corners.

.. image:: trim_curves.png

Threshold against code for the msb, comparator 8 and comparator 15 at tt, ss and ff, each from its mid-code level, from the trim bench on nominal devices (schematic), drawn by doc/trim_curves.py.

Switches at the sizing corner
-----------------------------

On-resistance at ss, 1.71 V, −40 C (res and cap high), from the schematic decks under benches/blocks.
The coarse ladders have no switch in their strings; their followers were not measured as switches.

.. list-table::
   :header-rows: 1

   * - Switch
     - Devices
     - Passed level
     - On-resistance
     - Deck
   * - input and reference sampling (bootstrapped NMOS with a PMOS)
     - nfet_01v8 8/0.15, pfet_01v8 4/0.15
     - vcm − 0.25, vcm, vcm + 0.25 V
     - 131, 139, 145 Ω
     - frontend_ron.sp
   * - fold, S1 and S2
     - lvt nfet 2/0.15, lvt pfet 3/0.35
     - vcm, vcm + 0.25 V
     - 4.49, 3.69 kΩ
     - frontend_ron.sp
   * - bus reset
     - lvt nfet 2/0.15, lvt pfet 2/0.35
     - vcm, vcm + 0.25 V
     - 5.05, 5.73 kΩ
     - frontend_ron.sp
   * - fine mux, whole tree
     - native nfet_03v3_nvt, 80 µm at the taps and 40 µm above
     - 0.85 to 1.15 V
     - 174 to 244 Ω, 670 Ω with tap 8 and the sources
     - fine_mux_ron.sp
   * - fine ladder top switch
     - native nfet_03v3_nvt 100/0.5 in five fingers
     - vref
     - not measured alone
     - fine_ladder_op.sp
   * - fine ladder return switch
     - nfet_01v8 20/0.15
     - near vss
     - not measured alone
     - fine_ladder_op.sp
   * - trim mux, whole tree
     - native nfet_03v3_nvt 1/0.5 at every level
     - 0.6, 0.95, 1.3 V
     - 9.8, 13.0, 23.0 kΩ
     - trim_mux_ron.sp
