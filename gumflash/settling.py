from dataclasses import dataclass

import numpy as np

from . import array_dc, reference, spice

PERIOD = 10e-9
CODES = 32
BITS = 5
# the sequencer resolves bits 4 down to 0 on these falling edges of a slot, counted from its first
RESOLVE_EDGES = (3, 5, 6, 7, 8)
SLOT_EDGES = 8
# the first slot starts after this many cycles of clocking at the start code
LEAD_CYCLES = 3
HOLD_CYCLES = 5
ALTERNATIONS = 6
# a hold whose last two decisions differ by more than this has not settled
HOLD_TOLERANCE = 0.005e-3
# the input's distance from the slice's dc threshold, four LSB at the gate
SWING = 0.0625
# clk is at its midpoint on each edge, with these transitions
CLOCK_EDGE = 100e-12
# A kit flip-flop on clk_seq switches 0.9 ns after clk falls at ss cold. The sequencer's trim register
# is stood in for by sources that switch the mux's selects this late at every corner.
SELECT_DELAY = 0.9e-9
# the bench's input changes this long after clk rises, in the tracking phase
INPUT_DELAY = 1e-9
SERVO_GAIN = array_dc.SERVO_GAIN
# The muxes that the bench does not simulate load each tap with their switches' capacitance, taken
# from an ac analysis at this frequency and put on the tap as a capacitor. Without it a switching
# mux's select edges move the whole ladder several times as far.
LOAD_FREQUENCY = 100e6


@dataclass(frozen=True)
class Trial:
    code: int
    applied: int
    decided: float


def search(last):
    """The trials of a search whose last trial is code last, with the edge that applies each and the edge that decides it.

    Edges count clock periods from the slot's first falling edge, which applies code 16. The rising edge half a period
    before the falling edge that resolves a trial's bit latches its decision, and that falling edge applies the next
    trial. Every bit of last above bit 0 is kept, every other is dropped.
    """
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or not 0 <= last < CODES or last % 2 == 0:
        raise ValueError(f"the last trial of a search is an odd code from 1 to 31, not {last}")
    trials, code, applied = [], 0, 0
    for bit, resolved in zip(range(BITS - 1, -1, -1), RESOLVE_EDGES):
        trial = code | 1 << bit
        trials.append(Trial(trial, applied, resolved - 0.5))
        if last >> bit & 1:
            code = trial
        applied = resolved
    return trials


def start_code(vcal):
    """The end code from which the step to code 16 is larger in volts."""
    vcal = np.asarray(vcal, dtype=float)
    if vcal.shape != (CODES,) or not np.all(np.isfinite(vcal)):
        raise ValueError("start_code needs Vcal at all 32 codes")
    return 0 if abs(vcal[16] - vcal[0]) >= abs(vcal[31] - vcal[16]) else CODES - 1


def last_trial(resistance):
    """The odd code, which a search's last trial always is, where Vcal's source resistance is highest."""
    resistance = np.asarray(resistance, dtype=float)
    if resistance.shape != (CODES,) or not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise ValueError("last_trial needs a positive resistance at all 32 codes")
    odd = np.arange(1, CODES, 2)
    return int(odd[np.argmax(resistance[odd])])


def trial_inputs(levels, trials):
    """Each trial's input, a swing from the dc threshold at its code on the side that the search to its last trial needs.

    A trial above the last is dropped, so its input lies above the threshold, and the rest lie below. Near the
    threshold a trial could decide otherwise than the hold of its code, and the two would then differ by the
    decision's own kickback rather than by settling.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise ValueError("trial_inputs needs a threshold at all 32 codes")
    last = trials[-1].code
    return tuple(float(levels[trial.code] + (SWING if trial.code > last else -SWING)) for trial in trials)


def chosen_slices():
    """The msb and, on each ladder, the fine slice with the largest trim device, with their parameters."""
    sizes = array_dc.slice_sizes()
    area = [parameters(p)["w3"] * parameters(p)["l3"] for p in sizes]
    chosen = [0]
    for ladder in range(len(array_dc.LADDERS)):
        fine = [k for k in range(1, array_dc.SLICES) if array_dc.ladder_of(k) == ladder]
        chosen.append(max(fine, key=lambda k: area[k]))
    return {k: sizes[k] for k in chosen}


def parameters(params):
    found = array_dc.parameters(params)
    if not {"w3", "l3"} <= found.keys():
        raise spice.SimulationError(f"a slice in spice/cmp_array.spice lacks w3 or l3: {params}")
    return found


def supplies(vdd):
    return reference.ladder_lines(vdd) + ["vladder ladder_onb 0 0"]


def ladders():
    lines = []
    for index, cell in enumerate(array_dc.LADDERS):
        taps = " ".join(f"t{index}_{code}" for code in range(CODES))
        lines.append(f"xladder{index} ladder_onb vcm vref {taps} vdd vss {cell}")
    return lines


def mux(k, selects):
    taps = " ".join(f"t{array_dc.ladder_of(k)}_{code}" for code in range(CODES))
    return f"xmux{k} {taps} {' '.join(selects)} vcal{k} vdd vss trim_mux"


def probed(slices):
    """The first slice on each ladder, by ladder."""
    found = {}
    for k in slices:
        found.setdefault(array_dc.ladder_of(k), k)
    if len(found) != len(array_dc.LADDERS):
        raise ValueError("the bench needs a slice on each ladder")
    return found


def levels_deck(run, slices):
    """Each slice on its ladder through its own mux, with its input servoed to its threshold at every code.

    An ac current into the first slice's Vcal on each ladder gives the mux and ladder's resistance at that code.
    A second current on the same ladder would add the tap's share twice.
    """
    vdd = run["vdd"]
    lines = ["* trim levels and mux resistance", ".option reltol=1e-4"] + spice.preamble(run) + supplies(vdd) + ladders()
    lines.append("vclock clock 0 0")
    probes = probed(slices)
    for k, params in slices.items():
        lines += [f"vselect{k}_{bit} select{k}_{bit} 0 0" for bit in range(BITS)]
        lines.append(mux(k, [f"select{k}_{bit}" for bit in range(BITS)]))
        if k in probes.values():
            lines.append(f"iprobe{k} 0 vcal{k} dc 0 ac 1")
        lines.append(f"bservo{k} in{k} 0 v = {vdd / 2} + {SERVO_GAIN}*({vdd / 2} - v(amp{k}))")
        lines.append(f"xslice{k} in{k} vcal{k} clock clock out{k} amp{k} vdd vss cmp_slice {params}")
    lines.append(".control")
    for code in range(CODES):
        for k in slices:
            lines += [f"alter vselect{k}_{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
        lines.append("op")
        for column, k in enumerate(slices):
            lines += [f'echo "level {code} {column} $&v(in{k})"', f'echo "vcal {code} {column} $&v(vcal{k})"',
                      f'echo "amp {code} {column} $&v(amp{k})"']
        lines.append("ac lin 1 1 1")
        for ladder, k in probes.items():
            lines += [f"let resistance{k} = mag(v(vcal{k}))", f'echo "resistance {code} {ladder} $&resistance{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held(slices):
    """How many muxes on each ladder the bench does not simulate: the array's less the chosen slices'."""
    return [sum(1 for k in range(array_dc.SLICES) if array_dc.ladder_of(k) == ladder and k not in slices)
            for ladder in range(len(array_dc.LADDERS))]


def load_deck(run, taps, counts):
    """The muxes that hold code 0 on each ladder, as after reset, on ideal taps, for their capacitance at each tap.

    Every tap moves at once, as when a switching mux kicks its whole ladder.
    """
    lines = ["* held muxes' tap capacitance"] + spice.preamble(run) + [f"vsupply vdd 0 {run['vdd']}", "vground vss 0 0"]
    for ladder, count in enumerate(counts):
        lines += [f"vtap{ladder}_{code} t{ladder}_{code} 0 dc {taps[ladder][code]:.6f} ac 1" for code in range(CODES)]
        names = " ".join(f"t{ladder}_{code}" for code in range(CODES))
        lines += [f"xheld{ladder}_{index} {names} vss vss vss vss vss held{ladder}_{index} vdd vss trim_mux"
                  for index in range(count)]
    lines += [".control", f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}"]
    for ladder, count in enumerate(counts):
        for code in range(CODES):
            lines += [f"let load{ladder}_{code} = -imag(i(vtap{ladder}_{code}))/(2*pi*{LOAD_FREQUENCY:g})",
                      f'echo "load {code} {ladder} $&load{ladder}_{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Plan:
    """One slice's search, its holds and its kickback run, in falling edges of clk."""
    slice: int
    params: str
    start: int
    trials: tuple
    slot: int
    inputs: tuple
    threshold: float
    quiet: float

    def changes(self):
        """Each edge that applies a new trim code, with the code: the search, then each trial's code held."""
        hold = self.slot + SLOT_EDGES
        return ([(self.slot + trial.applied, trial.code) for trial in self.trials]
                + [(hold + index * HOLD_CYCLES, trial.code) for index, trial in enumerate(self.trials)])

    def input_changes(self):
        """Each trial's input from the tracking phase after the decision before it, and again through its hold."""
        hold = self.slot + SLOT_EDGES
        return ([(at(self.slot + before.decided) + INPUT_DELAY, value) for before, value in zip(self.trials, self.inputs[1:])]
                + [(at(hold + index * HOLD_CYCLES - 0.5) + INPUT_DELAY, value) for index, value in enumerate(self.inputs)])

    def settled(self, index):
        """The rising edge that ends the hold of trial index's code."""
        return self.slot + SLOT_EDGES + (index + 1) * HOLD_CYCLES - 0.5


def group_length():
    return SLOT_EDGES + BITS * HOLD_CYCLES


def kick_start(plans):
    return LEAD_CYCLES + group_length() * (1 + max(plan.slot - LEAD_CYCLES for plan in plans) // group_length())


def slots(slices):
    """Slices on one ladder search one after the other, as the sequencer takes them, and the two ladders search at once."""
    seen = {}
    placed = {}
    for k in slices:
        ladder = array_dc.ladder_of(k)
        placed[k] = LEAD_CYCLES + seen.get(ladder, 0) * group_length()
        seen[ladder] = seen.get(ladder, 0) + 1
    return placed


def kick_levels(plan, first):
    """The input of each kickback sample, high and low in turn, from sample first on."""
    return [(first + index, plan.threshold + (SWING if index % 2 == 0 else -SWING))
            for index in range(2 * ALTERNATIONS)]


def pwl(start, changes, edge=CLOCK_EDGE):
    """A piecewise-linear source that starts at start and moves to each (time, value) in an edge."""
    points, level = [(0.0, start)], start
    for time, value in sorted(changes):
        if value == level:
            continue
        if time <= points[-1][0]:
            raise ValueError(f"changes at {time:.4e} s overlap")
        points += [(time, level), (time + edge, value)]
        level = value
    return "pwl(" + " ".join(f"{time:.5e} {value:.6f}" for time, value in points) + ")"


def at(edge):
    """The time of an edge: whole numbers count falling edges of clk, halves its rising edges."""
    return edge * PERIOD


def transient_deck(run, plans, loads):
    """The ladders, each slice's mux and the slice clocked by clock_gen, through the searches, the holds and the kickback runs."""
    vdd = run["vdd"]
    vcm = vdd / 2
    kick = kick_start(plans)
    stop = (kick + 2 * ALTERNATIONS + 1) * PERIOD
    lines = ["* trim settling and kickback"] + spice.preamble(run) + supplies(vdd) + ladders()
    lines += [f"vclock clk 0 pulse(0 {vdd} {PERIOD / 2 - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
              f"{PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.3e})",
              f"venable en 0 pwl(0 0 0.2n 0 0.3n {vdd})", f"vcalibrate cal 0 {vdd}",
              "xclock clk en cal clk_seq phi_l phi_m phi_f phi_r phi_rb phi_si phi_sib phi_sc phi_scb vdd vss clock_gen",
              "xmsb_delay phi_l vss vss vdd vdd msb_delay sky130_fd_sc_hd__clkdlybuf4s50_1",
              "xmsb_preset phi_r msb_delay vss vss vdd vdd msb_preset_logic sky130_fd_sc_hd__and2_1",
              "xmsb_preset_buffer msb_preset_logic vss vss vdd vdd msb_preset sky130_fd_sc_hd__buf_4",
              "xrelease phi_f vss vss vdd vdd release sky130_fd_sc_hd__clkdlybuf4s50_1",
              "xpreset release phi_m vss vss vdd vdd preset sky130_fd_sc_hd__and2b_4"]
    lines += [f"cheld{ladder}_{code} t{ladder}_{code} vss {loads[code, ladder]:.4e}"
              for ladder in range(len(array_dc.LADDERS)) for code in range(CODES)]
    for plan in plans:
        k = plan.slice
        for bit in range(BITS):
            changes = [(at(edge) + SELECT_DELAY, vdd * (code >> bit & 1)) for edge, code in plan.changes()]
            lines.append(f"vselect{k}_{bit} select{k}_{bit} 0 {pwl(vdd * (plan.start >> bit & 1), changes)}")
        lines.append(mux(k, [f"select{k}_{bit}" for bit in range(BITS)]))
        samples = kick_levels(plan, kick)
        level = pwl(plan.inputs[0], plan.input_changes() + [(at(n - 0.5) + INPUT_DELAY, value) for n, value in samples])
        if k == 0:
            lines.append(f"vinput0 in0 0 {level}")
            lines.append(f"xslice0 in0 vcal0 phi_l msb_preset out0 amp0 vdd vss cmp_slice {plan.params}")
            # Cs2 holds vcm in calibration and the mirror of Cs1 in conversion
            mirror = [(at(n - 0.5) + INPUT_DELAY, 2 * vcm - value if n < kick + ALTERNATIONS else vcm)
                      for n, value in samples]
            lines.append(f"vmirror mirror 0 {pwl(vcm, mirror)}")
            lines.append(f"xdummy mirror vcal0 phi_l msb_preset dummy dummy_amp vdd vss cmp_slice {plan.params}")
        else:
            lines.append(f"vlevel{k} level{k} 0 {level}")
            # the bus is reset to vcm until the fold closes
            lines.append(f"bbus{k} in{k} 0 v = {vcm} + v(phi_f)/{vdd}*(v(level{k}) - {vcm})")
            lines.append(f"xslice{k} in{k} vcal{k} phi_l preset out{k} amp{k} vdd vss cmp_slice {plan.params}")
    probes = ["v(phi_l)"] + [f"v(vcal{plan.slice})" for plan in plans] + [f"v(out{plan.slice})" for plan in plans]
    # Vcal moves fast at the rise of phi_l, and a 50 ps step moved the later trials' errors by up to 0.8 mV at ss
    lines += [".save " + " ".join(probes), ".control", f"tran 10p {stop:.4e} 0 100p",
              "wrdata waveforms.txt " + " ".join(probes), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, wave, level):
    """Every time at which a sampled waveform rises through level, interpolated linearly."""
    t, wave = np.asarray(t, dtype=float), np.asarray(wave, dtype=float)
    if t.shape != wave.shape or t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("crossings needs one waveform on strictly increasing times")
    if not np.all(np.isfinite(wave)):
        raise ValueError("the waveform holds NaN or infinity")
    up = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    return t[up] + (level - wave[up]) / (wave[up + 1] - wave[up]) * (t[up + 1] - t[up])


def instants(rises, nominal):
    """The first rise of phi_l within half a period after each nominal rising edge of clk."""
    rises = np.asarray(rises, dtype=float)
    found = []
    for time in np.atleast_1d(nominal):
        after = rises[(rises >= time) & (rises < time + PERIOD / 2)]
        if after.size == 0:
            raise spice.SimulationError(f"phi_l does not rise within half a period of {time * 1e9:.2f} ns")
        found.append(after[0])
    return np.array(found)


def sample(t, wave, times):
    times = np.atleast_1d(times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise spice.SimulationError("an instant lies outside the transient")
    return np.interp(times, t, wave)


@dataclass
class Result:
    errors: np.ndarray
    drifts: np.ndarray
    decisions: list
    kickback: dict


def evaluate(t, waves, plan, kick, vdd):
    """Vcal's error at each trial's decision against the end of that code's hold, and its kickback errors."""
    rises = crossings(t, waves["phi_l"], vdd / 2)
    vcal, out = waves[f"vcal{plan.slice}"], waves[f"out{plan.slice}"]
    decided = sample(t, vcal, instants(rises, [at(plan.slot + trial.decided) for trial in plan.trials]))
    settled = sample(t, vcal, instants(rises, [at(plan.settled(index)) for index in range(BITS)]))
    earlier = sample(t, vcal, instants(rises, [at(plan.settled(index) - 1) for index in range(BITS)]))
    def read(edges):
        # just before the falling edge that follows each decision
        return list(sample(t, out, [at(edge + 0.5) - 0.2e-9 for edge in edges]) > vdd / 2)

    decisions = read([plan.slot + trial.decided for trial in plan.trials])
    if decisions != read([plan.settled(index) for index in range(BITS)]):
        raise spice.SimulationError(f"slice {plan.slice}: a trial decided otherwise than the hold of its code")
    kickback = {}
    for name, first in (("conversion", kick), ("calibration", kick + ALTERNATIONS)):
        edges = [first + index + 0.5 for index in range(ALTERNATIONS)]
        wanted = [index % 2 == 0 for index in range(ALTERNATIONS)]
        if read(edges[-4:]) != wanted[-4:]:
            raise spice.SimulationError(f"slice {plan.slice} did not decide high and low in turn in the {name} run")
        last = sample(t, vcal, instants(rises, [at(edge) for edge in edges[-2:]]))
        kickback[name] = dict(zip(("high", "low") if wanted[-2] else ("low", "high"), last - plan.quiet))
    return Result(np.abs(decided - settled), np.abs(settled - earlier), decisions, kickback)


def main():
    run = spice.corner()
    vdd = run["vdd"]
    slices = chosen_slices()
    folder = run["folder"]
    log = spice.run(levels_deck(run, slices), folder / "levels", "levels")
    shape = (CODES, len(slices))
    table = {name: spice.echoed(log, name, shape, "levels") for name in ("level", "vcal", "amp")}
    resistance = spice.echoed(log, "resistance", (CODES, len(array_dc.LADDERS)), "levels")
    if np.abs(table["amp"] - vdd / 2).max() > 1e-3:
        raise spice.SimulationError("levels: a servo did not hold its slice at the threshold")
    placed = slots(slices)
    plans = []
    for column, (k, params) in enumerate(slices.items()):
        levels, vcal = table["level"][:, column], table["vcal"][:, column]
        last = last_trial(resistance[:, array_dc.ladder_of(k)])
        trials = tuple(search(last))
        plans.append(Plan(k, params, start_code(vcal), trials, placed[k], trial_inputs(levels, trials), levels[last], vcal[last]))
    kick = kick_start(plans)
    probes = probed(slices)
    taps = [table["vcal"][:, list(slices).index(probes[ladder])] for ladder in range(len(array_dc.LADDERS))]
    log = spice.run(load_deck(run, taps, held(slices)), folder / "load", "load")
    loads = spice.echoed(log, "load", (CODES, len(array_dc.LADDERS)), "load")
    if np.any(loads <= 0):
        raise spice.SimulationError("load: a tap's capacitance is not positive")
    spice.run(transient_deck(run, plans, loads), folder / "transient", "transient")
    names = ["phi_l"] + [f"vcal{plan.slice}" for plan in plans] + [f"out{plan.slice}" for plan in plans]
    t, waves = spice.table(folder / "transient/waveforms.txt", names)
    results = [evaluate(t, waves, plan, kick, vdd) for plan in plans]
    drift = max(result.drifts.max() for result in results)
    if drift > HOLD_TOLERANCE:
        raise spice.SimulationError(f"a hold moved {drift * 1e3:.4f} mV in its last period, so it has not settled")
    for plan, result in zip(plans, results):
        k = plan.slice
        path = " ".join(str(trial.code) for trial in plan.trials)
        wanted = " ".join("1" if trial.code > plan.trials[-1].code else "0" for trial in plan.trials)
        print(f"slice {k}: from code {plan.start} through {path}, "
              f"{resistance[plan.trials[-1].code, array_dc.ladder_of(k)] / 1e3:.2f} kOhm at the last trial")
        print(f"slice {k}: decisions {' '.join(str(int(d)) for d in result.decisions)}, the inputs ask for {wanted}")
        for index, error in enumerate(result.errors):
            print(f"slice{k}_trial{index + 1}_mv = {error * 1e3:.4f}")
        for name, errors in result.kickback.items():
            print(f"slice{k}_kickback_{name}_high_mv = {errors['high'] * 1e3:.4f}")
            print(f"slice{k}_kickback_{name}_low_mv = {errors['low'] * 1e3:.4f}")
        print(f"slice{k}_hold_drift_mv = {result.drifts.max() * 1e3:.5f}")
    print(f"vcal_error_mv = {max(result.errors.max() for result in results) * 1e3:.4f}")
    kickback = max(abs(error) for result in results for errors in result.kickback.values() for error in errors.values())
    print(f"kickback_mv = {kickback * 1e3:.4f}")


if __name__ == "__main__":
    main()
