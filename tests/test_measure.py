import math
from pathlib import Path

import numpy as np
import pytest

from leeward import measure
from leeward.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


# tones and THD

def test_thd_of_known_harmonics():
    f = 50e3
    t = uneven_time(60e-6, 30000)
    y = 0.15 * np.sin(2 * np.pi * f * t) + 1.5e-3 * np.sin(2 * np.pi * 3 * f * t + 0.4) \
        + 0.5e-3 * np.cos(2 * np.pi * 2 * f * t)
    expected = 20 * math.log10(math.hypot(1.5e-3, 0.5e-3) / 0.15)
    assert measure.thd_dbc(t, y, 20e-6, f, 2) == pytest.approx(expected, abs=0.1)


def test_thd_halved_distortion_moves_six_db():
    f = 50e3
    t = np.linspace(0, 60e-6, 20001)
    strong = np.sin(2 * np.pi * f * t) + 0.02 * np.sin(6 * np.pi * f * t)
    weak = np.sin(2 * np.pi * f * t) + 0.01 * np.sin(6 * np.pi * f * t)
    difference = measure.thd_dbc(t, strong, 20e-6, f, 2) - measure.thd_dbc(t, weak, 20e-6, f, 2)
    assert difference == pytest.approx(6.02, abs=0.05)


def test_tone_amplitudes_separate_passband_and_ripple():
    t = np.linspace(0, 80e-6, 80001)
    y = 0.1 * np.sin(2 * np.pi * 25e3 * t) + 0.002 * np.sin(2 * np.pi * 2.5e6 * t)
    low, = measure.tone_amplitudes(t, y, 40e-6, 25e3, 1, [1], points=8192)
    high, = measure.tone_amplitudes(t, y, 40e-6, 25e3, 1, [100], points=8192)
    assert low == pytest.approx(0.1, rel=1e-3)
    assert high == pytest.approx(0.002, rel=1e-2)


def test_window_outside_record_fails():
    t = np.linspace(0, 30e-6, 1001)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, np.sin(2 * np.pi * 50e3 * t), 20e-6, 50e3, 2)


def test_pure_tone_without_distortion_fails():
    t = np.linspace(0, 40e-6, 4001)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, np.zeros_like(t), 0, 50e3, 2)


# settling

def test_settling_of_known_exponential():
    t = np.linspace(0, 20e-6, 20001)
    edge, tau = 2e-6, 1e-6
    y = np.where(t < edge, 0.0, 0.1 * (1 - np.exp(-(t - edge) / tau)))
    settle, final = measure.settling_time(t, y, edge)
    assert final == pytest.approx(0.1, rel=1e-4)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_of_negative_step_and_late_edge():
    t = np.linspace(0, 20e-6, 20001)
    edge, tau = 5e-6, 0.5e-6
    y = np.where(t < edge, 0.0, -0.1 * (1 - np.exp(-(t - edge) / tau)))
    settle, final = measure.settling_time(t, y, edge)
    assert final == pytest.approx(-0.1, rel=1e-4)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


def test_unsettled_record_fails():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(t, 0.1 * np.sin(2 * np.pi * 1e6 * t) + 0.1, 1e-6)


# noise

def test_white_noise_integrates_to_known_rms():
    f = np.logspace(3, 6, 61)
    density = np.full_like(f, 100e-9)
    rms = measure.integrated_noise(f, density, 1e3, 1e6)
    assert rms == pytest.approx(100e-9 * math.sqrt(1e6 - 1e3), rel=1e-6)


def test_flicker_noise_integrates_to_known_rms():
    f = np.logspace(2, 7, 101)
    density = 1e-6 / np.sqrt(f)
    rms = measure.integrated_noise(f, density, 1e3, 1e6)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(1e3)), rel=1e-6)


def test_noise_record_short_of_band_fails():
    f = np.logspace(3, 5, 21)
    with pytest.raises(MeasureError):
        measure.integrated_noise(f, np.ones_like(f), 1e3, 1e6)


# corner frequency and best code

def butterworth(f, fc):
    s = 1j * f / fc
    return 1 / (s * s + math.sqrt(2) * s + 1)


def test_corner_of_butterworth():
    f = np.logspace(3, 7, 401)
    assert measure.corner_frequency(f, butterworth(f, 250e3)) == pytest.approx(250e3, rel=2e-3)


def test_corner_with_gain_offset():
    f = np.logspace(3, 7, 401)
    assert measure.corner_frequency(f, 0.5 * butterworth(f, 180e3)) == pytest.approx(180e3, rel=2e-3)


def test_corner_without_rolloff_fails():
    f = np.logspace(3, 5, 41)
    with pytest.raises(MeasureError):
        measure.corner_frequency(f, np.ones_like(f))


def test_best_code_in_both_orders():
    assert measure.best_code({0: 200e3, 1: 230e3, 2: 262e3, 3: 300e3}, 250e3) == 2
    assert measure.best_code({0: 300e3, 1: 262e3, 2: 230e3, 3: 200e3}, 250e3) == 1


def test_best_code_tie_takes_lower_code():
    assert measure.best_code({5: 260e3, 4: 240e3}, 250e3) == 4


def test_best_code_with_failed_code_fails():
    with pytest.raises(MeasureError):
        measure.best_code({0: 240e3, 1: float("nan")}, 250e3)
    with pytest.raises(MeasureError):
        measure.best_code({}, 250e3)


# wrdata files

def test_read_columns_of_case():
    data = measure.read_columns(CASES / "wrdata_ac_two_points.txt", 3)
    assert data.shape == (2, 3)
    assert data[1, 0] == pytest.approx(2e3)


def test_garbled_wrdata_fails():
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "wrdata_garbled.txt", 3)


def test_missing_wrdata_fails():
    with pytest.raises(OSError):
        measure.read_columns(CASES / "no_such_file.txt", 3)


# common-mode excursion

def test_largest_excursion_finds_negative_dip():
    t = uneven_time(40e-6, 8000)
    y = 0.02 * np.sin(2 * np.pi * 50e3 * t) - 0.06 * np.exp(-((t - 30e-6) / 1e-6) ** 2)
    assert measure.largest_excursion(t, y, 20e-6, 40e-6) == pytest.approx(0.06 + 0.02 * abs(np.sin(2 * np.pi * 50e3 * 30e-6)), abs=2e-3)


def test_largest_excursion_either_sign_first():
    t = np.linspace(0, 4, 401)
    low_then_high = np.where(t < 2, -0.03, 0.05)
    high_then_low = np.where(t < 2, 0.05, -0.03)
    assert measure.largest_excursion(t, low_then_high, 0.5, 3.5) == pytest.approx(0.05)
    assert measure.largest_excursion(t, high_then_low, 0.5, 3.5) == pytest.approx(0.05)


def test_largest_excursion_ignores_points_outside_window():
    t = np.linspace(0, 4, 401)
    y = np.where(t < 1, 0.5, 0.01)
    assert measure.largest_excursion(t, y, 2.0, 4.0) == pytest.approx(0.01)


def test_largest_excursion_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.largest_excursion(np.array([0.0, 1.0]), np.array([0.0, 0.1]), 0.5, 1.5)


# code search from the mid code

def slices(fc_mid, bend=0.0):
    """Corner by code, proportional to the slices that are on, bent by `bend` per code from the mid code."""
    return {code: fc_mid * (8 + code) / 12 * (1 + bend * (code - 4)) for code in range(8)}


def searched(corners, target=250e3):
    calls = []

    def measure_codes(codes):
        calls.append(list(codes))
        return {code: corners[code] for code in codes}

    return measure.search_code(measure_codes, target)[0], calls


def test_search_of_proportional_corners_needs_two_runs():
    # fc 271.3 kHz at code 4 gives 11.06 slices for 250 kHz, so code 3
    code, calls = searched(slices(271.3e3))
    assert code == 3
    assert calls == [[4], [2, 3]]


@pytest.mark.parametrize("fc_mid, expected", [(200e3, 7), (230e3, 5), (300e3, 2), (378e3, 0)])
def test_search_agrees_with_all_codes_in_both_directions(fc_mid, expected):
    corners = slices(fc_mid)
    assert measure.best_code(corners, 250e3) == expected
    assert searched(corners)[0] == expected


@pytest.mark.parametrize("fc_mid, bend, predicted, expected", [(260e3, -0.03, 4, 3), (240e3, -0.03, 4, 5)])
def test_search_when_the_prediction_is_one_off(fc_mid, bend, predicted, expected):
    # Gm that grows more slowly than the slice count moves the best code by one, either way
    corners = slices(fc_mid, bend)
    assert measure.predicted_code(corners[4], 4, 250e3) == predicted
    assert measure.best_code(corners, 250e3) == expected
    code, calls = searched(corners)
    assert code == expected
    assert calls == [[4], [3, 5]]


def test_search_widens_when_the_prediction_is_two_off():
    corners = slices(240e3, -0.05)
    assert measure.predicted_code(corners[4], 4, 250e3) == 4
    assert measure.best_code(corners, 250e3) == 6
    code, calls = searched(corners)
    assert code == 6
    assert calls == [[4], [3, 5], [6]]


def test_predicted_code_stays_in_range():
    assert measure.predicted_code(150e3, 4, 250e3) == 7
    assert measure.predicted_code(600e3, 4, 250e3) == 0
    with pytest.raises(MeasureError):
        measure.predicted_code(float("nan"), 4, 250e3)


def test_search_with_corner_that_falls_with_code_fails():
    corners = {code: 300e3 - 10e3 * code for code in range(8)}
    with pytest.raises(MeasureError):
        searched(corners)
    with pytest.raises(MeasureError):
        measure.check_rising({3: 250e3, 4: 250e3})


def test_search_with_failed_or_missing_code_fails():
    corners = slices(271.3e3)
    corners[3] = float("nan")
    with pytest.raises(MeasureError):
        searched(corners)
    with pytest.raises(MeasureError):
        measure.search_code(lambda codes: {5: 250e3}, 250e3)


# records that are not finite

def test_mean_over_with_nan_fails():
    t = np.linspace(0, 1e-6, 101)
    y = np.ones_like(t)
    y[50] = np.nan
    with pytest.raises(MeasureError):
        measure.mean_over(t, y, 0.1e-6, 0.9e-6)
    with pytest.raises(MeasureError):
        measure.mean_over(t, np.ones_like(t), float("nan"), 0.9e-6)


def test_first_rise_with_nan_fails():
    t = np.linspace(0, 10, 101)
    y = np.where(t > 5, 1.0, 0.0)
    y[20] = np.inf
    with pytest.raises(MeasureError):
        measure.first_rise(t, y, 0.5, 0.0)
    with pytest.raises(MeasureError):
        measure.first_rise(t, np.where(t > 5, 1.0, 0.0), float("nan"), 0.0)


def test_read_columns_of_one_point():
    path = CASES / "wrdata_dc_one_point.txt"
    data = measure.read_columns(path, 2, least=1)
    assert data.shape == (1, 2) and data[0, 1] == pytest.approx(-5.9619188326e-06)
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)
