import argparse

import numpy as np
from scipy import interpolate, optimize

from . import array_dc, drift, spice, trim

# the reference's schematic blocks that set Vcal, beside the drawn array
REFERENCE = ("coarse_ladder", "coarse_ladder_low", "trim_mux")
MID_CODE = 16
PROBE_HZ = 10e6


# gate-level span of the sweep about vcm, and its step, at mid code and at every code;
# at code 0 some slices lie above vcm + 0.35 V at ff and at 85 C
SWEEP = (-0.15, 0.35, 0.002)
SWEEP_CODES = (-0.2, 0.5, 0.002)


def array_lines(run, vcal, latched):
    """The array with its sampling, fold and reset switches open and each Vcal from its own source.

    Latched, the latches' clocks phi_l and phi_m are high, so that their masters hold
    and do not follow an amp output through its transition; with them low a sweep
    point took hundreds of iterations, and at ss cold a sweep ran past ten minutes.
    phi_f is then high too, which keeps the fine slices' preset released, and closes
    one fold switch to a capacitor node that the sweep forces to the bus's level.
    """
    vdd = run["vdd"]
    clocks = "high high high" if latched else "vss vss vss"
    lines = spice.preamble(run) + [f"vsupply vdd 0 {vdd}", "vground vss 0 0", f"vmiddle middle 0 {vdd / 2}",
                                   f"vhigh high 0 {vdd}"]
    lines.append(f"xarray middle middle middle middle vss high vss high vss high {clocks} "
                 + " ".join(f"vcal{k}" for k in range(array_dc.SLICES)) + " "
                 + " ".join(f"dec{k}" for k in range(array_dc.SLICES)) + " vdd vss cmp_array")
    lines += [f"vtrim{k} vcal{k} 0 {level:.6f}" for k, level in enumerate(vcal)]
    return lines


def vcal_at(levels, code):
    """Each slice's Vcal at one trim code, from its own ladder's levels."""
    return [levels[array_dc.ladder_of(k), code] for k in range(array_dc.SLICES)]


def forced_bus(run, title, vcal):
    """The latched array with the bus forced by vforce_bus and the msb's capacitor node following it."""
    vcm = run["vdd"] / 2
    return [title] + array_lines(run, vcal, latched=True) + [f"vforce_bus xarray.bus 0 {vcm}",
                                                             "eforce_msb xarray.a1 0 xarray.bus 0 1"]


def threshold_deck(run, vcal):
    """Every slice's dc threshold in one sweep of the bus, which the msb's capacitor node follows."""
    vdd, vcm = run["vdd"], run["vdd"] / 2
    lines = forced_bus(run, "* array dc thresholds", vcal)
    lines += [".control", f"dc vforce_bus {vcm + SWEEP[0]:.4f} {vcm + SWEEP[1]:.4f} {SWEEP[2]}"]
    for k in range(array_dc.SLICES):
        lines += [f"meas dc level{k} when v(xarray.amp{k})={vdd / 2}", f'echo "level 0 {k} $&level{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_sweep_deck(run, vcal_sets):
    """A sweep of the bus, which the msb's capacitor node follows, for each set of Vcal, every amp output written out."""
    vcm = run["vdd"] / 2
    lines = forced_bus(run, "* array dc thresholds at every code", vcal_sets[0])
    lines += [".control", "set wr_singlescale"]
    amps = " ".join(f"v(xarray.amp{k})" for k in range(array_dc.SLICES))
    for index, vcal in enumerate(vcal_sets):
        lines += [f"alter vtrim{k} dc={level:.6f}" for k, level in enumerate(vcal)]
        lines += [f"dc vforce_bus {vcm + SWEEP_CODES[0]:.4f} {vcm + SWEEP_CODES[1]:.4f} {SWEEP_CODES[2]}",
                  f"wrdata code{index}.txt {amps}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(levels, amp, target):
    """The level at which amp first crosses target, from a cubic through the four points about the crossing.

    The sweep's 2 mV step is coarser than the slices' transition, so a straight line
    between two points would misplace the threshold by a few tenths of a millivolt.
    """
    levels, amp = np.asarray(levels, dtype=float), np.asarray(amp, dtype=float)
    above = amp > target
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        raise ValueError(f"amp does not cross {target} V in the sweep")
    i = changes[0]
    low, high = max(i - 1, 0), min(i + 3, len(levels))
    cubic = interpolate.CubicSpline(levels[low:high], amp[low:high] - target)
    return float(optimize.brentq(cubic, levels[i], levels[i + 1]))


def code_thresholds(run, levels):
    """Every slice's threshold at every code, from one sweep of the bus a code."""
    folder = run["folder"] / "codes"
    vcal_sets = [vcal_at(levels, code) for code in range(array_dc.CODES)]
    spice.run(code_sweep_deck(run, vcal_sets), folder, "codes", minutes=150)
    found = np.full((array_dc.CODES, array_dc.SLICES), np.nan)
    for code in range(array_dc.CODES):
        data = np.loadtxt(folder / f"code{code}.txt", ndmin=2)
        if data.shape[1] != array_dc.SLICES + 1:
            raise spice.SimulationError(f"code{code}.txt has {data.shape[1]} columns, expected {array_dc.SLICES + 1}")
        for k in range(array_dc.SLICES):
            found[code, k] = crossing(data[:, 0], data[:, k + 1], run["vdd"] / 2)
    return found


def capacitance_deck(run, node):
    """The array at vcm with every switch open, driven by a small-signal current at one node."""
    lines = ["* array node capacitance"] + array_lines(run, [run["vdd"] / 2] * array_dc.SLICES, latched=False)
    # with the switches open, the capacitors' nodes need a dc path, far above their reactance
    lines += ["rhold_bus xarray.bus middle 1g", "rhold_a1 xarray.a1 middle 1g",
              f"iprobe 0 xarray.{node} dc 0 ac 1",
              ".control", f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
              f"let farad = -1 / (2 * pi * {PROBE_HZ} * imag(v(xarray.{node})))",
              'echo "capacitance 0 0 $&farad"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance(run, node):
    log = spice.run(capacitance_deck(run, node), run["folder"] / node, node)
    return float(spice.echoed(log, "capacitance", (1, 1), node)[0, 0])


def sharing_gain(shared, bus):
    """Charge-sharing gain from Cs1's node onto the bus: a fine tap sampled on Cs1 reaches the fine slices' gates so."""
    if not (shared > 0 and bus > 0):
        raise ValueError(f"capacitances must be positive, got {shared} and {bus}")
    return shared / (shared + bus)


def untrimmed_error(thresholds, vcm, gain):
    """Each slice's threshold less its calibration target at the gate, the fine targets scaled by the gain."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (array_dc.SLICES,) or not np.isfinite(thresholds).all():
        raise ValueError(f"expected {array_dc.SLICES} finite thresholds, got {thresholds}")
    return thresholds - drift.targets(vcm, gain)


def main():
    parser = argparse.ArgumentParser(description="dc thresholds of the drawn array")
    parser.add_argument("--codes", choices=("mid", "all"), default="mid",
                        help="mid: the untrimmed error at mid code; all: the trim figures from every code")
    codes = parser.parse_args().codes
    run = spice.corner()
    # the drawn array comes extracted in the netlist, so no level of spice/ is included
    run["includes"] = [spice.ROOT / f"build/xschem/{cell}.spice" for cell in REFERENCE]
    vcm = run["vdd"] / 2
    levels = array_dc.trim_levels(run)
    vcal = vcal_at(levels, MID_CODE)
    log = spice.run(threshold_deck(run, vcal), run["folder"] / "thresholds", "thresholds", minutes=10)
    thresholds = spice.echoed(log, "level", (1, array_dc.SLICES), "thresholds")[0]
    if codes == "all":
        found = code_thresholds(run, levels)
        trim.report(found, run["vdd"])
        np.savetxt(run["folder"] / "trim_levels.txt", found, fmt="%.6f")
    shared, bus = capacitance(run, "a1"), capacitance(run, "bus")
    gain = sharing_gain(shared, bus)
    error = untrimmed_error(thresholds, vcm, gain)
    print(f"cs1_node_ff = {shared * 1e15:.2f}")
    print(f"bus_ff = {bus * 1e15:.2f}")
    print(f"charge_sharing_gain = {gain:.4f}")
    for k in range(array_dc.SLICES):
        print(f"vcal{k}_mid_v = {vcal[k]:.4f}")
        print(f"slice{k}_untrimmed_error_mv = {error[k] * 1e3:.2f}")
    print(f"untrimmed_error_mv = {np.abs(error).max() * 1e3:.2f}")


if __name__ == "__main__":
    main()
