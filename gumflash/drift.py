import numpy as np

from . import array_dc, measure, spice

UNIT = 0.003125
HOT = 85


def targets(vcm, gain=1.0):
    """Calibration targets at the gate: one fine unit below each ideal level, the msb's below vcm.

    The fine comparators' targets reach their gates through the charge-sharing gain,
    the msb's does not.
    """
    return vcm + np.array([-UNIT] + [gain * (5 * k - 1) * UNIT for k in range(1, array_dc.SLICES)])


def linearity(levels, vcm):
    T, missing = measure.transitions(levels[0] - vcm, levels[1:] - vcm)
    return measure.endpoint_linearity(T), missing


def main():
    run = spice.corner()
    vcm = run["vdd"] / 2
    table, _ = array_dc.thresholds(run, [[code] * array_dc.SLICES for code in range(32)], "calibrate")
    goal = targets(vcm)
    codes = [measure.sar_search(lambda code, k=k: table[code, k], goal[k]) for k in range(array_dc.SLICES)]
    print("trim codes: " + " ".join(str(code) for code in codes))
    cold = table[codes, np.arange(array_dc.SLICES)]
    hot, _ = array_dc.thresholds(run, [codes], "hot", temp=HOT)
    for label, levels in (("calibrated", cold), ("hot", hot[0])):
        result, missing = linearity(levels, vcm)
        print(f"{label}_inl_lsb = {result.inl_max_abs:.4f}")
        print(f"{label}_dnl_lsb = {result.dnl_max_abs:.4f}")
        print(f"{label}_missing_codes = {len(missing)}")
    result, _ = linearity(hot[0], vcm)
    print(f"inl_lsb = {result.inl_max_abs:.4f}")


if __name__ == "__main__":
    main()
