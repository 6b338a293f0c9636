import argparse

import numpy as np

from . import array_dc, drift, spice, trim

# the reference's schematic blocks that set Vcal, beside the drawn array
REFERENCE = ("coarse_ladder", "coarse_ladder_low", "trim_mux")
MID_CODE = 16
PROBE_HZ = 10e6


# gate-level span of the sweep about vcm, and its step at mid code and at every code;
# the trim steps need the finer one, since a threshold is read between two points
SWEEP = (-0.15, 0.35)
STEP = {"mid": 0.002, "all": 0.0005}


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


def threshold_deck(run, vcal_sets, step):
    """Every slice's dc threshold in one sweep of the bus, which the msb's capacitor node follows, for each set of Vcal."""
    vdd, vcm = run["vdd"], run["vdd"] / 2
    lines = ["* array dc thresholds"] + array_lines(run, vcal_sets[0], latched=True)
    lines += [f"vforce_bus xarray.bus 0 {vcm}", "eforce_msb xarray.a1 0 xarray.bus 0 1", ".control"]
    for index, vcal in enumerate(vcal_sets):
        lines += [f"alter vtrim{k} dc={level:.6f}" for k, level in enumerate(vcal)]
        lines.append(f"dc vforce_bus {vcm + SWEEP[0]:.4f} {vcm + SWEEP[1]:.4f} {step}")
        for k in range(array_dc.SLICES):
            lines += [f"meas dc level{k} when v(xarray.amp{k})={vdd / 2}", f'echo "level {index} {k} $&level{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    parser.add_argument("--codes", choices=sorted(STEP), default="mid",
                        help="mid: the untrimmed error at mid code; all: the trim figures from every code")
    codes = parser.parse_args().codes
    run = spice.corner()
    # the drawn array comes extracted in the netlist, so no level of spice/ is included
    run["includes"] = [spice.ROOT / f"build/xschem/{cell}.spice" for cell in REFERENCE]
    vcm = run["vdd"] / 2
    levels = array_dc.trim_levels(run)
    # mid code alone, or every code with mid code in its row
    chosen = range(array_dc.CODES) if codes == "all" else [MID_CODE]
    vcal_sets = [[levels[array_dc.ladder_of(k), code] for k in range(array_dc.SLICES)] for code in chosen]
    log = spice.run(threshold_deck(run, vcal_sets, STEP[codes]), run["folder"] / "thresholds", "thresholds",
                    minutes=60 if codes == "all" else 10)
    found = spice.echoed(log, "level", (len(chosen), array_dc.SLICES), "thresholds")
    if codes == "all":
        trim.report(found, run["vdd"])
        np.savetxt(run["folder"] / "trim_levels.txt", found, fmt="%.6f")
    mid = list(chosen).index(MID_CODE)
    thresholds, vcal = found[mid], vcal_sets[mid]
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
