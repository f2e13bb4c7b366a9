import math
import shutil

import numpy as np
import pytest

from leeward import bench
from leeward.model import (BOLTZMANN, KELVIN, Biquad, Filter, ModelError, Transconductor, corner_ratio,
                           fit_noise, fit_transconductor, spectrum_thd)
from leeward.model_bench import BenchError, capacitor_sizes, node_sums, source_resistance, spice_number

GM = 20e-6


def linear(noise_white=0.0, flicker_corner=0.0):
    return Transconductor([0.0, GM], 0.6, noise_white, flicker_corner)


def butterworth(input_stage, c2=9e-12, **others):
    """Filter with C1 = 2 C2, so Q = 0.707 and f0 = GM / (2 pi C2 sqrt 2)."""
    stages = dict(feedback=linear(), forward=linear(), damping=linear())
    stages.update(others)
    return Filter(input=input_stage, c1=2 * c2, c2=c2, source_resistance=0.0, temperature=27.0, **stages)


# Biquad

def test_corner_ratio_butterworth_and_lower_q():
    assert corner_ratio(1 / math.sqrt(2)) == pytest.approx(1.0, rel=1e-9)
    assert corner_ratio(0.5) == pytest.approx(math.sqrt(math.sqrt(2) - 1), rel=1e-9)
    with pytest.raises(ModelError):
        corner_ratio(0.0)


def test_biquad_corner_and_wake():
    filt = Biquad(250e3, 1 / math.sqrt(2))
    assert abs(filt.response(250e3)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert abs(filt.response(1.0)) == pytest.approx(1.0, rel=1e-9)
    out = filt.wake(100e-9, 200, 0.1)
    assert out[-1] == pytest.approx(0.1, rel=1e-6)
    # 1% band at 250 kHz is reached after about 4 us, not 2 or 8
    settled = np.nonzero(np.abs(out - 0.1) > 1e-3)[0][-1] + 1
    assert 35 <= settled <= 45
    with pytest.raises(ModelError):
        Biquad(-1.0, 0.7)


# Transconductor

def test_harmonic_of_known_cubic():
    a3 = -0.4 * GM
    stage = Transconductor([0.0, GM, 0.0, a3], 0.6)
    amplitude = 0.15
    expected = abs(a3) * amplitude ** 3 / 4 / (GM * amplitude + 0.75 * a3 * amplitude ** 3)
    assert stage.harmonic(amplitude, 3) == pytest.approx(expected, rel=1e-6)
    assert stage.harmonic(amplitude, 2) < 1e-12


def test_offset_of_shifted_curve():
    shift = 3e-3
    coefficients = np.polynomial.Polynomial([-shift, 1]) ** 3 * (-0.3 * GM) + np.polynomial.Polynomial([-shift, 1]) * GM
    stage = Transconductor(coefficients.coef, 0.6)
    assert stage.offset == pytest.approx(shift, abs=1e-9)


@pytest.mark.parametrize("coefficients", [[1e-3, GM], [1e-6, GM, 1.0], [-0.01 * GM, GM, -GM / 0.02]])
def test_offset_outside_the_fit_or_not_finite_fails(coefficients):
    # a zero 50 V away, no zero at all, and a first Newton step onto a flat slope
    with pytest.raises(ModelError):
        Transconductor(coefficients, 0.6).offset


def test_output_offset_takes_input_and_feedback_apart():
    # node 1 balances: GM (v2 - 2 mV) = 1.5 GM (0 - 1 mV), so v2 = 2 mV - 1.5 mV
    feedback = Transconductor([-2e-3 * GM, GM], 0.6)
    source = Transconductor([-1.5 * GM * 1e-3, 1.5 * GM], 0.6)
    filt = Filter(input=source, feedback=feedback, forward=linear(), damping=linear(),
                  c1=18e-12, c2=9e-12, source_resistance=0.0, temperature=27.0)
    assert filt.output_offset() == pytest.approx(0.5e-3, rel=1e-9)
    filt.input, filt.feedback = feedback, source
    assert filt.output_offset() == pytest.approx((-2e-3 * GM / (1.5 * GM)) + 1e-3, rel=1e-9)


def test_fit_recovers_polynomial():
    vd = np.linspace(-0.6, 0.6, 241)
    truth = np.array([1e-9, GM, 2e-8, -0.3 * GM, 0, 0.02 * GM])
    coefficients, limit = fit_transconductor(vd, np.polynomial.polynomial.polyval(vd, truth), 7, 0.6)
    assert limit == 0.6
    assert coefficients[:6] == pytest.approx(truth, abs=1e-12)


@pytest.mark.parametrize("garble", ["nan", "order", "narrow", "shape", "few"])
def test_fit_refuses_garbled_transfer(garble):
    vd = np.linspace(-0.6, 0.6, 241)
    current = GM * vd
    if garble == "nan":
        current[100] = np.nan
    elif garble == "order":
        vd[[10, 11]] = vd[[11, 10]]
    elif garble == "narrow":
        vd = vd / 2
    elif garble == "shape":
        current = current[:-1]
    else:
        vd, current = vd[::40], current[::40]
    with pytest.raises(ModelError):
        fit_transconductor(vd, current, 11, 0.6)


def test_fit_noise_recovers_white_and_corner():
    frequency = np.geomspace(1e3, 1e6, 61)
    white, corner, resistance = (80e-9) ** 2, 20e3, 2e3
    resistor = 4 * BOLTZMANN * (27 + KELVIN) * resistance
    output = GM * np.sqrt(white * (1 + corner / frequency) + resistor)
    found_white, found_corner = fit_noise(frequency, output, GM, resistance, 27.0)
    assert found_white == pytest.approx(white, rel=1e-6)
    assert found_corner == pytest.approx(corner, rel=1e-6)


@pytest.mark.parametrize("garble", ["missing", "negative", "nan", "order"])
def test_fit_noise_refuses_garbled_record(garble):
    frequency = np.geomspace(1e3, 1e6, 61)
    output = np.full(61, GM * 80e-9)
    if garble == "missing":
        frequency, output = frequency[:2], output[:2]
    elif garble == "negative":
        output[5] = -output[5]
    elif garble == "nan":
        output[5] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(ModelError):
        fit_noise(frequency, output, GM, 2e3, 27.0)


# Filter

def test_spectrum_thd_known_tone():
    phase = 2 * np.pi * 4 * np.arange(1024) / 1024
    assert spectrum_thd(np.sin(phase) + 0.01 * np.sin(3 * phase), 4) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(ModelError):
        spectrum_thd(np.full(1024, np.nan), 4)


def test_linear_filter_is_clean_and_has_its_corner():
    filt = butterworth(linear())
    f0 = GM / (2 * math.pi * 9e-12 * math.sqrt(2))
    assert filt.corner() == pytest.approx(f0, rel=1e-6)
    assert filt.thd(0.15, 50e3)[0] < -150


def test_filter_thd_follows_input_hd3_through_the_response():
    a3 = -0.4 * GM
    stage = Transconductor([0.0, GM, 0.0, a3], 0.6)
    filt = butterworth(stage)
    amplitude, tone = 0.15, 50e3
    response = Biquad(filt.corner(), 1 / math.sqrt(2)).response
    expected = stage.harmonic(amplitude, 3) * abs(response(3 * tone)) / abs(response(tone))
    found = filt.thd(amplitude, tone, periods=16, points=2 ** 13)[0]
    assert found == pytest.approx(20 * math.log10(expected), abs=0.05)


def test_swing_past_the_fit_gives_nan():
    stage = Transconductor([0.0, GM, 0.0, -0.4 * GM], 0.2)
    result = butterworth(stage).thd([0.1, 0.3], 50e3, periods=16, points=2 ** 12)
    assert np.isfinite(result[0]) and np.isnan(result[1])


def test_source_noise_integral_is_the_butterworth_bandwidth():
    filt = butterworth(linear())
    filt.source_resistance = 2e3
    f0 = filt.corner()
    expected = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) * 2e3 * math.pi / 2 * f0 / math.sqrt(2))
    assert filt.output_noise(low=1.0, high=1e10, points=20000) == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_integral():
    # only the input stage is noisy, and far below the corner |H| = 1
    white, corner = (80e-9) ** 2, 20e3
    filt = butterworth(linear(white, corner), c2=9e-15)
    expected = math.sqrt(white * ((1e4 - 10.0) + corner * math.log(1e3)))
    assert filt.output_noise(low=10.0, high=1e4) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("place", ["input", "feedback", "forward", "damping"])
def test_each_place_passes_its_own_noise(place):
    # input and feedback noise reach the output like the signal; forward and damping noise
    # only through node 2, which falls to zero at DC and to GM/(2 pi f C2) far above the corner
    white = (50e-9) ** 2
    filt = butterworth(linear(), **{name: linear() for name in ("feedback", "forward", "damping")})
    setattr(filt, place, linear(white))
    low, high = filt.noise_density([1.0, 100e6])
    if place in ("input", "feedback"):
        assert low == pytest.approx(white, rel=1e-6)
        assert high == pytest.approx(white * (GM / (2 * math.pi * 100e6) ** 2 / (18e-12 * 9e-12)) ** 2, rel=1e-3)
    else:
        assert low == pytest.approx(white * (2 * math.pi * 18e-12 / GM) ** 2, rel=1e-3)
        assert high == pytest.approx(white * (GM / (2 * math.pi * 100e6 * 9e-12)) ** 2, rel=1e-3)


def test_dynamic_range_of_known_cubic():
    # static HD3 of a pure cubic is (|a3| A^2/4) / (GM - 3|a3| A^2/4), passed on at |H(3f)/H(f)|
    a3 = -0.4 * GM
    filt = butterworth(Transconductor([0.0, GM, 0.0, a3], 0.6))
    filt.source_resistance = 2e3
    amplitudes = np.geomspace(0.05, 0.55, 12)
    dr, largest, curve = filt.dynamic_range(amplitudes, 50e3)
    response = Biquad(filt.corner(), 1 / math.sqrt(2)).response
    ratio = abs(response(150e3)) / abs(response(50e3))
    quarter = abs(a3) / 4
    # 0.01 = quarter A^2 ratio / (GM - 3 quarter A^2)
    expected = math.sqrt(0.01 * GM / (quarter * ratio + 0.03 * quarter))
    assert largest == pytest.approx(expected, rel=0.01)
    assert np.all(np.diff(curve) > 0)
    signal = expected * abs(response(50e3)) / math.sqrt(2)
    assert dr == pytest.approx(20 * math.log10(signal / filt.output_noise()), abs=0.1)


def test_dynamic_range_needs_a_crossing():
    filt = butterworth(Transconductor([0.0, GM, 0.0, -0.4 * GM], 0.6))
    filt.source_resistance = 2e3
    with pytest.raises(ModelError):
        filt.dynamic_range([0.01, 0.02], 50e3)
    with pytest.raises(ModelError):
        filt.dynamic_range([0.5, 0.4], 50e3)


# Capacitors of the netlist

def test_capacitor_sizes_from_the_netlist():
    sizes = capacitor_sizes()
    assert sizes == {"float1": 65.2, "ground1": 31.6, "float2": 41.8, "ground2": 31.6, "load": 31.6}


def test_capacitor_sizes_refuse_a_changed_integrator(tmp_path):
    for folder, name in (("netlist", "integrator.spice"), ("netlist", "leeward_core.spice"), ("benches", "core_fixture.inc")):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(bench.ROOT / folder / name, tmp_path / folder / name)
    assert capacitor_sizes(tmp_path)["float2"] == 41.8
    integrator = tmp_path / "netlist" / "integrator.spice"
    integrator.write_text(integrator.read_text().replace("xcgn xn vss", "xcgn xn vdd"))
    with pytest.raises(BenchError):
        capacitor_sizes(tmp_path)


def test_node_sums_count_each_capacitor_once():
    c1, c2 = node_sums({"float1": 10e-12, "ground1": 4e-12, "float2": 3e-12, "ground2": 2e-12, "load": 6e-12})
    assert c1 == pytest.approx(22e-12)
    assert c2 == pytest.approx(6e-12 + 1e-12 + 3e-12)


# Source resistance of the fixture

def test_source_resistance_from_the_fixture(tmp_path):
    assert source_resistance() == pytest.approx(2e3)
    (tmp_path / "benches").mkdir()
    fixture = (bench.ROOT / "benches" / "supply_fixture.inc").read_text()
    (tmp_path / "benches" / "supply_fixture.inc").write_text(fixture.replace("rsn sn inn 1k", "rsn sn inn 1.5k"))
    assert source_resistance(tmp_path) == pytest.approx(2.5e3)


@pytest.mark.parametrize("old, new", [("rsn sn inn 1k", "* no resistor"), ("rsp sp inp 1k", "rsp sp inp 1kohm"),
                                      ("rsn sn inn 1k", "rsn sn inn 1k\nrsn sn inn 1k")])
def test_source_resistance_of_changed_fixture_fails(tmp_path, old, new):
    (tmp_path / "benches").mkdir()
    fixture = (bench.ROOT / "benches" / "supply_fixture.inc").read_text()
    assert old in fixture
    (tmp_path / "benches" / "supply_fixture.inc").write_text(fixture.replace(old, new))
    with pytest.raises(BenchError):
        source_resistance(tmp_path)


def test_spice_numbers():
    assert [spice_number(text) for text in ("1k", "2.5Meg", "31.6", "1e3", "10m", ".5u")] == \
        pytest.approx([1e3, 2.5e6, 31.6, 1e3, 1e-2, 5e-7])
    with pytest.raises(BenchError):
        spice_number("1 k")
