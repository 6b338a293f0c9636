import re

import numpy as np

from . import array_dc, spice

TAPS = 32
ENABLE = 10e-9
FIXED_CODES = [0, 31, 16, 8, 24, 4, 28, 12, 20, 2, 30, 14, 18, 6, 26, 10]
GATE_LSB = 0.015625


def ladder_lines(vdd):
    return [f"vsupply vdd 0 {vdd}", "vground vss 0 0",
            f"vcm_source vcm_s 0 {vdd / 2}", "rvcm vcm_s vcm 50",
            f"vref_source vref_s 0 {vdd / 2 + 0.25}", "rvref vref_s vref 50"]


def wake_deck(run):
    """Ladder, sixteen trim muxes at fixed codes and their slices, woken from the power-down operating point."""
    vdd = run["vdd"]
    taps = " ".join(f"c{k}" for k in range(TAPS))
    low_taps = " ".join(f"l{k}" for k in range(TAPS))
    lines = ["* coarse ladder wake"] + spice.preamble(run) + ladder_lines(vdd)
    lines.append(f"venable ladder_onb 0 pwl(0 {vdd} {ENABLE:.3e} {vdd} {ENABLE + 100e-12:.4e} 0)")
    lines.append(f"xcoarse ladder_onb vcm vref {taps} vdd vss coarse_ladder")
    lines.append(f"xcoarse_low ladder_onb vcm vref {low_taps} vdd vss coarse_ladder_low")
    for k, (code, params) in enumerate(zip(FIXED_CODES, array_dc.slice_sizes())):
        bits = " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(5))
        lines.append(f"xtrim{k} {low_taps if array_dc.ladder_of(k) else taps} {bits} vcal{k} vdd vss trim_mux")
        lines.append(f"xslice{k} vcm vcal{k} vss vss out{k} amp{k} vdd vss cmp_slice {params}")
    lines.append(".save " + " ".join([f"v(vcal{k})" for k in range(16)] + [f"v({tap})" for tap in (taps + " " + low_taps).split()]))
    lines += [".control", "tran 0.1n 400n"]
    for k in range(16):
        for label, moment in (("early", ENABLE + 80e-9), ("late", ENABLE + 100e-9), ("final", 400e-9)):
            lines.append(f"meas tran {label}{k} find v(vcal{k}) at={moment:.4e}")
    for k in range(TAPS):
        lines.append(f"meas tran tap{k} find v(c{k}) at=400n")
        lines.append(f"meas tran low{k} find v(l{k}) at=400n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(run, cell, end):
    """A ladder with one loop opened at its follower's gate for its return ratio."""
    vdd = run["vdd"]
    text = open(run["netlist"]).read()
    body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
    if body is None:
        raise spice.SimulationError(f"the cell netlist has no {cell}")
    follower = re.compile(rf"(?m)^(XMF{end} \S+) x_{end.lower()} ")
    if not follower.search(body[0]):
        raise spice.SimulationError(f"{cell} has no follower XMF{end}")
    opened = follower.sub(r"\1 gate ", body[0].replace(f".subckt {cell} ", f".subckt {cell}_open gate x_{end.lower()} ", 1))
    lines = ["* coarse ladder loop gain"] + spice.preamble(run) + [opened] + ladder_lines(vdd)
    lines += ["vladder ladder_onb 0 0", "vac injection 0 dc 0 ac 1",
              # the large inductor closes the loop at dc and opens it at every frequency of interest
              "lbreak loop_out gate 1e3", "cinject injection gate 1",
              "xcoarse gate loop_out ladder_onb vcm vref " + " ".join(f"c{k}" for k in range(TAPS)) + f" vdd vss {cell}_open"]
    lines += [f"ctap{k} c{k} vss 30f" for k in range(TAPS)]
    lines += [".control", "ac dec 40 1e3 1e10",
              "let ratio = -v(loop_out)/v(gate)",
              "let magnitude = abs(ratio)", "let degrees = 180 / pi * cph(ratio)",
              "meas ac crossover when magnitude=1 fall=1",
              "meas ac phase find degrees when magnitude=1 fall=1",
              "meas ac dc_gain find magnitude at=1e3", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured(log, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if found is None:
        raise spice.SimulationError(f"the log has no {name}")
    return float(found.group(1))


def main():
    run = spice.corner()
    log = spice.run(wake_deck(run), run["folder"] / "wake", "wake")
    taps = np.array([[measured(log, f"{name}{k}") for k in range(TAPS)] for name in ("tap", "low")])
    # one code moves a threshold by about 6.65 mV at the gate wherever it sits in the window
    spacing = np.diff(taps, axis=1).mean(axis=1)
    for label in ("early", "late"):
        error = [abs(measured(log, f"{label}{k}") - measured(log, f"final{k}")) / spacing[array_dc.ladder_of(k)]
                 for k in range(16)]
        print(f"wake_{label}_lsb = {max(error) * 0.00665 / GATE_LSB:.4f}")
    for index, cell in enumerate(array_dc.LADDERS):
        print(f"{cell}_window_mv = {(taps[index, -1] - taps[index, 0]) * 1e3:.2f}")
    margins = []
    for cell in array_dc.LADDERS:
        for end in ("B", "M", "T"):
            name = f"{cell}_{end.lower()}"
            log = spice.run(loop_deck(run, cell, end), run["folder"] / name, name)
            gain, crossover, phase = measured(log, "dc_gain"), measured(log, "crossover"), measured(log, "phase")
            print(f"{name}_gain_db = {20 * np.log10(gain):.2f}")
            print(f"{name}_crossover_mhz = {crossover / 1e6:.2f}")
            print(f"{name}_margin_deg = {180 + phase:.2f}")
            margins.append(180 + phase)
    print(f"phase_margin_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
