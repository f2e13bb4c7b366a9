import math
import sys

import numpy as np
import pytest

from leeward import bench, measure, post
from leeward.measure import MeasureError

from test_measure import CASES, uneven_time

sys.path.insert(0, str(CASES))
import make_noise_cases  # noqa: E402


# run-folder figures

def test_noise_of_two_white_devices(tmp_path, capsys):
    (tmp_path / "noise.raw").write_text(make_noise_cases.two_devices())
    post.noise(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    expected = math.hypot(100e-9, 50e-9) * math.sqrt(1e6 - 1e3) * 1e6
    assert lines[-1].startswith("noise_uvrms = ")
    assert float(lines[-1].split("=")[1]) == pytest.approx(expected, rel=1e-4)
    assert [line.split()[-1] for line in lines[:-1]] == ["m.xa", "rb"]
    assert float(lines[0].split()[1]) == pytest.approx(0.1 * math.sqrt(999e3), rel=1e-3)


def test_noise_contributors_sorted_in_other_order(tmp_path, capsys):
    text = make_noise_cases.two_devices()
    text = text.replace("\tonoise_rb\t", "\tonoise_rx\t").replace("\tonoise.m.xa\t", "\tonoise_rb\t")
    text = text.replace("\tonoise_rx\t", "\tonoise.m.xa\t")
    (tmp_path / "noise.raw").write_text(text)
    post.noise(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[-1] for line in lines[:-1]] == ["rb", "m.xa"]


def test_short_noise_raw_fails(tmp_path):
    (tmp_path / "noise.raw").write_text(make_noise_cases.cut_short())
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def test_missing_noise_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def write_func(folder, gain, ripple_gain, ready_at):
    t = uneven_time(50.6e-6, 60000)
    tone = 0.1 * np.sin(2 * np.pi * 25e3 * t)
    ripple = 0.05 * np.sin(2 * np.pi * 2.5e6 * t)
    vin = tone + ripple
    vout = gain * tone + ripple_gain * ripple
    ready = np.where(t > ready_at, 1.8, 0.0)
    np.savetxt(folder / "func.txt", np.column_stack([t, vout, t, vin, t, ready]))


def test_func_of_known_filter(tmp_path, capsys):
    write_func(tmp_path, 0.9, 0.009, 9.12e-6)
    post.func(tmp_path, 1.8)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert float(figures["reject_db"]) == pytest.approx(40.0, abs=0.05)


def test_func_ripple_louder_than_tone(tmp_path, capsys):
    write_func(tmp_path, 0.5, 1.0, 9.12e-6)
    post.func(tmp_path, 1.8)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(-6.02, abs=0.01)
    assert float(figures["reject_db"]) == pytest.approx(-6.02, abs=0.05)


def test_func_without_ready_fails(tmp_path):
    write_func(tmp_path, 0.9, 0.009, 55e-6)
    with pytest.raises(MeasureError):
        post.func(tmp_path, 1.8)


@pytest.mark.parametrize("ready_at", [9.02e-6, 9.22e-6, 9.7e-6])
def test_func_with_ready_off_its_edge_fails(tmp_path, ready_at):
    write_func(tmp_path, 0.9, 0.009, ready_at)
    with pytest.raises(MeasureError):
        post.func(tmp_path, 1.8)


# window averages and edges

def test_mean_over_whole_clock_periods():
    t = uneven_time(2e-6, 5000)
    y = 1e-6 + 5e-6 * np.sin(2 * np.pi * 10e6 * t)
    assert measure.mean_over(t, y, 0.1e-6, 1.1e-6) == pytest.approx(1e-6, rel=2e-3)


def test_mean_over_step_is_weighted_by_time():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    y = np.array([2.0, 2.0, 6.0, 6.0])
    assert measure.mean_over(t, y, 0.0, 4.0) == pytest.approx(5.0, rel=1e-6)


def test_mean_over_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.mean_over(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 1.5)


def test_first_rise_skips_falling_edge_and_earlier_rise():
    t = np.linspace(0, 10, 1001)
    y = np.where((t > 2) & (t < 4), 1.0, 0.0) + np.where(t > 7.05, 1.0, 0.0)
    assert measure.first_rise(t, y, 0.5, 1.0) == pytest.approx(2.005, abs=0.01)
    assert measure.first_rise(t, y, 0.5, 3.0) == pytest.approx(7.055, abs=0.01)


def test_first_rise_without_edge_fails():
    t = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        measure.first_rise(t, 1.0 - t / 10, 0.5, 0.0)


# deck composition

def test_compose_sets_code_and_inlines_fixture(tmp_path):
    deck = bench.compose("trim.sp", 6, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("leeward_core trim")
    assert lines[1] == ".include %s" % (tmp_path / "header.spice")
    assert ".param code=6" in lines and ".param code=4" not in lines
    assert "xdut inp inn outp outn iref trim0 trim1 trim2 bias_en pre vdd 0 leeward_core" in lines
    assert not any(line.startswith(".include ../") or line == ".include supply_fixture.inc" for line in lines)


def test_environment_without_tool_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nothing_here.inc\n")
    with pytest.raises(bench.BenchError):
        bench.expand(tmp_path / "deck.sp")


def test_forced_code_read_from_environment(monkeypatch):
    monkeypatch.delenv("LEEWARD_CODE", raising=False)
    assert bench.forced_code() is None
    monkeypatch.setenv("LEEWARD_CODE", "6")
    assert bench.forced_code() == 6


@pytest.mark.parametrize("text", ["8", "-1", "three", ""])
def test_forced_code_out_of_range_fails(monkeypatch, text):
    monkeypatch.setenv("LEEWARD_CODE", text)
    with pytest.raises(bench.BenchError):
        bench.forced_code()



def test_forced_peak_read_from_environment(monkeypatch):
    monkeypatch.delenv("LEEWARD_PEAK_MV", raising=False)
    assert bench.forced_peak() is None
    monkeypatch.setenv("LEEWARD_PEAK_MV", "150")
    assert bench.forced_peak() == pytest.approx(0.15)


@pytest.mark.parametrize("text", ["0", "-75", "500", "big", ""])
def test_forced_peak_out_of_range_fails(monkeypatch, text):
    monkeypatch.setenv("LEEWARD_PEAK_MV", text)
    with pytest.raises(bench.BenchError):
        bench.forced_peak()


def test_thd_deck_takes_the_peak_once():
    deck = bench.compose("thd.sp", 3, "header.spice", "cells.spice")
    assert ".param peak=0.15" in bench.set_param(deck, "peak", 0.15).splitlines()
    assert "sin(0 {peak} 50k)" in deck and "sin(0 {-peak} 50k)" in deck


def test_set_param_needs_one_line():
    with pytest.raises(bench.BenchError):
        bench.set_param(".param peak=1\n.param peak=2\n", "peak", 3)
    with pytest.raises(bench.BenchError):
        bench.set_param(".param peaks=1\n", "peak", 3)


# start-up from both rails

def write_start(folder, rail, level, tau, final=0.9, vdd=1.8):
    t = uneven_time(10e-6, 20000)
    edge = 0.1e-6
    bias_en = np.clip((t - edge) / 5e-9 + 0.5, 0, 1) * vdd
    vbn = np.where(t < edge, 0.0, 0.63 * (1 - np.exp(-(t - edge) / 0.1e-6)))
    nodes = [np.where(t < edge, level, final + (level - final) * np.exp(-(t - edge) / each)) for each in (tau, tau / 2)]
    columns = [t, bias_en, t, vbn, t, nodes[0], t, nodes[1]]
    np.savetxt(folder / ("start_%s.txt" % rail), np.column_stack(columns))


def test_start_takes_slower_rail_in_either_order(tmp_path, capsys):
    for slow, fast in (("vss", "vdd"), ("vdd", "vss")):
        for rail, tau in ((slow, 0.8e-6), (fast, 0.3e-6)):
            write_start(tmp_path, rail, 0.0 if rail == "vss" else 1.8, tau)
        post.start(tmp_path, 1.8)
        lines = capsys.readouterr().out.splitlines()
        assert lines[-2] == "slowest start from %s" % slow
        # node 1 starts 0.9 V away and must come within 9 mV
        assert float(lines[-1].split(" = ")[1]) == pytest.approx(0.8 * math.log(100), rel=0.01)


def test_start_with_released_initial_state_fails(tmp_path):
    write_start(tmp_path, "vss", 0.0, 0.5e-6)
    write_start(tmp_path, "vdd", 0.9, 0.5e-6)
    with pytest.raises(MeasureError):
        post.start(tmp_path, 1.8)


def test_start_without_second_run_fails(tmp_path):
    write_start(tmp_path, "vss", 0.0, 0.5e-6)
    with pytest.raises(MeasureError):
        post.start(tmp_path, 1.8)

# bias bench

BIAS_TIME = np.concatenate((np.linspace(0, 10e-6, 20001), [post.BIAS_FALL + 1e-9]))
BIAS_TIME.sort()


def write_bias(folder, code, taus, units, idd_off=(20e-9, 50e-9), stuck=None, iref_off=1.8):
    """One bias run: lines that are on rise with their own time constant and fall after BIAS_FALL."""
    t = BIAS_TIME
    active = (t >= post.BIAS_RISE) & (t < post.BIAS_FALL)
    columns = []
    for index, line in enumerate(post.BIAS_LINES):
        on = index == 0 or code >> (index - 1) & 1
        rise = 0.6 * (1 - np.exp(-np.maximum(t - post.BIAS_RISE, 0) / taus[index]))
        fall = rise[t <= post.BIAS_FALL][-1] * np.exp(-np.maximum(t - post.BIAS_FALL, 0) / 50e-9)
        level = np.where(t < post.BIAS_FALL, rise, fall) if on else np.zeros_like(t)
        if line == stuck:
            level = np.where(active, 0.6, 0.0)
        columns.append(level)
    iref = np.where(active, 0.62, iref_off)
    idd = np.where(t < post.BIAS_RISE, idd_off[0], np.where(active, 25e-6, idd_off[1]))
    reference = np.where(active, 11e-6, 0.0)
    columns += [iref, idd, reference]
    columns += [np.where(active, unit, 0.0) for unit in units]
    columns.append(np.where(active, 0.15, 0.0))
    np.savetxt(folder / ("bias_code%d.txt" % code), np.column_stack([c for column in columns for c in (t, column)]))


def bias_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_bias_of_known_records(tmp_path, capsys):
    write_bias(tmp_path, 7, [0.1e-6, 0.05e-6, 0.2e-6, 0.08e-6], [0.99e-6, 1.02e-6, 0.97e-6, 1.0e-6])
    write_bias(tmp_path, 0, [0.1e-6] * 4, [0.98e-6, 0, 0, 0], idd_off=(30e-9, 10e-9), iref_off=1.77)
    post.bias(tmp_path, 1.8)
    figures = bias_figures(capsys)
    assert figures["settle_us"] == pytest.approx(0.2 * math.log(100), rel=0.01)
    assert figures["i_unit_code7_ua"] == pytest.approx(0.97, rel=1e-4)
    assert figures["i_unit_code0_ua"] == pytest.approx(0.98, rel=1e-4)
    assert figures["unit_error_pct"] == pytest.approx(-3.0, abs=0.01)
    assert figures["idd_off_ua"] == pytest.approx(0.05, rel=1e-3)
    assert figures["iref_off_v"] == pytest.approx(1.77, rel=1e-6)
    assert figures["iref_off_drop_mv"] == pytest.approx(30, rel=1e-4)
    assert figures["line_off_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["switch_margin_mv"] == pytest.approx(150, rel=1e-4)


def test_bias_worst_line_in_other_order(tmp_path, capsys):
    write_bias(tmp_path, 7, [0.3e-6, 0.05e-6, 0.2e-6, 0.08e-6], [1.03e-6, 0.98e-6, 0.99e-6, 1.0e-6],
               idd_off=(50e-9, 20e-9))
    write_bias(tmp_path, 0, [0.1e-6] * 4, [1.01e-6, 0, 0, 0])
    post.bias(tmp_path, 1.8)
    figures = bias_figures(capsys)
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(100), rel=0.01)
    assert figures["unit_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["idd_off_ua"] == pytest.approx(0.05, rel=1e-3)


def test_bias_line_left_on_is_reported(tmp_path, capsys):
    write_bias(tmp_path, 7, [0.1e-6] * 4, [1e-6] * 4)
    write_bias(tmp_path, 0, [0.1e-6] * 4, [1e-6] * 4, stuck="vbt2")
    post.bias(tmp_path, 1.8)
    assert bias_figures(capsys)["line_off_mv"] == pytest.approx(600, rel=1e-3)


def test_bias_unsettled_line_fails(tmp_path):
    write_bias(tmp_path, 7, [0.1e-6, 0.1e-6, 3e-6, 0.1e-6], [1e-6] * 4)
    write_bias(tmp_path, 0, [0.1e-6] * 4, [1e-6] * 4)
    with pytest.raises(MeasureError):
        post.bias(tmp_path, 1.8)


def test_bias_missing_code_fails(tmp_path):
    write_bias(tmp_path, 7, [0.1e-6] * 4, [1e-6] * 4)
    with pytest.raises(OSError):
        post.bias(tmp_path, 1.8)


def test_bias_garbled_record_fails(tmp_path):
    write_bias(tmp_path, 7, [0.1e-6] * 4, [1e-6] * 4)
    write_bias(tmp_path, 0, [0.1e-6] * 4, [1e-6] * 4)
    path = tmp_path / "bias_code0.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.bias(tmp_path, 1.8)


# wake bench figures

def write_wake_record(en_at=bench.EN_AT, stop=bench.WAKE_STOP, ready_after=8.62e-6, tau=0.5e-6):
    """Record with distinct columns: a filter step, a supply current by phase, and ready."""
    t = uneven_time(stop, 40000)
    release = en_at + 2.3e-6
    vout = np.where(t < release, 0.0, 0.1 * (1 - np.exp(-(t - release) / tau)))
    clock = 0.05e-6 * np.sin(2 * np.pi * 10e6 * (t - 20e-9))
    idd = np.select([t < en_at - 2.1e-6, t < en_at, t < en_at + ready_after + 0.5e-6],
                    [5e-6, 0.2e-6 + clock, 150e-6], 180e-6 + 10 * clock)
    ready = np.where(t > en_at + ready_after, 1.8, 0.0)
    return np.column_stack([t, vout, t, idd, t, ready])


def test_wake_figures_of_known_record():
    figures = dict(bench.wake_figures(write_wake_record(), 1.8))
    assert figures["settle_us"] == pytest.approx(2.3 + 0.5 * math.log(100), abs=0.01)
    assert figures["ready_us"] == pytest.approx(8.62, abs=0.005)
    assert figures["idd_off_ua"] == pytest.approx(0.2, rel=2e-3)
    assert figures["idd_active_ua"] == pytest.approx(180, rel=1e-4)


@pytest.mark.parametrize("order", [[0, 3, 2, 1, 4, 5], [0, 1, 2, 5, 4, 3], [0, 5, 2, 3, 4, 1]])
def test_wake_figures_with_swapped_columns_fail(order):
    known = dict(bench.wake_figures(write_wake_record(), 1.8))
    try:
        figures = dict(bench.wake_figures(write_wake_record()[:, order], 1.8))
    except MeasureError:
        return
    assert any(figures[name] != pytest.approx(known[name], rel=1e-3) for name in known)


@pytest.mark.parametrize("ready_after", [8.52e-6, 8.72e-6, 20e-6])
def test_wake_with_ready_off_its_clock_edge_fails(ready_after):
    # one count missed or added moves ready by a whole clock period
    with pytest.raises(MeasureError):
        bench.wake_figures(write_wake_record(ready_after=ready_after), 1.8)


def test_wake_with_ready_falling_again_fails():
    data = write_wake_record()
    data[-100:, 5] = 0.0
    with pytest.raises(MeasureError):
        bench.wake_figures(data, 1.8)


def test_wake_record_still_moving_fails():
    with pytest.raises(MeasureError):
        bench.wake_figures(write_wake_record(tau=3e-6), 1.8)


# code lists and the offset

def test_compose_codes_sets_the_list_and_the_first_code(tmp_path):
    deck = bench.compose_codes("trim.sp", [2, 3], tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = [line.strip() for line in deck.splitlines()]
    assert "set codes = ( 2 3 )" in lines
    assert ".param code=2" in lines
    assert "wrdata ac_code{$code}.txt gain" in lines


@pytest.mark.parametrize("codes", [[], [8], [3, -1]])
def test_compose_codes_refuses_what_is_not_a_code(codes):
    with pytest.raises(bench.BenchError):
        bench.compose_codes("trim.sp", codes, "header.spice", "cells.spice")


def test_compose_codes_needs_a_code_list():
    with pytest.raises(bench.BenchError):
        bench.compose_codes("thd.sp", [3], "header.spice", "cells.spice")


def write_offset_run(folder, code, output, gain):
    np.savetxt(folder / ("dc_code%d.txt" % code), [[0.0, output]])
    f = np.logspace(3, 7, 161)
    response = gain * butterworth_response(f)
    np.savetxt(folder / ("ac_code%d.txt" % code), np.column_stack([f, response.real, response.imag]))


def butterworth_response(f, fc=250e3):
    s = 1j * f / fc
    return 1 / (s * s + math.sqrt(2) * s + 1)


def test_offset_is_the_output_over_the_low_frequency_gain(tmp_path):
    write_offset_run(tmp_path, 3, 2e-3, 0.5)
    write_offset_run(tmp_path, 5, -1e-3, 0.98)
    assert bench.offset_from(tmp_path, 3) == pytest.approx(-4e-3, rel=1e-4)
    assert bench.offset_from(tmp_path, 5) == pytest.approx(1e-3 / 0.98, rel=1e-4)


def test_offset_with_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises((bench.BenchError, MeasureError, OSError)):
        bench.offset_from(tmp_path, 3)
    write_offset_run(tmp_path, 3, 2e-3, -0.5)
    with pytest.raises(MeasureError):
        bench.offset_from(tmp_path, 3)
    write_offset_run(tmp_path, 4, float("nan"), 0.5)
    with pytest.raises(MeasureError):
        bench.offset_from(tmp_path, 4)
    np.savetxt(tmp_path / "dc_code5.txt", [[0.0, 1e-3], [1e-3, 2e-3]])
    write_offset_run(tmp_path, 6, 1e-3, 0.5)
    (tmp_path / "dc_code6.txt").write_text((tmp_path / "dc_code5.txt").read_text())
    with pytest.raises(MeasureError):
        bench.offset_from(tmp_path, 6)


# trim bench

@pytest.mark.parametrize("expected", [2, 6])
def test_trim_reports_the_best_code_and_the_mid_code(monkeypatch, capsys, expected):
    # corners that rise with the code, with the best code below or above the mid code
    corners = {code: 250e3 + 30e3 * (code - expected) for code in range(8)}
    monkeypatch.setattr(bench, "corner_by_code", lambda header, netlist, folder: corners)
    bench.trim("header", "netlist", "folder")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(figures["code"]) == expected
    assert float(figures["fc_trimmed_khz"]) == pytest.approx(250.0)
    assert float(figures["fc_untrimmed_khz"]) == pytest.approx(250 + 30 * (4 - expected))


# ngspice logs

def test_pause_status_is_not_an_error_but_a_failed_step_is():
    paused = "5 : condition met: stop  when time > 2.4e-06\ndoAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n"
    assert not any(bench.ERROR.match(line) for line in bench.log_lines(paused))
    failed = "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n"
    assert any(bench.ERROR.match(line) for line in bench.log_lines(failed))
    assert any(bench.ERROR.match(line) for line in bench.log_lines("Error: no such vector vout\n"))
