"""Measurements on simulated records: tones, THD, settling, noise, corner frequency, trim code."""

import math

import numpy as np


class MeasureError(ValueError):
    """A record that cannot give the figure asked for."""


def _checked(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("record has mismatched or too few points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("record axis is not strictly increasing")
    return x, y


def tone_amplitudes(t, y, start, frequency, periods, harmonics, points=4096):
    """Peak amplitude of each harmonic k*frequency (k in harmonics) over a coherent window.

    The window holds exactly `periods` periods of `frequency` from `start`. The record is
    resampled uniformly across it, so simulator time steps need not be even.
    """
    t, y = _checked(t, y)
    length = periods / frequency
    if start < t[0] or start + length > t[-1] * (1 + 1e-12):
        raise MeasureError("coherent window %.6g..%.6g s lies outside the record" % (start, start + length))
    grid = start + np.arange(points) * (length / points)
    samples = np.interp(grid, t, y)
    samples = samples - samples.mean()
    phase = 2j * np.pi * np.arange(points) / points
    amplitudes = []
    for k in harmonics:
        cycles = k * periods
        if cycles >= points / 2:
            raise MeasureError("harmonic %d lies above half the resampling rate" % k)
        amplitudes.append(2.0 * abs(np.sum(samples * np.exp(-phase * cycles))) / points)
    return amplitudes


def thd_dbc(t, y, start, frequency, periods, highest=9):
    """THD in dBc from the harmonics 2..highest of a coherent window."""
    amplitudes = tone_amplitudes(t, y, start, frequency, periods, range(1, highest + 1))
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the window")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if distortion == 0:
        raise MeasureError("no distortion at all, which no circuit gives")
    return 20 * math.log10(distortion / fundamental)


def settling_time(t, y, edge, band=0.01, final_from=None):
    """Time from `edge` until y stays within band*|final| of its final value.

    The final value is the mean of the record after `final_from` (default: its last tenth).
    """
    t, y = _checked(t, y)
    if not t[0] <= edge < t[-1]:
        raise MeasureError("edge lies outside the record")
    if final_from is None:
        final_from = t[-1] - 0.1 * (t[-1] - edge)
    tail = y[t >= final_from]
    if tail.size < 2:
        raise MeasureError("too few points to find the final value")
    final = float(np.mean(tail))
    limit = band * abs(final)
    if limit == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    after = t >= edge
    outside = np.abs(y - final) > limit
    if np.any(np.abs(tail - final) > limit):
        raise MeasureError("record has not settled by its end")
    index = np.nonzero(after & outside)[0]
    if index.size == 0:
        return 0.0, final
    last = index[-1]
    # interpolate the last exit from the band
    y0, y1 = y[last] - final, y[last + 1] - final
    target = math.copysign(limit, y0)
    fraction = (y0 - target) / (y0 - y1) if y0 != y1 else 0.0
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return crossing - edge, final


def integrated_noise(frequency, density, low, high):
    """RMS value of a noise density (V/sqrt(Hz)) integrated from low to high."""
    f, s = _checked(frequency, density)
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError("noise record does not span %.6g..%.6g Hz" % (low, high))
    if np.any(s < 0):
        raise MeasureError("negative noise density")
    # power-law segments between points, integrated exactly
    grid = np.unique(np.concatenate(([low, high], f[(f > low) & (f < high)])))
    power = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-150) ** 2)))
    total = 0.0
    for f0, f1, p0, p1 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        ratio = f1 / f0
        slope = math.log(p1 / p0) / math.log(ratio) + 1
        if abs(slope) < 1e-9:
            total += p0 * f0 * math.log(ratio)
        else:
            total += p0 * f0 * (ratio ** slope - 1) / slope
    return math.sqrt(total)


def corner_frequency(frequency, gain, drop_db=3.0103):
    """First frequency where |gain| falls drop_db below its value at the lowest frequency."""
    f, g = _checked(frequency, gain)
    magnitude = 20 * np.log10(np.maximum(np.abs(g), 1e-300))
    level = magnitude[0] - drop_db
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError("gain never falls %.2f dB in the record" % drop_db)
    i = below[0]
    if i == 0:
        raise MeasureError("gain starts below its own reference")
    m0, m1 = magnitude[i - 1], magnitude[i]
    fraction = (m0 - level) / (m0 - m1)
    return float(math.exp(math.log(f[i - 1]) + fraction * (math.log(f[i]) - math.log(f[i - 1]))))


def _check_corners(corner_by_code):
    if not corner_by_code:
        raise MeasureError("no trim code was measured")
    for code, value in corner_by_code.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError("code %s has no usable corner frequency" % code)


def best_code(corner_by_code, target):
    """Trim code whose corner frequency lies nearest the target; ties go to the lower code."""
    _check_corners(corner_by_code)
    return min(sorted(corner_by_code), key=lambda code: abs(corner_by_code[code] - target))


def check_rising(corner_by_code):
    """Fail unless the corner frequency rises with the code, as it does when the code took effect."""
    _check_corners(corner_by_code)
    measured = sorted(corner_by_code)
    values = [corner_by_code[code] for code in measured]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError("corner frequency does not rise with the code: %s"
                           % ", ".join("%d: %.4g kHz" % (code, corner_by_code[code] / 1e3) for code in measured))


def predicted_code(corner, code, target, codes=range(8), base=8):
    """Code whose slice count (base + code) scales the corner measured at `code` nearest the target.

    Gm, and with it the corner frequency, follows the number of slices that are on.
    """
    if not (isinstance(corner, (int, float)) and math.isfinite(corner) and corner > 0):
        raise MeasureError("code %s has no usable corner frequency" % code)
    wanted = (base + code) * target / corner - base
    return int(min(max(round(wanted), min(codes)), max(codes)))


def codes_to_measure(corner_by_code, target, codes=range(8)):
    """The neighbour of the best code so far that could lie nearer the target; none once it cannot.

    The corner frequency must rise with the code, so only the neighbour on the target's side of
    the best code can be nearer, and only while it has not been measured.
    """
    best = best_code(corner_by_code, target)
    check_rising(corner_by_code)
    side = best + 1 if corner_by_code[best] < target else best - 1
    return [side] if side in codes and side not in corner_by_code else []


def search_code(measure_codes, target, mid=4, codes=range(8)):
    """Best code from the corner at `mid`, the code that it predicts and that code's neighbours.

    `measure_codes` takes a list of codes and returns their corner frequencies by code. The
    search goes on one code at a time while a nearer code may lie beyond those measured.
    """
    corners = dict(measure_codes([mid]))
    if list(corners) != [mid]:
        raise MeasureError("asked for code %d and got %s" % (mid, sorted(corners)))
    predicted = predicted_code(corners.get(mid), mid, target, codes)
    wanted = [code for code in (predicted - 1, predicted, predicted + 1) if code in codes and code not in corners]
    while wanted:
        found = dict(measure_codes(wanted))
        if sorted(found) != sorted(wanted):
            raise MeasureError("asked for codes %s and got %s" % (wanted, sorted(found)))
        corners.update(found)
        wanted = codes_to_measure(corners, target, codes)
    return best_code(corners, target), corners


def mean_over(t, y, start, stop):
    """Time average of y over [start, stop], exact for a piecewise-linear record."""
    t, y = _checked(t, y)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("window %.4g..%.4g s lies outside the record" % (start, stop))
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    value = float(np.trapezoid(yy, tt) / (stop - start))
    if not math.isfinite(value):
        raise MeasureError("average over %.4g..%.4g s is not finite" % (start, stop))
    return value


def largest_excursion(t, y, start, stop):
    """Largest |y| over [start, stop], with the window's ends interpolated."""
    t, y = _checked(t, y)
    if start < t[0] or stop > t[-1] * (1 + 1e-12) or stop <= start:
        raise MeasureError("window %.4g..%.4g s lies outside the record" % (start, stop))
    inside = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, y)
    return float(max(np.max(np.abs(y[inside]), initial=0.0), *np.abs(ends)))


def first_rise(t, y, level, after):
    """First time after `after` at which y rises through level."""
    t, y = _checked(t, y)
    if not math.isfinite(level):
        raise MeasureError("edge level %r is not finite" % level)
    index = np.nonzero((t[1:] > after) & (y[:-1] < level) & (y[1:] >= level))[0]
    if index.size == 0:
        raise MeasureError("no rising edge through %.3g after %.4g s" % (level, after))
    i = index[0]
    return float(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i]))


def check_ready_plan(ready_at, en_at, period=100e-9, earliest=85.5, latest=86.5):
    """Fail unless ready rose on its planned clock edge, 85.5 to 86.5 periods after en.

    bias_en rises on the second falling edge after en and ready on the 85th rising edge after
    bias_en, so a counter that missed or added a count puts ready a whole period off.
    """
    periods = (ready_at - en_at) / period
    if not earliest <= periods <= latest:
        raise MeasureError("ready rose %.2f clock periods after en, off its plan of %g to %g"
                           % (periods, earliest, latest))


def read_columns(path, columns, least=2):
    """Numeric columns of an ngspice wrdata file, as a 2-D array (one row per point)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError("%s:%d has %d fields, %d expected" % (path, number, len(fields), columns))
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError("%s:%d is not numeric" % (path, number)) from None
    if len(rows) < least:
        raise MeasureError("%s holds fewer than %d points" % (path, least))
    return np.array(rows)


def read_ascii_raw(path):
    """Vectors of a real ngspice ASCII rawfile (one plot), by name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from None
    fields = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError("%s has no variable or point count" % path) from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError("%s holds complex data" % path)
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise MeasureError("%s: bad variable line %r" % (path, line))
        names.append(parts[1])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or lines[values_at].strip() != "Values:":
        raise MeasureError("%s: variable list is short or has no values" % path)
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError("%s holds %d numbers, %d expected" % (path, len(numbers), points * (count + 1)))
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError("%s holds a value that is not numeric" % path) from None
    if np.any(table[:, 0] != np.arange(points)):
        raise MeasureError("%s: points are not numbered in order" % path)
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def double_injection(gate_voltage, driver_voltage, probe_current, injected_current):
    """Loop gain from a voltage run and a current run at one break.

    This is the double injection of "Measurement of loop gain in feedback systems" (Middlebrook),
    taken from two runs as in "Striving for small-signal stability" (Tian and others), so nothing
    has to be nulled. The probe source sits between the driver and the gate side of the break,
    positive at the gate.
    The voltage run gives both node voltages with no injected current. The current run injects
    into the gate side with the probe at 0 V and gives the probe's branch current. The result is
    the return ratio, positive for negative feedback, whatever loads either side of the break.
    """
    arrays = [np.asarray(value, dtype=complex) for value in
              (gate_voltage, driver_voltage, probe_current, injected_current)]
    shape = arrays[0].shape
    if len(shape) != 1 or shape[0] < 2 or any(array.shape != shape for array in arrays):
        raise MeasureError("injection records have mismatched or too few points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("injection record holds a value that is not finite")
    gate, driver, probe, injected = arrays
    voltage_ratio = -driver / np.where(gate == 0, np.nan, gate)
    remainder = injected - probe
    current_ratio = probe / np.where(remainder == 0, np.nan, remainder)
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("injection records leave the loop gain undefined")
    return gain


def phase_margin(frequency, gain):
    """Smallest phase margin over the unity-gain crossings of a loop gain, with its frequency.

    The gain must start above 1 with a phase near 0 (negative feedback) and end below 1.
    """
    f, g = _checked(frequency, np.asarray(gain, dtype=complex))
    magnitude = np.abs(g)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at %.4g Hz, so there is no crossing to judge" % f[0])
    if magnitude[-1] >= 1:
        raise MeasureError("loop gain is still above 1 at %.4g Hz" % f[-1])
    phase = np.degrees(np.unwrap(np.angle(g)))
    if abs(phase[0]) >= 90:
        raise MeasureError("loop gain starts at %.0f deg, so the feedback is not negative" % phase[0])

    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    margins = []
    for i in crossings:
        fraction = level[i] / (level[i] - level[i + 1])
        at = math.exp(math.log(f[i]) + fraction * (math.log(f[i + 1]) - math.log(f[i])))
        margins.append((180 + phase[i] + fraction * (phase[i + 1] - phase[i]), at))
    return min(margins)


def worst_case(results):
    """Name and value of the smallest figure in a mapping of case name to figure."""
    if not results:
        raise MeasureError("no case was measured")
    for name, value in results.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError("case %s has no usable figure" % (name,))
    return min(results.items(), key=lambda item: item[1])


def peaking_db(frequency, response):
    """Largest magnitude of a response above its value at the lowest frequency, in dB."""
    f, h = _checked(frequency, np.asarray(response, dtype=complex))
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasureError("response is zero at the lowest frequency")
    return float(20 * np.log10(magnitude.max() / magnitude[0]))


def latest_settling(records, edge, band=0.01, final_from=None):
    """Largest settling time over named records (name to (t, y)), with the name that sets it."""
    if not records:
        raise MeasureError("no record to settle")
    times = {name: settling_time(t, y, edge, band, final_from)[0] for name, (t, y) in records.items()}
    name, _ = max(times.items(), key=lambda item: item[1])
    return times[name], name
