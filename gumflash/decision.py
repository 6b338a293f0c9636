import argparse
import re
from pathlib import Path

import numpy as np

from . import array_dc, spice

PERIOD = 10e-9
FIRST_SAMPLE = 10.05e-9
# warm-up levels above vcm, the last two for the charge-sharing gain as the system bench takes it
GAIN_LEVELS = (0.0, 0.15, 0.25)
WARM_UP = len(GAIN_LEVELS)
SLICES = ["msb", "early", 1, 8, 15]
DC_SLICES = [0, 1, 8, 15]
# search span either side of the first guess, and decisions per slice
SPAN = 0.032
DECISIONS = 12
# the first cycle of each block only settles the slice at its new level, since the
# previous block's level would otherwise decide the first step
BLOCK = DECISIONS + 1
GAIN_GUESS = 0.89
ARRAY = spice.ROOT / "spice/cmp_array.spice"


def trim_levels(corner, folder):
    """Vcal at every code from an operating point of the coarse ladder loaded by the trim muxes."""
    header_path = folder / "header.spice"
    header_path.write_text("\n".join(spice.header(corner)) + "\n")
    build = spice.ROOT / "build/xschem"
    netlist_path = folder / "cells.spice"
    netlist_path.write_text("".join(f'.include "{build}/{cell}.spice"\n'
                                    for cell in ("cmp_slice", "clock_gen", "coarse_ladder", "coarse_ladder_low", "trim_mux",
                                                 "fine_ladder", "fine_mux")))
    run = {"vdd": spice.CORNERS[corner]["vdd"], "header": header_path, "netlist": netlist_path, "folder": folder}
    return array_dc.trim_levels(run)


def circuit(corner, vcal, msb_vcal, clock, array=ARRAY):
    """Clock generator and comparator array in calibration mode, each Vcal held at its ladder's level, vcal[ladder]."""
    vdd = spice.CORNERS[corner]["vdd"]
    vcm = vdd / 2
    build = spice.ROOT / "build/xschem"
    lines = [".option klu", *spice.header(corner), f'.include "{build}/cmp_slice.spice"',
             f'.include "{build}/clock_gen.spice"', f'.include "{spice.KIT_CELLS}"',
             f'.include "{array}"']
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0",
              f"vcm_source vcm_s 0 {vcm}", "rvcm vcm_s vcm 50",
              f"vinp_source vinp_s 0 {vcm}", "rvinp vinp_s vinp 50",
              f"vinn_source vinn_s 0 {vcm}", "rvinn vinn_s vinn 50",
              "rfine fine_s fine 50",
              f"vclk_source clk 0 {clock}", f"ven_source en 0 {vdd}", f"vcal_source cal 0 {vdd}",
              "xclock clk en cal clk_seq phi_l phi_m phi_f phi_r phi_rb phi_si phi_sib phi_sc phi_scb vdd vss clock_gen",
              "* sequencer clock and fine tap wire, as at the top level",
              "cwire_clk_seq clk_seq vss 10f", "cwire_fine fine vss 20f",
              "xarray vinp vinn vcm fine phi_si phi_sib phi_sc phi_scb phi_r phi_rb phi_m phi_f phi_l "
              + " ".join(f"vcal{k}" for k in range(16)) + " " + " ".join(f"dec{k}" for k in range(16))
              + " vdd vss cmp_array"]
    lines += [f"vtrim0 vcal0 0 {msb_vcal}"] + [f"vtrim{k} vcal{k} 0 {vcal[array_dc.ladder_of(k)]}" for k in range(1, 16)]
    return lines


def dc_deck(corner, vcal):
    """DC thresholds of lone slices sized as in the array; nominal devices make them the array's own."""
    vdd = spice.CORNERS[corner]["vdd"]
    vcm = vdd / 2
    build = spice.ROOT / "build/xschem"
    sizes = array_dc.slice_sizes()
    lines = ["* slice dc thresholds", *spice.header(corner), f'.include "{build}/cmp_slice.spice"',
             f'.include "{spice.KIT_CELLS}"', f"vsupply vdd 0 {vdd}", "vground vss 0 0", "vclock clock 0 0",
             f"vtrim0 vcal0 0 {vcal[0]}", f"vtrim1 vcal1 0 {vcal[1]}", f"vsweep sweep 0 {vcm}"]
    for k in DC_SLICES:
        lines += [f"voffset{k} in{k} sweep 0",
                  f"xs{k} in{k} vcal{array_dc.ladder_of(k)} clock clock out{k} amp{k} vdd vss cmp_slice {sizes[k]}"]
    lines += [".control", f"dc vsweep {vcm - 0.1:.4f} {vcm + 0.35:.4f} 0.001"]
    for k in DC_SLICES:
        lines += [f"meas dc coarse{k} when v(amp{k})={vdd / 2}", f"let shift{k} = coarse{k} - {vcm}",
                  f'set shift{k} = "$&shift{k}"', f"alter voffset{k} dc=$shift{k}"]
    lines.append(f"dc vsweep {vcm - 0.002:.4f} {vcm + 0.002:.4f} 0.00001")
    for k in DC_SLICES:
        lines += [f"meas dc fine{k} when v(amp{k})={vdd / 2}", f"let level{k} = fine{k} + $shift{k}",
                  f'echo "dc {k} $&level{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_edge(j):
    return FIRST_SAMPLE + (WARM_UP + j) * PERIOD


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in points) + ")"


def search_sources(centres, vdd):
    """A successive-approximation search of the fine level for each slice in turn, as ideal bench elements.

    Slice b owns the cycles of block b. The source shows centre_b plus the state of
    capacitor b. After each decision a 1 ns window moves that state by the cycle's
    step, down when the slice decided 1 and up when it decided 0, so that the state
    converges on the slice's clocked threshold. The step halves every cycle. The
    source moves 6 ns after each sample, while Cs1 tracks for 4 ns more.
    """
    lines, terms, step = [], [], []
    vcm = vdd / 2
    centre = [(0.0, vcm)]
    for j, level in enumerate(GAIN_LEVELS[1:], start=1 - len(GAIN_LEVELS)):
        change = sample_edge(j) - 4e-9
        centre += [(change, centre[-1][1]), (change + 100e-12, vcm + level)]
    for b, (target, level) in enumerate(centres.items()):
        first = sample_edge(b * BLOCK)
        centre += [(first - 4e-9, centre[-1][1]), (first - 3.9e-9, level)]
        flag = [(0.0, 0.0)]
        for i in range(DECISIONS):
            opens = sample_edge(b * BLOCK + 1 + i) + 6e-9
            flag += [(opens, 0.0), (opens + 50e-12, 1.0), (opens + 1e-9, 1.0), (opens + 1.05e-9, 0.0)]
            step += [(opens - 0.5e-9, SPAN / 2 ** (i + 1)), (opens + 1.5e-9, SPAN / 2 ** (i + 1))]
        block = [(0.0, 0.0), (first - 4e-9, 0.0), (first - 3.9e-9, 1.0)]
        if b + 1 < len(centres):
            after = sample_edge((b + 1) * BLOCK)
            block += [(after - 4e-9, 1.0), (after - 3.9e-9, 0.0)]
        node = decision_node(target)
        lines += [f"vwindow{b} window{b} 0 {pwl(flag)}", f"vblock{b} block{b} 0 {pwl(block)}",
                  f"cstate{b} state{b} 0 1n", f"rstate{b} state{b} 0 1e15",
                  f"bupdate{b} 0 state{b} i=v(window{b})*v(step)*(1-2*v({node})/{vdd})"]
        terms.append(f"v(block{b})*v(state{b})")
    lines += [f"vcentre centre 0 {pwl(centre)}", f"vstep step 0 {pwl(step)}",
              "bfine fine_s 0 v=v(centre)+" + "+".join(terms)]
    return lines


def msb_trim(vcal, low, targets):
    """The msb's Vcal: the level under test in its own blocks, else the one that sets its threshold lowest.

    The early latch picks the fold, so the warm-up and the fine slices' blocks need
    the msb well below their levels, as the trimmed msb is in calibration.
    """
    points = [(0.0, low)]
    for b, target in enumerate(targets):
        level = vcal if target in ("msb", "early") else low
        change = sample_edge(b * BLOCK) - 4e-9
        points += [(change, points[-1][1]), (change + 100e-12, level)]
    return pwl(points)


def tran_deck(corner, vcal, low, centres, array=ARRAY):
    vdd = spice.CORNERS[corner]["vdd"]
    clock = f"pulse(0 {vdd} 5n 100p 100p 4.9n {PERIOD:.3e})"
    lines = ["* clocked decisions"] + circuit(corner, vcal, msb_trim(vcal[1], low, centres), clock, array)
    lines += search_sources(centres, vdd)
    count = len(centres) * BLOCK
    first = -len(GAIN_LEVELS[1:])
    saved = ["fine_s", "phi_f", "xarray.bus", "xarray.a1", "xarray.msb_early", "dec0", "dec1", "dec8", "dec15"]
    lines.append(".save " + " ".join(f"v({node})" for node in saved) + " " + " ".join(f"v(state{b})" for b in range(len(centres))))
    stop = sample_edge(count) + 1e-9
    lines += [".control", f"tran 50p {stop:.5e} 0 100p", "rusage all"]
    for b in range(len(centres)):
        lines += [f"meas tran final{b} find v(state{b}) at={stop - 0.5e-9:.5e}", f'echo "state {b} $&final{b}"']
    for j in range(first, count):
        edge = sample_edge(j)
        # Cs1 is read just before the fold switch closes, whose delay follows the corner
        lines += [f"meas tran fold_time when v(phi_f)={vdd / 2} rise=1 from={edge:.5e} to={edge + 4e-9:.5e}",
                  "let held_time = fold_time - 50p",
                  "meas tran read_held find v(xarray.a1) at=$&held_time", f'echo "sample {j} held $&read_held"']
        for name, node, delay in (("level", "fine_s", -0.1e-9), ("rest", "xarray.bus", -0.2e-9),
                                  ("early", "xarray.msb_early", 4e-9),
                                  ("bus", "xarray.bus", 4.8e-9), ("shared", "xarray.a1", 4.8e-9),
                                  ("dec0", "dec0", 5.9e-9), ("dec1", "dec1", 5.9e-9), ("dec8", "dec8", 5.9e-9),
                                  ("dec15", "dec15", 5.9e-9)):
            lines.append(f"meas tran read_{name} find v({node}) at={edge + delay:.5e}")
            lines.append(f'echo "sample {j} {name} $&read_{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


NAMES = ["level", "rest", "held", "early", "bus", "shared", "dec0", "dec1", "dec8", "dec15"]


def samples(log, first, count):
    found = {}
    for j, name, value in re.findall(r"(?m)^sample (-?\d+) (\w+) (\S+)$", log):
        found[(int(j), name)] = float(value)
    if len(found) != (count - first) * len(NAMES):
        raise spice.SimulationError(f"decision: the log holds {len(found)} of {(count - first) * len(NAMES)} samples")
    return {name: np.array([found[(j, name)] for j in range(first, count)]) for name in NAMES}


def offset_at_gate(flip, dc, vcm, gain):
    """Clocked threshold less dc threshold at the gate; the clocked one is the source level through the fold gain."""
    return gain * (flip - vcm) - (dc - vcm)


def decision_node(target):
    return {"msb": "dec0", "early": "xarray.msb_early"}.get(target, f"dec{target}")


def main():
    parser = argparse.ArgumentParser(description="clocked decision against dc threshold of the array's slices")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--vcal", type=float, help="Vcal of every slice; mid code of its coarse ladder if absent")
    parser.add_argument("--slices", default=",".join(str(t) for t in SLICES),
                        help="comma-separated subset of msb, early, 1, 8 and 15, searched in that order")
    parser.add_argument("--array", type=Path, default=ARRAY,
                        help="comparator array netlist, such as the extraction that signoff extract writes")
    arguments = parser.parse_args()
    corner = arguments.corner
    chosen = [t if t in ("msb", "early") else int(t) for t in arguments.slices.split(",")]
    if not chosen or any(t not in SLICES for t in chosen):
        parser.error(f"--slices takes a subset of {', '.join(str(t) for t in SLICES)}")
    vdd = spice.CORNERS[corner]["vdd"]
    vcm = vdd / 2
    name = [corner]
    if chosen != SLICES:
        name += [str(t) for t in chosen]
    if arguments.array != ARRAY:
        name += [arguments.array.parent.name, arguments.array.stem]
    folder = spice.ROOT / "build/decision" / "_".join(name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "trim_levels").mkdir(exist_ok=True)
    (folder / "trim_levels/.spiceinit").write_text(spice.SPICEINIT)
    levels = trim_levels(corner, folder)
    vcal = [arguments.vcal] * 2 if arguments.vcal is not None else [float(levels[0, 16]), float(levels[1, 16])]
    low = float(levels[1].max())

    log = spice.run(dc_deck(corner, vcal), folder, "dc", minutes=10)
    dc = {int(k): float(v) for k, v in re.findall(r"(?m)^dc (\d+) (\S+)$", log)}
    if sorted(dc) != DC_SLICES:
        raise spice.SimulationError("dc: the log lacks some thresholds")
    gate_dc = {t: dc[0 if t in ("msb", "early") else t] for t in chosen}
    # the msb and the early latch see Cs1 alone, the fine slices the bus
    centres = {t: gate_dc[t] if t in ("msb", "early") else vcm + (gate_dc[t] - vcm) / GAIN_GUESS for t in chosen}

    log = spice.run(tran_deck(corner, vcal, low, centres, arguments.array.resolve()), folder, "search", minutes=30)
    cpu = float(re.search(r"(?m)^Total analysis time \(seconds\) = (\S+)", log).group(1))
    state = {int(b): float(v) for b, v in re.findall(r"(?m)^state (\d+) (\S+)$", log)}
    warm = len(GAIN_LEVELS) - 1
    found = samples(log, -warm, len(chosen) * BLOCK)
    gains = (found["bus"][:warm] - found["rest"][:warm]) / (found["held"][:warm] - vcm)
    gain = float(np.mean(gains))
    found = {name: values[warm:] for name, values in found.items()}

    print(f"corner {corner}, vdd {vdd} V, vcal {vcal[0]:.4f} and {vcal[1]:.4f} V, msb vcal outside its blocks {low:.4f} V, charge-sharing gain {gain:.4f} ({gains[0]:.4f}, {gains[1]:.4f})")
    print("levels in mV from vcm; offset, overdrive at the latch and charge shift in mV at the gate; sampling pedestal in mV on Cs1")
    print(f"{'slice':>6} {'dc':>9} {'flip':>9} {'offset':>8} {'resolve':>8} {'charge':>8} {'pedestal':>9}")
    figures = {}
    for b, t in enumerate(chosen):
        last = (b + 1) * BLOCK - 1
        part = slice(b * BLOCK + 1, last + 1)
        flip = centres[t] + state[b]
        g = 1.0 if t in ("msb", "early") else gain
        offset = offset_at_gate(flip, gate_dc[t], vcm, g)
        # the gate just before the latch, at the last decision, moved to the flip level
        node = found["shared" if t in ("msb", "early") else "bus"][last] + g * (flip - found["level"][last])
        if t == "early":
            node = found["held"][last] + (flip - found["level"][last])
        resolve = node - gate_dc[t]
        pedestal = np.mean(found["held"][part] - found["level"][part])
        figures[t] = offset
        print(f"{t!s:>6} {(gate_dc[t] - vcm) * 1e3:9.3f} {(flip - vcm) * 1e3:9.3f} {offset * 1e3:8.3f} "
              f"{resolve * 1e3:8.3f} {(resolve - offset) * 1e3:8.3f} {pedestal * 1e3:9.3f}")
    measured = [t for t in chosen if t != "early"]
    if measured:
        worst = max(measured, key=lambda t: abs(figures[t]))
        print(f"decision_offset_max_mv = {abs(figures[worst]) * 1e3:.3f} (slice {worst})")
    if "early" in figures:
        print(f"early_offset_mv = {figures['early'] * 1e3:.3f}")
    print(f"transient cpu {cpu:.1f} s")


if __name__ == "__main__":
    main()
