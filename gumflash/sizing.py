import argparse
import importlib.util
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import array_dc, drift, spice

NAMES = ["msb"] + [str(k) for k in range(1, 16)]
# the msb and comparators 1 to 3 trim on the low ladder, whose replica is comparator 2
LOW = {"msb", "1", "2", "3"}
REFERENCES = {"high": "8", "low": "2"}
# replica pins of codes 0, 16 and 31 at the gate, above vcm
PINS = {"high": (0.2125, 0.10625, 0.00625), "low": (0.13125, 0.025, -0.075)}
SPAN = 0.20625
# charge-sharing gain that the pins assume: comparator 8's target is the high ladder's middle pin
PIN_GAIN = 0.872
CORNER_NAMES = ("tt", "ss", "ff")
# tt carries the fit, ss and ff keep the window
WEIGHTS = {"tt": (1.0, 1.0), "ss": (0.5, 0.3), "ff": (0.5, 0.3)}
FINE = {"wp": 0.84, "wn": 1.0, "l2": 0.2, "l3": 0.5, "fingers": 1, "fingers3": 2, "wgn": 0.42, "wgp": 0.63, "lg": 0.15}
MSB = {"wp": 3.36, "wn": 4.0, "l2": 0.2, "l3": 0.5, "fingers": 4, "fingers3": 8, "wgn": 1.0, "wgp": 2.0, "lg": 0.15}
# the kit's shortest lvt pmos; below it the width grows instead
LP_MIN = 0.35
# the first sizes of the search, from earlier searches on the same benches
START = {"msb": (0.96, 21.2), "1": (0.91, 5.41), "2": (0.85, 5.5), "3": (0.8, 5.64), "4": (0.69, 4.01),
         "5": (0.63, 4.27), "6": (0.58, 4.51), "7": (0.54, 4.74), "8": (0.5, 5.0), "9": (0.47, 5.2), "10": (0.44, 5.51),
         "11": (0.43, 5.4), "12": (0.4, 5.83), "13": (0.38, 6.09), "14": (0.36, 6.34), "15": (0.323, 6.75)}
STEP = np.log(1.04)
# effective M1 length and total M3 width kept within these, for a fine slice and for the msb
BOUNDS = {"fine": ((0.3, 1.5), (3.0, 10.0)), "msb": ((0.3, 1.5), (12.0, 40.0))}
VCAL_GAIN = 200
# keeps w3 off the wide branch that slices 10 to 15 otherwise jump to
PRIOR = 0.5e-3


def sizes(name, lp_eff, w3):
    """Instance parameters for an effective M1 length: below LP_MIN, M1 widens at LP_MIN."""
    base = dict(MSB if name == "msb" else FINE)
    lp = max(lp_eff, LP_MIN)
    base["wp"] = round(base["wp"] * lp / lp_eff, 3)
    base.update(lp=round(lp, 3), w3=round(w3, 3))
    return " ".join(f"{key}={value}" for key, value in base.items())


def clamp(expression, vdd):
    """A servo's output held within the supplies, which the operating point needs at ss cold."""
    return f"min(max({expression}, 0), {vdd})"


def deck(header, slice_netlist, vdd, candidates):
    """Replicas servoed to their pins, and each candidate's threshold at the three pin Vcals."""
    vcm = vdd / 2
    lines = ["* slice sizing", ".option klu", f'.include "{header}"', f'.include "{slice_netlist}"', f'.include "{spice.KIT_CELLS}"',
             f"vsupply vdd 0 {vdd}", "vground vss 0 0", "vclock clock 0 0"]
    for ladder, reference in REFERENCES.items():
        params = sizes(reference, *START[reference])
        for j, pin in enumerate(PINS[ladder]):
            node = f"{ladder}{j}"
            lines.append(f"vpin_{node} pin_{node} 0 {vcm + pin:.6f}")
            lines.append(f"bvcal_{node} vcal_{node} 0 v = {clamp(f'0.6 - {VCAL_GAIN}*(v(amp_{node}) - {vcm})', vdd)}")
            lines.append(f"xref_{node} pin_{node} vcal_{node} clock clock out_{node} amp_{node} vdd vss cmp_slice {params}")
    for i, (name, params) in enumerate(candidates):
        ladder = "low" if name in LOW else "high"
        for j in range(3):
            node = f"c{i}_{j}"
            lines.append(f"bin_{node} in_{node} 0 v = {clamp(f'{vcm} + {array_dc.SERVO_GAIN}*({vcm} - v(amp_{node}))', vdd)}")
            lines.append(f"x{node} in_{node} vcal_{ladder}{j} clock clock out_{node} amp_{node} vdd vss cmp_slice {params}")
    lines += [".control", "op"]
    lines += [f'echo "vcal {k} {j} $&v(vcal_{ladder}{j})"' for k, ladder in enumerate(REFERENCES) for j in range(3)]
    lines += [f'echo "level {i} {j} $&v(in_c{i}_{j})"' for i in range(len(candidates)) for j in range(3)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate(folder, corner, candidates):
    """Thresholds (gate volts) of every candidate at its ladder's three pin Vcals, and the pin Vcals."""
    vdd = spice.CORNERS[corner]["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"{corner}.header.spice"
    header.write_text("\n".join(spice.header(corner)) + "\n")
    text = deck(header, spice.ROOT / "build/xschem/cmp_slice.spice", vdd, candidates)
    (folder / corner).mkdir(exist_ok=True)
    (folder / corner / ".spiceinit").write_text(spice.SPICEINIT)
    log = spice.run(text, folder / corner, "sizing", minutes=10)
    vcal = spice.echoed(log, "vcal", (2, 3), "sizing")
    return spice.echoed(log, "level", (len(candidates), 3), "sizing"), vcal


def evaluate_corners(folder, candidates):
    """evaluate at tt, ss and ff at once, by corner."""
    with ThreadPoolExecutor(len(CORNER_NAMES)) as pool:
        return dict(zip(CORNER_NAMES, pool.map(lambda corner: evaluate(folder, corner, candidates), CORNER_NAMES)))


def residuals(levels, corner, target):
    """Mid-code error and span error in mV, weighted by corner."""
    mid, span = WEIGHTS[corner]
    return np.array([mid * (levels[1] - target), span * (levels[0] - levels[2] - SPAN)]) * 1e3


def fit(folder, iterations):
    names = [name for name in NAMES if name not in REFERENCES.values()]
    x = {name: np.log(np.array(START[name])) for name in names}
    best = {name: (np.inf, None, None, x[name]) for name in names}
    damping = {name: 1.0 for name in names}
    targets = {corner: drift.targets(spice.CORNERS[corner]["vdd"] / 2, PIN_GAIN) for corner in CORNER_NAMES}
    for iteration in range(iterations):
        candidates = []
        for name in names:
            for shift in (np.zeros(2), np.array([STEP, 0]), np.array([0, STEP])):
                candidates.append((name, sizes(name, *np.exp(x[name] + shift))))
        results = evaluate_corners(folder / f"step{iteration}", candidates)
        for i, name in enumerate(names):
            k = NAMES.index(name)
            r = []
            for corner in CORNER_NAMES:
                levels = results[corner][0]
                r.append([residuals(levels[3 * i + p], corner, targets[corner][k]) for p in range(3)])
            r = np.array(r)
            base = np.concatenate([r[c, 0] for c in range(len(CORNER_NAMES))])
            jacobian = np.stack([np.concatenate([(r[c, p] - r[c, 0]) / STEP for c in range(len(CORNER_NAMES))])
                                 for p in (1, 2)], axis=1)
            prior = PRIOR * (x[name][1] - np.log(6.0)) * 1e3
            cost = base @ base + prior**2
            if cost < best[name][0]:
                best[name] = (cost, base, jacobian, x[name])
                damping[name] = max(damping[name] / 3, 1e-3)
            else:
                damping[name] *= 4
            _, b, jac, xb = best[name]
            normal = jac.T @ jac
            step = np.linalg.solve(normal + damping[name] * np.diag(np.diag(normal)), -jac.T @ b)
            step = np.clip(step, -0.15, 0.15)
            low, high = np.log(np.array(BOUNDS["msb" if name == "msb" else "fine"])).T
            x[name] = np.clip(xb + step, low, high)
        worst = max(np.sqrt(best[name][0]) for name in names)
        print(f"iteration {iteration}: largest weighted error {worst:.2f} mV", flush=True)
    fitted = {name: np.exp(best[name][3]) for name in names}
    return {name: fitted.get(name, np.array(START[name])) for name in NAMES}


def report(folder, result):
    candidates = [(name, sizes(name, *result[name])) for name in NAMES]
    found = evaluate_corners(folder / "final", candidates)
    for corner in CORNER_NAMES:
        vcm = spice.CORNERS[corner]["vdd"] / 2
        target = drift.targets(vcm, PIN_GAIN)
        levels, vcal = found[corner]
        print(f"{corner}: pin vcal high {' '.join(f'{v:.4f}' for v in vcal[0])}, low {' '.join(f'{v:.4f}' for v in vcal[1])}")
        for i, name in enumerate(NAMES):
            print(f"{corner} slice {name:>3}: mid error {(levels[i, 1] - target[i]) * 1e3:+7.2f} mV, "
                  f"span {(levels[i, 0] - levels[i, 2]) * 1e3:7.2f} mV")
    for name in NAMES:
        print(f"{name}: {sizes(name, *result[name])}")


def ladder_weights():
    """The coarse ladders' present step weights, from their generator."""
    spec = importlib.util.spec_from_file_location("coarse_ladder", spice.ROOT / "xschem/coarse_ladder.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return {"high": np.array(module.HIGH_WEIGHTS), "low": np.array(module.LOW_WEIGHTS)}


def grading(levels):
    """Each ladder's step weights corrected by the trim bench's steps at tt, ss and ff.

    A step that came out large gets a smaller resistor. The steps of every comparator on
    the ladder are taken relative to their mean within each half of the window, since
    the middle pin fixes each half's span, and each half keeps its total resistance.
    """
    weights = ladder_weights()
    for ladder, old in weights.items():
        members = [k for k, name in enumerate(NAMES) if (name in LOW) == (ladder == "low")]
        relative = []
        for table in levels:
            steps = -np.diff(table[:, members], axis=0)
            for half in (slice(0, 16), slice(16, 31)):
                steps[half] /= steps[half].mean(axis=0)
            relative.append(steps.mean(axis=1))
        new = old / np.mean(relative, axis=0)
        for half in (slice(0, 16), slice(16, 31)):
            new[half] *= old[half].sum() / new[half].sum()
        print(f"{ladder}: [{', '.join(f'{w:.3f}' for w in new)}]")


def main():
    parser = argparse.ArgumentParser(description="per-slice M1 length and M3 width from dc sweeps at tt, ss and ff")
    parser.add_argument("--iterations", type=int, default=8)
    parser.add_argument("--out", type=Path, default=spice.ROOT / "build/sizing")
    parser.add_argument("--grading", type=Path, nargs="+", metavar="LEVELS",
                        help="trim_levels.txt of the trim bench at each corner: correct the ladders' step weights instead")
    args = parser.parse_args()
    if args.grading:
        grading([np.loadtxt(path) for path in args.grading])
        return
    result = fit(args.out, args.iterations)
    report(args.out, result)


if __name__ == "__main__":
    main()
