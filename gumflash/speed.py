import argparse
import re
from pathlib import Path

import numpy as np

from . import array_dc, drift, spice, trim

# input-referred sigma of M1's threshold from the kit's mismatch coefficient, in V·um
MISMATCH = re.compile(r"sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt\s*=\s*(\S+)")
WEAK_SIGMAS = 3
# the Vcal servo's gain; the trim moves the threshold by a few tenths of Vcal
SERVO_GAIN = 200
AC_SPAN = (1e6, 100e9)


def mismatch_coefficient():
    text = (spice.KIT / "continuous/models_global.spice").read_text()
    found = MISMATCH.search(text)
    if not found:
        raise spice.SimulationError("the kit's models lack the lvt pfet's threshold mismatch coefficient")
    return float(found.group(1))


def weak_slice(netlist):
    """cmp_slice with M1's gate on a pin of its own, so that a source in series can weaken it."""
    text = netlist.read_text()
    header = re.search(r"(?m)^\.subckt cmp_slice in (.*)$", text)
    device = re.search(r"(?m)^(XM1 x) in (vdd vdd sky130_fd_pr__pfet_01v8_lvt)", text)
    if not (header and device):
        raise spice.SimulationError(f"{netlist} does not hold cmp_slice with its M1 as expected")
    text = text.replace(header.group(0), f".subckt cmp_slice_weak in gate1 {header.group(1)}")
    return text.replace(device.group(0), f"{device.group(1)} gate1 {device.group(2)}")


def sigma_m1(params, coefficient):
    p = {"wp": 0.42, "lp": 1.0, **array_dc.parameters(params)}
    return coefficient / np.sqrt(p["wp"] * p["lp"])


def deck(run, sizes, levels, offsets, vcal=None):
    """Every slice with its input at its target and M1 weakened; Vcal servoed to the threshold, or held for ac."""
    vdd = run["vdd"]
    lines = ["* first-stage speed", f'.include "{run["header"]}"', f'.include "{run["slice"]}"',
             f'.include "{spice.KIT_CELLS}"', f"vsupply vdd 0 {vdd}", "vground vss 0 0", "vclock clock 0 0"]
    for k, params in enumerate(sizes):
        lines.append(f"vinput{k} in{k} 0 {levels[k]:.6f}" + (" ac 1" if vcal is not None else ""))
        lines.append(f"vweak{k} gate{k} in{k} {offsets[k]:.6f}")
        if vcal is None:
            lines.append(f"bservo{k} vcal{k} 0 v = 0.6 - {SERVO_GAIN}*(v(amp{k}) - {vdd / 2})")
        else:
            lines.append(f"vtrim{k} vcal{k} 0 {vcal[k]:.9f}")
        lines.append(f"xs{k} in{k} gate{k} vcal{k} clock clock out{k} amp{k} vdd vss cmp_slice_weak {params}")
    lines.append(".control")
    if vcal is None:
        lines.append("op")
        for k in range(len(sizes)):
            lines += [f'echo "vcal {k} 0 $&v(vcal{k})"', f'echo "current {k} 0 $&@m.xs{k}.xm1.msky130_fd_pr__pfet_01v8_lvt[id]"',
                      f'echo "amp {k} 0 $&v(amp{k})"']
    else:
        lines.append(f"ac dec 40 {AC_SPAN[0]:g} {AC_SPAN[1]:g}")
        for k in range(len(sizes)):
            lines += [f"meas ac ugf{k} when vdb(xs{k}.x)=0", f'echo "ugf {k} 0 $&ugf{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(run, sizes, names, gain=trim.FOLD_GAIN):
    """Each slice's trimmed Vcal, first-stage current and unity-gain frequency at x, at its target level."""
    vcm = run["vdd"] / 2
    folder = run["folder"]
    slice_path = folder / "cmp_slice_weak.spice"
    slice_path.write_text(weak_slice(Path(run["netlist"])))
    run = {**run, "slice": slice_path}
    targets = drift.targets(vcm, gain)
    levels = [targets[0 if name in ("msb", "dummy") else int(name)] for name in names]
    coefficient = mismatch_coefficient()
    offsets = [WEAK_SIGMAS * sigma_m1(params, coefficient) for params in sizes]
    count = len(sizes)
    log = spice.run(deck(run, sizes, levels, offsets), folder, "servo", minutes=5)
    vcal = spice.echoed(log, "vcal", (count, 1), "servo")[:, 0]
    current = np.abs(spice.echoed(log, "current", (count, 1), "servo")[:, 0])
    amp = spice.echoed(log, "amp", (count, 1), "servo")[:, 0]
    if np.abs(amp - vcm).max() > 5e-3:
        raise spice.SimulationError("servo: a slice's Vcal could not bring it to its target level")
    log = spice.run(deck(run, sizes, levels, offsets, vcal), folder, "ac", minutes=5)
    ugf = spice.echoed(log, "ugf", (count, 1), "ac")[:, 0]
    return {"level": np.array(levels), "offset": np.array(offsets), "vcal": vcal, "current": current, "ugf": ugf}


def array_slices():
    sizes = array_dc.slice_sizes()
    names = ["msb"] + [str(k) for k in range(1, array_dc.SLICES)]
    return sizes, names


def report(figures, names, vcm):
    for i, name in enumerate(names):
        print(f"slice{name}_level_mv = {(figures['level'][i] - vcm) * 1e3:.2f}")
        print(f"slice{name}_weak_mv = {figures['offset'][i] * 1e3:.2f}")
        print(f"slice{name}_vcal_v = {figures['vcal'][i]:.4f}")
        print(f"slice{name}_current_ua = {figures['current'][i] * 1e6:.4f}")
        print(f"slice{name}_ugf_ghz = {figures['ugf'][i] / 1e9:.4f}")
    slowest = int(np.argmin(figures["ugf"]))
    print(f"ugf_min_ghz = {figures['ugf'][slowest] / 1e9:.4f} (slice {names[slowest]})")
    print(f"current_min_ua = {figures['current'].min() * 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser(description="first-stage current and unity-gain frequency of lone slices")
    parser.parse_args()
    run = spice.corner()
    sizes, names = array_slices()
    figures = measure(run, sizes, names)
    report(figures, names, run["vdd"] / 2)


if __name__ == "__main__":
    main()
