import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gumflash import settling, spice

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.71


@pytest.mark.parametrize("last, codes", [(25, [16, 24, 28, 26, 25]), (7, [16, 8, 4, 6, 7]),
                                         (31, [16, 24, 28, 30, 31]), (1, [16, 8, 4, 2, 1])])
def test_search_codes(last, codes):
    assert [trial.code for trial in settling.search(last)] == codes


def test_search_timing():
    # the first two trials wait an extra cycle, the later ones half a clock
    trials = settling.search(25)
    assert [trial.applied for trial in trials] == [0, 3, 5, 6, 7]
    assert [trial.decided for trial in trials] == [2.5, 4.5, 5.5, 6.5, 7.5]


@pytest.mark.parametrize("last", [0, 16, 32, -1, 7.0, True])
def test_search_needs_an_odd_code(last):
    with pytest.raises(ValueError):
        settling.search(last)


@pytest.fixture(scope="module")
def sequencer(tmp_path_factory):
    image = tmp_path_factory.mktemp("settling") / "settling_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/cases/settling_tb.sv"),
                    str(ROOT / "rtl/sequencer.sv")], check=True)

    def run(last, decided):
        mask = sum(1 << int(edge - 0.5) for edge in decided)
        done = subprocess.run(["vvp", "-n", str(image), f"+last={last}", f"+decide={mask:08b}"],
                              capture_output=True, text=True, timeout=60, check=True)
        codes = {int(edge): int(code) for edge, code in re.findall(r"(?m)^edge (\d+) code (\d+)$", done.stdout)}
        assert sorted(codes) == list(range(9)), done.stdout
        return [codes[edge] for edge in range(9)]
    return run


def applied_codes(trials, last):
    """The trim at each falling edge of the slot, from the search's schedule; edge 8 holds the result."""
    codes = []
    for edge in range(8):
        codes.append([trial.code for trial in trials if trial.applied <= edge][-1])
    return codes + [last]


@pytest.mark.parametrize("last", [25, 7, 31, 1, 19])
def test_search_follows_the_sequencer(sequencer, last):
    trials = settling.search(last)
    assert sequencer(last, [trial.decided for trial in trials]) == applied_codes(trials, last)


def test_a_late_decision_edge_leads_the_sequencer_astray(sequencer):
    trials = settling.search(25)
    late = [trial.decided + 1 for trial in trials[:-1]] + [trials[-1].decided]
    assert sequencer(25, late) != applied_codes(trials, 25)


def test_start_code_takes_the_larger_step():
    vcal = np.linspace(0.52, 0.60, 32)
    assert settling.start_code(vcal) == 0
    vcal[31] = 0.70
    assert settling.start_code(vcal) == 31


def test_last_trial_is_the_odd_code_of_highest_resistance():
    resistance = np.full(32, 10e3)
    resistance[24] = 12e3
    resistance[9] = 11e3
    assert settling.last_trial(resistance) == 9


@pytest.mark.parametrize("function", [settling.start_code, settling.last_trial])
def test_a_missing_value_fails(function):
    values = np.linspace(1.0, 2.0, 32)
    values[5] = np.nan
    with pytest.raises(ValueError):
        function(values)
    with pytest.raises(ValueError):
        function(values[:31])


def test_trial_inputs_take_the_side_the_search_needs():
    levels = 0.95 - 0.006 * np.arange(32)
    trials = settling.search(25)
    inputs = settling.trial_inputs(levels, trials)
    # 16 and 24 are kept, 28 and 26 dropped, and the last trial keeps its bit
    sides = [np.sign(value - levels[trial.code]) for trial, value in zip(trials, inputs)]
    assert sides == [-1, -1, 1, 1, -1]
    assert abs(inputs[2] - levels[28]) == pytest.approx(settling.SWING)
    with pytest.raises(ValueError):
        settling.trial_inputs(levels[:31], trials)


def test_each_input_is_in_place_before_its_sampling_edge():
    plan = plan_for_test()
    changes = sorted(plan.input_changes())
    # after the decision before it, and before the falling edge that samples what the trial decides
    for (time, _), before, trial in zip(changes, plan.trials, plan.trials[1:]):
        assert settling.at(plan.slot + before.decided) < time < settling.at(plan.slot + trial.decided - 0.5)
    holds = changes[len(plan.trials) - 1:]
    assert [value for _, value in holds] == list(plan.inputs)
    for index, (time, _) in enumerate(holds):
        assert settling.at(plan.settled(index) - settling.HOLD_CYCLES) < time < settling.at(plan.settled(index) - settling.HOLD_CYCLES + 0.5)


def test_slices_on_one_ladder_search_in_turn():
    slices = settling.chosen_slices()
    assert list(slices) == [0, 15, 3]
    placed = settling.slots(slices)
    assert placed[0] == placed[15] == settling.LEAD_CYCLES
    assert placed[3] == settling.LEAD_CYCLES + settling.group_length()


def test_pwl_skips_repeats_and_refuses_overlaps():
    assert settling.pwl(0.0, [(1e-9, 0.0), (2e-9, 1.0)]) == "pwl(0.00000e+00 0.000000 2.00000e-09 0.000000 2.10000e-09 1.000000)"
    with pytest.raises(ValueError):
        settling.pwl(0.0, [(1e-9, 1.0), (1.05e-9, 0.0)])


def clock(t):
    """phi_l as clock_gen gives it, 0.3 ns after each rising edge of clk."""
    phase = (t - 0.3e-9) % settling.PERIOD
    return np.where((phase >= settling.PERIOD / 2) & (t > 1e-9), VDD, 0.0)


def test_instants_follow_phi_l():
    t = np.linspace(0, 100e-9, 20001)
    rises = settling.crossings(t, clock(t), VDD / 2)
    found = settling.instants(rises, [settling.at(edge) for edge in (2.5, 4.5)])
    assert found == pytest.approx([25.3e-9, 45.3e-9], abs=1e-11)
    with pytest.raises(spice.SimulationError):
        settling.instants(rises, [settling.at(12.5)])


def synthetic(plan, kick, alternate=True, trial_high=False):
    """Waveforms of one slice: Vcal with a known error at each trial and kickback in the runs, as a transient would write them."""
    stop = settling.at(kick + 2 * settling.ALTERNATIONS + 1)
    t = np.linspace(0, stop, int(stop / 10e-12) + 1)
    vcal = np.full(t.size, plan.quiet)
    out = np.zeros(t.size)
    for index, trial in enumerate(plan.trials):
        settled = plan.quiet + 1e-3 * trial.code
        hold = (t >= settling.at(plan.settled(index) - settling.HOLD_CYCLES + 0.5)) & (t <= settling.at(plan.settled(index) + 0.5))
        vcal[hold] = settled
        window = (t >= settling.at(plan.slot + trial.decided - 0.5)) & (t < settling.at(plan.slot + trial.decided + 0.5))
        vcal[window] = settled + 1e-6 * (index + 1)
        out[window] = VDD if trial_high and index == 2 else 0.0
    for index in range(2 * settling.ALTERNATIONS):
        high = index % 2 == 0 if alternate else True
        window = (t >= settling.at(kick + index)) & (t < settling.at(kick + index + 1))
        vcal[window] = plan.quiet + (-2e-3 if high else 0.5e-3)
        out[window] = VDD if high else 0.0
    return t, {"phi_l": clock(t), f"vcal{plan.slice}": vcal, f"out{plan.slice}": out}


def plan_for_test():
    trials = tuple(settling.search(25))
    inputs = settling.trial_inputs(1.2 - 0.006 * np.arange(32), trials)
    return settling.Plan(15, "w3=6.75 l3=0.5", 0, trials, settling.LEAD_CYCLES, inputs, 1.05, 0.58)


def test_evaluate_reads_each_trial_against_its_hold():
    plan = plan_for_test()
    kick = settling.kick_start([plan])
    t, waves = synthetic(plan, kick)
    result = settling.evaluate(t, waves, plan, kick, VDD)
    assert result.errors == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6, 5e-6], abs=1e-9)
    assert result.drifts == pytest.approx(np.zeros(5), abs=1e-12)
    assert result.kickback["conversion"] == pytest.approx({"high": -2e-3, "low": 0.5e-3})
    assert result.kickback["calibration"] == pytest.approx({"high": -2e-3, "low": 0.5e-3})


def test_a_slice_that_does_not_alternate_fails():
    plan = plan_for_test()
    kick = settling.kick_start([plan])
    t, waves = synthetic(plan, kick, alternate=False)
    with pytest.raises(spice.SimulationError):
        settling.evaluate(t, waves, plan, kick, VDD)


def test_a_trial_that_decides_otherwise_than_its_hold_fails():
    plan = plan_for_test()
    kick = settling.kick_start([plan])
    t, waves = synthetic(plan, kick, trial_high=True)
    with pytest.raises(spice.SimulationError):
        settling.evaluate(t, waves, plan, kick, VDD)


def test_a_run_that_lacks_a_value_prints_no_figure(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    run = {"name": "ss", "vdd": VDD, "temp": -40.0, "header": "header.spice", "netlist": str(netlist), "folder": tmp_path}
    monkeypatch.setattr(spice, "corner", lambda: run)
    # one slice's level at code 31 is missing from the log
    lines = [f"{name} {code} {column} 0.855" for name in ("level", "vcal", "amp") for code in range(32) for column in range(3)]
    log = "\n".join(line for line in lines if line != "level 31 2 0.855") + "\n"
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, minutes=60: log)
    with pytest.raises(spice.SimulationError):
        settling.main()
    assert capsys.readouterr().out == ""
