import math
import os
import re
from pathlib import Path

import numpy as np

from . import measure, spice

PERIOD = 10e-9
RESET_RISE = 5e-9
ENABLE_RISE = 22e-9
# the sequencer's, from the first falling clock edge after en to valid
CALIBRATION_CYCLES = 140
SINE_FIRST = math.ceil(ENABLE_RISE / PERIOD) + CALIBRATION_CYCLES + 5
SINE_SAMPLES = 32
SINE_CYCLES = 15
SINE_AMPLITUDE = 0.485
SINE_PHASE = 0.3
POWERDOWN = (SINE_FIRST + SINE_SAMPLES) * PERIOD + 12e-9
WAKE = POWERDOWN + 150e-9
RAMP_FIRST = SINE_FIRST + 59
RAMP_SAMPLES = 32
RAMP_SPAN = 0.5
SAMPLING_DELAY = 0.6e-9  # phi_si falls this long after the clock's falling edge
STOP = (RAMP_FIRST + RAMP_SAMPLES + 1) * PERIOD
# each sampling switch: its input, its capacitor node and its bootstrapped gate
SWITCHES = {"inp": ("vinp", "xdut.xarray.a1"), "ref": ("xdut.fine", "xdut.xarray.a1"),
            "inn": ("vinn", "xdut.xarray.a2"), "vcm": ("vcm", "xdut.xarray.a2")}
SIGNALS = (["code0", "code1", "code2", "code3", "code4", "valid", "xdut.phi_si", "vcm",
            "xdut.xarray.bus", "xdut.xarray.a1", "xdut.xarray.a2", "vinp", "vinn", "vinp_s", "vinn_s", "xdut.fine"]
           + [f"xdut.vcal{k}" for k in range(16)] + [f"xdut.xarray.xsample_{name}.boost" for name in SWITCHES])
# the ladder's unit at the converter input, and the gain that the linearity stacks assume
FINE_UNIT = 0.003125
BUDGET_GAIN = 0.87


def edge(n):
    return n * PERIOD


def sine_vd(t):
    return SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_CYCLES / SINE_SAMPLES / PERIOD * t + SINE_PHASE)


def ramp_window():
    """One sample a code over the full scale, each near its code's centre."""
    start = edge(RAMP_FIRST) + SAMPLING_DELAY - PERIOD / 2
    return start, start + RAMP_SAMPLES * PERIOD


def ramp_vd(t):
    start, stop = ramp_window()
    return -RAMP_SPAN + 2 * RAMP_SPAN * np.clip((t - start) / (stop - start), 0, 1)


def input_vd(t):
    t = np.asarray(t, dtype=float)
    sine_end = edge(SINE_FIRST + SINE_SAMPLES) + 2e-9
    return np.where(t < sine_end, sine_vd(t), np.where(t < WAKE, 0.0, ramp_vd(t)))


def input_expression(sign, vcm):
    """The input as a smooth source expression; a dense PWL would put a breakpoint every few hundred ps."""
    sine_end = edge(SINE_FIRST + SINE_SAMPLES) + 2e-9
    start, stop = ramp_window()
    omega = 2 * np.pi * SINE_CYCLES / SINE_SAMPLES / PERIOD
    sine = f"{SINE_AMPLITUDE}*sin({omega:.6e}*time+{SINE_PHASE})"
    ramp = f"({-RAMP_SPAN}+{2 * RAMP_SPAN}*min(max((time-{start:.4e})/{stop - start:.4e},0),1))"
    vd = f"(time < {sine_end:.4e} ? {sine} : (time < {WAKE:.4e} ? 0 : {ramp}))"
    return f"{vcm}{'+' if sign > 0 else '-'}0.5*{vd}"


def probe(netlist, name):
    """A net as the netlist's text names it. The extracted array is flat, where x1/n is x1_n."""
    inner = re.fullmatch(r"xdut\.xarray\.(x\w+)\.(\w+)", name)
    if inner and f"{inner[1]}_{inner[2]}" in netlist:
        return f"xdut.xarray.{inner[1]}_{inner[2]}"
    return name


def deck(run):
    vdd = run["vdd"]
    vcm = vdd / 2
    clock = f"pulse(0 {vdd} {RESET_RISE:.3e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.3e})"
    lines = ["* whole converter"] + spice.preamble(run)
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0",
              f"vcm_source vcm_s 0 {vcm}", "rvcm vcm_s vcm 50",
              f"vref_source vref_s 0 {vcm + 0.25}", "rvref vref_s vref 50",
              f"binp_source vinp_s 0 v={input_expression(+1, vcm)}", "rvinp vinp_s vinp 50",
              f"binn_source vinn_s 0 v={input_expression(-1, vcm)}", "rvinn vinn_s vinn 50",
              f"vclk_source clk 0 {clock}",
              f"vrst_source rst_n 0 pwl(0 0 {RESET_RISE:.3e} 0 {RESET_RISE + 100e-12:.4e} {vdd})",
              f"ven_source en 0 pwl(0 0 {ENABLE_RISE:.4e} 0 {ENABLE_RISE + 100e-12:.4e} {vdd} {POWERDOWN:.4e} {vdd} "
              f"{POWERDOWN + 100e-12:.4e} 0 {WAKE:.4e} 0 {WAKE + 100e-12:.4e} {vdd})",
              "xdut vinp vinn vcm vref clk rst_n en code0 code1 code2 code3 code4 valid vdd vss gumflash",
              "* next-stage loads",
              *(f"cload_{name} {name} vss 5f" for name in ["code0", "code1", "code2", "code3", "code4", "valid"])]
    trims = [f"xdut.trim{k}_{bit}" for k in range(16) for bit in range(5)]
    netlist = Path(run["netlist"]).read_text()
    probes = [probe(netlist, name) for name in SIGNALS]
    lines.append(".save " + " ".join(f"v({name})" for name in probes + trims) + " i(vsupply)")
    lines.append(".control")
    # ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which more than
    # doubles the time points; xtrtol keeps the truncation tolerance of the block benches.
    lines.append("set xtrtol=7")
    lines.append(f"tran 0.2n {STOP:.4e} 0 1n")
    pd_from, pd_to = WAKE - 100e-9, WAKE - 1e-9
    on_from, on_to = edge(SINE_FIRST), edge(SINE_FIRST + SINE_SAMPLES)
    lines.append(f"meas tran supply_on avg i(vsupply) from={on_from:.4e} to={on_to:.4e}")
    lines.append(f"meas tran supply_off avg i(vsupply) from={pd_from:.4e} to={pd_to:.4e}")
    lines.append("meas tran vcm_cal avg v(vcm) from=200n to=1000n")
    lines.append(f"meas tran vcm_run avg v(vcm) from={on_from:.4e} to={on_to:.4e}")
    for k in range(16):
        for bit in range(5):
            lines.append(f"meas tran trim{k}_{bit} find v(xdut.trim{k}_{bit}) at={on_to:.4e}")
    lines.append("wrdata signals.txt " + " ".join(f"v({name})" for name in probes))
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SWEEP = (-0.2, 0.45, 0.0005)


def threshold_deck(run, code_sets):
    """DC thresholds of the converter's own slices at each set of trim codes.

    The converter is instantiated exactly as in the transient, so that each device
    draws the same mismatch; ideal sources then hold the sequencer's outputs at the
    codes under test and sweep the bus and the msb's capacitor node.
    """
    vdd = run["vdd"]
    vcm = vdd / 2
    lines = ["* whole converter, dc thresholds"] + spice.preamble(run)
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0",
              f"vcm_source vcm_s 0 {vcm}", "rvcm vcm_s vcm 50",
              f"vref_source vref_s 0 {vcm + 0.25}", "rvref vref_s vref 50",
              f"vinp_source vinp 0 {vcm}", f"vinn_source vinn 0 {vcm}", "vclk_source clk 0 0",
              f"vrst_source rst_n 0 {vdd}", f"ven_source en 0 {vdd}",
              "xdut vinp vinn vcm vref clk rst_n en code0 code1 code2 code3 code4 valid vdd vss gumflash",
              "* sequencer outputs held: coarse ladder on, fine ladder off",
              "vhold_ladder xdut.ladder_onb 0 0", "vhold_cal xdut.cal 0 0"]
    lines += [f"vhold_trim{k}_{bit} xdut.trim{k}_{bit} 0 0" for k in range(16) for bit in range(5)]
    # the msb's capacitor node follows the bus, so that one sweep, with one operating point, serves all sixteen
    lines += [f"vforce_bus xdut.xarray.bus 0 {vcm}", "eforce_msb xdut.xarray.a1 0 xdut.xarray.bus 0 1"]
    lines.append(".save " + " ".join(f"v(xdut.xarray.amp{k}) v(xdut.vcal{k})" for k in range(16)))
    lines.append(".control")
    for index, codes in enumerate(code_sets):
        for k, code in enumerate(codes):
            for bit in range(5):
                lines.append(f"alter vhold_trim{k}_{bit} dc={vdd if (code >> bit) & 1 else 0}")
        lines.append(f"dc vforce_bus {vcm + SWEEP[0]:.4f} {vcm + SWEEP[1]:.4f} {SWEEP[2]}")
        # vcal draws no dc current from the sweep, so its first point stands for an operating point
        for k in range(16):
            lines += [f"let vcal = v(xdut.vcal{k})[0]", f'echo "vcal {index} {k} $&vcal"']
        for k in range(16):
            lines.append(f"meas dc level{k} when v(xdut.xarray.amp{k})={vdd / 2}")
            lines.append(f'echo "level {index} {k} $&level{k}"')
        lines.append("rusage all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(run, folder, code_sets):
    """Gate-level thresholds (volts) and Vcal of every slice, one row a code set."""
    log = spice.run(threshold_deck(run, code_sets), folder, "thresholds", minutes=45)
    shape = (len(code_sets), 16)
    return spice.echoed(log, "level", shape, "thresholds"), spice.echoed(log, "vcal", shape, "thresholds")


def measured(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise spice.SimulationError(f"the transient printed no {name}")


def simulator_cpu_s():
    spent = os.times()
    return spent.children_user + spent.children_system


def at(times, values, moment):
    return float(np.interp(moment, times, values))


def main():
    run = spice.corner()
    vdd, vcm = run["vdd"], run["vdd"] / 2
    folder = run["folder"] / "transient"
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "sequencer.so"
    library.unlink(missing_ok=True)
    library.symlink_to(spice.ROOT / "build/cosim/sequencer.so")
    started = simulator_cpu_s()
    log = spice.run(deck(run), folder, "system", minutes=70)
    print(f"transient_cpu_s = {simulator_cpu_s() - started:.1f}")
    times, columns = spice.table(folder / "signals.txt", SIGNALS)
    half = vdd / 2

    def code_at(moment):
        return sum((at(times, columns[f"code{bit}"], moment) > half) << bit for bit in range(5))

    def sampling_instant(n):
        window = (times > edge(n) - 2e-9) & (times < edge(n) + 3e-9)
        return measure.crossing(times[window], -columns["xdut.phi_si"][window], -half)

    # timing
    # the cosimulated outputs read 1 for a moment before the first evaluation at time 0
    before = (times > ENABLE_RISE) & (times < POWERDOWN)
    valid_rise = measure.crossing(times[before], columns["valid"][before], half)
    first_edge = math.ceil(ENABLE_RISE / PERIOD) * PERIOD
    print(f"valid_us = {(valid_rise - ENABLE_RISE) * 1e6:.4f}")
    print(f"calibration_cycles = {(valid_rise - first_edge) / PERIOD:.2f}")

    # sine
    sine = [SINE_FIRST + i for i in range(SINE_SAMPLES)]
    sine_codes = np.array([code_at(edge(n + 1) + PERIOD / 2) for n in sine])
    sine_vd = input_vd([sampling_instant(n) for n in sine])
    print("sine codes: " + " ".join(str(c) for c in sine_codes))
    print(f"sndr_db = {measure.sndr_db(sine_codes, SINE_CYCLES):.3f}")

    # ramp
    ramp = [RAMP_FIRST + i for i in range(RAMP_SAMPLES)]
    ramp_codes = np.array([code_at(edge(n + 1) + PERIOD / 2) for n in ramp])
    ramp_vd = input_vd([sampling_instant(n) for n in ramp])
    print("ramp codes: " + " ".join(str(c) for c in ramp_codes))
    valid_ok = all(at(times, columns["valid"], edge(n + 1) + PERIOD / 2) > half for n in sine + ramp)
    print(f"valid_during_records = {int(valid_ok)}")
    error = max(measure.code_error_max(sine_codes, sine_vd), measure.code_error_max(ramp_codes, ramp_vd))
    print(f"code_error_max = {error}")

    # power
    supply_on, supply_off = measured(log, "supply_on"), measured(log, "supply_off")
    print(f"power_mw = {-supply_on * vdd * 1e3:.4f}")
    print(f"pd_current_ua = {-supply_off * 1e6:.4f}")
    print(f"vcm_shift_mv = {(measured(log, 'vcm_cal') - measured(log, 'vcm_run')) * 1e3:.4f}")

    # charge-sharing gain from the folded samples
    gains = []
    for n, vd in zip(sine + ramp, np.concatenate([sine_vd, ramp_vd])):
        if abs(vd) > 0.2:
            held = at(times, columns["xdut.xarray.a1"], edge(n) + 0.6e-9)
            rest = at(times, columns["xdut.xarray.bus"], edge(n) - 0.2e-9)
            folded = at(times, columns["xdut.xarray.bus"], edge(n) + PERIOD / 2 - 0.2e-9)
            source = held if vd > 0 else 2 * vcm - held
            gains.append((folded - rest) / (source - vcm))
    gain = float(np.median(gains))
    print(f"fold_gain = {gain:.4f}")

    # trims, thresholds before and after
    trims = [sum((measured(log, f"trim{k}_{bit}") > half) << bit for bit in range(5)) for k in range(16)]
    print("trim codes: " + " ".join(str(c) for c in trims))
    below = [max(c - 1, 0) for c in trims]
    above = [min(c + 1, 31) for c in trims]
    started = simulator_cpu_s()
    levels, vcals = thresholds(run, folder, [trims, [16] * 16, below, above])
    print(f"dc_cpu_s = {simulator_cpu_s() - started:.1f}")
    for label, row in (("after", levels[0]), ("before", levels[1])):
        mu = row[0] - vcm
        theta = (row[1:] - vcm) / gain
        T, missing = measure.transitions(mu, theta)
        linearity = measure.endpoint_linearity(T)
        for k in range(16):
            print(f"threshold_{label}{k}_mv = {(row[k] - vcm) * 1e3:.3f}")
        ideal = np.arange(16) * measure.LSB / 2
        residual = (np.concatenate([[mu], theta]) - ideal) / (measure.LSB / 2)
        for k in range(16):
            print(f"residual_{label}{k}_lsb = {residual[k]:.4f}")
        suffix = "" if label == "after" else "_before"
        print(f"inl_lsb{suffix} = {linearity.inl_max_abs:.4f}")
        print(f"dnl_lsb{suffix} = {linearity.dnl_max_abs:.4f}")
        print(f"missing_codes{suffix} = {len(missing)}")
        print(f"offset_lsb{suffix} = {linearity.offset_lsb:.4f}")
        print(f"gain_error{suffix} = {linearity.gain_error:.5f}")

    # code 15 spans comparator 1's negative transition to the msb's, code 16 the msb's to comparator 1's
    after = levels[0]
    T, _ = measure.transitions(after[0] - vcm, (after[1:] - vcm) / gain)
    print(f"code15_width_dc_lsb = {(T[15] - T[14]) / measure.LSB:.4f}")
    print(f"code16_width_dc_lsb = {(T[16] - T[15]) / measure.LSB:.4f}")

    # The search kept each slice's code and dropped the next one up, so its clocked
    # threshold lies between the dc thresholds of the two codes, taken against the
    # nominal fine tap that it was trimmed to.
    targets = np.array([-FINE_UNIT] + [gain * (5 * k - 1) * FINE_UNIT for k in range(1, 16)])
    low_offset = targets - (levels[0] - vcm)
    high_offset = np.where(np.array(trims) < 31, targets - (levels[3] - vcm), low_offset)
    clocked = vcm + targets - (low_offset + high_offset) / 2
    for k in range(16):
        if trims[k] == 31:
            print(f"slice {k} ended on code 31: its clocked offset is {low_offset[k] * 1e3:.3f} mV or more")
            continue
        print(f"clocked_offset{k}_mv = {(low_offset[k] + high_offset[k]) / 2 * 1e3:.3f}")
        print(f"clocked_offset{k}_span_mv = {(high_offset[k] - low_offset[k]) * 1e3:.3f}")
    T, _ = measure.transitions(clocked[0] - vcm, (clocked[1:] - vcm) / gain)
    print(f"code15_width_clocked_lsb = {(T[15] - T[14]) / measure.LSB:.4f}")
    print(f"code16_width_clocked_lsb = {(T[16] - T[15]) / measure.LSB:.4f}")
    print(f"fold_gain_budget = {BUDGET_GAIN}")

    # sampling switches over the first tracking phase after wake
    awake = (times >= WAKE) & (times <= WAKE + 10e-9)
    for side in ("vinp", "vinn"):
        current = (columns[f"{side}_s"][awake] - columns[side][awake]) / 50
        print(f"wake_{side}_current_ma = {np.abs(current).max() * 1e3:.4f}")
    for name, (source, held) in SWITCHES.items():
        channel = np.minimum(columns[source][awake], columns[held][awake])
        print(f"wake_{name}_gate_v = {(columns[f'xdut.xarray.xsample_{name}.boost'][awake] - channel).max():.4f}")

    # Wake: vcal 100 ns after wake against its calibrated level, through each slice's
    # slope. Each level is vcal's mean over one clock period with the input at zero, since
    # the slices' kickback moves vcal by several millivolts within a period.
    slopes = (levels[3] - levels[2]) / np.where(vcals[3] != vcals[2], vcals[3] - vcals[2], np.inf)

    def period_mean(k, end):
        return measure.window_mean(times, columns[f"xdut.vcal{k}"], end - PERIOD, end)

    # the code that valid first marks is decided 80 to 85 ns after en
    calibrated = [period_mean(k, POWERDOWN) for k in range(16)]
    for name, moment in (("wake_error_lsb", WAKE + 100e-9), ("wake_first_valid_lsb", WAKE + 85e-9)):
        shift = [abs((period_mean(k, moment) - calibrated[k]) * slopes[k]) for k in range(16)]
        referred = [shift[k] / (measure.LSB / 2) / (gain if k else 1) for k in range(16)]
        print(f"{name} = {max(referred):.4f}")

    own = os.times()
    print(f"system_cpu_s = {simulator_cpu_s() + own.user + own.system:.1f}")


if __name__ == "__main__":
    main()
