import pytest

from gumflash import decision, spice


def test_offset_at_gate_known_answer():
    # flip 30 mV above vcm through g = 0.9 is 27 mV at the gate, 2 mV above a 25 mV threshold
    assert decision.offset_at_gate(0.93, 0.925, 0.9, 0.9) == pytest.approx(0.002)
    assert decision.offset_at_gate(0.925, 0.93, 0.9, 0.9) == pytest.approx(-0.0075)


def test_samples_reads_every_name():
    log = "\n".join(f"sample {j} {name} {j + 0.5}" for j in (-1, 0, 1) for name in decision.NAMES)
    found = decision.samples(log, -1, 2)
    assert list(found["bus"]) == [-0.5, 0.5, 1.5]


def test_samples_missing_value_fails():
    log = "\n".join(f"sample {j} {name} 1.0" for j in (0, 1) for name in decision.NAMES[1:])
    with pytest.raises(spice.SimulationError):
        decision.samples(log, 0, 2)


def test_search_steps_halve():
    lines = decision.search_sources({"msb": 0.9, 1: 0.93}, 1.8)
    step = next(line for line in lines if line.startswith("vstep"))
    values = [float(v) for v in step.split("(")[1].rstrip(")").split()[1::2]]
    assert values[0] == pytest.approx(decision.SPAN / 2)
    assert values[2 * (decision.DECISIONS - 1)] == pytest.approx(decision.SPAN / 2 ** decision.DECISIONS)


def test_msb_trim_follows_blocks():
    # mid code in the msb's own blocks, the lowering level in the warm-up and the fine blocks
    points = decision.msb_trim(0.54, 0.57, ["msb", 1]).split("(")[1].rstrip(")").split()
    values = [float(v) for v in points[1::2]]
    assert values == [0.57, 0.57, 0.54, 0.54, 0.57]


def test_blocks_begin_with_a_settling_cycle():
    lines = decision.search_sources({"msb": 0.9, 1: 0.93}, 1.8)
    window = next(line for line in lines if line.startswith("vwindow1"))
    first_open = float(window.split("(")[1].split()[2])
    assert first_open == pytest.approx(decision.sample_edge(decision.BLOCK + 1) + 6e-9)
