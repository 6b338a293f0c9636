import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import array_dc, spice, trim

CELLS = ("cmp_slice", "coarse_ladder", "coarse_ladder_low", "trim_mux")


def run_sample(corner, seed, folder):
    """One mismatch sample of the trim bench, with the header and cells that signoff would give it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    for sub in ("trim_levels", "trim"):
        (folder / sub).mkdir(exist_ok=True)
        (folder / sub / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "header.spice").write_text("\n".join(spice.header(corner, seed)) + "\n")
    build = spice.ROOT / "build/xschem"
    (folder / "cells.spice").write_text("".join(f'.include "{build}/{cell}.spice"\n' for cell in CELLS))
    settings = spice.CORNERS[corner]
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(settings["vdd"]),
                       SIGNOFF_TEMP=str(settings["temp"]), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder), SIGNOFF_SEED=str(seed))
    done = subprocess.run([sys.executable, "-m", "gumflash.trim"], cwd=spice.ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SimulationError(f"sample {seed} failed; see {folder / 'trim.log'}")
    return np.loadtxt(folder / "trim_levels.txt")


def main():
    parser = argparse.ArgumentParser(description="trim bench over mismatch samples, outside signoff")
    parser.add_argument("--corner", default="ss", choices=sorted(spice.CORNERS))
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    top = spice.ROOT / "build/trim_samples" / arguments.corner
    seeds = range(1, arguments.samples + 1)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        levels = np.array(list(pool.map(lambda seed: run_sample(arguments.corner, seed, top / f"sample_{seed}"), seeds)))

    vcm = spice.CORNERS[arguments.corner]["vdd"] / 2
    steps = -np.diff(levels, axis=1)
    mid = (levels[:, 16, :] - vcm) * 1e3
    reach = np.minimum(levels[:, 0] - levels[:, 16], levels[:, 16] - levels[:, 31]) * 1e3
    mean_step = steps.mean(axis=1) * 1e3
    print(f"{arguments.samples} mismatch samples at {arguments.corner}, schematic")
    print(f"{'slice':>5} {'mid mean':>9} {'mid sigma':>9} {'step mean':>9} {'step sigma':>10} {'largest':>8} {'reach min':>9}")
    for k in range(array_dc.SLICES):
        print(f"{k:>5} {mid[:, k].mean():9.2f} {mid[:, k].std(ddof=1):9.2f} {mean_step[:, k].mean():9.3f} "
              f"{mean_step[:, k].std(ddof=1) / mean_step[:, k].mean() * 100:9.2f}% {steps[:, :, k].max() * 1e3:8.3f} "
              f"{reach[:, k].min():9.2f}")
    print(f"largest step {steps.max() / trim.GATE_LSB:.4f} LSB, smallest reach {reach.min():.2f} mV")


if __name__ == "__main__":
    main()
