import numpy as np
import pytest

from gumflash import array, drift

VCM = 0.9


def test_thresholds_on_target_give_no_error():
    assert np.abs(array.untrimmed_error(drift.targets(VCM, 0.9), VCM, 0.9)).max() < 1e-12


def test_fine_targets_scale_with_gain():
    # comparator 15's ideal level is 74 fine units above vcm; the msb's does not scale
    error = array.untrimmed_error(drift.targets(VCM, 1.0), VCM, 0.5)
    assert error[15] == pytest.approx(0.5 * 74 * drift.UNIT)
    assert error[0] == pytest.approx(0.0)


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_one_slice_off_in_either_direction(shift):
    levels = drift.targets(VCM, 0.9)
    levels[7] += shift
    levels[3] -= shift / 2
    error = array.untrimmed_error(levels, VCM, 0.9)
    assert np.abs(error).max() == pytest.approx(abs(shift))
    assert np.argmax(np.abs(error)) == 7


def test_sharing_gain():
    assert array.sharing_gain(1.0e-12, 0.25e-12) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        array.sharing_gain(1.0e-12, 0.0)


@pytest.mark.parametrize("levels", [np.full(15, VCM), np.r_[np.full(15, VCM), np.nan]])
def test_missing_or_garbled_thresholds_fail(levels):
    with pytest.raises(ValueError):
        array.untrimmed_error(levels, VCM, 0.9)


SWEEP = np.arange(0.75, 1.25, 0.002)


@pytest.mark.parametrize("threshold", [0.9, 0.9013, 1.10171])
def test_crossing_between_sweep_points(threshold):
    # a transition sharper than the sweep's step, as a slice's amp output is
    amp = 0.9 + 0.9 * np.tanh((SWEEP - threshold) / 0.002)
    assert array.crossing(SWEEP, amp, 0.9) == pytest.approx(threshold, abs=5e-5)


def test_crossing_of_a_falling_output():
    amp = 0.9 - 0.9 * np.tanh((SWEEP - 0.9513) / 0.003)
    assert array.crossing(SWEEP, amp, 0.9) == pytest.approx(0.9513, abs=5e-5)


def test_crossing_takes_the_first_of_two():
    amp = 0.9 + 0.9 * np.tanh((SWEEP - 0.85) / 0.002) - 1.8 * (SWEEP > 1.0)
    assert array.crossing(SWEEP, amp, 0.9) == pytest.approx(0.85, abs=5e-5)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        array.crossing(SWEEP, np.full(len(SWEEP), 0.2), 0.9)
