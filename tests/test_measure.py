import numpy as np
import pytest

from gumflash.measure import (
    LSB,
    average_power,
    code_error_max,
    crossing,
    endpoint_linearity,
    ideal_code,
    sar_search,
    sndr_db,
    transfer,
    transitions,
    window_mean,
)

IDEAL = np.arange(1, 16) * LSB / 2


def ideal_levels():
    return (np.arange(1, 32) - 16) * LSB


def grid_levels(mu, theta, step=LSB / 2000):
    vd = np.arange(-20 * LSB, 20 * LSB, step)
    codes = transfer(mu, theta, vd)
    first = [vd[np.argmax(codes >= c)] for c in range(1, 32)]
    return np.array(first), set(range(32)) - set(codes.tolist()), step


# crossing

def test_crossing_uneven_rising_and_falling():
    assert crossing([0, 1, 2], [0, 1, 4], 2) == pytest.approx(1 + 1 / 3)
    assert crossing([0, 1, 2], [4, 1, 0], 2) == pytest.approx(2 / 3)
    assert crossing([0.0, 0.5, 2.0], [-1.0, 0.0, 3.0], 0.0) == 0.5


def test_crossing_rejects_bad_input():
    for x, y in [([0, 1, 2], [0, 0.5, 0.7]), ([0, 1, 2, 3], [0, 2, 0, 2]),
                 ([0, 1, np.nan], [0, 1, 2]), ([0, 1, 2], [0, 2]),
                 ([], []), ([0, 0, 1], [0, 1, 2])]:
        with pytest.raises(ValueError):
            crossing(x, y, 0.75)


# transfer and transitions

def test_transfer_ideal_code_centres():
    vd = (np.arange(32) - 15.5) * LSB
    assert transfer(0, IDEAL, vd).tolist() == list(range(32))
    assert transfer(0, IDEAL, vd).tolist() == ideal_code(vd).tolist()


def test_transfer_comparators_are_strict():
    assert transfer(0, IDEAL, [0.0, LSB, -LSB]).tolist() == [15, 16, 15]


def test_transfer_mirrors_fine_threshold():
    theta = IDEAL.copy()
    theta[2] += 0.4 * LSB
    codes = transfer(0, theta, [3.7 * LSB, -3.7 * LSB, 3.9 * LSB, -3.9 * LSB])
    assert codes.tolist() == [18, 13, 19, 12]


def test_transitions_ideal():
    levels, missing = transitions(0, IDEAL)
    assert levels == pytest.approx(ideal_levels(), abs=1e-15)
    assert missing == []


def test_transitions_msb_offset_signs_and_missing_codes():
    levels, missing = transitions(0.1 * LSB, IDEAL)
    assert levels[15] == pytest.approx(0.2 * LSB)
    assert missing == []
    assert transitions(0.6 * LSB, IDEAL)[1] == [16]
    levels, missing = transitions(-0.6 * LSB, IDEAL)
    assert levels[14] == levels[15] == pytest.approx(-1.2 * LSB)
    assert missing == [15]


def test_transitions_equal_thresholds_miss_both_sides():
    theta = IDEAL.copy()
    theta[4] = theta[3]
    assert transitions(0, theta)[1] == [11, 20]


def test_transitions_exact_against_grid():
    generator = np.random.default_rng(7)
    theta = IDEAL + generator.normal(0, 0.4 * LSB, 15)
    for mu in (0.3 * LSB, -0.05 * LSB, 0.7 * LSB):
        levels, missing = transitions(mu, theta)
        grid, grid_missing, step = grid_levels(mu, theta)
        assert np.all(np.abs(grid - levels) <= step)
        width = np.diff(np.concatenate([[-np.inf], levels, [np.inf]]))
        assert grid_missing - set(missing) <= {c for c in range(32) if 0 < width[c] < step}
        assert set(missing) <= grid_missing


def test_transfer_and_transitions_reject_bad_thresholds():
    for mu, theta in [(0, IDEAL[:14]), (np.nan, IDEAL), (0, np.r_[IDEAL[:14], np.nan])]:
        with pytest.raises(ValueError):
            transitions(mu, theta)
        with pytest.raises(ValueError):
            transfer(mu, theta, [0.0])
    with pytest.raises(ValueError):
        transfer(0, IDEAL, [np.nan])


# endpoint linearity

def test_linearity_one_threshold_moved():
    theta = IDEAL.copy()
    theta[4] += 0.15 * LSB
    result = endpoint_linearity(transitions(0, theta)[0])
    assert result.inl[20] == pytest.approx(0.3)
    assert result.inl[10] == pytest.approx(-0.3)
    assert result.dnl[19] == pytest.approx(0.3) and result.dnl[20] == pytest.approx(-0.3)
    assert result.dnl[9] == pytest.approx(-0.3) and result.dnl[10] == pytest.approx(0.3)
    assert result.inl_max_abs == pytest.approx(0.3)
    assert result.offset_lsb == pytest.approx(0) and result.gain_error == pytest.approx(0)


def test_linearity_comparator_14_one_step_high():
    # endpoints stay on comparator 15, so comparator 14's residual is its INL at codes 30 and 2
    step = 0.45
    theta = IDEAL.copy()
    theta[13] += step * LSB / 2
    result = endpoint_linearity(transitions(0, theta)[0])
    assert result.inl[29] == pytest.approx(step) and result.inl[1] == pytest.approx(-step)
    assert result.dnl[28] == pytest.approx(step) and result.dnl[29] == pytest.approx(-step)
    assert result.inl_max_abs == pytest.approx(step) and result.dnl_max_abs == pytest.approx(step)
    assert result.gain_error == pytest.approx(0)


def test_linearity_comparator_15_one_step_high():
    # the endpoint fit takes comparator 15's residual as gain: the new step is 1 + 0.45/15 LSB,
    # and comparator 14 reads -(14/15) 0.45 / 1.03 = -0.40777 LSB although its own residual is zero
    step = 0.45
    theta = IDEAL.copy()
    theta[14] += step * LSB / 2
    result = endpoint_linearity(transitions(0, theta)[0])
    assert result.gain_error == pytest.approx(step / 15)
    assert result.inl[29] == pytest.approx(-0.40777, abs=1e-5)
    assert result.inl[1] == pytest.approx(0.40777, abs=1e-5)
    assert result.inl[15] == pytest.approx(0, abs=1e-12)


def test_linearity_offset_and_gain():
    result = endpoint_linearity(1.1 * ideal_levels() + 0.5 * LSB)
    assert result.offset_lsb == pytest.approx(-1.0)
    assert result.gain_error == pytest.approx(0.1)
    assert result.inl_max_abs == pytest.approx(0, abs=1e-12)
    assert result.dnl_max_abs == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (-0.2, -0.6)])
def test_linearity_worst_of_both_signs(first, second):
    levels = ideal_levels()
    levels[5] += first * LSB
    levels[6] += second * LSB
    result = endpoint_linearity(levels)
    assert result.dnl[4:7] == pytest.approx([first, second - first, -second])
    assert result.inl_max_abs == pytest.approx(0.6)
    assert result.dnl_max_abs == pytest.approx(0.6)


def test_linearity_rejects_bad_levels():
    for levels in [ideal_levels()[:30], np.r_[ideal_levels()[:30], np.nan], -ideal_levels(), []]:
        with pytest.raises(ValueError):
            endpoint_linearity(levels)


# sndr

def test_sndr_exact_tones_nyquist_and_dc():
    n, cycles = 256, 11
    phase = 2 * np.pi * np.arange(n) / n
    record = 3 + 2 * np.sin(cycles * phase + 0.3) + 0.1 * np.cos(3 * cycles * phase) + 0.05 * (-1) ** np.arange(n)
    expected = 10 * np.log10(2 ** 2 / 2 / (0.1 ** 2 / 2 + 0.05 ** 2))
    assert sndr_db(record, cycles) == pytest.approx(expected, abs=1e-9)
    assert sndr_db(record, 3 * cycles) < 0


def test_sndr_ideal_quantiser():
    n, cycles = 4096, 1901
    vd = 0.499 * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    assert sndr_db(ideal_code(vd), cycles) == pytest.approx(6.02 * 5 + 1.76, abs=0.3)


def test_sndr_rejects_bad_input():
    record = np.sin(2 * np.pi * 3 * np.arange(64) / 64)
    for codes, cycles in [(record, 0), (record, 32), (record, 3.0), (record[:7], 1),
                          (np.r_[record[:63], np.nan], 3), (np.zeros(64), 3)]:
        with pytest.raises(ValueError):
            sndr_db(codes, cycles)


# code error

@pytest.mark.parametrize("low, high", [(-3, 1), (-1, 3)])
def test_code_error_max_both_signs(low, high):
    vd = (np.arange(32) - 15.5) * LSB
    codes = np.arange(32)
    codes[4] += low
    codes[25] += high
    assert code_error_max(codes, vd) == 3


def test_code_error_max_clips_at_full_scale():
    vd = np.array([-0.7, -0.2, 0.7])
    assert code_error_max([0, ideal_code(-0.2)[0] + 2, 31], vd) == 2


def test_code_error_max_rejects_bad_input():
    for codes, vd in [([], []), ([16, 17], [0.0]), ([16, np.nan], [0.0, 0.01])]:
        with pytest.raises(ValueError):
            code_error_max(codes, vd)


# power

def test_average_power_uneven_grid_window_inside_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0, 5.0])
    current = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    energy = 1.8 * ((0.5 * 1.5) + 2 * 0.5 + 2 * 2.5 / 2)
    assert average_power(t, current, 1.8, 0.5, 4.5) == pytest.approx(energy / 4.0)
    assert average_power(t, current, 1.8 * np.ones(5), 0.5, 4.5) == pytest.approx(energy / 4.0)
    assert average_power(t, current, 1.8, 1.0, 1.5) == pytest.approx(3.6)


def test_average_power_rejects_bad_window_and_data():
    t = [0.0, 1.0, 2.0]
    for args in [(t, [1, 1, 1], 1.8, -0.1, 1.0), (t, [1, 1, 1], 1.8, 1.0, 2.1),
                 (t, [1, 1, 1], 1.8, 1.0, 1.0), (t, [1, 1], 1.8, 0.0, 1.0),
                 (t, [1, np.nan, 1], 1.8, 0.0, 1.0), ([0.0, 1.0, 1.0], [1, 1, 1], 1.8, 0.0, 1.0)]:
        with pytest.raises(ValueError):
            average_power(*args)


# sar

def test_sar_search_trials_and_equal_threshold():
    trials = []

    def threshold(code):
        trials.append(code)
        return 100 - 3 * code

    assert sar_search(threshold, 40) == 20
    assert trials == [16, 24, 20, 22, 21]
    assert sar_search(threshold, 40.5) == 19


def test_sar_search_ends_of_range():
    assert sar_search(lambda code: 100 - 3 * code, -1) == 31
    assert sar_search(lambda code: 100 - 3 * code, 98) == 0


def test_sar_search_rejects_nan():
    with pytest.raises(ValueError):
        sar_search(lambda code: 100 - 3 * code, np.nan)
    with pytest.raises(ValueError):
        sar_search(lambda code: np.nan, 40)


def test_window_mean_of_a_square_wave_over_one_period():
    # kickback-like ripple: 3 mV high for a third of each 10 ns period
    t = np.array([0.0, 2.0, 2.0001, 5.0, 5.0001, 10.0, 12.0, 12.0001, 15.0, 15.0001, 20.0])
    ripple = np.array([0.5, 0.5, 0.503, 0.503, 0.5, 0.5, 0.5, 0.503, 0.503, 0.5, 0.5])
    assert window_mean(t, ripple, 10.0, 20.0) == pytest.approx(0.5009, abs=1e-6)
    assert window_mean(t, ripple, 2.0, 5.0) == pytest.approx(0.503, abs=1e-6)
