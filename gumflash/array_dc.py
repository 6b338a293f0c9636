import re

import numpy as np

from . import spice

SLICES = 16
CODES = 32
# the servo's gain holds each amp output within 0.1 mV of vdd/2
SERVO_GAIN = 2000


def slice_sizes():
    """The msb and fine comparators' parameters, in slice order, as the array instantiates them."""
    text = (spice.ROOT / "spice/cmp_array.spice").read_text()
    found = dict(re.findall(r"(?m)^x(msb|c\d+) (?:\S+ ){8}cmp_slice (.*)$", text))
    order = ["msb"] + [f"c{k}" for k in range(1, SLICES)]
    if sorted(found) != sorted(order):
        raise spice.SimulationError(f"spice/cmp_array.spice has comparators {sorted(found)}")
    return [found[name] for name in order]


def parameters(params):
    """A slice's instance parameters, key=value words, as numbers."""
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", params)}


LADDERS = ("coarse_ladder", "coarse_ladder_low")
# the msb and comparators 1 to 3 trim on the low ladder
LOW_SLICES = range(4)


def ladder_of(k):
    return 1 if k in LOW_SLICES else 0


def trim_levels(run, temp=None):
    """Vcal at every trim code of each ladder, loaded by one trim mux set to each code."""
    vdd = run["vdd"]
    lines = ["* trim levels", ".option reltol=1e-4"] + spice.preamble(run, temp)
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0", "vladder ladder_onb 0 0", f"vhigh high 0 {vdd}",
              f"vcm_source vcm_s 0 {vdd / 2}", "rvcm vcm_s vcm 50", f"vref_source vref_s 0 {vdd / 2 + 0.25}", "rvref vref_s vref 50"]
    for index, ladder in enumerate(LADDERS):
        taps = " ".join(f"t{index}_{i}" for i in range(CODES))
        lines.append(f"xladder{index} ladder_onb vcm vref {taps} vdd vss {ladder}")
        for code in range(CODES):
            bits = " ".join("high" if (code >> bit) & 1 else "vss" for bit in range(5))
            lines.append(f"xtrim{index}_{code} {taps} {bits} vcal{index}_{code} vdd vss trim_mux")
            lines.append(f"cgate{index}_{code} vcal{index}_{code} vss 2f")
    lines += [".control", "op"]
    lines += [f"echo \"vcal {index} {code} $&v(vcal{index}_{code})\"" for index in range(len(LADDERS)) for code in range(CODES)]
    lines += [".endc", ".end"]
    folder = run["folder"] / "trim_levels"
    log = spice.run("\n".join(lines) + "\n", folder, "trim_levels")
    return spice.echoed(log, "vcal", (len(LADDERS), CODES), "trim_levels")


def deck(run, vcal_sets, temp=None):
    """Each slice's input held by a servo at the level where its amp output crosses vdd/2.

    An operating point then gives every slice's threshold at once, for each set of
    Vcal in turn. A dc sweep needed hundreds of iterations a point at ss cold,
    where the slices' gain is highest.
    """
    vdd = run["vdd"]
    lines = ["* slice dc thresholds"] + spice.preamble(run, temp)
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0", "vclock clock 0 0"]
    for k, params in enumerate(slice_sizes()):
        lines.append(f"vtrim{k} vcal{k} 0 {vcal_sets[0][k]:.6f}")
        # the amp output follows the input, so the servo's high gain closes a negative loop
        lines.append(f"bservo{k} in{k} 0 v = {vdd / 2} + {SERVO_GAIN}*({vdd / 2} - v(amp{k}))")
        lines.append(f"xs{k} in{k} vcal{k} clock clock out{k} amp{k} vdd vss cmp_slice {params}")
    lines.append(".control")
    for index, vcals in enumerate(vcal_sets):
        for k, vcal in enumerate(vcals):
            lines.append(f"alter vtrim{k} dc={vcal:.6f}")
        lines.append("op")
        lines += [f"echo \"level {index} {k} $&v(in{k})\"" for k in range(SLICES)]
        lines += [f"echo \"amp {index} {k} $&v(amp{k})\"" for k in range(SLICES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(run, code_sets, name, temp=None):
    """Gate-level thresholds (volts) of every slice and their Vcal, one row a code set."""
    vcal = trim_levels(run, temp)
    vcal_sets = [[vcal[ladder_of(k), code] for k, code in enumerate(codes)] for codes in code_sets]
    folder = run["folder"] / name
    log = spice.run(deck(run, vcal_sets, temp), folder, name)
    amp = spice.echoed(log, "amp", (len(code_sets), SLICES), name)
    if np.abs(amp - run["vdd"] / 2).max() > 1e-3:
        raise spice.SimulationError(f"{name}: a servo did not hold its slice at the threshold")
    return spice.echoed(log, "level", (len(code_sets), SLICES), name), np.array(vcal_sets)
