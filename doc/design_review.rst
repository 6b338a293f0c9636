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
     - Trim bench on nominal devices, schematic, signoff run in CI at revision 383a945: largest step 0.463, 0.498 and 0.480 LSB and smallest reach 96.75, 92.97 and 98.71 mV at tt, ss and ff, all met, with two ladders pinned by replica loops and M3 sized per slice (Trim reference below).
   * - With targets at the ideal levels, the MSB and comparator 1 residuals add at codes 15 and 16, and mid-scale DNL reaches 0.66 to 0.88 LSB.
     - serious
     - Every target sits one fine unit below its ideal level; the fine ladder is 4, 14 × 5 and 6 units with the MSB's target on a return string below vcm.
     - system bench, dnl_lsb and per-comparator residuals
     - The targets stay one fine unit, 3.125 mV on Cs1, below the ideal levels, about half the largest step. System bench, schematic, signoff run in CI at revision 383a945: DNL tt 1.56 and 1.41, ss 1.89 and 1.66, ff 0.94 and 0.72 LSB with tt 2 and 1, ss 3 and 1, ff 0 and 0 missing codes. Each slice's DC threshold after trim lies off its target by its clocked offset (see the code 15 row of the second review), so the residual is not centred. Listed.
   * - The fine ladder's current through the 50 Ω vcm source shifts vcm by 3.5 to 4 mV during calibration.
     - serious
     - A return string from vcm to vss carries the same current, and both switch off together.
     - system bench, vcm_shift_mv
     - System bench, schematic, signoff run in CI at revision 383a945: tt −0.33 and −0.32, ss −0.19 and −0.06, ff −0.75 and −0.72 mV.
   * - Reach from mid code was budgeted as 93 mV against a 90 mV limit.
     - serious
     - Systematic error at mid code ±40 mV, σ ≤ 12.5 mV, nominal step 6.6 mV.
     - trim bench, range_mv
     - Trim bench, schematic, signoff run in CI at revision 383a945: 96.75, 92.97 and 98.71 mV at tt, ss and ff, met. At the crossings ff at 1.71 V gives 85.74 mV, missed on the msb (README, Trim reference).
   * - The whole-converter transient was costed at 12 minutes.
     - serious on a 2-core machine
     - Budget 22 minutes a run and a short transient.
     - CPU time of one system run and of the whole CI
     - See the simulation cost row of the second review.
   * - In power-down the sequencer's flops would see the 100 MHz clock.
     - serious
     - A kit AND gate stops the clock to clock_gen and the sequencer while en is low.
     - system bench, pd_current_ua
     - System bench, schematic, signoff run in CI at revision 383a945: 0.60 and 0.59 µA at tt, with every tap and Vcal at vss in power-down.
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
     - Trim bench at ss, schematic, signoff run in CI at revision 383a945: comparator 15 reaches 100 mV or more either way, and the smallest reach is comparator 3's downward, 92.97 mV.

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
     - Icarus bench passes. In the system bench at tt (sample 1, schematic, first cut) valid fell 0.36 ns after en and rose 88.6 ns after the wake, on the ninth falling edge. The signoff logic bench with the gated clock is not built yet and is listed as open.
   * - INL and DNL are measured only on the schematic array, so layout coupling that moves a clocked threshold is trimmed in and never seen.
     - serious
     - Once the array is drawn, the calibration transient and the DC sweeps run with the extracted array at every corner, and those figures are labelled extracted.
     - system bench on the extracted cmp_array
     - Built. The system bench runs the extraction of the drawn array at every corner, and its figures in the README are labelled so. It found what the schematic hid: the first drawing's minimum fold and preset gates could not drive their wire, and at ss the drawn reference switch no longer tracks Cs1. The trim bench still measures lone schematic slices (trim_extracted, listed as open).
   * - The trim gain differs by 1.6:1 between the lowest and highest slice at one corner, because the shift from M3 follows M2's overdrive at the switching point.
     - serious
     - M3 is 1 µm long and its width is set per slice, 2.0 to 4.1 µm, so that each slice follows its ladder's replica.
     - trim bench at tt, ss and ff
     - Met at every corner (first row above).
   * - The replica diode's window does not follow the slices' current from tt to ss cold, so the trim gain falls by about 3.5 at ss.
     - serious
     - Taps 0, 16 and 31 of each ladder are driven by servo loops around twelve replicas of a comparator's first stage.
     - trim bench at tt, ss and ff; reference bench for start-up and stability
     - Trim rows met at every corner. Reference bench, signoff run in CI at revision 383a945: start-up error 80 ns after enable 0.00, 0.17 and 0.00 LSB and smallest phase margin 60.8, 70.7 and 51.6 degrees at tt, ss and ff.
   * - The fine reference path is 2.3 kΩ at ss cold against a 1 kΩ budget, because the tap alone is 0.92 kΩ.
     - moderate
     - The fine ladder runs at twice its current and the fine mux is built of native switches, 670 Ω with tap 8 and the sources at ss cold, so calibration waits one cycle on each tap.
     - benches/blocks/fine_mux_ron.sp and fine_settle.sp at ss; system bench
     - Within 1 kΩ at ss cold. The system bench at ss still misses its linearity rows for the clocked offsets, so the reference path's share there is not separated.
   * - With near-minimum gates at the taps, the trim mux takes 18 ns at ss cold to settle within 0.1 mV on 5 fF after a select change from code 31 to 16, and the search gives Vcal half a clock (5 ns) before each decision.
     - moderate
     - The trim tree is built of native thick-oxide NMOS switches, 82 devices a mux.
     - benches/blocks/trim_mux_ron.sp at ss
     - 2.7 ns at ss cold to within 0.1 mV (schematic), inside the half clock.
   * - The bootstrapped gate reaches vdd plus 0.83 vdd, so three PMOS wells and one cascode junction see up to 2.65 V at ff.
     - moderate
     - None with the kit's devices short of a deep n-well; the oxide itself sees at most about 0.83 vdd.
     - benches/blocks/frontend_tran.sp at ss, tt and ff
     - Recorded, not fixed.

Second review
-------------

The second review came after the first cut, with the redesign of the trim reference, power-down and wake.
Its findings and what the runs of this revision showed are below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 26 18 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - Code 15 spans comparator 1's negative transition to the msb's, so an offset shared by every slice shrinks it twice, and the first cut missed it at tt.
     - serious
     - The clocked decision is held to the dc threshold by presetting every first stage, compensating the sampling switch's charge and reading the early latch through an inverter matched to the msb's gain stage.
     - System bench prints the widths of codes 15 and 16 from the dc sweep and from the search's bounds, and each slice's clocked offset; decision bench at tt, ss and ff
     - System bench, signoff run in CI at revision 383a945, samples 1 and 2, schematic: code 15 is tt 0.00 and 0.00, ss 0.00 and 0.00, ff 1.07 and 0.62 LSB wide from the dc sweep and tt 0.00 and 0.00, ss 0.00 and 0.00, ff 0.60 and 0.14 LSB from the search's bounds, so it is missing at tt and ss. Code 16 is tt 0.00 and 0.27, ss 1.09 and 0.84, ff 1.39 and 0.27 LSB from the dc sweep and tt 0.00 and 0.26, ss 1.08 and 0.85, ff 1.33 and 0.25 LSB from the bounds. The slices' clocked offsets reach 17.7 mV at tt, 52.6 mV at ss and 10.6 mV at ff, and the decision bench on nominal devices finds the fine comparators 0.15 to 3.0 mV off at tt and 7 to 30 mV at ss (README, The decision that calibration trims). Not met, listed with inl, dnl and missing_codes.
   * - The endpoint fit takes comparator 15's residual as gain, so comparator k reads its residual less k/15 of comparator 15's.
     - serious
     - Residuals centred on the largest step, steps held near 6.6 mV at the gate.
     - pytest cases with comparator 14 or comparator 15 one step high (tests/test_measure.py); residuals printed by the system bench
     - Both cases pass, with −0.408 LSB read at comparator 14 when only comparator 15 is high. In the signoff run in CI at revision 383a945 the largest residual after trim is 1.20 LSB at tt, 3.53 at ss and 0.71 at ff, set by the clocked offsets rather than the steps.
   * - The charge-sharing gain g measured 0.867 to 0.902, below the 0.94 that the stacks assumed.
     - serious
     - Input-referred budgets use the measured g; the system bench prints it beside 0.87, and the trim bench prints the step at the gate and at the input.
     - System bench fold_gain and fold_gain_budget; trim bench step_lsb and step_input_lsb
     - System bench, signoff run in CI at revision 383a945: g is tt 0.916 and 0.911, ss 0.949 and 0.944, ff 0.890 and 0.888 against the 0.87 that the stacks assume. Trim bench in the same run: largest fine step 0.463, 0.498 and 0.480 LSB at the gate and 0.509, 0.547 and 0.527 LSB at the input, at tt, ss and ff.
   * - A clamp that holds the comparator inputs at vss in power-down would short each input source through its bootstrapped switch on every wake.
     - serious
     - No clamp. Every M3 is turned off in power-down by taking the coarse ladders' taps to vss, and the inputs float.
     - System transient measures the vinp and vinn source currents and each sampling switch's gate against its channel over the 10 ns after wake
     - System bench, signoff run in CI at revision 383a945, every corner and sample: source currents at most 0.59 mA, the input switches' gates at most 1.40 V above their channels, and the calibration switches' gates at least 0.60 V below their channels, over the 10 ns after wake.
   * - One system run cost 51 to 63 CPU-minutes, and six of them would not fit CI on a 2-core machine.
     - serious
     - xtrtol 7, since ngspice lowers trtol to 1 in any deck with XSPICE devices; a 32-sample ramp; one dc sweep a code set; native trim trees with 82 devices a mux; calibration in 108 cycles.
     - CPU time per system run and in total, printed by CI
     - In the signoff run in CI at revision 383a945 each system run took 30.2 to 33.7 CPU-minutes (30.2 and 30.3 at tt), of which the transient took 23.2 to 28.1 and the DC sweeps the rest, and the six took 189.1 of the whole CI's 199.2 CPU-minutes, in 35.1 minutes of wall time on 8 cores. A clean-clone CI run of the first cut took 470 CPU-minutes.
   * - Over 30 mismatch samples at tt the first cut's step varied by 9 to 13% (σ) and the untrimmed threshold by 12.3 to 16.8 mV, against 3% and 12.5 mV.
     - serious
     - M3 is 1 µm long, 2.0 to 4.1 µm wide, and runs near its threshold, where it limits the first stage's current.
     - Trim bench over ten mismatch samples at ss (make trim-samples)
     - Step spread 1.8 to 4.9% (σ), untrimmed spread 9.1 to 23 mV, largest step 0.572 LSB, smallest reach 73.4 mV, schematic. Both budgets are still missed by about half the comparators (README, Trim reference).

Third review
------------

The third review came after the array was drawn, when the converter did not convert at ss.
Its findings, numbered as in the review, and what the runs of this revision showed are below.
Findings 18 and 19 are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 16
     - A shorter, wider M1 and M2 at equal gate area neither keep the threshold nor the matching.
     - serious
     - No equal-area rule. Each comparator's M1 length and M3 width come from dc sweeps of lone first stages at tt, ss and ff against the replicas' windows (gumflash/sizing.py), with M1 0.84 µm wide, M2 1.0 by 0.2 µm and M3 0.5 µm long, and the bus capacitance and σVt are booked in the README (First stages).
     - Sizing search, trim bench, array bench, speed bench
     - At revision 1494c31, schematic: mid-code thresholds within −6.3 to +4.7 mV of target at tt and within 19.6 mV at ss and ff, trim steps of 0.444, 0.450 and 0.469 LSB and reaches of 96.1, 94.2 and 96.8 mV at tt, ss and ff. On the extraction the bus grew from 112 to 140 fF at tt and g from the extracted capacitances fell to 0.890 at tt and 0.877 at ff, while the system bench measures 0.838 at tt and 0.811 at ff, below the 0.87 budget. The untrimmed error is 37.6 to 82.5 mV against 90 mV.
   * - 17
     - A larger M3 slows Vcal, so an 8-code trial may not have settled at its decision.
     - serious
     - The first two trials of each search wait an extra cycle, so calibration takes 140 cycles.
     - Logic bench checks the trim code at every edge against a settling model; a short bench at ss cold of Vcal at each decision instant
     - Settling bench at revision 27296ac, schematic: the first two trials settle within 0.024, 0.008 and 0.048 mV at tt, ss and ff, but the msb's third trial, a 4-code step in half a clock, is 1.168, 0.668 and 1.063 mV off, and the kickback through M3's gate after alternate decisions is 4.4 mV. Not met; the later trials need more time or a faster mux.
   * - 18
     - A gain stage copied from the flop's input inverter matches it only on nominal devices, and the chain's gain at the latch instant is about 9.
     - serious
     - Not built. The fine comparators' gain stage is now 0.15 µm long with a 0.63 µm pmos, which is faster but still drives the flop directly without an auto-zeroed stage.
     - Decision bench on nominal devices at tt, ss and ff
     - Decision bench at revision 1494c31, schematic, nominal devices, comparators 1, 8 and 15: +0.23, −1.17 and +0.91 mV at tt, −4.91, −3.28 and −2.73 mV at ss, +4.60, +1.15 and +0.12 mV at ff, against +2.79, +1.45 and +2.71 mV at tt and +28.9, +26.0 and +16.6 mV at ss with the resized first stages and the former gain stage. Not met.
   * - 19
     - The untrimmed early msb latch can fold Cs2 onto the bus while comparator 1 is trimmed.
     - serious
     - Not built. The fold is not yet forced to S1 during the fine searches.
     - System bench code 15 width and comparator 1's residual
     - Open.
   * - 20
     - The speed was budgeted at mid code on nominal devices, not at the trimmed threshold with M1 weak.
     - moderate
     - The speed bench holds each lone first stage at its target level with M1's gate drive lowered by 3σ through a series source.
     - Speed bench at tt, ss and ff; row first_stage_speed at ss
     - At revision 1494c31, schematic: the slowest fine first stage at ss cold runs at 0.67 GHz with 1.03 µA (comparator 4), every fine comparator at 0.87 to 1.09 µA, and the msb at 5.1 GHz. The first drawing's sizes gave 0.049 GHz at comparator 8.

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
