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
Mismatch runs use signoff's fixed seeds; "sample 1" is the first of them.

RESULTS_TABLE

Thresholds at the comparator gates before and after trim, from the system run at tt, sample 1, in mV relative to vcm:

THRESHOLD_TABLE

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
