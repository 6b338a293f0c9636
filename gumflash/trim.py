import numpy as np

from . import array_dc, spice

GATE_LSB = 0.015625
# charge-sharing gain from Cs1 to the bus, as the system bench measures it at tt
FOLD_GAIN = 0.91


def report(levels, vdd):
    """Each slice's trim figures from its thresholds at every code, one row a code."""
    steps = -np.diff(levels, axis=0)
    reach_up = levels[0] - levels[16]
    reach_down = levels[16] - levels[31]
    for k in range(array_dc.SLICES):
        print(f"slice{k}_mid_mv = {(levels[16, k] - vdd / 2) * 1e3:.2f}")
        print(f"slice{k}_step_max_mv = {steps[:, k].max() * 1e3:.3f}")
        print(f"slice{k}_step_min_mv = {steps[:, k].min() * 1e3:.3f}")
        print(f"slice{k}_reach_up_mv = {reach_up[k] * 1e3:.2f}")
        print(f"slice{k}_reach_down_mv = {reach_down[k] * 1e3:.2f}")
    print(f"step_lsb = {steps.max() / GATE_LSB:.4f}")
    print(f"step_input_lsb = {steps[:, 1:].max() / GATE_LSB / FOLD_GAIN:.4f}")
    print(f"range_mv = {min(reach_up.min(), reach_down.min()) * 1e3:.2f}")


def main():
    run = spice.corner()
    levels, _ = array_dc.thresholds(run, [[code] * array_dc.SLICES for code in range(array_dc.CODES)], "trim")
    report(levels, run["vdd"])
    np.savetxt(run["folder"] / "trim_levels.txt", levels, fmt="%.6f")


if __name__ == "__main__":
    main()
