# gumflash

gumflash is a 5-bit, 100 MS/s folding flash ADC in SKY130 whose sixteen comparators are CMOS inverters.
Each inverter's switching point is set by its PMOS to NMOS ratio, and a series NMOS driven by a calibration voltage (Vcal) moves it.
At every power-up a sequencer trims all sixteen thresholds by a 5-bit successive-approximation search against a resistive fine reference, and keeps the codes through power-down, so the converter calibrates within 2 µs of enable and wakes from its retained trim in eight clocks.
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
 vdd ─[header]─ coarse_ladder (32 taps) ─ replica diode ──> 16 × trim_mux 32:1 ──> Vcal[15:0]
 clk ─> clock_gen (phases, stopped while en is low)     sequencer (SystemVerilog) ──> trims, fine select, code, valid
```

## Results

All figures come from the schematic (no block is drawn yet), from the runs named in each row.

| Figure | Limit | Result | Run |
|---|---|---|---|
| trim step, largest, LSB at the gate | ≤ 0.5 | 0.67 (tt), 0.32 (ss), 1.08 (ff) | trim bench, schematic, nominal |
| trim reach from mid code, smallest | ≥ 90 mV | 73 mV (tt), 29 mV (ss), 122 mV (ff) | trim bench, schematic, nominal |
| INL after a DC trim search at 27 C | | 0.33 LSB | drift bench, tt, schematic |
| DNL after a DC trim search at 27 C | | 0.51 LSB | drift bench, tt, schematic |
| INL at 85 C with the 27 C codes (stretch) | ≤ 0.8 LSB | 1.50 LSB | drift bench, tt, schematic |
| calibration length | 124 cycles | 124 cycles | Icarus bench of the sequencer, tests/cases/sequencer_tb.sv |
| sampling switch with 50 Ω source | ≤ 250 Ω | 195 Ω (ss, −40 C) | benches/blocks/frontend_ron.sp, schematic |

The whole-converter bench (calibration, sine, power-down, wake, ramp, then DC sweeps at the sequencer's codes) gives SNDR, code error, power, power-down current, wake error, INL, DNL and missing codes. It has not finished a run on this design yet: a 280 ns section took 7 minutes at tt on one thread, so each corner and sample needs about an hour, and its first complete run is the sign-off run. Every open row and the reason for it is in signoff/pending.

Comparator thresholds before trim:

| Slice | Target at g = 1 (mV) | Untrimmed, mid code (mV) |
|---|---|---|
| 0 | -3.1 | -14.4 |
| 1 | 12.5 | 13.9 |
| 2 | 28.1 | 29.1 |
| 3 | 43.8 | 45.7 |
| 4 | 59.4 | 61.9 |
| 5 | 75.0 | 77.0 |
| 6 | 90.6 | 91.2 |
| 7 | 106.2 | 108.7 |
| 8 | 121.9 | 122.1 |
| 9 | 137.5 | 137.3 |
| 10 | 153.1 | 153.6 |
| 11 | 168.8 | 168.4 |
| 12 | 184.4 | 181.8 |
| 13 | 200.0 | 196.1 |
| 14 | 215.6 | 210.8 |
| 15 | 231.2 | 225.7 |

These are DC thresholds of the slices at trim code 16 from the trim bench at tt (nominal, no mismatch), relative to vcm. The fine slices' targets shrink by the charge-sharing gain g at the gate. Thresholds after trim come from the whole-converter bench, which has not finished a run on this design yet.

## Use

Two commands do all of the set-up and work, from a clone:

| Command | What it does |
|---|---|
| `make system` | builds the netlists and the cosimulation library, then runs the whole-converter bench at tt (both mismatch samples) through `signoff sim` |
| `make test` | builds everything, runs pytest, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`.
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
| en | input | 1 converts, 0 powers down with the trims kept; changes while clk is low |
| code0 to code4 | output | offset binary, changes after the falling edge of clk |
| valid | output | the code is a conversion of a calibrated converter |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: cmp_slice, fine_ladder, fine_mux, coarse_ladder, trim_mux, clock_gen |
| spice | cmp_array, its sampling and fold switches (frontend.spice) and the top level gumflash |
| rtl | the sequencer and its cosimulation wrapper |
| gumflash | the benches' Python: measurement code, the system, trim and drift benches |
| benches/blocks | block check decks (on-resistance, ladder taps, clock phases) |
| signoff | the configuration, the locked limits and the list of open items |
| doc | design review, design failures |
| tests | pytest, own test cases and planted faults |
