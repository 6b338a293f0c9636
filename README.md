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
 vdd ─[header]─ coarse_ladder (32 taps) ─ replica diode ──> 16 × trim_mux 32:1 ──> Vcal[15:0]
 clk ─> clock_gen (phases, stopped while en is low)     sequencer (SystemVerilog) ──> trims, fine select, code, valid
```

## Results

All figures come from the schematic (no block is drawn yet), from the runs named in each table.
The system bench runs the whole converter at transistor level with the sequencer cosimulated, at each corner for the two fixed mismatch samples that signoff draws; its DC thresholds are swept on the same converter instance, at the codes that the sequencer left.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| SNDR, 32-sample sine at 46.9 MHz | ≥ 28 dB at tt | 29.41, 28.86 dB | 20.84, 18.70 dB | 27.14, 30.03 dB |
| worst code error, sine and ramp | ≤ 1 code | 2, 2 | 4, 5 | 1, 1 |
| enable to first valid code | ≤ 2.0 µs | 1.249 µs | 1.249 µs | 1.249 µs |
| calibration length | 124 cycles | 124 | 124 | 124 |
| INL after trim, endpoint fit | ≤ 0.6 LSB | 1.07, 1.18 | 2.73, 3.96 | 0.98, 1.08 |
| DNL after trim | ≤ 0.6 LSB | 1.00, 1.00 | 1.00, 2.93 | 1.00, 1.00 |
| missing codes after trim | 0 | 1, 1 | 4, 3 | 1, 1 |
| offset after trim | | 0.73, 1.22 LSB | 2.69, 4.88 LSB | 0.77, 0.34 LSB |
| gain error after trim | | −0.048, −0.081 | −0.179, −0.326 | −0.051, −0.023 |
| threshold error 100 ns after wake | ≤ 1 LSB | 3.24, 2.83 LSB | 1.74, 2.04 LSB | 1.74, 1.78 LSB |
| conversion power, fine ladder off | ≤ 3.0 mW at tt | 0.599, 0.596 mW | 0.313, 0.317 mW | 1.055, 1.052 mW |
| power-down current | ≤ 2 µA at tt | 119, 126 µA | 45, 49 µA | 229, 226 µA |
| vcm shift, calibration to conversion | | −0.31, −0.30 mV | −0.45, −0.44 mV | −0.49, −0.49 mV |
| charge-sharing gain g | | 0.889, 0.890 | 0.902, 0.900 | 0.867, 0.869 |
| trim step, largest, LSB at the gate | ≤ 0.5 | 0.67 | 0.32 | 1.08 |
| trim reach from mid code, smallest | ≥ 90 mV | 73 mV | 29 mV | 122 mV |

The trim rows come from the trim bench on nominal devices.
Conversion power is the analog part alone, because the sequencer has no synthesised netlist yet.
At 27 C the drift bench, which calibrates by a DC search on nominal devices, gives INL 0.33 LSB and DNL 0.51 LSB at tt, and 1.50 LSB of INL at 85 C with the same codes (stretch row, limit 0.8 LSB).
One system run takes about 63 CPU-minutes of transient at tt (62.8 and 61.9 minutes for the two samples) and about 6 minutes of DC sweeps.
Every unmet row and the reason for it is in signoff/pending.

Comparator thresholds at the gate relative to vcm, from the system bench at tt, mismatch sample 1 (mV):

| Slice | Target | Before trim (code 16) | Trim code | After trim |
|---|---|---|---|---|
| 0 | −3.1 | −16.0 | 15 | −11.5 |
| 1 | 11.1 | 8.5 | 17 | 3.4 |
| 2 | 25.0 | 12.4 | 16 | 12.4 |
| 3 | 38.9 | 80.8 | 23 | 29.4 |
| 4 | 52.8 | 57.9 | 20 | 38.8 |
| 5 | 66.7 | 77.4 | 19 | 53.1 |
| 6 | 80.6 | 98.6 | 19 | 70.9 |
| 7 | 94.5 | 115.6 | 20 | 83.8 |
| 8 | 108.4 | 98.6 | 16 | 98.6 |
| 9 | 122.3 | 154.3 | 21 | 111.3 |
| 10 | 136.2 | 163.3 | 20 | 122.5 |
| 11 | 150.1 | 160.8 | 18 | 140.1 |
| 12 | 163.9 | 181.5 | 19 | 150.1 |
| 13 | 177.8 | 205.8 | 20 | 170.0 |
| 14 | 191.7 | 237.9 | 20 | 188.4 |
| 15 | 205.6 | 245.4 | 20 | 198.3 |

The targets are one fine unit below the ideal levels, scaled by the measured g for the fine slices.
These are DC thresholds.
The search trims the clocked decision, which lies about 10 mV above the DC threshold, so every slice ends below its target by about that much.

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
