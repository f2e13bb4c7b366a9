"""Figures from what a bench deck wrote in its run folder: noise, func, start and bias."""

import os
import sys
from pathlib import Path

import numpy as np

from leeward import measure
from leeward.measure import MeasureError

NOISE_LOW = 1e3
NOISE_HIGH = 1e6
CONTRIBUTORS = 8

TONE = 25e3
RIPPLE = 2.5e6
FUNC_EN_AT = 0.5e-6
FUNC_WINDOW = (10.5e-6, 50.5e-6)
FUNC_STOP = 50.6e-6

BIAS_RISE = 2e-6
BIAS_FALL = 6e-6
BIAS_STOP = 10e-6
BIAS_WINDOW = 0.5e-6
BIAS_GUARD = 0.1e-6
BIAS_LINES = ("vbn", "vbt0", "vbt1", "vbt2")
BIAS_COLUMNS = BIAS_LINES + ("iref", "idd", "reference", "unitn", "unit0", "unit1", "unit2", "margin")


def noise(folder):
    vectors = measure.read_ascii_raw(folder / "noise.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("noise.raw has no output noise spectrum")
    frequency = vectors["frequency"]
    total = measure.integrated_noise(frequency, vectors["onoise_spectrum"], NOISE_LOW, NOISE_HIGH)

    # a device's total is a vector that no shorter vector name begins
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    shares = {}
    for name in names:
        if any(name[:i] in names for i, letter in enumerate(name) if letter in "._"):
            continue
        shares[name] = measure.integrated_noise(frequency, vectors[name], NOISE_LOW, NOISE_HIGH)
    if not shares:
        raise MeasureError("noise.raw lists no device contributions")
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:CONTRIBUTORS]:
        print("contributor %8.2f uVrms  %s" % (value * 1e6, name[len("onoise"):].lstrip("._")))
    print("noise_uvrms = %.6g" % (total * 1e6))


def func(folder, vdd):
    data = measure.read_columns(folder / "func.txt", 6)
    t, vout, vin, ready = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if t[-1] < FUNC_STOP * (1 - 1e-6):
        raise MeasureError("func.txt ends at %.4g s, before %.4g s" % (t[-1], FUNC_STOP))
    start, stop = FUNC_WINDOW
    ready_at = measure.first_rise(t, ready, vdd / 2, 0.0)
    if ready_at > start - 1e-6 or np.any(ready[t > ready_at + 50e-9] < vdd / 2):
        raise MeasureError("ready was not high through the window")
    measure.check_ready_plan(ready_at, FUNC_EN_AT)
    periods = (stop - start) * TONE
    harmonics = [1, round(RIPPLE / TONE)]
    out_tone, out_ripple = measure.tone_amplitudes(t, vout, start, TONE, periods, harmonics, points=8192)
    in_tone, in_ripple = measure.tone_amplitudes(t, vin, start, TONE, periods, harmonics, points=8192)
    gain = 20 * np.log10(out_tone / in_tone)
    ripple_gain = 20 * np.log10(out_ripple / in_ripple)
    print("gain_db = %.6g" % gain)
    print("reject_db = %.6g" % (gain - ripple_gain))


START_STOP = 10e-6
START_FINAL = 2e-6
START_BAND = 0.01


def start(folder, vdd):
    settle = {}
    for rail, level in (("vss", 0.0), ("vdd", vdd)):
        path = folder / ("start_%s.txt" % rail)
        if not path.is_file():
            raise MeasureError("%s was not written" % path)
        data = measure.read_columns(path, 8)
        t, bias_en = data[:, 0], data[:, 1]
        records = {"vbn": data[:, 3], "node 1": data[:, 5], "node 2": data[:, 7]}
        if t[-1] < START_STOP * (1 - 1e-6):
            raise MeasureError("start from %s ends at %.4g s, before %.4g s" % (rail, t[-1], START_STOP))

        # A failed operating point becomes a transient one and lets the nodes go before the edge.
        if abs(records["vbn"][0]) > 0.05 or any(abs(records[node][0] - level) > 0.05 for node in ("node 1", "node 2")):
            raise MeasureError("start from %s: the operating point did not hold the initial state" % rail)

        edge = measure.first_rise(t, bias_en, vdd / 2, 0.0)
        settle[rail], name = measure.latest_settling({name: (t, y) for name, y in records.items()}, edge,
                                                     START_BAND, START_STOP - START_FINAL)
        print("from %s: %s settles last, %.3f us after bias_en" % (rail, name, settle[rail] * 1e6))

    rail = max(settle, key=settle.get)
    print("slowest start from %s" % rail)
    print("settle_us = %.6g" % (settle[rail] * 1e6))


def bias_record(path):
    """Columns of one bias run by name, on the time axis of the first."""
    data = measure.read_columns(path, 2 * len(BIAS_COLUMNS))
    t = data[:, 0]
    if np.any(data[:, 0::2] != t[:, None]):
        raise MeasureError("%s: columns do not share one time axis" % path)
    if t[0] > 0 or t[-1] < BIAS_STOP * (1 - 1e-9):
        raise MeasureError("%s does not span 0..%.3g s" % (path, BIAS_STOP))
    return t, dict(zip(BIAS_COLUMNS, data[:, 1::2].T))


def bias(folder, vdd):
    """Unit current, line settling and powered-down figures of the bias bench at codes 7 and 0."""
    units = {}
    errors = []
    settle = []
    idd_off = []
    iref_off = []
    margin = []
    stray = []
    for code in (7, 0):
        t, record = bias_record(folder / ("bias_code%d.txt" % code))
        on = [line for index, line in enumerate(BIAS_LINES) if index == 0 or code >> (index - 1) & 1]
        off_windows = [(BIAS_RISE - BIAS_GUARD - BIAS_WINDOW, BIAS_RISE - BIAS_GUARD),
                       (BIAS_STOP - BIAS_WINDOW, BIAS_STOP)]
        final = (BIAS_FALL - BIAS_GUARD - BIAS_WINDOW, BIAS_FALL - BIAS_GUARD)

        # active, up to the falling edge
        active = t <= BIAS_FALL
        reference = measure.mean_over(t, record["reference"], *final)
        if reference <= 0:
            raise MeasureError("code %d: no reference current flows" % code)
        worst = None
        for line in on:
            delay, _ = measure.settling_time(t[active], record[line][active], BIAS_RISE, 0.01, final[0])
            settle.append(delay)
            unit = measure.mean_over(t, record["unit" + line[-1]], *final)
            error = unit / (reference / 11) - 1
            errors.append(error)
            if worst is None or abs(error) > abs(worst[1]):
                worst = (unit, error)
        units[code] = worst[0]
        margin.append(measure.mean_over(t, record["margin"], *final))
        window = (t >= BIAS_RISE) & active
        stray += [np.max(np.abs(record[line][window])) for line in BIAS_LINES if line not in on]

        # powered down, before the rising edge and after the falling edge has settled
        for window in off_windows:
            idd_off.append(measure.mean_over(t, record["idd"], *window))
            iref_off.append(measure.mean_over(t, record["iref"], *window))
            inside = (t >= window[0]) & (t <= window[1])
            stray += [np.max(np.abs(record[line][inside])) for line in BIAS_LINES]

    print("i_unit_code0_ua = %.6g" % (units[0] * 1e6))
    print("i_unit_code7_ua = %.6g" % (units[7] * 1e6))
    print("unit_error_pct = %.6g" % (100 * max(errors, key=abs)))
    print("settle_us = %.6g" % (max(settle) * 1e6))
    print("idd_off_ua = %.6g" % (max(idd_off) * 1e6))
    print("iref_off_v = %.6g" % min(iref_off))
    print("iref_off_drop_mv = %.6g" % ((vdd - min(iref_off)) * 1e3))
    print("line_off_mv = %.6g" % (max(stray) * 1e3))
    print("switch_margin_mv = %.6g" % (min(margin) * 1e3))


def main(argv):
    if len(argv) != 2 or argv[1] != "bias":
        print("usage: python3 -m leeward.post bias", file=sys.stderr)
        return 2
    try:
        bias(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print("post failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
