# gumflash

gumflash is a 5-bit, 100 MS/s folding flash ADC in SKY130 whose sixteen comparators are CMOS inverters.
Each inverter's switching point is set by its PMOS to NMOS ratio, and a series NMOS driven by a calibration voltage (Vcal) moves it.
At every power-up a sequencer trims all sixteen thresholds by a 5-bit successive-approximation search against a resistive fine reference, and keeps the codes through power-down, so that a wake needs no new calibration and valid rises within ten clocks of it.
It is the pulse digitizer of a duty-cycled optical proximity and time-of-flight receiver.

```
 vinp ─[sample, conversion]─┐
 fine ─[sample, calibration]┴─ Cs1 ─┬─ MSB comparator ── early MSB latch ──> fold select
                                    └─[S1]─┐
 vinn ─[sample, conversion]─┐              │
 vcm  ─[sample, calibration]┴─ Cs2 ─┬─ dummy│
                                    └─[S2]─┴─ bus ──┬─ comparators 1 to 15 (inverter, trim device, gain stage, latch)
 vcm ─[bus reset]───────────────────────────────────┘                         │ dec[15:0]
 vcm ─ fine_ladder (80 units) ─ vref ──> fine_mux 16:1 ──> fine                  v
 vcm, vref ─ coarse_ladder (32 taps, 3 replica loops of comparator 8) ──> 12 × trim_mux 32:1 ──> Vcal[15:4]
 vcm, vref ─ coarse_ladder_low (32 taps, 3 replica loops of comparator 2) ──> 4 × trim_mux 32:1 ──> Vcal[3:0]
 clk ─> clock_gen (phases, stopped while en is low)     sequencer (SystemVerilog) ──> trims, fine select, code, valid
```

## Results

The system bench runs the whole converter at transistor level with the sequencer cosimulated, at each corner for the two fixed mismatch samples that signoff draws, and sweeps the DC thresholds on the same converter instance at the codes that the sequencer left.
The comparator array in it is the extraction of the drawn array (capacitance only), and the ladders, muxes and clock generator are their schematics.
The table below is from the clean-clone CI run at revision f11f7cd, with the two samples in each cell.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| SNDR, 32-sample sine at 46.9 MHz | ≥ 28 dB at tt | 30.46, 28.75 dB | 22.50, 22.47 dB | 31.23, 28.75 dB |
| worst code error, sine and ramp | ≤ 1 code | 1, 1 | 3, 3 | 1, 1 |
| enable to first valid code | ≤ 2.0 µs | 1.409, 1.409 µs | 1.409, 1.409 µs | 1.409, 1.409 µs |
| calibration length |  | 140, 140 cycles | 140, 140 cycles | 140, 140 cycles |
| INL after trim, endpoint fit | ≤ 0.6 LSB | 0.27, 0.47 | 1.16, 1.46 | 0.59, 0.82 |
| DNL after trim | ≤ 0.6 LSB | 0.37, 0.55 | 1.41, 1.91 | 0.81, 1.04 |
| missing codes after trim | 0 | 0, 0 | 0, 0 | 0, 0 |
| INL before trim, all codes 16 |  | 1.98, 1.66 | 2.77, 1.76 | 1.94, 1.19 |
| offset after trim |  | −0.20, 0.05 LSB | 0.68, 0.62 LSB | 0.02, 0.13 LSB |
| gain error after trim |  | 0.014, −0.003 | −0.045, −0.041 | −0.001, −0.009 |
| threshold error 100 ns after wake | ≤ 1 LSB | 0.36, 0.33 LSB | 0.20, 0.20 LSB | 0.38, 0.40 LSB |
| threshold error at the first valid decision |  | 0.36, 0.33 LSB | 0.20, 0.21 LSB | 0.38, 0.40 LSB |
| conversion power, fine ladder off | ≤ 3.0 mW at tt | 1.420, 1.436 mW | 0.803, 0.802 mW | 2.475, 2.496 mW |
| power-down current | ≤ 2 µA at tt | 0.59, 0.61 µA | 0.54, 0.56 µA | 17.85, 17.77 µA |
| vcm shift, calibration to conversion |  | −0.54, −0.56 mV | −0.21, −0.26 mV | −0.98, −1.01 mV |
| charge-sharing gain g (budget 0.87) |  | 0.838, 0.837 | 0.891, 0.890 | 0.812, 0.810 |
| code 15 width, dc |  | 1.10, 0.85 LSB | 2.31, 2.79 LSB | 0.64, 0.39 LSB |
| code 15 width, clocked |  | 0.66, 0.38 LSB | 1.91, 2.38 LSB | 0.16, 0.00 LSB |
| code 16 width, dc |  | 1.05, 1.22 LSB | 1.15, 1.92 LSB | 1.81, 2.02 LSB |
| code 16 width, clocked |  | 1.02, 1.18 LSB | 1.12, 1.90 LSB | 1.75, 1.97 LSB |
| CPU time of the run |  | 39.1, 38.7 min | 38.9, 41.0 min | 54.2, 49.7 min |

At tt the converter meets every row on both samples, with SNDR of 30.46 and 28.75 dB, INL of 0.27 and 0.47 LSB, DNL of 0.37 and 0.55 LSB, no missing code and a worst code error of 1. The clean-clone CI run at revision 4e035d5, before the first stages were resized and the fine gain stage shortened, gave 28.68 and 26.56 dB and INL of 0.72 and 1.06 LSB there.
At ss the converter now converts, with SNDR of 22.50 and 22.47 dB against 3.84 and 12.76 dB before, no missing code and a worst code error of 3, but INL of 1.16 and 1.46 LSB and DNL of 1.41 and 1.91 LSB still miss. On nominal devices the fine comparators decide up to 4.9 mV from their dc thresholds at ss (The decision that calibration trims), and the later trials of each search read a Vcal that has not settled (settling bench), so the search does not centre them. Code 15 is 2.31 and 2.79 LSB wide at ss.
At ff INL is 0.59 and 0.82 LSB and DNL 0.81 and 1.04 LSB, with no missing code.
Conversion power is the analog part alone, since the sequencer's power from the stock flow (1.3 mW at tt) is not yet added (sequencer_power in signoff/pending). It rose from 1.190 to 1.420 and 1.436 mW at tt with the larger first stages and the shorter gain stages.
The charge-sharing gain that the bench measures from its folded samples fell from 0.878 to 0.838 at tt and from 0.847 to 0.811 at ff with the larger first stages on the bus, below the 0.87 that the linearity stacks assume.
The clocked code widths take each slice's clocked threshold as the middle of the two DC thresholds that bound its search, so they hold only where the search ended inside its window.
Each extracted device draws its own mismatch, and a change to the drawing renumbers the devices and so redraws every sample, so the two samples at one revision are not the same two at another.
In the same run the drift bench, which calibrates by a DC search on nominal schematic devices, gives INL 0.21 LSB and DNL 0.33 LSB at tt and 27 C, and 0.38 LSB of INL at 85 C with the same codes (stretch row inl_hot, limit 0.8 LSB).
Every unmet row and the reason for it is in signoff/pending.

Comparator thresholds at the gate relative to vcm, from the system bench at tt, mismatch sample 1, in the same run (mV).
The residual is the DC threshold after trim less its ideal level, in LSB at the converter input.

| Comparator | Before trim (code 16) | Trim code | After trim | Residual after trim | Clocked offset |
|---|---|---|---|---|---|
| msb | 19.4 | 19 | 0.3 | +0.02 LSB | −0.3 |
| 1 | 33.1 | 19 | 14.1 | +0.08 LSB | −0.5 |
| 2 | 28.7 | 16 | 28.7 | +0.19 LSB | −1.9 |
| 3 | 68.2 | 20 | 43.4 | +0.31 LSB | −3.6 |
| 4 | 82.7 | 21 | 51.9 | −0.04 LSB | 0.9 |
| 5 | 103.7 | 22 | 67.2 | +0.13 LSB | −1.3 |
| 6 | 94.6 | 18 | 82.5 | +0.30 LSB | −3.6 |
| 7 | 119.8 | 20 | 95.2 | +0.27 LSB | −3.1 |
| 8 | 132.1 | 20 | 107.6 | +0.22 LSB | −2.4 |
| 9 | 142.5 | 20 | 118.7 | +0.06 LSB | −0.4 |
| 10 | 179.2 | 24 | 129.8 | −0.09 LSB | 1.6 |
| 11 | 180.0 | 22 | 144.2 | +0.02 LSB | 0.1 |
| 12 | 223.7 | 27 | 157.3 | +0.01 LSB | 0.3 |
| 13 | 224.5 | 25 | 169.6 | −0.05 LSB | 1.1 |
| 14 | 200.0 | 18 | 187.8 | +0.34 LSB | −4.0 |
| 15 | 223.8 | 20 | 199.1 | +0.20 LSB | −2.2 |

The trim search sets the clocked decision, not the DC threshold, so each slice's DC threshold after trim lies off its target by its clocked offset, and that offset, not the trim, still limits INL and DNL (see The decision that calibration trims).

## Comparator array layout

The comparator array is drawn in Magic by layout/cmp_array.tcl from the kit's devices and standard cells. It sources one script a block, cmp_slice.tcl for the comparators and the row's end cells, frontend.tcl for the sampling, fold and reset switches, fold_logic.tcl for the early msb latch with the fold and preset logic, and draw.tcl for the rectangles and contacts that all of them paint. The comparators' sizes are read from spice/cmp_array.spice, so the drawing cannot drift from the schematic. The ladders, muxes and clock generator stay schematic. `make layout` writes build/layout/cmp_array.gds and the array's schematic for LVS, and doc/layout_plot.py draws doc/cmp_array_layout.png from that GDS with KLayout.

![comparator array](doc/cmp_array_layout.png)

The comparators stand in one row at the top, in one orientation: the msb, an end cell, comparators 1 to 15 at a pitch of 8.28 µm, an end cell and the msb's dummy. Each comparator's devices are drawn before its rails, so that the fine comparators all take the pitch of the widest, in whole 0.46 µm sites and never under the 7.82 µm of the latch and its tap. The fine comparators and the end cells share one top for their nmos diffusions, which drops where a wider M1 needs it, and everything above the bottom rail rises where the tallest M3 finger would not fit, which the present sizes do not need. The end cells hold dummy copies of comparator 8's M1, M2 and M3 with every terminal on its rail, so that comparators 1 and 15 see the same neighbours as the others. The msb and its dummy, 13.80 µm wide with four fingers of M1 and M2 and eight of M3, stand 1.5 µm from the end cells, where the preset rail changes from the msb's to the fine comparators'. The kit's generator puts every other gate contact of the msb's four 0.2 µm M2 fingers on top of the device, so M2's drains there reach the first stage's output on met2 over those contacts. In every comparator M2 and M3 sit side by side in the same orientation with their diffusions' tops aligned, the input devices at the bottom of the cell and the latch at the top, so that the bus enters at the bottom and Vcal, the decision and the clocks stay at the top. Vcal and the decision leave each comparator upward on met2 to the array's top edge, and the dummy's Vcal, which is the msb's, crosses the row on met4 6 µm above it, away from the clock rail.

The bus runs on met3 under the fine comparators only. Below it, S1 and S2 are one cell drawn twice as mirror images either side of the bus reset, on the row's centre line, and Cs1 and Cs2 (22.2 µm square MIM capacitors) are mirror images about the same line, with their bottom plates' straps facing each other and each pair of sampling switches outside its capacitor. The fold and preset logic sits left of the msb, and amp0 reaches the early latch's inverter over about 20 µm of wire around the msb's top. From there the fold selects run about 95 µm to S1 and S2, the fine comparators' preset about 130 µm along the row and the msb's preset about 150 µm to the dummy, so each has a gate of its own sized for its wire. Each select and its inverse come from their own gate in parallel (an and2_4 and a nand2_2 for S1, an and2b_4 and a nand2b_2 for S2), the fine preset from an and2b_4 and the msb's preset from an and2_1 through a buf_4. The minimum gates of the first drawing held the fold and both presets back on the extraction (doc/failures.rst). The phases of the sampling switches come in on met4 along the bottom edge in the order phi_si, phi_sc, phi_sib, phi_scb, so that no phase runs beside its complement, and the supplies on met2 straps at both sides, joined by met4 trunks along the bottom. The fold and reset switches are transmission gates of two 2 µm nmos and two 3 µm (fold) or 2 µm (reset) pmos fingers, so that the fold settles the drawn bus's 105 fF before the fine comparators' preset releases (doc/failures.rst).

The array is 14356 µm² with 1268 fF of extracted wiring capacitance, has no DRC error in the kit's KLayout deck or in Magic's full rules, and its LVS matches (`signoff run signoff/cmp_array.toml --only drawn` at revision f69fb42). The same run on a copy with every w3 15% wider and every lp 10% longer also gave no DRC error and an LVS match, with everything above the bottom rail raised 0.60 µm for comparator 3's M3.

| Figure | tt | ss | ff |
|---|---|---|---|
| untrimmed threshold error, limit 90 mV | 62.00, 43.90 mV | 37.63, 55.80 mV | 82.46, 44.96 mV |
| bus capacitance, switches open | 140.2, 140.8 fF | 134.2, 137.1 fF | 141.7, 142.0 fF |
| charge-sharing gain from the extracted capacitances | 0.890, 0.889 | 0.903, 0.901 | 0.877, 0.877 |

The figures are from `signoff run signoff/cmp_array.toml` at revision 1494c31, on the extracted array, with the two mismatch samples in each cell. The clean-clone CI run at revision 4e035d5, with the first stages of the first drawing, gave 53.29 and 57.72 mV at tt, 51.24 and 49.45 mV at ss and 81.41 and 62.20 mV at ff, a bus of 104 to 115 fF and a charge-sharing gain of 0.897 to 0.923. The larger M1 and M2 of the present first stages add about 28 fF to the bus. The extracted devices draw their mismatch afresh when the extraction changes, and why each sample's figure moved was not looked into. The array bench takes Vcal at mid code from the schematic coarse ladder and trim mux at the same corner, sweeps the bus with every switch open, and compares each comparator's DC threshold with its calibration target at the gate, the fine tap level times the charge-sharing gain that the extracted Cs1 node and bus capacitances give. The locked row holds its samples at tt only, so the configuration adds its own row with the same limit at every corner. Outside CI, on the first drawing at revision 330a291, the bench met the row at ff and 1.71 V, ss and 1.89 V and tt and 85 C, with at most 70.65 mV; at tt and −40 C sample 1 gave 44.93 mV and sample 2's sweep did not finish (doc/failures.rst).

`make crossings-extracted` runs the same bench at every trim code on the extraction, with both mismatch samples, and prints the trim bench's figures from it. It was run at revision 5a33efc, whose drawing differs from the present one only in two devices of each sampling switch, which no DC threshold sees, though the extracted devices then drew their own mismatch.

| Crossing, extracted array | Largest step at the gate | Largest fine step at the input | Smallest reach from mid code | Untrimmed error |
|---|---|---|---|---|
| ff, 1.71 V | 0.518, 0.511 LSB | 0.562, 0.561 LSB | 72.85, 92.01 mV | 79.53, 48.30 mV |
| tt, 85 C | 0.512, 0.510 LSB | 0.561, 0.561 LSB | 76.59, 92.04 mV | 49.56, 47.64 mV |

Both crossings miss the trim bench's step of 0.5 LSB on both samples, and sample 1 misses its reach of 90 mV on the msb, whose mid-code threshold lies far enough from its target that the window falls short below it. On lone schematic slices with nominal devices the same crossings gave steps of 0.472 and 0.470 LSB and reaches of 85.74 and 97.21 mV (Trim reference), so the difference is likely the mismatch that the extracted devices carry, though the lone-slice crossings were not repeated with mismatch samples. At ss and 1.89 V and at tt and −40 C one sweep took 7 to 9 minutes, so the 32 codes would take over four hours a sample, and those two crossings were not run on the extraction (trim_extracted in signoff/pending). The planted layout fault (tests/faults/a1_track_overrun.patch) runs the a1 track on to S2, and LVS catches it. Antenna rules are not checked.

The system and decision benches simulate this extraction, and its figures are under Results. `python3 -m gumflash.decision --array build/extracted/cmp_array.spice` runs the decision bench on the netlist that `signoff extract signoff/cmp_array.toml cmp_array` writes. The trim bench in CI still measures lone schematic slices, because thirty-two DC sweeps of the whole array in each trim run would cost more than the CI's budget.

## Trim reference

Every comparator's trim device M3 takes its gate voltage from a 32:1 mux of native switches on one of two coarse ladders.
Each ladder is a graded res_high_po string whose taps 0, 16 and 31 are driven by three servo loops.
A loop holds copies of one comparator's first stage with its input at a reference level and its trim device on the tap, and a follower from the replica's output drives that tap until the replica's output sits at its own switching point.
The high ladder's loops hold three copies of comparator 8 and the low ladder's five of comparator 2, which keeps the loops' current at about 80 µA a ladder at tt, as with twelve copies of the weaker first stages before.
The replica's threshold is then the reference level, so the window moves with process, supply and temperature exactly as that comparator does, and the steps between the pins follow the grading.
The references are a string of 6.25 mV units from vcm to vref, which the bench supplies, and for the low ladder a return string below vcm that carries the same current, so the vcm pin carries under 1 µA.

| Ladder | Replica | Serves | Code 0 | Code 16 | Code 31 |
|---|---|---|---|---|---|
| coarse_ladder | comparator 8 | comparators 4 to 15 | vcm + 212.5 mV | vcm + 106.25 mV | vcm + 6.25 mV |
| coarse_ladder_low | comparator 2 | msb, comparators 1 to 3 | vcm + 131.25 mV | vcm + 25 mV | vcm − 75 mV |

The msb and comparators 1 to 3 have their own ladder because their thresholds near vcm drift away from comparator 8's over the corners, by up to 89 mV at ss.
The middle pin removes the window's curvature, which rises with the code at ss cold and falls with it at ff.
Each loop's output carries a MIM capacitor for its dominant pole, 0.4 pF in five loops and 0.14 pF in the high ladder's bottom loop, whose replica sits at tap 0 in weak inversion at ss cold and with 0.4 pF crossed over at only 1.6 MHz there.
The reference bench, with the loops opened one at a time at the follower's gate, gives the smallest phase margin of the six loops as 69.2, 81.2 and 62.8 degrees at tt, ss and ff, and every Vcal within 0.009 LSB of its final level 80 ns after enable (`signoff sim signoff/gumflash.toml reference` at revision e5c834d, schematic).
The ladders' grading comes from the trim bench's own steps: `python3 -m gumflash.sizing --grading` takes the trim bench's levels at tt, ss and ff and scales each step's resistor by how far that step of the ladder's comparators, averaged, came out from the mean of its half of the window.

Each comparator's PMOS length sets its threshold at mid code, and its M3 width sets its trim gain so that it follows its ladder's replica (First stages).
M3 keeps M2's device type but departs from M2's size, at 0.5 µm long against 0.2 µm and 4.0 to 6.75 µm wide in two fingers against 1.0 µm.
The window lies at 0.51 to 0.61 V of Vcal.
M3's gate does not load the bus, so it can be longer than M2 for matching, with 2.0 to 3.4 µm² of gate against M2's 0.2 µm².
The first cut's M3, a copy of M2 at 0.5 by 0.3 µm, ran down to 80 mV of overdrive and its step varied by 9 to 13% (σ) over 30 mismatch samples at tt, and the 1 µm long M3 that followed held the step's spread to 1.8 to 4.9% at ss but kept the first stages in weak inversion at ss cold.
The msb has four fingers of a fine comparator's M1 and M2 and eight of its M3.

Trim figures on nominal devices, from `signoff sim signoff/gumflash.toml trim` at revision 1494c31 (schematic), the same bench that `make trim CORNER=tt|ss|ff` runs:

| Corner | Largest step, at the gate | Largest fine step, at the input | Smallest reach from mid code |
|---|---|---|---|
| tt | 0.444 LSB | 0.488 LSB | 96.08 mV |
| ss | 0.450 LSB | 0.494 LSB | 94.20 mV |
| ff | 0.469 LSB | 0.516 LSB | 96.81 mV |

The input-referred step divides by a charge-sharing gain of 0.91, so a step of 0.44 to 0.47 LSB at the gate is 0.49 to 0.52 LSB at the converter input, above the 0.47 LSB that the linearity stacks allow.

At the crossings of the specification's ranges (`make -j4 crossings` at revision 1494c31, schematic) both rows are met.

| Crossing | Largest step, at the gate | Largest fine step, at the input | Smallest reach |
|---|---|---|---|
| ff, 1.71 V | 0.467 LSB | 0.513 LSB | 91.33 mV |
| ss, 1.89 V | 0.492 LSB | 0.534 LSB | 95.82 mV |
| tt, −40 C | 0.452 LSB | 0.497 LSB | 95.94 mV |
| tt, 85 C | 0.454 LSB | 0.496 LSB | 95.92 mV |

With the first drawing's comparators the msb missed the reach at ff and 1.71 V with 85.74 mV and the step at ss and 1.89 V with 0.526 LSB.

Over ten mismatch samples at ss (`make trim-samples` at revision 1494c31, schematic) the untrimmed threshold at mid code spreads by 9.1 to 23.9 mV (σ) per comparator against a budget of 12.5 mV, the mean step's spread is 4.0 to 7.6% against 3%, the largest step is 0.539 LSB and the smallest reach 65.7 mV, so all three budgets are missed by some comparators.
The same run with the first drawing's comparators, whose M3 was 1 µm long, gave 9.1 to 23 mV, 1.8 to 4.9%, 0.572 LSB and 73.4 mV, so the step's spread about doubled. The likely cause is M3's length, halved to 0.5 µm, which was not checked on its own (doc/failures.rst).
Thresholds are at the gate relative to vcm, and σ is taken over the ten samples.

| Comparator | Mid-code threshold, mean | Untrimmed σ | Mean step | Step σ | Largest step | Smallest reach |
|---|---|---|---|---|---|---|
| msb | 30.28 mV | 10.25 mV | 6.346 mV | 4.04% | 7.768 mV | 84.03 mV |
| 1 | 30.22 mV | 9.93 mV | 6.223 mV | 4.62% | 7.744 mV | 81.21 mV |
| 2 | 45.94 mV | 18.57 mV | 6.135 mV | 5.36% | 7.870 mV | 78.50 mV |
| 3 | 44.81 mV | 10.29 mV | 6.132 mV | 4.52% | 7.503 mV | 79.90 mV |
| 4 | 94.42 mV | 21.35 mV | 6.048 mV | 6.19% | 7.677 mV | 70.64 mV |
| 5 | 98.85 mV | 16.02 mV | 6.092 mV | 5.08% | 7.801 mV | 70.81 mV |
| 6 | 104.54 mV | 23.89 mV | 6.072 mV | 7.18% | 7.871 mV | 65.68 mV |
| 7 | 121.74 mV | 9.14 mV | 6.098 mV | 6.72% | 7.829 mV | 67.70 mV |
| 8 | 131.79 mV | 11.54 mV | 6.043 mV | 7.58% | 7.868 mV | 67.77 mV |
| 9 | 128.71 mV | 13.75 mV | 6.077 mV | 7.61% | 8.312 mV | 68.30 mV |
| 10 | 147.33 mV | 14.80 mV | 6.202 mV | 6.00% | 8.039 mV | 68.96 mV |
| 11 | 149.61 mV | 15.68 mV | 6.130 mV | 6.66% | 8.076 mV | 67.80 mV |
| 12 | 168.52 mV | 21.01 mV | 6.078 mV | 6.19% | 8.144 mV | 66.67 mV |
| 13 | 181.09 mV | 16.86 mV | 6.226 mV | 6.95% | 8.189 mV | 68.53 mV |
| 14 | 190.98 mV | 21.78 mV | 6.233 mV | 4.96% | 8.295 mV | 71.27 mV |
| 15 | 203.32 mV | 19.87 mV | 6.225 mV | 7.01% | 8.414 mV | 67.73 mV |

## Power-down and wake

When en falls the clock to the array and the sequencer stops low, both ladders' dividers, followers and replicas switch off, and every tap falls to vss through the sink resistors, which turns every M3 off.
No comparator then conducts, whatever level its input holds.

| Node | Level in sleep |
|---|---|
| coarse ladder taps and every Vcal | vss |
| replica outputs | vref, parked there so that the loops wake close to their operating point |
| reference strings | vcm, with no current |
| fine ladder and its return string | off, taps at vcm |
| bus, Cs1 and Cs2 | floating at their last sampled level, since every sampling, fold and reset switch is open |
| each comparator's first-stage output | vdd, so its gain stage and latch draw no current |

The reference bench wakes both ladders, the sixteen trim muxes at fixed codes and the slices from the power-down operating point, where the taps are at vss as after a long sleep.
Its largest threshold error 80 ns after enable, at the first valid decision, is 0.00, 0.17 and 0.00 LSB at tt, ss and ff, and 100 ns after enable 0.00, 0.09 and 0.00 LSB (signoff run in CI at revision 383a945, schematic).

The system bench takes the wake error from each Vcal's mean over the clock period that ends 100 ns after en rises, against its mean over the last period before en fell, both with the input at zero, and refers the difference to the input through each slice's trim slope.
A single point in time will not do, because every slice's kickback moves its Vcal within a period, and a point read at another phase of the clock gives that ripple as error.
In the signoff run in CI at revision 383a945 it gives tt 0.13, 0.14; ss 0.07, 0.08; ff 0.18, 0.17 LSB (schematic, samples 1 and 2), and at the first valid decision, from the period that ends 85 ns after en, tt 0.13, 0.15; ss 0.08, 0.07; ff 0.19, 0.17 LSB.

## First stages

Each comparator's first stage is M1 (lvt pmos), M2 (lvt nmos) and the trim device M3 in series below M2.
Every fine comparator has M1 0.84 µm wide, M2 1.0 by 0.2 µm and M3 0.5 µm long in two fingers, and its M1 length and M3 width are its own.
The first drawing's first stages, M1 0.42 µm wide and up to 1 µm long with M2 0.5 by 0.3 µm, ran in weak inversion at ss cold, and with the speed bench below they gave 75 nA and 0.049 GHz at comparator 8 and at most 0.18 GHz in any fine comparator (the same bench on the sizes of revision 1f83f0a).

The sizes come from dc sweeps of lone first stages at tt, ss and ff, not from a rule (`python3 -m gumflash.sizing`).
For each comparator the search moves M1's length and M3's width until its threshold at mid code lies on its target and its window between codes 0 and 31 spans 206.25 mV at the gate, with tt weighted fully and ss and ff by half for the target and 0.3 for the span, against Vcal levels at which each ladder's replica sits on its three pins.
Below the kit's shortest lvt pmos of 0.35 µm M1 widens instead, which only comparator 15 needs, and every length lies on a 10 nm grid, since 5 nm of M1 moves a threshold by 3 to 5 mV at these lengths.
The low ladder's comparators run longer M1s, 0.8 to 0.96 µm, so that their thresholds at code 31 stay clear of the level where M3 no longer degenerates the first stage (doc/failures.rst).
The search ran with the former gain stage, 0.42 µm wide and 0.5 µm long, and at revision e5c834d its last evaluation put every mid-code threshold within −2.5 to +1.3 mV of its target at tt and within 17.1 mV at ss and ff.
The present gain stage (The decision that calibration trims) moves each threshold by a few millivolts, and the same evaluation of the present comparators on nominal devices at revision 1494c31 (schematic) gives:

| Corner | Distance from target | Span |
|---|---|---|
| tt | −6.3 to +4.7 mV | 202.9 to 213.6 mV |
| ss | −19.6 to +18.8 mV | 206.1 to 212.2 mV |
| ff | −9.5 to +11.0 mV | 199.6 to 212.6 mV |

The distances at ss and ff grow with a comparator's distance from its ladder's replica, since a comparator with a shorter or longer M1 than the replica's follows process and temperature differently.
They add to the mismatch in the array's untrimmed error, which is 37.6 to 82.5 mV against 90 mV on the extraction (Comparator array layout).

The larger M1 and M2 add gate to the bus, 140.2 fF at tt against 112.2 fF, and the charge-sharing gain from the extracted capacitances fell from 0.909 to 0.890 at tt and from 0.897 to 0.877 at ff. The gain that the system bench measures from its folded samples, which also holds the switches' charge, fell further, from 0.878 to 0.838 at tt and from 0.847 to 0.811 at ff, below the 0.87 that the linearity stacks assume (Results).
From the kit's mismatch coefficients a fine comparator's M1 threshold spreads by 12.5 to 19.8 mV (σ) and M2's by 12.2 mV, against 16.8 to 26.2 mV and 14.1 mV in the first drawing, and the untrimmed spread is measured by `make trim-samples`.

The speed bench (`signoff sim signoff/gumflash.toml speed`) holds each lone first stage at its target level with M1's gate drive lowered by 3σ of its threshold through a source in series with its gate, servos Vcal so that the slice sits at its threshold there, and takes the current through M1 from an operating point and the unity-gain frequency at x from an ac analysis.
Its figure at ss is the row first_stage_speed of the project's configuration, at least 0.3 GHz.
Figures from that bench at revision 1494c31 (schematic):

| Corner | Fine comparators' current | Fine comparators' unity-gain frequency | msb current | msb unity-gain frequency |
|---|---|---|---|---|
| tt | 4.54 to 8.29 µA | 1.03 to 3.35 GHz | 19.8 µA | 19.6 GHz |
| ss | 0.87 to 1.09 µA | 0.67 to 1.12 GHz | 5.8 µA | 5.1 GHz |
| ff | 9.14 to 19.5 µA | 1.30 to 4.47 GHz | 37.5 µA | 24.0 GHz |

The slowest at ss is comparator 4, whose M1 is the longest on the high ladder.
With the former 0.5 µm gain stage loading x, the same bench at revision e5c834d gave 0.44 to 0.76 GHz at ss.

## Sequencer

The sequencer (rtl/sequencer.sv) acts on the falling edge of the clock that clock_gen stops while en is low.
A calibrated flag, cleared by rst_n alone and set when the last search ends, decides what a rising en does.
With the flag clear the sequencer calibrates, and with it set it only waits for the ladders to settle and raises valid.
en low clears the state machine asynchronously but keeps the trims and the flag, so a calibration that en interrupts starts again from its beginning at the next rising en.
A reset while converting drops valid, and the sequencer calibrates again as rst_n releases if en is high.
dec comes from the comparators' flops at the rising edge, half a cycle before the falling edge that takes it, so each comparator's trim takes that comparator's own decision rather than a 16:1 mux of dec, and the ones count is a carry-save tree.
Even so the count takes longer than that half cycle at the slow corner, so code passes through a latch that is open while clk is low and holds it while dec changes in the high half cycle.
code therefore still changes after the falling edge and is read at the rising edge.

| Port | Direction | Description |
|---|---|---|
| clk | input | the clock stopped by en, falling edge active |
| rst_n | input | asynchronous, clears the trims and the flag |
| en | input | low clears the state machine asynchronously, changing while clk is low |
| dec[15:0] | input | decisions latched by the comparators at the rising edge, the msb at bit 0 |
| trim[79:0] | output | five bits for each comparator, comparator k at bits 5k to 5k + 4 |
| fsel[3:0] | output | the fine tap, which is the comparator under trim |
| cal | output | calibration mode |
| ladder_on | output | both ladders on |
| code[4:0] | output | the ones count of dec, through a latch open while clk is low, 0 while en or rst_n is low |
| valid | output | the flag is set and the wait is done |
| calibrated | output | the flag |

Calibration takes 8 + 16 × 8 + 4 = 140 cycles counted from the first falling edge after en, so valid rises at the 141st falling edge, 1.40 µs after the first at 100 MHz.
The first 8 cycles switch both ladders on and let them settle.
Each comparator then has a slot of 8 cycles, the msb first and comparators 1 to 15 after it.
A trial code is applied at a falling edge, the comparator latches at the next rising edge, and the sequencer registers the decision at the falling edge after that.

| Falling edge in the slot | Action |
|---|---|
| 0 | fsel selects the comparator's fine tap and its trim is set to code 16 |
| 3 | first decision, after two cycles for the tap to settle |
| 5 | second decision, a cycle later than the rest, so that Vcal settles at ss cold after its step of 8 codes |
| 6, 7 and 8 | third, fourth and fifth decisions, where edge 8 is also the next slot's edge 0 |

After the last decision of comparator 15 the flag is set and cal falls, and valid rises 4 cycles later.
A wake raises valid at the 9th falling edge after en, within the specification's ten clocks.
The system bench's sine starts five cycles after valid, so its timeline follows the calibration's length (Simulation cost).

### Logic bench

The logic bench (gumflash/logic.py) runs two Icarus benches and prints the figures failures and reset_unknowns, which the specification's rows logic_bench and logic_reset hold at zero.
A bench that fails to compile, crashes, runs out of time or prints no single, consistent summary line gives no figures, and the bench exits with an error.

The self-checking bench (tests/cases/sequencer_tb.sv) gates the clock with en as clock_gen does and answers the sequencer from a model of the array, whose comparator thresholds come from tests/cases/sequencer_array.txt.
Each threshold falls with the trim code by a step that changes linearly across the codes, two comparators lie beyond the trim's reach, and one sits exactly on its code 16.
The model inverts any decision latched before the fine tap has been held for two cycles, or before Vcal has been held for one after a step of 8 codes or more, so that a search which reads a decision too early ends on another code.
At every falling edge of a calibration the bench compares each trim, fsel, cal, ladder_on, calibrated and valid with the model's own search.
At every edge it checks code against the ones count of dec, and while converting it checks that valid, cal, ladder_on and the trims hold.

| Case | What is checked |
|---|---|
| power-up | reset with en low, then a calibration to valid at edge 141 |
| conversion | a ramp over the full scale gives every code in order, then 64 cycles of random decisions |
| sleep of 15 cycles and of one cycle | outputs frozen while the clock is stopped, no search on the wake, trims held, valid at edge 9 |
| reset while converting, en held high | outputs idle while clocked in reset, then a calibration as rst_n releases |
| en low in mid-search, then high | trims held and the flag clear, then a calibration from the start that begins from the partial trims |
| en low in the last slot | the flag stays clear, and the next en calibrates |
| en low while settling, after the last search | the flag is set, and the next en only wakes |
| reset in mid-search with en high | outputs idle, then a calibration |

The reset test (tests/cases/sequencer_reset_tb.sv) starts every input unknown and keeps dec unknown through reset, as the comparators' latches are at power-up.
It counts the unknown output bits of two sequencers, one with en low and one with en high, after every edge of the clock for three cycles in reset and for the 142 cycles of the calibration that follows.

| Figure | Limit | Value |
|---|---|---|
| logic.failures | 0 | 0, of 58253 checks |
| logic.reset_unknowns | 0 | 0, of 53940 output bits looked at |

The figures are from `signoff sim signoff/gumflash.toml logic` at revision e89413e, which took 5.6 CPU-seconds.
The planted fault tests/faults/sar_mask_off_by_one.patch takes the second decision of each search without its extra cycle, and the bench counts 37055 failures under it (the fault alone, run with `signoff run --only faults` at revision e89413e in 14.2 CPU-seconds).

### Stock flow

The flow bench (gumflash/flow.py) takes rtl/sequencer.sv through the stock OpenROAD flow on sky130hd with flow/config.mk and flow/constraint.sdc, to a routed and filled layout, in its run folder (build/flow when it is run by hand as `python3 -m gumflash.flow`).
The flow repairs timing at a slow and a fast corner, the kit's libraries nearest outside the specification's supply range at the temperature that is slower or faster there (ss at −40 C and 1.60 V, ff at −40 C and 1.95 V), with the platform's one set of wire parasitics for both.
The bench then times the final netlist with its extracted parasitics in OpenSTA, one corner a session, and computes power and leakage at tt, 25 C and 1.80 V.
It prints the routed DRC violations plus the nets that break the antenna rule, the worst setup and hold slack over both corners, the cell area, the power and the leakage current, and it fails without printing a figure if the flow stops or any report is missing or unread.

The clock is 100 MHz at the clk pin, with the falling edge active, and every cell and net delay is derated by 5% early and late.

| Port | Constraint |
|---|---|
| dec | settles 1.0 ns after the rising edge, from the comparators' dfxtp_1 flops with their wire at the slow corner |
| en, rst_n | change while clk is low |
| code, valid | settle 1.0 ns before the rising edge, for the top level's kit inverter and the flop that reads them |
| trim, fsel, cal, ladder_on, calibrated | settle within 2 ns of the falling edge, leaving the rest of the low half cycle to the muxes |

Paths from en and rst_n to code are false paths, because they clear code at once, as they clear the flops, and code is read only while valid is high, which rises 9 falling edges after both are high.
The output ports have no buffers of their own, since each drives a kit inverter at the top level and a buffer would cost the trims about 0.3 ns of their 2 ns.
The flow uses no full-adder cells, which are slow at the slow corner.

| Figure | Limit | Value |
|---|---|---|
| flow.violations | 0 | 0, routed DRC and antenna |
| flow.setup_slack_ns | ≥ 0 ns | 0.0000 ns, at the code latch, which borrows 0.47 ns at the slow corner |
| flow.hold_slack_ns | ≥ 0 ns | 0.1531 ns, at the fast corner |
| flow.area_um2 | | 6355 µm² of cells, 48% of a 14004 µm² die |
| flow.power_uw | | 1315.5 µW at tt |
| flow.leakage_na | | 1.42 nA at tt |

The figures are from `signoff sim signoff/gumflash.toml flow` at revision 0d923d5, which took 300.5 CPU-seconds, and a second run of the same revision by hand gave the same figures.
A latch that borrows time has zero slack by the definition of borrowing, so the setup figure is that of the latch. The next smallest setup slack at the slow corner is 0.03 ns on fsel[0], whose flop also drives the internal decode, and code leaves the latch with 1.59 ns to spare. The smallest setup slack at the fast corner is 1.35 ns.
The power is vectorless, with OpenSTA's default activity on the inputs, and about 70% of it goes to the clock tree and the flops, which are clocked at 100 MHz in every state. It is over four times the 0.3 mW that the power budget allows the sequencer, and it is not yet in the system bench's power_mw.

## The decision that calibration trims

The search trims the decision that each comparator latches on the clocked path, while INL and DNL come from dc thresholds, so the two must agree.
Each fine comparator's first-stage output is preset to its gain stage's switching point by a small switch from phi_m until a buffer delay after the fold, and the msb's from a buffer delay after its latch captures until the sampling instant, so that no decision starts from the level the bus reset left.
The bootstrapped sampling switch's turn-off charge on Cs1 is cancelled by a 6 fF capacitor that a follower of the switch's own device type steps once the switch has opened.

The early msb latch reads amp0 through an inverter of the msb's gain stage sizes, which switches where amp0 is held, so that it resolves 0.7 ns after sampling.

With the resized first stages the decision bench on the schematic array and nominal devices gives the figures below, in mV at the gate (`make decision CORNER=tt|ss|ff`).
The msb and the early latch are from revision e5c834d, and comparators 1, 8 and 15 from revision 1494c31, whose fine gain stage is 0.15 µm long with a 0.63 µm pmos.
With e5c834d's gain stage, 0.42 µm wide and 0.5 µm long, comparators 1, 8 and 15 decided +2.79, +1.45 and +2.71 mV off at tt and +28.89, +25.97 and +16.64 mV at ss, since that stage had not left the preset's kick behind by the latch clock.
A pmos of 0.84 µm in the short gain stage gave +0.07, −1.49 and +0.68 mV at tt and −6.22, −4.25 and −2.91 mV at ss.

| Comparator | tt | ss | ff |
|---|---|---|---|
| msb | +2.47 | −0.24 | not run |
| early msb latch, 0.7 ns after sampling | −0.99 | +0.66 | not run |
| 1 | +0.23 | −4.91 | +4.60 |
| 8 | −1.17 | −3.28 | +1.15 |
| 15 | +0.91 | −2.73 | +0.12 |

None of the fine comparators meets the 0.75 mV that the linearity stacks allow at every corner, and the gain stage still drives the flop directly, so the stages after the first neither reach a gain of 100 at the latch instant nor start from their own switching points.
The table below is the drawn array's and the schematic's before the resizing.

The clocked decision less the dc threshold, in mV at the gate, from the decision bench at revision dc9453d with every Vcal at mid code and nominal devices, on the schematic array (`make decision CORNER=tt|ss|ff`) and on the drawn array's extraction (`--array`):

| Comparator | tt, schematic | tt, drawn | ss, schematic | ss, drawn | ff, schematic | ff, drawn |
|---|---|---|---|---|---|---|
| msb | +2.29 | +2.24 | −0.00 | −24.24 | −1.18 | +13.98 |
| early msb latch, 0.7 ns after sampling | −4.24 | −1.99 | +16.00 | −16.03 | +3.00 | −0.01 |
| 1 | +4.08 | +1.03 | +32.32 | +29.62 | +5.21 | +9.06 |
| 8 | +2.48 | +4.24 | +37.89 | +31.28 | +3.99 | +2.92 |
| 15 | −0.92 | +4.16 | +35.48 | +33.39 | +1.57 | +2.45 |

At ss the fine comparators on both arrays, and the early latch and the msb on the drawn one, decide at the edge of the bench's search, so their figures are bounds.
At revision 049c199, before the fold and reset switches doubled, the drawn array gave the msb at +0.39, −28.10 and +10.75 mV at tt, ss and ff, the early latch at −3.99, −0.01 and −1.99 mV and comparators 1, 8 and 15 at −0.16, +7.33 and +10.15 mV at tt and +5.62, +2.44 and +5.62 mV at ff.
The same bench at revision 383a945, before the fold and preset gates grew, gave on the schematic the msb at −0.99, −0.00 and −0.49 mV, the early latch at +0.66, +0.33 and +1.33 mV and comparators 1, 8 and 15 at −0.15, −1.48 and −3.00 mV at tt, +12.06, +30.33 and +7.03 mV at ss and +4.97, +4.69 and +1.91 mV at ff. The stronger preset gates mend tt on the drawn array and cost margin at ss on the schematic (doc/failures.rst).
Only the msb and the early latch meet the 0.75 mV that the linearity stacks allow, each at some corners on each array, and the fine comparators miss it everywhere.
A fine comparator's preset parks its gain stage at that stage's own switching point, while its output latch decides at another, about 0.73 V at ss against 0.68 V.
Releasing the preset also pulls amp down by about 116 mV at ss in a lone slice, and the gain stage, slow at ss cold, has not recovered 3 ns later.
With mismatch the gap between the two switching points varies from slice to slice, so the system bench finds each slice's clocked offset spread over several millivolts at tt and tens of millivolts at ss.
A second gain inverter and a dummy on amp were tried and did not help (doc/failures.rst).
The decision bench holds every Vcal with an ideal source, but in the converter Vcal is the trim mux's output, 10 to 23 kΩ with little more than M3's gate on it, and each first stage's swing couples back through M3's gate.
Over the sine record of the signoff run in CI at revision 383a945 the largest peak-to-peak ripple of Vcal within one clock period is 5 to 13 mV on the fine comparators and 39 mV on the msb at tt (sample 1), and 9 to 16 mV and 42 mV at ff (sample 1), and that ripple changes each threshold with the input.
The clocked offset stays open with inl and dnl.

The settling bench (`signoff sim signoff/gumflash.toml settling`) measures Vcal settling against its budget on the schematic coarse ladders and trim muxes with the comparators that load Vcal most, the msb and its dummy on the low ladder and comparators 3 and 15, the fine comparators with the largest M3 on each ladder.
clock_gen and the array's preset gates clock them, and the phases drive none of the array's other loads.
Each comparator's mux steps from code 0 (31 at ff, where that step is the larger) through a whole search to the odd code where the mux and ladder present their highest resistance, code 25 (23 for comparator 15 at tt).
Each trial code is applied and decided on the sequencer's edges, and the selects switch 0.9 ns after clk falls, as a kit flip-flop on clk_seq did at ss cold in a hand run of clock_gen and that flip-flop.
The two comparators on the low ladder search one after the other.
A trial's error is Vcal at the rise of phi_l that latches its decision, against Vcal at the same point once its code has been held for five cycles.
Each trial's input lies 62.5 mV from the dc threshold at its code, on the side that the search needs, so that the trial and its hold decide alike and differ only by settling.
The other thirteen muxes hold code 0, as after reset, and load each tap with the capacitance that an ac analysis gives for them.
In hand runs at ss without that load a switching mux's select edges moved its whole ladder about three times as far, and with the thirteen muxes simulated in place of the capacitors each error at ss moved by at most 0.007 mV (the ss deck of revision 04150c9, whose inputs sat near the threshold, run by hand).
A fine comparator's bus is an ideal source that follows phi_f from vcm.
For kickback the code stays at the last trial while the input steps 62.5 mV above and below the dc threshold on alternate cycles, first with the dummy's input mirrored as in conversion and then held at vcm as in calibration, and the figure is Vcal at the last high and low decisions against its operating point at that code.

| Figure | tt | ss | ff |
|---|---|---|---|
| largest error of the first two trials, an extra cycle each | 0.024 mV | 0.008 mV | 0.048 mV |
| largest error of the later trials, half a clock each (vcal_error_mv) | 1.168 mV | 0.668 mV | 1.063 mV |
| largest error of a fine comparator | 0.527 mV | 0.654 mV | 0.544 mV |
| msb kickback in conversion, high and low decision | −3.14, −3.31 mV | −4.05, −3.96 mV | −3.99, −3.52 mV |
| msb kickback in calibration, high and low decision | −4.34, −2.23 mV | −4.38, −0.77 mV | −4.39, −2.24 mV |
| largest kickback of any comparator (kickback_mv) | 4.34 mV | 4.38 mV | 4.39 mV |
| CPU time of the run | 183 s | 207 s | 156 s |

The figures are from `signoff sim signoff/gumflash.toml settling --corner tt|ss|ff` at revision 27296ac (schematic).
The first two trials meet the 0.1 mV budget at every corner, and the later trials miss it at every corner, the msb's third trial (four codes) most.
Their codes reach the mux 0.9 ns after clk falls, and in the same hand run at ss cold the msb's preset released 0.77 ns after clk fell, so the msb evaluates while its Vcal still moves.
With the input half a trim step below the last trial's threshold instead (revision 04150c9), the msb's third trial at tt decided low although the input lay 16 mV above its dc threshold at that code, and so did the first decision of the hold of that code.
The kickback figure is the error at the instant of a decision, and it holds the decision's own kick.
In conversion the dummy's opposite decision leaves the msb's Vcal 3.1 to 4.1 mV below its operating point either way, while in calibration, with the dummy at vcm, a high decision pulls it 2.1 to 3.6 mV further down than a low one.
Halving the transient's largest time step to 50 ps, on the ss deck of the same revision run by hand, moved the first two trials' errors by at most 0.003 mV and the later trials' by up to 0.8 mV, where comparator 3's third trial went from −0.43 to +0.37 mV and the msb's third from −0.67 to −0.59 mV.
The later figures are therefore good only to some tenths of a millivolt. At 50 ps the msb's third and fifth trials and all three of comparator 3's still miss the budget, while comparator 15's and the msb's fourth meet it.
No row holds Vcal settling yet, since the bench misses the budget.

## Simulation cost

One system run is a 2.40 µs transient of the whole converter (a 140-cycle calibration, a 32-sample sine, power-down, wake and a 32-sample ramp) and four DC sweeps of its thresholds.
ngspice lowers the truncation tolerance to 1 in any deck with XSPICE devices, so the deck sets xtrtol to 7, which less than halved the time points.

The runs below are the system bench at tt on the extracted array, sample 1, started by hand with the header and netlist that `signoff sim` wrote for that sample, one or two at a time on a machine that other simulations shared. Revision 1f83f0a is the bench with the 108-cycle calibration, run with its own cosimulation library and the same rusage lines. CPU times are in minutes.

| Run | Transient | DC sweeps | Whole run | Transient time points (rejected) | Transient iterations |
|---|---|---|---|---|---|
| 108 cycles at revision 1f83f0a | 28.2 | 5.9 | 34.1 | 20,003 (3,383) | 116,577 |
| 140 cycles at revision cff5d77 | 24.3 | 4.9 | 29.2 | 23,346 (4,061) | 135,735 |
| 140 cycles at revision 05b33c1 | 30.3 | 6.2 | 36.5 | 23,346 (4,061) | 135,735 |
| 140 cycles at revision 05b33c1 with .option bypass=1 in the transient | 19.9 | 5.2 | 25.0 | 23,315 (4,053) | 135,315 |

Revisions cff5d77 and 05b33c1 ran the same transient deck to the same time points and printed the same figures, but the second ran while the machine was full, so CPU time per iteration varied by a quarter with the load, and the counts compare better than the minutes. The 140-cycle transient takes 17% more time points and 16% more iterations than the 108-cycle one, and loading devices takes 74% of it.
Device bypass cut the transient's load time by a quarter at nearly the same time points, but it moved power_mw, pd_current_ua, vcm_shift_mv, fold_gain, wake_error_lsb, wake_first_valid_lsb and four of the wake currents and gate voltages in their last digits, and through fold_gain the residuals, offsets, gain errors and clocked offsets, so the deck does not use it. In the DC sweeps alone it moved one slice's Vcal in its sixth digit.
Saving only the amp and Vcal nodes in the threshold deck left every figure and every Newton iteration as they were and cut the deck's peak memory from 2.36 to 1.71 GB.
A two-pass DC sweep, every eighth grid point first and then only the grid points about each crossing, was tried on four code sets and dropped. The coarse pass took about 20 Newton iterations a point against 5 on the 0.5 mV grid, so it alone cost 40% of a whole sweep, and in the fine pass the steps from one crossing's points to the next did not converge from the point before, so ngspice found a new operating point at each by gmin stepping, until one failed gmin and source stepping and fell back to a transient operating point.
The thresholds reach the bench through echo, which prints six significant digits, so a threshold above 1 V is read to 10 µV, and reading a crossing any other way can change the last printed digits of the thresholds and residuals.
The clean-clone CI run at revision f11f7cd, with the 140-cycle calibration and the resized comparators, took 290.9 CPU-minutes in about 64 minutes of wall time on 8 cores, over the budget of 240. Its system runs took 38.7 to 41.0 CPU-minutes at tt and ss and 54.2 and 49.7 at ff, where the dc sweeps alone took 1346 and 1136 CPU-seconds against 378 to 403 at tt and ss (doc/failures.rst), the gumflash configuration 277.7 and the array's 12.8.
In the clean-clone CI run at revision eab87ec, with the 108-cycle calibration, on the extracted array, each system run took 32.3 to 35.2 CPU-minutes (32.4 and 32.3 at tt), of which the transient took 26.8 to 28.1 (27.3 at tt, sample 1) and the DC sweeps the rest. The six took 199.7 CPU-minutes, the gumflash configuration 209.7 and the array's 14.4, and the whole CI 224.6 CPU-minutes in 40.5 minutes of wall time on 8 cores, within the budget of 240. The CI run at revision 4e035d5 printed the same figures but took 263.5 CPU-minutes, because four runs of the array bench shared the machine, and the run at revision 54c6ab4 took 231.4 with two. The CI run at revision 758b473, before the fold and reset switches doubled, took 207.9 CPU-minutes, with 28.8 to 36.5 per system run.
Before, the CI run at revision 383a945 on the schematic array took 199.2 CPU-minutes, with 30.2 and 30.3 per system run at tt, and the clean-clone run at revision 330a291 took 345.3 on a machine about 1.5 times slower. A 150 ns probe of the system deck took 275 s on the schematic array and 282 s on the extracted one.
A clean-clone CI run of the first cut took 470 CPU-minutes.
The sequencer's benches add little: in `signoff sim` the logic bench took 5.6 CPU-seconds at revision e89413e and the flow bench 5.0 CPU-minutes at revision 0d923d5.

## Use

Two commands do all of the set-up and work, from a clone:

| Command | What it does |
|---|---|
| `make system` | builds the netlists and the cosimulation library, then runs the whole-converter bench at tt (both mismatch samples) through `signoff sim` |
| `make test` | builds everything, runs pytest, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

These run outside CI:

| Command | What it does |
|---|---|
| `make trim CORNER=tt` | the trim bench at one corner |
| `make -j4 crossings` | the trim bench at ff and 1.71 V, ss and 1.89 V, tt and −40 C, tt and 85 C |
| `make -j8 crossings-extracted` | the array bench at every trim code on the drawn array's extraction, both samples, at the same four crossings |
| `make trim-samples` | the trim bench over ten mismatch samples at ss |
| `make decision CORNER=tt` | each comparator's clocked decision against its dc threshold |
| `signoff sim signoff/gumflash.toml settling --corner ss` | Vcal settling through a trim search and kickback after alternate decisions |
| `python3 -m gumflash.decision --corner tt --array build/extracted/cmp_array.spice` | the same on the drawn array, after `signoff extract signoff/cmp_array.toml cmp_array` |
| `python3 doc/trim_curves.py TT SS FF` | draws doc/trim_curves.png from three trim runs' folders (needs matplotlib) |
| `make layout` | draws the comparator array in Magic into build/layout/cmp_array.gds, with its schematic for LVS |
| `python3 -m gumflash.flow` | takes the sequencer through the stock OpenROAD flow into build/flow and prints the flow bench's figures |
| `$PYTHON_EXE doc/layout_plot.py build/layout/cmp_array.gds doc/cmp_array_layout.png` | draws the layout's picture with KLayout's Python |

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Magic, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`.
Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list of open items in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vinp, vinn | analog input | 1.0 V differential peak-to-peak about vcm |
| vcm | analog input | vdd/2 from the source, bus reset level and fine ladder bottom |
| vref | analog input | vcm + 0.25 V, fine ladder top |
| clk | input | 100 MHz, 50% duty |
| rst_n | input | clears the trims, so the next enable calibrates |
| en | input | 1 converts, 0 powers down with the trims kept, changing while clk is low |
| code0 to code4 | output | offset binary, changes after the falling edge of clk |
| valid | output | the code is a conversion of a calibrated converter |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: cmp_slice, fine_ladder, fine_mux, coarse_ladder and coarse_ladder_low (drawn by coarse_ladder.py), trim_mux, clock_gen |
| spice | cmp_array, its sampling and fold switches (frontend.spice) and the top level gumflash |
| layout | the comparator array in Magic Tcl, one script a block |
| rtl | the sequencer and its cosimulation wrapper |
| flow | the stock OpenROAD flow's configuration and constraints for the sequencer, and its OpenSTA report script |
| gumflash | the benches' Python: measurement code, the system, trim, reference, drift, decision, logic and flow benches |
| benches/blocks | block check decks (on-resistance, ladder taps, clock phases) |
| signoff | the configuration, the locked limits and the list of open items |
| doc | design review, design failures, the layout picture and the scripts that draw the pictures |
| tests | pytest, own test cases and planted faults |
