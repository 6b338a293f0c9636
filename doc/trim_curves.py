"""Draws doc/trim_curves.png from the trim bench's levels at tt, ss and ff.

python3 doc/trim_curves.py TT_FOLDER SS_FOLDER FF_FOLDER, each the run folder of
`signoff sim signoff/gumflash.toml trim --corner C` that holds trim_levels.txt.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SLICES = {0: "msb", 8: "slice 8", 15: "slice 15"}
VDD = {"tt": 1.80, "ss": 1.71, "ff": 1.89}
STYLE = {"tt": "-", "ss": "--", "ff": ":"}


def main(folders):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    codes = np.arange(32)
    for corner, folder in zip(("tt", "ss", "ff"), folders):
        levels = np.loadtxt(Path(folder) / "trim_levels.txt")
        for index, (k, label) in enumerate(SLICES.items()):
            shift = (levels[:, k] - levels[16, k]) * 1e3
            axes.plot(codes, shift, STYLE[corner], color=f"C{index}", label=f"{label}, {corner}")
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold from mid code (mV at the gate)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("trim_curves.png"))


if __name__ == "__main__":
    main(sys.argv[1:4])
