import math
import re
from pathlib import Path

from gumflash import system

ROOT = Path(__file__).resolve().parents[1]


def sequencer_calibration_cycles():
    text = (ROOT / "rtl/sequencer.sv").read_text()
    value = {name: int(number) for name, number in re.findall(r"localparam int (\w+) = (\d+);", text)}
    return value["WAIT_CYCLES"] + value["COMPARATORS"] * value["SLOT_CYCLES"] + value["SETTLE_CYCLES"]


def test_timeline_follows_the_sequencers_calibration():
    assert system.CALIBRATION_CYCLES == sequencer_calibration_cycles()


def test_sine_starts_after_valid_and_ends_before_power_down():
    valid_edge = math.ceil(system.ENABLE_RISE / system.PERIOD) + system.CALIBRATION_CYCLES
    assert system.SINE_FIRST > valid_edge
    assert system.edge(system.SINE_FIRST + system.SINE_SAMPLES) < system.POWERDOWN < system.WAKE
    assert system.edge(system.RAMP_FIRST) > system.WAKE
