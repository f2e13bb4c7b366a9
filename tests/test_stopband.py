import math

import numpy as np
import pytest

from leeward import stopband
from leeward.bench import BenchError
from leeward.measure import MeasureError


def butterworth(f, corner=250e3):
    s = 1j * f / corner
    return 1 / (1 + math.sqrt(2) * s + s * s)


def bump(f, at, height):
    """A resonant lift of `height` (linear) near `at`, flat elsewhere."""
    s = 1j * f / at
    return 1 + (height - 1) * (0.2 * s) / (1 + 0.2 * s + s * s)


F = np.logspace(3, 8, 801)


def test_stopband_of_butterworth_is_at_its_lower_edge():
    value, at = stopband.least_rejection(F, butterworth(F), 3e6, 100e6)
    # 10 log10(1 + (3 MHz / 250 kHz)^4)
    assert value == pytest.approx(10 * math.log10(1 + 12 ** 4), abs=0.05)
    assert at == pytest.approx(3e6)
    assert stopband.gain_at(F, butterworth(F), 2.5e6) == pytest.approx(-10 * math.log10(1 + 10 ** 4), abs=0.05)


def test_least_rejection_against_the_passband_gain():
    scaled = 0.5 * butterworth(F)
    value, _ = stopband.least_rejection(F, scaled, 3e6, 100e6)
    assert value == pytest.approx(10 * math.log10(1 + 12 ** 4), abs=0.05)
    value, _ = stopband.least_rejection(F, scaled, 3e6, 100e6, reference=0.0)
    assert value == pytest.approx(10 * math.log10(1 + 12 ** 4) + 20 * math.log10(2), abs=0.05)


def test_least_rejection_picks_the_higher_bump_in_both_orders():
    for low, high in ((4.0, 30.0), (30.0, 4.0)):
        response = 1e-3 * bump(F, 6e6, low) * bump(F, 40e6, high)
        value, at = stopband.least_rejection(F, response, 100e3, 100e6, reference=0.0)
        peak = 6e6 if low > high else 40e6
        assert at == pytest.approx(peak, rel=0.02)
        assert value == pytest.approx(60 - 20 * math.log10(max(low, high)), abs=0.3)


def test_garbled_or_short_responses_fail():
    response = butterworth(F)
    with pytest.raises(MeasureError):
        stopband.least_rejection(F, response, 3e6, 200e6)
    with pytest.raises(MeasureError):
        stopband.least_rejection(F[:-1], response, 3e6, 100e6)
    broken = response.copy()
    broken[400] = np.inf
    with pytest.raises(MeasureError):
        stopband.least_rejection(F, broken, 3e6, 100e6)
    broken[400] = np.nan
    with pytest.raises(MeasureError):
        stopband.gain_at(F, broken, 2.5e6)
    broken[400] = 0
    with pytest.raises(MeasureError):
        stopband.least_rejection(F, broken, 3e6, 100e6)
    with pytest.raises(MeasureError):
        stopband.least_rejection(F[::-1], response[::-1], 3e6, 100e6)
    with pytest.raises(MeasureError):
        stopband.gain_at(F, response, 200e6)


def write_outputs(path, frequency, positive, negative):
    np.savetxt(path, np.column_stack([frequency, positive.real, positive.imag, frequency, negative.real, negative.imag]))


def test_differential_output_from_the_record(tmp_path):
    response = butterworth(F)
    write_outputs(tmp_path / "differential.txt", F, response / 2, -response / 2)
    frequency, difference = stopband.differential(tmp_path, "differential.txt")
    assert np.array_equal(frequency, F)
    assert np.allclose(difference, response)


def test_differential_output_of_garbled_or_missing_record_fails(tmp_path):
    response = butterworth(F)
    write_outputs(tmp_path / "common.txt", F, response, response)
    lines = (tmp_path / "common.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "q", 1)
    (tmp_path / "common.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        stopband.differential(tmp_path, "common.txt")
    with pytest.raises(BenchError):
        stopband.differential(tmp_path, "supply.txt")
